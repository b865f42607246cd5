* input DC path study: bleeders, 40 pA sink trim, Miller PI servo with output preset
* Bias currents and VOUT1 are ideal sources here; this deck is a design study, not a bench.
.include hdr_CORNER.sp
.temp TEMP
.include ../../../cells/ota_telescopic.sp
.include ../../../cells/bias_distribution.sp
.include input_dc_path_parts.sp
vsupply vdd 0 VDD
iibias vdd ibias 1u
xbias ibias ib_pre ib_st2 ib_cds vref outref vdd 0 bias_distribution
eout1 vout1 0 vref 0 1.05

* replicas
xrep vb vb vref vref sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
irep vb 0 1n
xrepi vbi vbi vout1 vout1 sg13_lv_pmos w=60u l=10u ng=400 as=20.4p ad=20.4p ps=200u pd=200u
irepi vbi 0 1n
xrepa vba vba vout1 vout1 sg13_lv_pmos w=60u l=10u ng=400 as=20.4p ad=20.4p ps=200u pd=200u
irepa vba 0 30n

* electrodes
vtissue tissue 0 0.45
rs_in tissue cdl_in 10k
cdl_in cdl_in in 1n
rct_in cdl_in in 100meg
rs_ref tissue cdl_ref 10k
cdl_ref cdl_ref ref 1n
rct_ref cdl_ref ref 100meg

* preamplifier
xota pos neg out1 ib_pre vdd 0 ota_telescopic
+ pair_w=200u pair_l=2u pair_ng=20
+ tail_w=80u tail_l=2u tail_ng=8 bias_w=10u bias_l=2u bias_ng=1
+ feed_w=5u feed_l=2u feed_ng=1 nbias_w=0.5u nbias_l=20u nbias_ng=1 sink_w=0.5u sink_l=20u sink_ng=1
+ shift_w=1u shift_l=5u shift_ng=1
+ pcascode_w=40u pcascode_l=3u pcascode_ng=4 ncascode_w=40u ncascode_l=16u ncascode_ng=4
+ mirror_w=10u mirror_l=20u mirror_ng=1
.include cin200.sp
xcf_n1 neg cfo cap_cmim w=25.82u l=25.82u
xcf_n2 neg cfo cap_cmim w=25.82u l=25.82u
xcf_p1 pos vref cap_cmim w=25.82u l=25.82u
xcf_p2 pos vref cap_cmim w=25.82u l=25.82u
vibn neg nbl 0
xbl_n nbl vref vb bleeder20
vibp pos pbl 0
xbl_p pbl vref vb bleeder20
iextra vdd neg 0

* Cf preset
* In reset the OTA runs as a follower and Cf's output plate sits on VOUT1, so OUT1 starts at its
* target. The servo senses cfo, which keeps X quiet across the release.
xcf_on cfo amp_rst_b out1 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcf_pre cfo amp_rst vout1 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst_n neg amp_rst rmid 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_out rmid amp_rst out1 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_mid rmid amp_rst_b vref 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim pair and matched sink
ibase pos 0 20p
itt tn 0 40p
vitr neg ntr 0
xtp1 ntr g tn 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtp2 vref vn tn 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integrator network
xc1 cfo x cap_cmim w=36.5u l=36.5u
xri cfo xr vbx rint3
vir xr x 0
xsbn vbx acq_b vbi 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsba vbx acq vba 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2a g x cap_cmim w=14.1u l=14.1u
xc2b g xb cap_cmim w=163.3u l=163.3u
xswn xb acq x vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xswa xb swa vout1 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switch drivers
* The open NMOS switches on X and xb get a gate a PMOS diode below VOUT1. A gate on VOUT1 leaves them
* in subthreshold at ff and 70 C, about 0.2 GOhm across the 100 GOhm integrator resistor.
xpsl vsl vsl vout1 vout1 sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
isl vsl 0 20n
xdap swa acq_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdan swa acq_b vsl 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sense amplifier
* The PMOS gate on X passes about 30 fA at tt and 90 fA at ff, which the integrator resistor turns
* into OUT1 offset. The cascodes hold the pair's drains at VOUT1, so no gate-drain voltage adds to it.
* The bias is the same in both modes, so the switch-over stores no change of offset, and vn copies
* the mirror's diode. At ff that diode sits at 0.13 V, which leaves the output device at the edge of
* saturation and the amplifier's gain near 20.
xs1 d1 vout1 ts ts sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vsx x xs 0
xs2 d2 xs ts ts sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1c dn pc d1 d1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2c g pc d2 d2 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc pc pc vout1 vout1 sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ipc pc 0 50n
xm1 dn dn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 g dn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
itail vdd ts 100n
xvn vn vn 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
ivn vdd vn 50n

* reset hold
* In reset g sits at the trim's centre and X on cfo, so the acquire phase starts balanced. The hold
* ends 20 us after amp_rst, once the release glitch on cfo has settled.
xghold g hold vn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xxhold x xhg cfo 0 sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdhp xhg hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdhn xhg hold_b vsl 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sequence
vrst amp_rst 0 pwl(0 VDD 1 VDD 1.000001 0)
vrstb amp_rst_b 0 pwl(0 0 1 0 1.000001 VDD)
vhold hold 0 pwl(0 VDD 1.00002 VDD 1.000021 0)
vholdb hold_b 0 pwl(0 0 1.00002 0 1.000021 VDD)
vacq acq 0 pwl(0 VDD 1.002 VDD 1.002001 0)
vacqb acq_b 0 pwl(0 0 1.002 0 1.002001 VDD)

* The default GMIN of 1e-12 S inside the OSDI MOS models puts 0.5 to 1 pA on X.
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15
.control
set num_threads=1
save v(pos) v(vref) v(out1) v(vout1) v(x) v(g) v(vn) v(tn) v(ts) v(d2) v(vsl) i(vibn) i(vibp) i(vitr) i(vir) i(vsx)
tran 10u TSTOP 0 1m
let dpos = v(pos) - v(vref)
let dout = v(out1) - v(vout1)
let vx = v(x) - v(vout1)
let vg = v(g) - v(vn)
meas tran dpos_end find dpos at=TSTOP
meas tran dout_rel find dout at=1.0005
meas tran dout_acq find dout at=1.00199
meas tran dout_3m find dout at=1.003
meas tran dout_10m find dout at=1.012
meas tran dout_100m find dout at=1.1
meas tran dout_300m find dout at=1.3
meas tran dout_2 find dout at=2
meas tran dout_3 find dout at=3
meas tran dout_end find dout at=TSTOP
meas tran dout_max max dout from=1.012 to=TSTOP
meas tran dout_min min dout from=1.012 to=TSTOP
meas tran g_end find vg at=TSTOP
meas tran x_end find vx at=TSTOP
meas tran tn_end find v(tn) at=TSTOP
meas tran vn_end find v(vn) at=TSTOP
meas tran vout1_end find v(vout1) at=TSTOP
meas tran ibn find i(vibn) at=TSTOP
meas tran ibp find i(vibp) at=TSTOP
meas tran itr find i(vitr) at=TSTOP
meas tran ir avg i(vir) from=3 to=TSTOP
meas tran isx avg i(vsx) from=3 to=TSTOP
meas tran ts_end find v(ts) at=TSTOP
meas tran d2_end find v(d2) at=TSTOP
meas tran vsl_end find v(vsl) at=TSTOP
wrdata pwave_TAG_CORNER.txt dpos dout vg vx
.endc
.end
