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

The table below lists every row of the specification and the project's own rows. The figures come from CI's run of `.ci/run` on a clean clone of commit a604577, where `signoff run signoff/ticora.toml` and `signoff run signoff/core.toml` both ended SIGNOFF PASS. CI's earlier run of 9901138 gave the same figure for every row that it had. Every deck of that run simulates the core from its extracted layout (Magic, C only), with the receiver and the bias as schematics and the kit cells from their extracted layouts. signoff's own table labels these rows "on the schematic", and its notes list the receiver and the bias as simulated from their SPICE netlists. The datasheet (`doc/datasheet.rst`) gives each figure's source and corner.

| Row | Limit | Result | Worst case | Status |
|---|---|---|---|---|
| function_typical | correct = 1 | 1 in 8 of 8 pairs | | met, extracted |
| function_corners | correct = 1 | 1 in 24 of 24 pairs | | met, extracted |
| function_mismatch | correct = 1 | 1 in 40 of 40 pairs, 5 samples | | met, extracted |
| latency | at most 50 ns | 19.2 to 33.3 ns | ss_1v62_m40, phase 8 ns | met, extracted |
| offset | -16 to 16 ns | -6.56 to +6.19 ns; mean -0.13 and +0.69 ns, sigma 2.43 and 3.00 ns at -40 and 85 C | sample 19 at 85 C | met, extracted |
| offset_raw (stretch) | none | -86.6 to +85.2 ns | | printed |
| ramp | 0.34 to 0.36 V | 0.3440 V | tt_1v80_27 | met, extracted |
| saturation | at most 1% | -0.37 to -0.014% | ff_1v98_85 at 1.62 V | met, extracted |
| startup | at most 5% | 0.0001 to 0.0002% | ss_1v62_m40 | met, schematic bias and source |
| bias_stability | at least 45 deg | 74.8 to 76.7 deg | ss_1v62_m40 | met, schematic bias |
| power | at most 200 uW | 175.1 uW, routed sequencer with its clock tree | tt_1v80_27 | met, extracted |
| model_bias | 0.48 to 0.52 | 0.4924 to 0.5122 in 60 runs | ss_1v62_m40 sample 19 | met, model |
| model_bias_stretch (stretch) | 0.495 to 0.505 | 0.4924 to 0.5122, 12 of 60 outside | | printed |
| model_correlation_stretch (stretch) | at most 0.01 | 0.00092 to 0.00124 | ff_1v98_85 sample 1 | printed, met |
| model_agreement | at most 4 ns | 0.148 to 0.280 ns | ss_1v62_m40 | met, model against extracted |
| logic_failures | at most 0 | 0 | | met |
| logic_checks | at least 1000 | 379267 checks | | met |
| logic_reset | no unknown output | 0 cycles | | met |
| flow_route, flow_antenna | no violation | 0 and 0 | | met |
| flow_derate | at least 5% | 5.00%, read back from the timing | | met |
| setup_slow, hold_slow | at least 0 ns | 3.458 and 0.846 ns | | met |
| setup_fast, hold_fast | at least 0 ns | 5.164 and 0.187 ns | | met |
| count_fewest, count_most (project) | exactly 1 a pulse | 1 in 40 of 40 runs | | met, extracted |
| count_hold (project) | no change in hold | 0 in 40 of 40 runs | | met, extracted |
| bridge_skew (project) | at most 0.5 ns | 0.010 to 0.022 ns | tt_1v80_27 | met, extracted |
| preamp_stability (project) | at least 45 deg | 56.7 to 59.1 deg | tt_1v80_27 | met |
| preamp_stability_released (project) | at least 45 deg | 56.3 to 57.5 deg | tt_1v80_27 | met |
| preamp_gain (project) | at least 12 | 13.4 to 14.9 | ff_1v98_85 | met |
| model_bias_nominal (project) | 0.48 to 0.52 | 0.4966 to 0.5023 | ff_1v98_85 | met, model |

The planted faults were all caught in the same run: the start-up injector removed (startup row), the StrongARM's n input drawn without its LVT implant (model_bias_nominal), the discard bound one cycle short (logic_failures) and, in `signoff/core.toml`, the missing via3 on the bridge's P pin (LVS). In CI's run of 9901138 they read 99.999% at tt, 0.539 to 0.564 in all 60 runs of model_bias, and 1897 failed checks.

The drawn core is checked by `signoff run signoff/core.toml` in the same CI run: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, the extraction, the ramp on the core alone (0.3440 V) and the planted layout fault caught. The core measures 150.5 x 122.7 um (core.area_um2 = 17397 from its bounding box), and is drawn below.

![Drawn core](doc/core.png)

The offset's sigma of a second draw of samples (signoff's `--seed 2`, outside CI) is given in section 3 of `doc/design_review.rst`, and the crossings of the ranges in `doc/crossings.rst`.

CI ran the whole check in 1625 s on 8 cores, within the plan's aim of 1800 s. The build took about 2 minutes, the spec check 1473 s and the faults 40 s. The run of 9901138 took 1961 s, 528 s of it in the latch fault's 60 model runs on signoff's two cores, which the nominal row of three runs now replaces.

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
| `make logic` | the sequencer bench around the model and the reset test, in Icarus with HOLDOFF = 1600 (`make logic-bench`, `make logic-reset`), then the flow |
| `make bits` | the model_bits bench at one corner without mismatch: the model's parameters from the extracted core, then `N` bits (default 10^6), with the ones fraction, the lag-1 autocorrelation, each parameter and its source, and the wall time |
| `make plots` | the datasheet's curves from a values.csv of signoff (`VALUES`, `RUN` for the label) |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make flow` | the sequencer (HOLDOFF = 1600) through the stock OpenROAD flow on sky130hd into `build/flow`, with its violations, derate and slack |
| `make test` | the CI check: the sequencer for the decks, the kit cells, the layout and the flow side by side, the tcltest suite, then `signoff run` on `signoff/ticora.toml` with `signoff/core.toml` beside it |

## 4 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, Magic, netgen, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, tclsh 8.6 with tcllib, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only SIGNOFF PASS is signed off. `.ci/run` installs make, Tcl and tcllib from Debian where they are missing and stops when another tool is absent.

## 5 Pending

Everything not met or not built yet stands in `signoff/pending`, which CI prints. No row of the specification is open. The items left are layout matters: the ready replica's size, the StrongARM pair as a mirrored row and the plate wiring above the plan's aim. The datasheet is `doc/datasheet.rst`; design notes, the review table and the range crossings are in `doc/`.
