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

The blocks are hand-written SPICE subcircuits in `cells/`, one a file. The core (`cells/core.spice`) holds the source, the bridge, the capacitor and the comparator, and the analog top (`cells/ticora.spice`) adds the receiver and the bias. The core is drawn as one cell by `layout/core.tcl`, and the rows that simulate the core take its extracted netlist, as the results table gives for each row. The receiver and the bias stay schematics. The sequencer is synthesisable SystemVerilog in `rtl/`, and `flow/flow.tcl` takes it through the stock OpenROAD flow on sky130hd.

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

The table below lists every row of the specification and the project's own rows. The figures come from CI's run of `.ci/run` on a clean clone of commit e4a8048, in which `signoff run signoff/core.toml` and `signoff run signoff/ticora.toml` both ended SIGNOFF PASS. The last column names the netlist of each block that the row simulated, as signoff's notes give them. "Core extracted" means the core (source, bridge, capacitor and comparator) from its drawn layout (Magic, capacitance only) with every kit cell from its extracted layout, and the receiver and the bias from their SPICE schematics. signoff's own table labels every row with a schematic block "on the schematic". The datasheet (`doc/datasheet.rst`) gives each figure's source and corner.

| Row | Limit | Result | Worst case | Status | Netlists |
|---|---|---|---|---|---|
| function_typical | correct = 1 | 1 in 8 of 8 pairs | | met | core extracted, receiver and bias schematic, sequencer RTL in d_cosim |
| function_corners | correct = 1 | 1 in 24 of 24 pairs | | met | as function_typical |
| function_mismatch | correct = 1 | 1 in 40 of 40 pairs, 5 samples | | met | as function_typical |
| latency | at most 50 ns | 19.1 to 33.2 ns | ss_1v62_m40, phase 18 ns | met | as function_typical |
| offset | -16 to 16 ns | -5.75 to +8.75 ns, the worse of two fire phases; mean +1.18 and +3.05 ns, sigma 2.94 and 3.47 ns at -40 and 85 C | sample 1 at 85 C | met | core extracted, receiver and bias schematic, bench controls through kit buffers |
| offset_raw (stretch) | none | -90.4 to +87.8 ns | | printed | as offset |
| ramp | 0.34 to 0.36 V | 0.3440 V | tt_1v80_27 | met | core extracted, receiver and bias schematic |
| saturation | at most 1% | -0.37 to -0.014% | ff_1v98_85 at 1.62 V | met | as ramp |
| startup | at most 5% | 0.0001 to 0.0002% | ss_1v62_m40 | met | bias and source schematic |
| bias_stability | at least 45 deg | 74.8 to 76.7 deg | ss_1v62_m40 | met | bias schematic |
| power | at most 200 uW | 182.9 uW: receiver 18.1, bias 9.3, core 72.8, sequencer 82.8 | tt_1v80_27 | met | core extracted, receiver and bias schematic, routed sequencer in kit cells with its wiring |
| model_bias | 0.48 to 0.52 | 0.4907 to 0.5116 in 60 runs | ss_1v62_m40 sample 9 | met | model, parameters from the core extracted |
| model_bias_stretch (stretch) | 0.495 to 0.505 | 0.4907 to 0.5116, 15 of 60 outside | | printed | as model_bias |
| model_correlation_stretch (stretch) | at most 0.01 | 0.000007 to 0.0070 | ss_1v62_m40 sample 11 | printed, met | as model_bias |
| model_agreement | at most 4 ns | 0.062 to 0.327 ns | ss_1v62_m40 | met | model against the core extracted, as offset |
| logic_failures | at most 0 | 0 | | met | sequencer RTL and model in Icarus |
| logic_checks | at least 1000 | 379267 checks | | met | as logic_failures |
| logic_reset | no unknown output | 0 cycles on the RTL and 0 on the routed netlist | | met | sequencer RTL, and the routed netlist with the kit's Verilog models |
| flow_route, flow_antenna | no violation | 0 and 0 | | met | routed sequencer |
| flow_derate | at least 5% | 5.1%, read back from the timing | | met | routed sequencer |
| setup_slow, hold_slow | at least 0 ns | 1.772 and 0.838 ns | | met | routed sequencer |
| setup_fast, hold_fast | at least 0 ns | 3.374 and 0.196 ns | | met | routed sequencer |
| count_fewest, count_most (project) | exactly 1 a pulse | 1 in 40 of 40 runs | | met | core extracted, receiver and bias schematic, bench controls through kit buffers |
| count_hold (project) | no change in hold | 0 in 40 of 40 runs | | met | as count_fewest |
| bridge_skew (project) | at most 0.5 ns | 0.011 to 0.014 ns | ss_1v62_m40 | met | as count_fewest |
| preamp_stability (project) | at least 45 deg | 56.6 to 57.9 deg | tt_1v80_27 | met | comparator schematic with the core's extracted wiring on five nets |
| preamp_stability_released (project) | at least 45 deg | 54.8 to 56.4 deg | tt_1v80_27 | met | as preamp_stability |
| preamp_gain (project) | at least 12 | 13.4 to 14.9 | ff_1v98_85 | met | as preamp_stability |
| model_bias_nominal (project) | 0.48 to 0.52 | 0.4954 to 0.5022 | ff_1v98_85 | met | model, parameters from the core extracted |
| model_agreement_20 (project) | at most 4 ns | 0.090 to 0.261 ns | ff_1v98_85 | met | as model_agreement |
| model_agreement_1450 (project) | at most 4 ns | 0.320 to 2.521 ns | ss_1v62_m40 | met | as model_agreement |

