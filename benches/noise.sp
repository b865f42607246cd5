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

* temperature for the kT/C estimate
btemp kelvin 0 v=temper+273.15

.include include/operating_point_ties.sp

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

.include include/operating_point_ties_report.sp

.end
