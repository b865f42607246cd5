Sequencer
=========

The sequencer turns CLK and the global STROBE into the switch phases of the sample-and-hold and its CDS read,
brings the amplifiers up after reset, and runs the tester's gain sequence. It is a 7-bit cycle counter that
restarts at every accepted STROBE and stops at 127, a flag that says which memory is the new one, a 13-bit
startup count and a small test-mode state. Every phase is a
register of its own, decoded from the next state, so no output can glitch. Where one switch opens and another
closes on the same node, the second one closes half a period later on the opposite CLK edge, or a whole period
later.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 3.2 MHz bench clock
   * - strobe
     - in
     - global frame strobe, sampled on the rising CLK edge
   * - test_en
     - in
     - test mode request, sampled with an accepted STROBE
   * - rst_n
     - in
     - asynchronous assert, released through a two-stage synchroniser
   * - a_bot, b_bot
     - out
     - bottom plate of memory A or B to VREF
   * - a_track, b_track
     - out
     - top plate of the memory to OUT2 (low: T-switch midpoint at VREF)
   * - a_rst, b_rst
     - out
     - both plates of the memory to VREF
   * - a_new, b_new
     - out
     - the memory is the new frame, its top faces OUT
   * - a_old, b_old
     - out
     - the memory is the old frame, its top goes to the CDS summing node
   * - cds_rst
     - out
     - CDS amplifier in reset, OUT at OUTREF
   * - test_sel
     - out
     - Ctest's far plate on TEST_IN (low: on VREF)
   * - amp_rst
     - out
     - preamplifier and second stage in reset
   * - servo_hold
     - out
     - leakage servos' integrators held on their reset levels
   * - acquire
     - out
     - leakage servos in their acquire phase, the integrators' pseudo-resistors bypassed

Normal frames
-------------

The rising CLK edge that samples STROBE high is cycle 0. X is the memory captured at that edge and Y is the
other one. The table gives the edge on which each output changes, in CLK periods after cycle 0. The phases
reach the pins 2.2 ns after the CLK edge in the cosimulation wrapper (bridges and d_cosim delay).

.. list-table::
   :header-rows: 1
   :widths: 20 15 15

   * - Output
     - Rises
     - Falls
   * - x_bot
     - 61 (as Y)
     - 0
   * - x_track
     - 63 (as Y)
     - 1
   * - cds_rst
     - 60.5
     - 1.5
   * - x_new, y_old
     - 2
     - 60
   * - y_rst
     - 60.5
     - 62.5
   * - y_bot
     - 61
     - 0 of the next frame
   * - y_track
     - 63
     - 1 of the next frame

X and Y swap at every accepted STROBE. A STROBE is accepted from cycle 120 on, so one that comes earlier is
ignored. Without a STROBE the counter stops at cycle 127, X holds and Y keeps tracking until one comes.

After reset
-----------

While RST_N is low both memories are reset (x_bot, x_rst high), the CDS amplifier and both gain stages are in
reset, and acquire and test_sel are low. After the synchroniser releases, the counter starts at cycle 60 with
memory A as Y, so A is reset and tracks before the first capture and B keeps the VREF that it held in reset.

A startup count of CLK periods then takes the amplifiers through two phases. It is separate from the frame
counter, so it runs whether STROBE comes or not, and only the next RST_N starts it again. Times are in CLK
periods after the synchroniser's release.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15

   * - Phase
     - Output high
     - From
     - To
   * - amplifier reset
     - amp_rst
     - RST_N
     - 128
   * - servo hold
     - servo_hold
     - RST_N
     - 192
   * - servo acquire
     - acquire
     - 128.5
     - 6528.5
   * - normal operation
     - neither
     - 6528.5
     - next RST_N

The amplifier reset lets bias and references settle with the summing nodes clamped. servo_hold stays high
for 64 periods (20 us) after amp_rst falls, so the servos' integrators start the acquire phase once the
release has settled. In the acquire phase
the leakage servos of both stages run with their integrators' pseudo-resistors bypassed, so they settle with
a corner near 1 kHz instead of taking seconds. acquire rises on the falling CLK edge after amp_rst falls,
following the rule that a phase taking over from another starts half a period later.

The acquire phase lasts 6400 periods (50 frames, 2 ms). This is a design figure with a cost. Every
whole-channel bench has to simulate through it, which takes about 20 minutes of CPU at 0.6 s per simulated
microsecond, so the count is worth shortening once the servos' settling time is known.

TEST_EN is refused until the acquire phase has ended and one full frame has run after it. The first STROBE
accepted after acquire falls starts that frame and is refused, and the next accepted STROBE is the earliest
that can start a test sequence. A STROBE on the last rising edge of the acquire phase does not count, because
acquire is still high for half a period of that frame. For example, with a STROBE every 128 periods and one
at period 68, the STROBEs at 6468 and 6596 are refused and the one at 6724 (2.10 ms after the release) starts
the sequence.

