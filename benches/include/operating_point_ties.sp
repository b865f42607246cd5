* operating-point ties of the continuous path and the core, shared by the gain, noise and psrr benches
* ngspice cannot converge on nodes held only by the pseudo-resistors (tens of TOhm at typical and slow). Each
* pseudo-resistor node is tied to one end through 1e20 H, which fixes the operating point that a reset leaves
* and is open from 1e-4 Hz up, about 1e16 Ohm against at most 4e15 Ohm of pseudo-resistor.
lhold_pre_n_b out1 xpreamp.neg 1e20
lhold_pre_n_1 xpreamp.xpr_n.n1 xpreamp.neg 1e20
lhold_pre_n_2 xpreamp.xpr_n.n2 xpreamp.neg 1e20
lhold_pre_n_3 xpreamp.xpr_n.n3 xpreamp.neg 1e20
lhold_pre_n_4 xpreamp.xpr_n.n4 xpreamp.neg 1e20
lhold_pre_n_5 xpreamp.xpr_n.n5 xpreamp.neg 1e20
lhold_pre_n_6 xpreamp.xpr_n.n6 xpreamp.neg 1e20
lhold_pre_n_7 xpreamp.xpr_n.n7 xpreamp.neg 1e20
lhold_pre_p_b vref xpreamp.pos 1e20
lhold_pre_p_1 xpreamp.xpr_p.n1 xpreamp.pos 1e20
lhold_pre_p_2 xpreamp.xpr_p.n2 xpreamp.pos 1e20
lhold_pre_p_3 xpreamp.xpr_p.n3 xpreamp.pos 1e20
lhold_pre_p_4 xpreamp.xpr_p.n4 xpreamp.pos 1e20
lhold_pre_p_5 xpreamp.xpr_p.n5 xpreamp.pos 1e20
lhold_pre_p_6 xpreamp.xpr_p.n6 xpreamp.pos 1e20
lhold_pre_p_7 xpreamp.xpr_p.n7 xpreamp.pos 1e20
lhold_st2_b out2 xstage2.neg 1e20
lhold_st2_1 xstage2.xpr.n1 xstage2.neg 1e20
lhold_st2_2 xstage2.xpr.n2 xstage2.neg 1e20
lhold_st2_3 xstage2.xpr.n3 xstage2.neg 1e20
lhold_st2_4 xstage2.xpr.n4 xstage2.neg 1e20
lhold_st2_5 xstage2.xpr.n5 xstage2.neg 1e20
lhold_st2_6 xstage2.xpr.n6 xstage2.neg 1e20
lhold_st2_7 xstage2.xpr.n7 xstage2.neg 1e20

* memory B holds with every switch open
lhold_top_b xcore.top_b vref 1e20
lhold_bot_b xcore.bot_b vref 1e20
