merframe psrr: input-referred supply rejection at OUT2, 1 kHz

.param electrode_noise=1

.include ../cells/ota_telescopic.sp
.include ../cells/pseudo_resistor.sp
.include ../cells/bias_distribution.sp
.include ../cells/sample_hold_cds.sp
.include ../cells/preamp.sp
.include ../cells/second_stage.sp

* supply
vsupply supply 0 dc {vdd} ac 0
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

.include include/operating_point_ties.sp

.control
set num_threads=1
op
ac lin 1 1k 1k
let signal = mag(v(out2)/(v(in)-v(ref)))
alter @vsignal_in[acmag] = 0
alter @vsignal_ref[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1k 1k
let supply = mag(v(out2)/v(vdd))
let psrr_db = 20*log10(ac1.signal/supply)
echo "psrr_db = $&psrr_db"
.endc

.include include/operating_point_ties_report.sp

.end
