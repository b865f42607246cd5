# merframe datasheet

merframe is one recording channel for a neural-interface array in IHP SG13G2. It amplifies the
difference between a recording electrode (IN) and a reference electrode (REF) by 54 dB, samples the result
on a global STROBE at 25 kframe/s, and outputs the difference between the last two frames as OUT − OUTREF.
Every channel of an array captures on the same CLK edge, so the frames line up across the array. A test
mode lets a production tester read the gain with two DC levels on TEST_IN instead of a microvolt source.

The channel runs from one 1.08 to 1.32 V supply, shared with the sequencer's logic, over 0 to 70 C.

## Block diagram

```
 IN  ──[electrode]──┬─Cin─┐                                                 ┌──── sample_hold_cds ────┐
                    │     ├─ preamp ── OUT1 ─Cin2─ second_stage ── OUT2 ────┤ memory A ─┐             │
 REF ──[electrode]──┴─Cin─┘  (40 dB)              (14 dB, low-pass)         │ memory B ─┴─ CDS ── OUT │
 TEST_IN ── T-switch ── Ctest ─┘                                            └─────────────────────────┘
 IBIAS ── bias_distribution ── bias, VREF, OUTREF        CLK, STROBE, TEST_EN, RST_N ── sequencer ── phases
```

The preamplifier is a PMOS-input telescopic cascode OTA with 11.2 pF input capacitors on each side and
0.1 pF of feedback, built from one 0.1 pF MIM unit, and stacked MOS pseudo-resistors across the feedback
capacitors set its high-pass corner. The second stage is the same OTA with a small strong-inversion pair,
5 pF of input and 1 pF of feedback capacitance, and its starved bias sets the low-pass corner. Two 1 pF memories sample OUT2 with bottom-plate switches,
and a folded-cascode CDS amplifier reads them in series so that OUT − OUTREF is the new frame less the old
one, with the amplifier's offset stored during its reset.

The thin-oxide input pair passes tens to hundreds of pA of gate tunnelling current into the summing nodes,
which only the pseudo-resistors can carry, so this input stage does not reach a steady state. Without the
benches' operating-point ties (see the results) the summing nodes drift after amp_rst falls until OUT2
leaves its range and the gain falls far below 53 dB, soonest at the fast corner, so the channel as built
does not keep its gain in use. A leakage servo on each summing node, which the sequencer's servo_hold and
acquire outputs already serve, is the planned fix and is not in this version.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| IN, REF | analog in | AC coupled | recording and reference electrodes |
| TEST_IN | analog in | VREF ± 40 mV from the tester | level coupled through Ctest in test mode |
| IBIAS | current in | 1 uA into the pin | the only bias reference |
| OUT2 | analog out | VREF ± 0.25 V | second-stage output, for probing |
| OUT, OUTREF | analog out | OUT − OUTREF within ±0.35 V | frame difference, valid in cycles 12 to 59 |
| CLK | digital in | 3.2 MHz | frame clock |
| STROBE | digital in | one CLK period every 128, changed on the falling CLK edge | global capture |
| TEST_EN | digital in | sampled with STROBE | starts a test sequence |
| RST_N | digital in | asserted asynchronously, released synchronously | puts every switch in its reset state |
| VDD, VSS | supply | 1.08 to 1.32 V | shared with the sequencer |

OUT and OUTREF can drive a 2 pF column line each. OUT2 can drive a 1 pF probe.

## Frame timing

A frame is 128 CLK periods (40 us). The rising CLK edge that registers STROBE is cycle 0 in every channel.
Memories X and Y swap roles every frame.

