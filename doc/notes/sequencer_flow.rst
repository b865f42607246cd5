Sequencer through the OpenROAD flow
===================================

We take rtl/sequencer.sv through the kit's stock OpenROAD flow for ihp-sg13g2 to a routed block, to show that
the RTL places, routes and closes timing at both Liberty corners. The flow reads the SystemVerilog with
Yosys' read_slang (``SYNTH_HDL_FRONTEND = slang``), so no separate netlist is handed to it. Nothing from this
run goes into the channel's benches, which keep the netlist from ``make gates``.

The bench ``flow`` in signoff/merframe.toml runs ``flow/run``, which starts from an empty build/flow every
time. It prints the router's violation count and the worst slack at each corner, and it takes about two
minutes. ``make flow`` runs the same script.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - flow/config.mk
     - the flow's design settings (both corners repaired, hold margin 0.1 ns, 35 % utilisation, clock tree
       clusters of 8 for the Liberty fanout limit, plain fillers only)
   * - flow/sequencer.sdc
     - CLK at 312.5 ns with 0.1 ns uncertainty, 5 % early and late derate on cells and nets, port delays of
       20 % of the period, sg13g2_buf_4 drivers and 10 fF loads
   * - flow/report.tcl
     - one corner a session: extraction, path reports and the worst setup and hold slack
   * - flow/run
     - the flow up to ``route``, then report.tcl at slow and fast

Timing
------

Each corner is timed in an OpenROAD session of its own, with only that corner's Liberty loaded, the clock
propagated and the design's own SDC read again. The slow corner is sg13g2_stdcell_slow_1p08V_125C and the fast
one sg13g2_stdcell_fast_1p32V_m40C. Recovery and removal checks on the reset tree are included. The nets come
from one OpenRCX extraction with the platform's rules, and the same SPEF is read at both corners, so the
corners differ in cell delay but not in RC. For the short nets of this block that matters much less than
the clock uncertainty.

With a 312.5 ns period setup is never close. The worst case at both corners is hold, where the clock tree's
skew and the 0.1 ns uncertainty meet a flip-flop feeding its own input through one gate. The flow's repair
added 15 hold buffers at the clock tree stage.

Results
-------

Run: bench flow (``signoff sim signoff/merframe.toml flow``), tt label only, figures from the slow and fast
Liberty corners with 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Row
   * - violations after detailed routing
     - 0
     - flow_drc
   * - worst slack at slow (hold, startup_count[5] to itself)
     - 0.374 ns
     - slack_slow
   * - worst slack at fast (hold, startup_count[5] to itself)
     - 0.098 ns
     - slack_fast
   * - setup slack at slow / fast
     - 92.80 / 93.29 ns
     -
   * - cells after synthesis, area
     - 210, 3701 um²
     -
   * - core area, utilisation
     - 10048 um², 37 %
     -

The setup figure is the falling-edge phases (cds_rst, a_rst, b_rst, acquire) against the output delay, which
gives them half a period less.

Limits of this run
------------------

The violation count is the detailed router's own. The fillers go in after it, and no layout DRC or LVS is
run on the result (the flow's ``make lvs`` target does not run as installed). Path reports and the check of
unconstrained endpoints are left in build/flow as sequencer_slow.* and sequencer_fast.*.
