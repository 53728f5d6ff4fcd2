# Ticora

Ticora is the entropy front end of a microcontroller's true random number generator, in SKY130 at 1.8 V. It turns the arrival times of pulses from a quenched SPAD into raw bits by comparing two consecutive intervals on one 4 pF MIM capacitor. A cascoded PMOS source charges plate P for the first interval while N is held at the 0.7 V reference. A four-switch transmission-gate bridge then swaps the plates, so the same current discharges the capacitor for the second interval and its error cancels. The comparator auto-zeroes during reset and reads the sign of the residue, so the IP needs no trim pin. The bit is 1 when the second interval is the longer.

## 1 Block diagram

```
 spad, vthr          pulse            state, ready
 ----> receiver -----------> bridge ---------------> sequencer <---- clk, rst_n, enable
                             logic  <--------------- (SV, 50 MHz) ----> data, data_valid
                               |      arm, rst         |      ^
 bias --pbias,pcas--> source --top--> S1..S4 --> P ==4 pF== N | az, fire | decision, decided
                                      reset, dump  |         |  v         |
                                      vref --------+---------+-> comparator
```

The blocks are hand-written SPICE subcircuits in `cells/`, one a file. The core (`cells/core.spice`) holds the source, the bridge, the capacitor and the comparator, and the analog top (`cells/ticora.spice`) adds the receiver and the bias. The core is drawn as one cell by `layout/core.tcl`, and every row of the specification runs on its extracted netlist. The receiver and the bias stay schematics. The sequencer is synthesisable SystemVerilog in `rtl/`, and `flow/flow.tcl` takes it through the stock OpenROAD flow on sky130hd.

| Block | Ports | Content |
|---|---|---|
| receiver | vdd vss spad vthr pulse | LVT PMOS pair against vthr, gain stage, inverters, self-biased |
| bias | vdd vss pbias pcas | Vgs over a res_high_po, start-up, cascode bias |
| source | vdd pbias pcas top | wide-swing cascoded PMOS mirror, 0.937 uA at typical |
| bridge | vdd vss pulse arm rst vref top p n state1 state0 ready | three sky130_fd_sc_hd__dfrtp_1 flops clocked by pulse, kit delay and decoding cells with matched start and end paths, LVT switches S1 to S4, reset and dump, ready replica |
| capacitor | p n | four 1 pF cap_mim_m3_1 units, P on the top plate |
| comparator | vdd vss p n az fire decision decided | LVT PMOS preamp on res_high_po loads with a damped common-mode loop, gain 13 to 15, output offset storage on MIM, StrongARM, SR latch |
| sequencer | clk rst_n enable state ready decision decided arm rst az fire data data_valid | hold-off, reset and auto-zero, interval discard, fire and capture, idle refresh; 20 flops, 11 on the free-running clock and a 9-bit counter behind sky130_fd_sc_hd__dlclkp_1 |

## 2 Results

The table below lists every row of the specification and the project's own rows. The figures come from the CI run of `.ci/run` on a clean clone of commit 0e25e3b, `signoff run signoff/ticora.toml`. Every deck of that run simulates the core from its extracted layout (Magic, C only), with the receiver and the bias as schematics and the kit cells from their extracted layouts. signoff's own table labels these rows "on the schematic", and its notes list the receiver and the bias as simulated from their SPICE netlists.

| Row | Limit | Result | Worst case | Status |
|---|---|---|---|---|
| function_typical | correct = 1 | 1 in 8 of 8 pairs | | met |
| function_corners | correct = 1 | 1 in 24 of 24 pairs | | met |
| function_mismatch | correct = 1 | 1 in 40 of 40 pairs, 5 samples | | met |
| latency | at most 50 ns | 19.1 to 33.3 ns | ss_1v62_m40, phase 8 ns | met |
| offset | -16 to 16 ns | -6.56 to +6.19 ns; mean -0.13 and +0.69 ns, sigma 2.43 and 3.00 ns at -40 and 85 C (run of a30ffaf below) | sample 19 at 85 C | met |
| offset_raw (stretch) | none | -95.6 to +76.2 ns | | printed |
| ramp | 0.34 to 0.36 V | 0.3440 V | tt_1v80_27 | met |
| saturation | at most 1% | -0.37 to -0.014% | ff_1v98_85 at 1.62 V | met |
| startup | at most 5% | 0.0001 to 0.0002% | ss_1v62_m40 | met |
| bias_stability | at least 45 deg | 74.8 to 76.7 deg | ss_1v62_m40 | met |
| power | at most 200 uW | 155.1 uW before the routed sequencer; the routed netlist has not been through a CI run yet | tt_1v80_27 | met |
| count_fewest, count_most (project) | exactly 1 a pulse | 1 in 40 of 40 runs | | met |
| count_hold (project) | no change in hold | 0 in 40 of 40 runs | | met |
| bridge_skew (project) | at most 0.5 ns | 0.014 to 0.020 ns | tt_1v80_27 | met |
| preamp_stability (project) | at least 45 deg | 56.7 to 59.1 deg | tt_1v80_27 | met |
| preamp_stability_released (project) | at least 45 deg | 56.3 to 57.5 deg | tt_1v80_27 | met |
| preamp_gain (project) | at least 12 | 13.4 to 14.9 | ff_1v98_85 | met |
| model_bias, model_agreement and the stretch rows | | no model yet | | pending |
| logic_failures | at most 0 | 1630 failed checks | reset of 6 cycles after a fired pair; intervals of 77 cycles kept when fire comes first | pending |
| logic_checks | at least 1000 | 381717 checks | | met |
| logic_reset | no unknown output | 0 cycles in 5497 | | met |
| flow_route, flow_antenna | no violation | 0 and 0 | | met |
| flow_derate | at least 5% | 5.00%, read back from the timing | | met |
| setup_slow, hold_slow | at least 0 ns | 3.304 and 0.807 ns | | met |
| setup_fast, hold_fast | at least 0 ns | 5.106 and 0.168 ns | | met |

