# merframe

merframe is one recording channel of a neural-interface array in IHP SG13G2, built from sg13_lv devices on
one 1.08 to 1.32 V supply. A capacitive-feedback preamplifier and a bias-starved second stage give 54 dB of
gain from the electrode pins, and a double-memory sample-and-hold with a switched-capacitor CDS amplifier
outputs the difference between consecutive frames. Every channel captures on one global STROBE, at
25 kframe/s from a 3.2 MHz CLK. A test mode lets a production tester read the gain from two DC levels on
TEST_IN.

```
 IN  ──[electrode]──┬─Cin─┐                                                ┌───── sample_hold_cds ──────┐
                    │     ├─ preamp ── OUT1 ─Cin2─ second_stage ── OUT2 ───┤ memory A ─┐                │
 REF ──[electrode]──┴─Cin─┘  (40 dB)             (14 dB, low-pass)         │ memory B ─┴─ CDS amp ── OUT│
 TEST_IN ── T-switch ── Ctest ─┘                                           └────────────────────────────┘
 IBIAS ── bias_distribution ── bias, VREF, OUTREF      CLK, STROBE, TEST_EN, RST_N ── sequencer ── phases
```

## Results

The tables are signoff's spec tables from `.ci/run` on a clean clone of commit eaf219a (2026-12-23), at the
typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C) corners. Every figure of the
channel is on the schematic with estimated wire loads. The core's own row is on its drawn and extracted
layout. The verdict of that run was SIGNOFF OPEN for the channel, where every row that missed is on the pending
list, and SIGNOFF PASS for the core.

In the channel's table, which is signoff's own output, the status of the midband gain, the supply rejection
and the model's agreement reads "met just after a reset only; fails once the summing nodes drift", and that
of the low-pass corner, the preamplifier and second-stage loop margins and the frame-difference gain at
typical reads "met just after a reset only".

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband gain at 1 kHz, second-stage output loaded by the core | at least 53, at most 55 | 54.654 | dB | slow | 53.733 | 54.654 | met on the schematic |
| High-pass corner | at most 5 | 20.119 | Hz | fast | 0.26739 | 20.119 | missed on the schematic |
| High-pass corner, stretch | at most 1 | 20.119 | Hz | fast | 0.26739 | 20.119 | missed on the schematic (stretch) |
| Low-pass corner | at least 5, at most 12 | 7.5793 | kHz | slow | 7.5793 | 8.2371 | met on the schematic |
| Input-referred noise, 10 Hz to 10 kHz, .noise plus the frame difference's kT/C estimate | at most 8 | 52.695 | uVrms | fast | 17.522 | 52.695 | missed on the schematic |
| Input-referred noise, stretch | at most 5 | 52.695 | uVrms | fast | 17.522 | 52.695 | missed on the schematic (stretch) |
| Input-referred supply rejection at 1 kHz, second-stage output | at least 50 | 74.058 | dB | slow | 74.058 | 77.577 | met on the schematic |
| CDS residual offset, both memories holding the same input, no trim, mean and 3 sigma | at least -2, at most 2 | 1.9075 | mV | fast, 3sigma of 30 samples | 0.69477 | 1.9075 | met on the schematic |
| Test-mode gain from two TEST_IN levels, against the gain for the same step at the signal input | at least -3, at most 3 | -3.678 | % | fast | -3.678 | -0.1648 | missed on the schematic |
| Analog supply power | at most 100 | 23.428 | uW | tt | 23.428 | 23.428 | met on the schematic |
| Frame-difference gain of the whole channel, 1 mVpp at 1 kHz, typical | at least 53.5, at most 54.5 | 54.255 | dB | tt | 54.255 | 54.255 | met on the schematic |
| Frame-difference gain of the whole channel, 1 mVpp at 1 kHz | at least 53, at most 55 |  | dB |  |  |  | not measured |
| Preamplifier loop phase margin | at least 60 | 110.01 | deg | tt | 110.01 | 115.79 | met on the schematic |
| Second-stage loop phase margin | at least 60 | 108.67 | deg | slow | 108.67 | 111.41 | met on the schematic |
| CDS amplifier loop phase margin, read phase | at least 60 | 83.349 | deg | slow | 83.349 | 88.405 | met on the schematic |
| Phase margin of the preamplifier's leakage servo loops, the worst of them | at least 60 |  | deg |  |  |  | not measured |
| Phase margin of the second stage's leakage servo loop | at least 60 |  | deg |  |  |  | not measured |
| Midband gain at 1 kHz at the second-stage output after power-up from 0 V and the servos' settling | at least 53, at most 55 |  | dB |  |  |  | not measured |
| Model gain at 1 kHz less the transistors' gain | at least -0.3, at most 0.3 | 0.0485 | dB | slow | 0.0199 | 0.0485 | met on the schematic |
| Self-checking sequencer bench around the model, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.3701 | ns | tt | 0.3701 | 0.3701 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.0975 | ns | tt | 0.0975 | 0.0975 | met |