Test sequence
-------------

The sequence starts at a STROBE that finds TEST_EN high (S0) and then runs to its end whatever TEST_EN does.
Counting STROBEs from S0:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - STROBE
     - What happens
   * - S0
     - The tracking memory captures the zero frame (Z) as in a normal frame, and the normal read follows.
       test_sel rises at cycle 2. The other memory (W) is reset at cycle 60 and tracks from cycle 63.
   * - S1 to S3
     - No swap. Z holds with every switch open, W keeps tracking and the CDS amplifier stays in reset.
   * - S4
     - W captures the step frame. The read of cycles 2 to 59 gives OUT − OUTREF = V(W) − V(Z), valid from
       cycle 12. test_sel falls at cycle 60.
   * - S5
     - Normal frames again, Z captures first.
   * - S9
     - Earliest STROBE that accepts TEST_EN again, so Ctest has been back on VREF for at least four frames.

Which memory holds the zero frame depends on the parity at S0, and the result is read at S4 either way. RST_N
ends a sequence at any point.

Building and running
--------------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Target
     - Result
   * - ``make rtl-sim``
     - build/logic/sequencer.vvp, the Icarus build that d_cosim loads
   * - ``make rtl-test``
     - runs tests/rtl/tb_sequencer.sv, prints one line per case, ``failures`` and ``unknown_outputs``, and exits
       non-zero on any failure
   * - ``make logic-reset``
     - the same testbench, printing only ``unknown_outputs`` for the sign-off reset row
   * - ``make gates``
     - Yosys netlist on sg13g2 cells (typ_1p20V_25C) and build/logic/sequencer_gates.sp
   * - ``make gates-test``
     - the same testbench on the gate netlist, with the cells' Liberty functions and no delays
   * - ``make aggressor``
     - the gate netlist at transistor level over two short windows, for the supply charge per CLK edge, and
       benches/include/logic_aggressor.sp (see the note on the clock aggressor). It takes about 10 minutes of
       CPU and stays out of CI.
   * - ``make flow``
     - the RTL through the stock OpenROAD flow, routed and timed at slow and fast (see the note on the
       sequencer through the OpenROAD flow)

The testbench checks every output against a cycle model of the tables above after each CLK edge, and on every
change checks that it happened on its own edge, only once, and that no conflicting switch is closed or was
opened less than half a period earlier. amp_rst and acquire are such a pair. Its 14 cases cover both memory
parities of the test sequence, and the acquire phase after the first release, after a reset during a test
sequence and after a reset inside the acquire phase itself. In those cases STROBE comes on the last edge of
the acquire phase or on the first edge after it, with TEST_EN high throughout.

Gate netlist
------------

The Yosys netlist has 194 cells (42 flip-flops, 3480 um2). The 13-bit startup count and acquire take seven
flip-flops more than the 7-bit reset count they replaced. The SPICE subcircuit adds two copied flip-flops (see
Merged phase registers in the gate netlist), for 196 cells and 2298 MOS devices. Six outputs whose reset
state is high (a_bot, b_bot, a_rst, b_rst, cds_rst, amp_rst) leave their flip-flop through one sg13g2_inv_1,
because the library has no settable flip-flop outside its scan cells. An inverter on a register cannot glitch,
so the hand-over rules still hold, with about one gate delay of skew against the other phases.

At tt the gate netlist at transistor level draws 3.0 uA from VDD (3.02 uA while counting before the first
STROBE, 3.01 uA over the first 7.2 us of a frame, each output loaded by a sg13g2_buf_1 and a sg13g2_inv_1).
Those runs predate the acquire phase. With it, two windows of eight periods around a capture draw 4.35 uW in
the acquire phase and 4.10 uW after it, or about 3.1 uA over a whole frame (see the note on the clock
aggressor). A whole frame has not been simulated, because the runs stop on numerical trouble (see
Simulation cost of the gate-level sequencer).

Cosimulation wrapper
--------------------

benches/include/sequencer_cosim.sp has the ports of sequencer_gates and runs the RTL in d_cosim. Inputs go
through ADC bridges with one threshold at VDD/2 and the outputs through DAC bridges that swing from 0 to
``{vdd}`` with 1 ns edges. A deck uses it like this::

   .include ../benches/include/sequencer_cosim.sp
   xsequencer clk strobe test_en rst_n a_bot a_track a_rst a_new a_old b_bot b_track b_rst b_new b_old
   + cds_rst test_sel amp_rst servo_hold acquire vdd vss sequencer_cosim

The model line names the Icarus build as ``$ROOT/build/logic/sequencer.vvp``. Under signoff, ``$ROOT`` is
replaced by the project's root and the file is linked into the run folder. ngspice lowers the case of the path,
so a deck run by hand must be started in a folder holding a link named ``$root`` to the project's root
(``ln -s /path/to/merframe '$root'``). Two instances in one deck crash ngspice, so a deck holds one.