The five planted faults were all caught in the same run: the start-up injector removed (startup row), the regular-threshold device on the StrongARM's n input in both the schematic and the layout (model_bias_nominal), the discard bound one cycle short (logic_failures) and the asynchronous reset removed from the fire flop (logic_reset), and, in `signoff/core.toml`, the missing via3 on the bridge's P pin (LVS).

The drawn core is checked by `signoff run signoff/core.toml` in the same CI run: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, the extraction, the ramp on the core alone (0.3440 V) and the planted layout fault caught. The core measures 150.5 x 122.7 um (core.area_um2 = 17397 from its bounding box), and is drawn below.

![Drawn core](doc/core.png)

CI prints a CPU profile of every bench. Clean clones of e5f73af and of the signed-off core (ff04326) were run side by side on one 8-core machine: 113.6 against 190.4 CPU minutes, 0.60 of the signed-off core's total, not the third that the plan asks for, so the budget stays pending (`cpu_budget`). That run of e5f73af ended SIGNOFF FAIL on the power row alone, whose analog runs lacked the step stops of the other sequencer decks (design notes, section 5.21); ff244e9 gives them the stops and reads 182.86 uW (`signoff sim`, tt_1v80_27). CI's run of ff244e9 on a clean clone, alone on the same machine, ended SIGNOFF PASS on both configurations in 1044 s of wall time and 78.1 CPU minutes (model_bits 20.5, offset 19.2, pair 15.3, power 9.0), 0.46 of the signed-off core's 168.9 minutes in its own run on that kind of machine, so two cores would take about 40 minutes. `doc/cpu_profile.rst` gives the profiles bench by bench. The results table above is still that of e4a8048; the block runs, the offset trials' fire breakpoints and the step stops since then move the model, agreement and offset figures slightly (design notes, sections 5.15 to 5.18).

## 3 Use

`make sim` runs the whole circuit for 20 us of seeded exponential arrivals of 500 ns mean and prints each pair's intervals, its bit, whether it matches t2 > t1, and the wall time. It fails with a message when the sequencer does not load in the co-simulation or no pair is decided. `CORNER` selects tt_1v80_27 (the default), ss_1v62_m40 or ff_1v98_85, and `SEED` the arrivals.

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
| `make model` | builds the model's bit generator with Verilator into `build/model` |
| `make kit` | extracts every kit standard cell that the cells, benches and sequencer netlist use, so that decks simulate them with junction areas and inner wiring |
| `make logic` | the sequencer bench around the model and the reset test, in Icarus with HOLDOFF = 1600 (`make logic-bench`, `make logic-reset`), then the flow |
| `make bits` | the model_bits bench at one corner without mismatch: the model's parameters from the extracted core, then `N` bits (default 10^6), with the ones fraction, the lag-1 autocorrelation, each parameter and its source, and the wall time |
| `make plots` | the datasheet's curves from a values.csv of signoff (`VALUES`, `RUN` for the label) |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make flow` | the sequencer (HOLDOFF = 1600) through the stock OpenROAD flow on sky130hd into `build/flow`, with its violations, derate and slack |
| `make test` | the CI check: the sequencer for the decks, the kit cells, the model, the layout and the flow side by side, the tcltest suite, then `signoff run` on `signoff/ticora.toml` with `signoff/core.toml` beside it |

## 4 Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Verilator 5, Yosys with read_slang, Magic, netgen, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, tclsh 8.6 with tcllib, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only SIGNOFF PASS is signed off. `.ci/run` installs make, Tcl and tcllib from Debian where they are missing and stops when another tool is absent.

## 5 Pending

Everything not met or not built yet stands in `signoff/pending`, which CI prints. No row of the specification or of the project is open. CI's CPU total is 0.60 of the signed-off core's, not a third. The power bench's routed-sequencer runs stay at a reltol that the count bench has not qualified. top is not parked in the swap at ss, which the model measures and carries. The layout items are the ready replica's size, the StrongARM pair as a mirrored row and the plate wiring above the plan's aim. The datasheet is `doc/datasheet.rst`, and the design notes, the review table, the CPU profiles and the range crossings are in `doc/`.