The flow rows come from `make flow`, which times the routed sequencer with the kit's ss_n40C_1v60 and ff_100C_1v95 views, and the power row from `signoff sim signoff/ticora.toml power --corner tt_1v80_27` on the routed netlist. Neither has been through a CI run yet.

The three logic rows come from `make logic` (signoff sim at tt_1v80_27) and not yet from a CI run. The sequencer bench and its rules are described in `doc/logic_bench.rst`.

The drawn core is checked by `signoff run signoff/core.toml` in the same CI run, which ends SIGNOFF PASS: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, the extraction, the ramp on the core alone (0.3440 V) and the planted layout fault caught. The core measures 150.5 x 122.7 um (core.area_um2 = 17397 from its bounding box), and is drawn below.

![Drawn core](doc/core.png)

The offset row's figures above come from `signoff sim signoff/ticora.toml offset --corner tt_1v80_27` at commit a30ffaf, with CI's draw of samples; every other figure is from the CI run of 0e25e3b. In that CI run the offset row missed (-16.3 to -1.7 ns), because the extraction had moved the nominal flip point at 85 C from -0.2 to -6.2 ns. The rising fire coupled 1.1 fF more into the StrongARM's midn than into midp, and the latch channel now puts midp and midn between the driven az and azb tracks (section 3.12 of `doc/design_notes.rst`, section 3 of `doc/design_review.rst`).

CI ran the whole check in 1823 s on 8 cores, 23 s over the plan's aim of 1800 s (see `signoff/pending`).

## 3 Use

`make sim` runs the whole circuit for 20 us of seeded exponential arrivals of 500 ns mean and prints each pair's intervals, its bit, whether it matches t2 > t1, and the wall time. `CORNER` selects tt_1v80_27 (the default), ss_1v62_m40 or ff_1v98_85, and `SEED` the arrivals.

```
make sim CORNER=ss_1v62_m40 SEED=3
make mc SEED=2
make core
make test
```

The targets are listed below.

| Target | Action |
|---|---|
| `make sim` | whole circuit on seeded arrivals at one corner |
| `make mc` | the mismatch set (function_mismatch and offset); `SEED=1` is signoff's own draw, which CI runs, and `SEED=N` asks signoff for draw N into `build/signoff/mc_seedN` |
| `make layout` | draws the core with Magic into `build/layout` |
| `make core` | draws the core and runs `signoff run signoff/core.toml` (DRC, LVS, extraction, the core's own ramp row and the layout fault) |
| `make kit` | extracts every kit standard cell that the cells, benches and sequencer netlist use, so that decks simulate them with junction areas and inner wiring |
| `make logic` | the sequencer bench around the model and the reset test, in Icarus with HOLDOFF = 1600 (`make logic-bench`, `make logic-reset`) |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make flow` | the sequencer (HOLDOFF = 1600) through the stock OpenROAD flow on sky130hd into `build/flow`, with its violations, derate and slack |
| `make test` | the CI check: the sequencer for the decks, the kit cells, the layout, the flow, the tcltest suite, then `signoff run` on `signoff/core.toml` and `signoff/ticora.toml` |

## 4 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic, netgen, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, tclsh 8.6 with tcllib, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only SIGNOFF PASS is signed off. `.ci/run` installs make, Tcl and tcllib from Debian where they are missing and stops when another tool is absent.

## 5 Pending

Everything not met or not built yet stands in `signoff/pending`, which CI prints. The real-number model's rows, the sequencer's OpenROAD flow, the model fault and the datasheet come next. The logic bench finds two behaviours of the sequencer that differ from the plan's sequence (design notes 4.2 and 4.3), so logic_failures and the planted logic fault stay pending until the sequencer is corrected. Design notes, the review table and the range crossings are in `doc/`.
