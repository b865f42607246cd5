merframe noise: input-referred noise of the continuous path, 10 Hz to 10 kHz

.param electrode_noise=0

.include ../cells/ota_telescopic.sp
.include ../cells/pseudo_resistor.sp
.include ../cells/bias_distribution.sp
.include ../cells/sample_hold_cds.sp
.include ../cells/preamp.sp
.include ../cells/second_stage.sp

* supply
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n

* bias
iibias vdd ibias 1u
xbias ibias ib_pre ib_st2 ib_cds vref outref vdd 0 bias_distribution

* electrodes, returned to tissue held at 0.45 V by the bench
vtissue tissue 0 0.45
vsignal_in tissue_in tissue dc 0 ac 0.5
rs_in tissue_in cdl_in 10k noisy={electrode_noise}
cdl_in cdl_in in 1n
rct_in cdl_in in 100meg noisy={electrode_noise}
vsignal_ref tissue_ref tissue dc 0 ac 0.5 180
rs_ref tissue_ref cdl_ref 10k noisy={electrode_noise}
cdl_ref cdl_ref ref 1n
rct_ref cdl_ref ref 100meg noisy={electrode_noise}

* continuous path
xpreamp in ref vref out1 vref ib_pre 0 high 0 high vdd 0 preamp
xstage2 out1 out2 vref ib_st2 0 high vdd 0 second_stage

* core with static phases from DC sources at its pins: memory A tracks, CDS amplifier in reset
vhigh high 0 {vdd}
xcore out2 out outref vref ib_cds
+ high 0 high 0 0 high 0 high 0 high
+ 0 high 0 high 0 high 0 high 0 high
+ high 0 vdd 0 sample_hold_cds

* probe on OUT2
cprobe out2 0 1p

* operating-point aid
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

* temperature for the kT/C estimate
btemp kelvin 0 v=temper+273.15

.control
set num_threads=1
op
let kelvin = v(kelvin)
ac lin 1 1k 1k
let gain1k = mag(v(out2)/(v(in)-v(ref)))

* continuous path with a silent electrode
noise v(out2) vsignal_in dec 50 10 10k
setplot noise2
let vn_cont_uvrms = 1e6*onoise_total/ac1.gain1k
echo "vn_cont_uvrms = $&vn_cont_uvrms"
setplot noise1
let input_density = onoise_spectrum/ac1.gain1k
set wr_singlescale
set wr_vecnames
wrdata noise.dat input_density

* electrode resistors alone, by difference
alterparam electrode_noise=1
reset
noise v(out2) vsignal_in dec 50 10 10k
setplot noise4
let total_uvrms = 1e6*onoise_total/ac1.gain1k
let ve_uvrms = sqrt(total_uvrms^2 - noise2.vn_cont_uvrms^2)
echo "ve_uvrms = $&ve_uvrms"

* sampled kT/C of the two 1 pF memories and the 0.3 pF offset-storage capacitor, referred through the 500 gain
let vn_ktc_uvrms = 1e6*sqrt((2/1e-12 + 1/0.3e-12)*1.380649e-23*op1.kelvin)/500
echo "vn_ktc_uvrms = $&vn_ktc_uvrms"
let vn_uvrms = sqrt(noise2.vn_cont_uvrms^2 + vn_ktc_uvrms^2)
echo "vn_uvrms = $&vn_uvrms"
.endc

.end
