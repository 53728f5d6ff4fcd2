* ticora comparator input-referred noise, estimate from .noise
* ------------------------------------------------------------
* noise.sp   preamp noise referred to the plates
* ------------------------------------------------------------

.include cells/comparator.spice

* ============================================================
* Supply, inputs and latch side
* ============================================================
* The plates sit at vref and the latch side is released, as between az
* falling and fire.
vdd     vdd  0  {vdd}
vp      p    0  dc {vref} ac 1
vn      n    0  dc {vref}
vaz     az   0  0
vfire   fire 0  0

xcomparator vdd 0 p n az fire decision decided comparator

* ============================================================
* Analysis
* ============================================================
* The solver is switched back from KLU, which breaks .noise. The noise is
* integrated from 1 kHz to 10 GHz at the preamp outputs and divided by the
* gain at 10 kHz. ngspice has no periodic noise analysis, so the sampled
* noise of the auto-zero and the latch's own noise are not in this figure.
.options sparse
.control
set num_threads=1
ac dec 20 1k 10g
let gain_curve = vm(xcomparator.outp, xcomparator.outn)
meas ac gain find gain_curve at=10k
noise v(xcomparator.outp, xcomparator.outn) vp dec 20 1k 10g
setplot noise2
let output_uv = sqrt(onoise_total^2)*1e6
let input_uv = output_uv/ac1.gain
echo output_uv = $&output_uv
echo input_uv = $&input_uv
.endc

.end