The drawn core (signoff/merframe_core.toml, DRC and LVS clean, extracted capacitance):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CDS residual offset of the extracted core alone, both memories holding the same input, no trim, mean and 3 sigma | at least -2, at most 2 | 1.9193 | mV | fast, 3sigma of 30 samples | 1.0626 | 1.9193 | met |

The channel still has the first cut's input stage. Its preamplifier pair is 2 x 400 um2 of thin-oxide PMOS,
whose gate tunnelling current (about 87 pA a gate at typical, 320 pA at fast) has no path but the
pseudo-resistors. The current's shot noise sets the noise row several times over its limit, and at the fast
corner its conductance sets the high-pass corner. The whole-channel benches run from reset through the 2 ms
acquire phase and read within about 3 ms of the reset. The gain, noise, psrr and loops benches hold the
pseudo-resistor nodes with 1e20 H ties that carry that gate current, so their figures describe the state just
after a reset, not a settled one. Without the ties the summing nodes drift once amp_rst falls, until OUT2
leaves its range and the gain falls far below 53 dB, soonest at the fast corner, so the channel as built does
not keep its gain in use; the leakage item on the pending list stands for this. The servoed input stage on the
1 pF capacitor unit (bleeders on pos and neg, a trim with a PI servo on neg and on the second stage's summing
node, bias from IBIAS) is in the channel on the branch input-stage. There the continuous path settles at the
typical and fast corners, but ngspice finds no operating point at the slow corner yet, so the branch is not
merged; the note on the leakage servo cells has its figures. The second stage already uses the 1 pF unit. The
drawn core passes DRC and LVS and meets its offset row after extraction at every corner, but the channel's
benches still use the core's schematic. The pending list in signoff/pending has every open item, and
doc/notes/ has one note for each design failure met.

## Commands

| Command | What it does |
|---|---|
| `make test` | builds the sequencer for cosimulation and as a gate netlist, draws the core, runs the Python tests and the sequencer testbench, prints the pending list and runs `signoff run` on every configuration in signoff/ |
| `make channel` | runs the frames bench at the typical corner: reset, the 2 ms acquire phase and 19 frames of a 1 mVpp, 1 kHz tone |
| `make fullscale` | runs the whole channel with a 1 mVpp, 9.5 kHz tone at every corner and prints the OUT2 and OUT extremes, which no row judges, so sign-off does not run it |
| `make layout` | draws sample_hold_cds into build/gds/ and writes its picture, doc/sample_hold_cds_layout.png |
| `make model-bench` | runs the sequencer with the real-number model and prints its failures |
| `make model-records` | runs the production test at four TEST_IN levels on both parities and a 2048-frame spectrum on the model (doc/model_records.rst) |
| `make model-params` | writes model/channel_params.svh from the model bench's block simulations at the typical corner |
| `make flow` | takes the sequencer through the stock OpenROAD flow and prints its violations and slack |
| `make aggressor` | simulates the gate-level sequencer at transistor level over two short windows and writes benches/include/logic_aggressor.sp (about 10 minutes) |
| `make crossings` | runs the gain, loops and offset benches at the crossings of the supply, temperature and passive ranges |
| `make plots` | draws the datasheet's curves in doc/plots/ from the newest typical-corner runs under build/signoff |

`.ci/run` installs what it uses where it is missing and calls `make test`. On a clean clone of commit
67c677c with an empty HOME it took 5283 s of wall time on 8 cores and ended green, with the channel SIGNOFF OPEN
and the core SIGNOFF PASS. The frames bench is the longest single run: at typical, through the 2 ms acquire
phase and 19 frames with the logic aggressor, it took 64 minutes in that run and 63 CPU-minutes in a hand run
on an idle core (note on the frames bench's time), so it has a time-out of 120 minutes and CI runs well past its
aim of 30 minutes.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy and pytest (matplotlib for `make plots`), KLayout's
Python module in `$PYTHON_EXE`, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the
sign-off command installed on the build machine. `signoff run` judges every row of the specification at the
typical, slow and fast corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: ota_telescopic, pseudo_resistor, preamp, second_stage, bias_distribution, ota_folded_cascode, sample_hold_cds, channel |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the channel's real-number model in SystemVerilog, which describes the channel just after a reset and leaves out the summing nodes' drift, and its generated parameters |
| layout/ | the KLayout script that draws sample_hold_cds from the PDK's PCells |
| flow/ | the sequencer's run through the stock OpenROAD flow |
| benches/ | ngspice decks for the sign-off rows, the cosimulation wrapper of the sequencer and the logic aggressor |
| merframe/ | measurements in Python (frame-difference fit, test-mode gain, worst offset, the model bench) |
| scripts/ | the gate-netlist writer, the loop-gain deck and aggressor generators, and the plots |
| tests/ | pytest tests of the measurements, the sequencer testbench and its bench around the model |
| faults/ | the planted faults, each a patch that sign-off applies to a copy |
| doc/ | the datasheet, the design review table, the crossings and one note per design failure met |
| signoff/ | the sign-off configurations, the copies of the limits and the pending list |
| mk/ | the make rules of each part, and the configuration of the crossings |