```
cycle        0   1   2       6          12                          59  60  62                      127
CLK         _|‾|_|‾|_|‾|_ ... _|‾|_ ... _|‾|_ ...                ... |‾|_|‾|_|‾|_ ...            ... |‾|_
STROBE    ‾‾‾|___________________________________________________________________________________|‾‾‾|
X bottom  ‾‾‾|________________________________________________________________________ (holds)
X top     ‾‾‾‾‾‾‾|____________________________________________________________________ (holds)
Y bottom  _______________________________________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ (tracks)
CDS reset ‾‾‾‾‾‾‾‾‾‾|________________________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
OUT                 <  settling  >< valid: new frame − old frame (15 us) >
```

A STROBE is accepted from cycle 120 on; an earlier one is ignored. Without a STROBE the frame stops at
cycle 127 with X holding and Y tracking until one comes.

After RST_N is released the amplifiers stay in reset for one frame. After power-up, hold RST_N low until
OUTREF has settled, because amplifiers that leave reset while VREF still rises keep an offset at OUT1 and
OUT2 that takes much of OUT2's range. After the reset frame the sequencer raises its acquire output for 50
frames (2 ms), whether or not STROBE comes, for the summing nodes' servos to settle with a fast corner.
TEST_EN is accepted only after the acquire phase and one more full frame.

## Test procedure

The test mode couples a tester step from TEST_IN through Ctest (one capacitor unit) into the preamplifier's
input, so that the step at the input is Ctest/Cin = 1/112 of the TEST_IN step.

1. Hold RST_N low and read OUT2, which sits at VREF plus the second stage's offset. Set TEST_IN to that
   reading plus 30 mV.
2. Release RST_N and run CLK and STROBE for at least 52 frames (the reset frame, the acquire phase and one
   normal frame).
3. Raise TEST_EN before a STROBE. At that STROBE the sequencer captures a zero frame in one memory, switches
   Ctest's far plate from VREF to TEST_IN at cycle 2, holds the zero frame for three more STROBEs and captures
   the step frame at the fourth. Read OUT − OUTREF in cycles 12 to 59 of the frame that follows the fourth
   STROBE (d₊).
4. After at least three more STROBEs, repeat with TEST_IN at the reading less 30 mV (d₋).
5. The gain is (d₊ − d₋) / ((TEST_IN₊ − TEST_IN₋) × Ctest/Cin).

The difference of the two results cancels VREF and the CDS amplifier's offset.

## Results

The figures below come from sign-off's run in `.ci/run` on a clean clone of commit eaf219a. The channel's
rows are on the schematic with estimated wire loads; the core's own row is on its extracted layout. Rows
marked missed are not met, and signoff/pending gives the reason for each. The continuous path's rows (gain,
pass band, noise, supply rejection, loop margins) are taken with 1e20 H ties on the pseudo-resistor nodes,
which carry the input pair's gate current (the gain, noise and psrr benches print it: about 87 pA on each
preamplifier input at tt and 317 pA at fast), so they describe the state just after a reset.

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

Drawn and extracted core:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CDS residual offset of the extracted core alone, both memories holding the same input, no trim, mean and 3 sigma | at least -2, at most 2 | 1.9193 | mV | fast, 3sigma of 30 samples | 1.0626 | 1.9193 | met |

The full-scale tone (1 mVpp at 9.5 kHz, `make fullscale`, schematic) reads a frame gain of 50.65, 50.32 and
49.28 dB at tt, slow and fast. OUT2 swings +0.176/−0.209, +0.192/−0.171 and +0.065/−0.280 V about VREF, so
it leaves its ±0.25 V range at the fast corner, where the input stage's drift has moved it 0.11 V down. OUT
stays within 0.32 V of OUTREF at every corner.

The kT/C of a frame difference is an estimate, not a simulation: two 1 pF memories and the 0.3 pF
offset-storage capacitor give 0.30 uVrms referred to the input at 27 C, which the noise row adds to the
.noise result of the continuous path.

![Gain to OUT2](plots/gain.png)
![Input-referred noise](plots/noise.png)
![Frame differences](plots/frames.png)
![Test-mode sequences](plots/testmode.png)
![Drawn core](sample_hold_cds_layout.png)
