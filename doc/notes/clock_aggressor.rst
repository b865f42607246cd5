Clock aggressor in the frames bench
===================================

The frames bench should show the gain holding while logic beside the channel switches the shared supply at
every CLK edge. We model that logic by benches/include/logic_aggressor.sp, which draws from VDD, at every CLK
edge, four times the supply charge that the gate-level sequencer draws at transistor level. A deck instances
it on the bench's CLK and VDD::

   .include ../benches/include/logic_aggressor.sp
   xaggressor clk vdd vss logic_aggressor

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Use
   * - clk
     - the bench's CLK, read only (through a behavioural buffer, so it is not loaded)
   * - vdd
     - the shared logic supply, behind the bench's 1 ohm and 1 nH
   * - vss
     - ground
   * - edge (parameter)
     - time constant of the current pulse's low-pass, 1 ns by default

The subcircuit is two behavioural current sources from vdd to vss, one for rising and one for falling CLK
edges. A copy of CLK drives a low-pass of time constant ``edge`` (1 ns unless the instance sets it), and each
source is a multiple of that low-pass capacitor's current, so each edge delivers exactly its charge when CLK
swings the full supply. With the default a 1 ns CLK edge gives a pulse 1.2 ns wide at half height with no
steps in it. It is the bench's model of logic outside the IP, so it need not be built from kit devices. A
short ngspice test in tests/test_logic_aggressor.py checks that the subcircuit draws four times its charge on
each edge, with ``edge`` at 1 ns and at 3 ns.

Note that a first version took the slope from ``ddt()`` of the CLK copy. In a whole-channel deck it threw
VDD to 0 V and 1.9 V at single edges, so ngspice crawled, and the capacitor current replaced it.

Measurement
-----------

``make aggressor`` (scripts/logic_aggressor.py) writes the include. It runs the gate netlist of
``make gates`` at transistor level for two windows of 8 CLK periods (2.5 us) each, one at frame 20 of the
acquire phase and one at frame 53, after it. Running from reset would need milliseconds at transistor level,
so the script first runs the same netlist in Icarus with the cells' Verilog models, reads every flip-flop's
state a quarter period before the window, and starts ngspice from those states with ``.ic`` on each
flip-flop's slave latch. Both ends of each window are compared with Icarus, output by output, and any
difference stops the script. STROBE comes at the fourth rising edge of each window. Every output drives a
sg13g2_buf_1 and a sg13g2_inv_1 on a supply of their own, as in the channel, and the logic's VDD is fed through
1 ohm and 1 nH as in the benches.

The charge of an edge is the supply charge over the half period that follows it, so it includes the
leakage of that half period (32 nA at the operating point, about 5 fC). The model uses the largest rising and
the largest falling charge of both windows on every edge, which is about twice the charge of an ordinary
edge.

Figures
-------

Run: ``make aggressor``, build/logic/aggressor, tt, 1.2 V, 27 C, 3.2 MHz, gate netlist of rtl/sequencer.sv with
the acquire phase and servo_hold (199 cells).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - acquire window
     - frames window
   * - logic supply power, average over 7 periods with one capture
     - 4.49 uW
     - 4.24 uW
   * - rising edge, capture (STROBE accepted)
     - 949.9 fC
     - 862.9 fC
   * - rising edge, others (mean)
     - 564.6 fC
     - 504.0 fC
   * - falling edge as STROBE rises
     - 887.8 fC
     - 868.4 fC
   * - falling edge, others (mean)
     - 605.1 fC
     - 591.2 fC
   * - time points, ngspice CPU time
     - 5268, 326 s
     - 5234, 319 s

Most of the charge is the clock itself, in the clock tree and the clock inverters of the 44 flip-flops. The
rising edge that accepts STROBE and the falling edge half a period before it, when STROBE reaches the
next-state logic, about double it. Over a whole frame the sequencer draws about 3.1 uA (3.7 uW), in line with
the earlier figure in the note on the sequencer. The acquire window draws a little more, because the startup
count is still running there.

The include carries 4 × 949.9 fC = 3.80 pC on every rising edge and 4 × 887.8 fC = 3.55 pC on every falling
edge, which is an average current of 23.5 uA at 3.2 MHz. Its rising-edge pulse peaked at 2.45 mA with the earlier
3.88 pC, so it is about 2.4 mA now (scaled, not rerun).

The transistor-level runs cost about 120 s of CPU per simulated microsecond with the 1 nH supply, more than
twice the figure in Simulation cost of the gate-level sequencer for a supply through 1 ohm alone, so the two
windows take about 10 minutes of CPU. ``make aggressor`` runs them two at a time and stays out of CI.

In a whole-channel deck
-----------------------

We put the include into the frames deck (tt, the RTL under d_cosim) and ran its first 100 us by hand,
without and with the aggressor. The runs were made while designing and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - First 100 us of the frames deck
     - no aggressor
     - ``edge`` 1 ns
     - ``edge`` 3 ns
   * - VDD, lowest and highest after 20 us
     - 1.1986, 1.2017 V
     - 1.1927, 1.2032 V
     - 1.1975, 1.2008 V
   * - time points
     - 12160
     - 49138
     - 42669
   * - ngspice CPU time
     - 52 s
     - 201 s
     - 156 s

The aggressor costs about 60 time points a CLK edge, so it makes the deck about four times slower. A slower
edge helps a little. On-chip decoupling on VDD, which the benches leave out, is the other lever, and it has
not been tried with this version.

First attempt
-------------

We first tried an aggressor of four kit flip-flops (sg13g2_dfrbp_1) toggling on both CLK edges, each driving
a sg13g2_buf_16 into six sg13g2_inv_16, on the bench's VDD node behind 1 ohm and 1 nH. It drew 4.77 uA at tt
and took 371 s of CPU for 42 us alone. With its reset tied off, the whole-channel operating point failed
(every node NaN) as soon as it was in the deck, and every CLK edge rang the 1 nH inductor against the small
capacitance on VDD, so ngspice took about 400 time points an edge. Those figures come from standalone runs
made while designing and not kept in the project.
