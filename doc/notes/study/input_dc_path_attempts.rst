Trim servo attempts 29 to 48
============================

Every attempt ran at tt (27 C, 1.2 V), ss (0 C, 1.08 V) and ff (70 C, 1.32 V) without mismatch, with amp_rst
held for 1 s, a 2 ms acquire phase and normal mode to 4 s. OUT1 is given against its target (1.05 x VREF,
0.47, 0.50 and 0.44 V at tt, ss and ff). "Peak" is the largest error from 10 ms after the acquire phase to
the end of the run. Each attempt is a variant of the study deck; attempt 45 is the one kept in ``input_dc_path.sp``.

29. proto11: 40 pA PMOS trim referenced to the sense diode, constant 200 nA NMOS sense pair (4u/0.5u), C1 2 pF,
    C2a 0.3 pF, C2b 40 pF, Cf preset to VOUT1 in reset, g held at the trim centre. No latch-up. End +97, +87 and +17 mV.
30. As 29 with a 0.15u/1u sense pair at 100 nA. End +33, +88, +23 mV.
31. Sense at 100 nA in acquire and 5 nA in normal mode, trim referenced to a replica diode. End +96, +87, +8 mV,
    ss swings by 0.3 V. About 1 pA was found leaving X (later traced to GMIN, see 35).
32. proto12: PMOS-input sense amplifier with an NMOS mirror, NMOS sink trim pair and matched sink on pos.
    End +97, +6, +24 mV, 80 to 143 mV at 100 ms.
33. PMOS cascodes holding the sense pair's drains at VOUT1. End +96, +87, -27 mV.
34. C2b switch gates moved off the rails. End +94, +87, -80 mV, still about 1 pA from X.
35. ``gmin=1e-15``. ngspice's default GMIN of 1e-12 S inside the OSDI MOS models had put 0.5 to 1 pA on X in every
    earlier run. End -0.6, +1.1, -81 mV. Peaks 87 and 61 mV at tt and ss, ff offset from 0.15 pA of sense gate current.
36. Sense tail off in reset, which removed a 30 mV kick on g at the release. Peaks 88, 63 and 81 mV.
37. Constant 100 nA sense bias, 0.15u/0.5u sense pair, trim reference copying the mirror diode, X tied to cfo in
    reset. Peaks 12, 27 and 1 mV. End 0, +2.4, -0.5 mV.
38. Closed C2b switch gate back to 0 V (the diode-level gate left it in subthreshold at ss). Peaks 17, 37, 1 mV.
39. Holds released 20 us after amp_rst. No change (17, 37, 1 mV).
40. Acquire integrator resistor biased at 100 nA instead of 300 nA. Peaks 6.5, 18.4, 1.1 mV.
41. Acquire bias 30 nA. Peaks 1.3, 9.7, 1.2 mV, end +0.3, +3.7, -0.6 mV. Goal 1 met, but see 43 and 45.
42. As 41 with +11 pA and -11 pA into neg. ff: -7.8 to +2.1 mV and +5.1 to +6.7 mV (trim at 33.3 and 11.4 pA
    of 40). tt and ss, not required: peaks 37 and 96 mV at +11 pA, 57 and 89 mV at -11 pA.
43. Loop gain of 41 (proto12ac, break at the trim gate, 1e15 H and 1e3 F). ff: 34 Hz, 10 degrees; the operating
    point failed at tt and ss. The open switches on X and xb, with their gates on VOUT1, are in subthreshold and
    shunt the 100 GOhm integrator resistor with about 0.2 GOhm at ff, which is also why 41 settled so well.
44. As 41 with the trim reference 0.1 V above the mirror diode. Offset -3 mV at X, stored x20 on C2b. Peaks 40,
    109, 6 mV.
45. As 41 with the open switches' gates on vsl (a PMOS diode below VOUT1). Peaks 18.9, 11.1 and 39.4 mV, end
    +18.3, +5.8, -6.8 mV. tt holds 55 fA of leakage at X across the integrator resistor; ff drifts to -39 mV
    within 300 ms and recovers by 2 s.
46. Loop gain of 45 from its settled state (nodesets from a 4 s run, itl1 2000). tt: 76.6 degrees at 1.26 Hz,
    ff: 104 degrees at 0.88 Hz, break current -6 fA and -87 fA. ss: the operating point falls to a starved trim,
    no result.
47. As 45 with +11 pA and -11 pA into neg. The trim reaches balance (ff 33.2 and 11.3 pA of 40), but the acquire
    phase ends with g 20 mV short of it. ff peaks -100 and +68 mV, tt -125 and +94 mV, ss -118 and +89 mV.
48. As 45 with the acquire resistor at 100 nA. Peaks 20.4, 20.4 and 33 mV.
