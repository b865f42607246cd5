* sample_hold_cds: double-memory sample-and-hold with the flip-around CDS read
.subckt sample_hold_cds in out outref vref ib a_bot a_bot_b a_track a_track_b a_rst a_rst_b a_new a_new_b a_old a_old_b
+ b_bot b_bot_b b_track b_track_b b_rst b_rst_b b_new b_new_b b_old b_old_b cds_rst cds_rst_b vdd vss

* memory A
* Three 1/3 pF units make 1 pF, so that the switch charge and the plate parasitics on the floating read nodes
* leave under 0.35 mV of a full-scale previous difference.
xca1 top_a bot_a cap_cmim w=14.85u l=14.85u
xca2 top_a bot_a cap_cmim w=14.85u l=14.85u
xca3 top_a bot_a cap_cmim w=14.85u l=14.85u

* top-plate T-switch
* Half-micron gates settle the 1 pF memory within six cycles of tracking at ss, 1.08 V.
xtrack_in_a_n in a_track mid_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrack_in_a_p in a_track_b mid_a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrack_top_a_n mid_a a_track top_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrack_top_a_p mid_a a_track_b top_a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmid_a mid_a a_track_b vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bottom plate and reset
* The bottom plates sample on OUTREF, not VREF. The new memory's bottom plate then joins sum without a step, and
* its Metal5 plate parasitic adds no offset.
xbot_a_n bot_a a_bot outref vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbot_a_p bot_a a_bot_b outref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrst_top_a top_a a_rst vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrst_bot_a_n bot_a a_rst outref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrst_bot_a_p bot_a a_rst_b outref vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* read switches
* The old memory's bottom plate faces out and the new one's faces sum, and the top plates are joined.
* The new switches' channel charge sets the read offset. With halves like the old switches' the drawn cell reads
* about 1 mV low, so the PMOS halves are wide and the NMOS halves narrow, which puts the plain offset about 0.3 mV
* above zero. B's PMOS is wider than A's because the drawing gives the reads in which B is new another 0.4 mV of
* negative offset.
xold_a_n bot_a a_old out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xold_a_p bot_a a_old_b out vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnew_a_n bot_a a_new sum vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xnew_a_p bot_a a_new_b sum vdd sg13_lv_pmos w=1.21u l=0.13u ng=1 as=0.4114p ad=0.4114p ps=3.1u pd=3.1u

* memory B
xcb1 top_b bot_b cap_cmim w=14.85u l=14.85u
xcb2 top_b bot_b cap_cmim w=14.85u l=14.85u
xcb3 top_b bot_b cap_cmim w=14.85u l=14.85u

* top-plate T-switch
xtrack_in_b_n in b_track mid_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrack_in_b_p in b_track_b mid_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrack_top_b_n mid_b b_track top_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrack_top_b_p mid_b b_track_b top_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmid_b mid_b b_track_b vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bottom plate and reset
xbot_b_n bot_b b_bot outref vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbot_b_p bot_b b_bot_b outref vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrst_top_b top_b b_rst vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrst_bot_b_n bot_b b_rst outref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrst_bot_b_p bot_b b_rst_b outref vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* read switches
xold_b_n bot_b b_old out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xold_b_p bot_b b_old_b out vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnew_b_n bot_b b_new sum vss sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
xnew_b_p bot_b b_new_b sum vdd sg13_lv_pmos w=1.29u l=0.13u ng=1 as=0.4386p ad=0.4386p ps=3.26u pd=3.26u

* top-plate join
* Two gates in parallel close the join in either read polarity without decoding the phases.
xjoin_a_n top_a a_new top_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjoin_a_p top_a a_new_b top_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjoin_b_n top_a b_new top_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xjoin_b_p top_a b_new_b top_b vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CDS amplifier
xota outref inn out ib vdd vss ota_folded_cascode

* output compensation
* Half a picofarad on out holds the phase margin at ss, 1.08 V, where the read switches are weakest.
xcomp out vss cap_cmim w=18.26u l=18.26u

* offset storage
xcos1 inn sum cap_cmim w=8.165u l=8.165u
xcos2 inn sum cap_cmim w=8.165u l=8.165u
xcos3 inn sum cap_cmim w=8.165u l=8.165u

* offset-storage switches
xcds_fb_n out cds_rst inn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcds_fb_p out cds_rst_b inn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcds_sum_n sum cds_rst outref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcds_sum_p sum cds_rst_b outref vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* injection dummies
* The NMOS dummies take a local complement of cds_rst, which rises after cds_rst has fallen. cds_rst_b itself
* leads cds_rst by a gate delay, so a dummy on it would fill its channel while inn and sum are still driven.
xlate_n cds_rst_late_b cds_rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlate_p cds_rst_late_b cds_rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdummy_inn_n inn cds_rst_late_b inn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy_inn_p inn cds_rst inn vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy_sum_n sum cds_rst_late_b sum vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdummy_sum_p sum cds_rst sum vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sample_hold_cds
