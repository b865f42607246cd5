* input DC path study: bleeders, steering trim and its servo on the first-cut preamplifier OTA
* Bias currents and VOUT1 are ideal sources here; this deck is a design study, not a bench.
.include hdr_CORNER.sp
.temp TEMP
.include ../../../cells/ota_telescopic.sp
.include ../../../cells/bias_distribution.sp
.include input_dc_path_parts.sp
vsupply vdd 0 VDD
iibias vdd ibias 1u
xbias ibias ib_pre ib_st2 ib_cds vref outref vdd 0 bias_distribution
* replicas (ideal currents in this prototype)
xrep vb vb vref vref sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
irep vb 0 1n
xrepi vbi vbi vout1 vout1 sg13_lv_pmos w=60u l=10u ng=400 as=20.4p ad=20.4p ps=200u pd=200u
irepi vbi 0 1n
xrepd vbd vbd vdd vdd sg13_lv_pmos w=40u l=4u ng=20 as=13.6p ad=13.6p ps=88u pd=88u
irepd vbd 0 1n
* electrodes
vtissue tissue 0 0.45
rs_in tissue cdl_in 10k
cdl_in cdl_in in 1n
rct_in cdl_in in 100meg
rs_ref tissue cdl_ref 10k
cdl_ref cdl_ref ref 1n
rct_ref cdl_ref ref 100meg
* preamp
xota pos neg out1 ib_pre vdd 0 ota_telescopic
+ pair_w=200u pair_l=2u pair_ng=20
+ tail_w=80u tail_l=2u tail_ng=8 bias_w=10u bias_l=2u bias_ng=1
+ feed_w=5u feed_l=2u feed_ng=1 nbias_w=0.5u nbias_l=20u nbias_ng=1 sink_w=0.5u sink_l=20u sink_ng=1
+ shift_w=1u shift_l=5u shift_ng=1
+ pcascode_w=40u pcascode_l=3u pcascode_ng=4 ncascode_w=40u ncascode_l=16u ncascode_ng=4
+ mirror_w=10u mirror_l=20u mirror_ng=1
.include cin200.sp
xcf_n1 neg out1 cap_cmim w=25.82u l=25.82u
xcf_n2 neg out1 cap_cmim w=25.82u l=25.82u
xcf_p1 pos vref cap_cmim w=25.82u l=25.82u
xcf_p2 pos vref cap_cmim w=25.82u l=25.82u
vibn neg nbl 0
xbl_n nbl vref vb bleeder20
vibp pos pbl 0
xbl_p pbl vref vb bleeder20
* baseline into pos and the trim pair's tail (ideal in this prototype)
ibase vdd pos 6p
itt vdd tt 12p
vitr ntr neg 0
xtp1 ntr g tt tt sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp2 vref vd tt tt sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* trim servo: Miller PI, NMOS-input OTA
xc1_1 out1 x cap_cmim w=25.82u l=25.82u
xc1_2 out1 x cap_cmim w=25.82u l=25.82u
xri out1 x vbx rint3
xsbn vbx acq_b vbi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsba vbx acq vba 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrepa vba vba vout1 vout1 sg13_lv_pmos w=60u l=10u ng=400 as=20.4p ad=20.4p ps=200u pd=200u
irepa vba 0 IREPA
xc2a g x cap_cmim w=WC2A l=WC2A
xc2b g xb cap_cmim w=WC2B l=WC2B
xswn xb acq x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswa xb acq vout1 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* NMOS-input sense amplifier, cascoded so that X's device sees no gate-drain voltage
eout1 vout1 0 vref 0 VOUT1K
xs1 d1 vout1 t 0 sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs2 d2 x t 0 sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1c d d1c d1 0 sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc2c g d1c d2 0 sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ecasc d1c nofs vout1 0 1.0
vofs nofs 0 0.3
xs3 d d vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4 g d vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
itail t 0 pwl(0 ITAILA 2.05m ITAILA 2.051m ITAIL)
* reset
vrst amp_rst 0 pwl(0 VDD 50u VDD 51u 0)
vrstb amp_rst_b 0 pwl(0 0 50u 0 51u VDD)
vacq acq 0 pwl(0 VDD 2.05m VDD 2.051m 0)
vacqb acq_b 0 pwl(0 0 2.05m 0 2.051m VDD)
xvd vd vd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
ivd vd 0 2n
xrst_n neg amp_rst rmid 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_out rmid amp_rst out1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_mid rmid amp_rst_b vref 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
*xrst_p pos amp_rst vref 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.options method=gear reltol=1e-4 abstol=1e-14
.control
set num_threads=1
tran 10u TSTOP 0 1m
let dpos = v(pos) - v(vref)
let dout = v(out1) - v(vout1)
let vx = v(x) - v(vout1)
let vg = v(g)
meas tran dpos_end find dpos at=TSTOP
meas tran dout_2m find dout at=2.04m
meas tran dout_3m find dout at=3m
meas tran dout_10m find dout at=10m
meas tran dout_100m find dout at=0.1
meas tran dout_300m find dout at=0.3
meas tran dout_1 find dout at=1
meas tran dout_end find dout at=TSTOP
meas tran g_end find vg at=TSTOP
meas tran x_end find vx at=TSTOP
meas tran tt_end find v(tt) at=TSTOP
meas tran vd_end find v(vd) at=TSTOP
meas tran vout1_end find v(vout1) at=TSTOP
meas tran ibn find i(vibn) at=TSTOP
meas tran ibp find i(vibp) at=TSTOP
meas tran itr find i(vitr) at=TSTOP
.endc
.end
