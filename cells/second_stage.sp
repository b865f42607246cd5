* second_stage: 14 dB stage that sets the low-pass corner
.subckt second_stage in out2 vref ib amp_rst amp_rst_b vdd vss

xota vref neg out2 ib vdd vss ota_telescopic
* small long pair in strong inversion: about 35 fF of gate, VSG about 0.46 V at ff and 70 C
+ pair_w=1.2u pair_l=4u pair_ng=1
* 0.5 uA single-device tail from the 1 uA ib, wide so that it keeps 80 mV at ss, 1.08 V and 0 C
+ tail_w=20u tail_l=1u tail_ng=2 bias_w=40u bias_l=1u bias_ng=4
* 60 nA for the cascode gates
+ feed_w=2.5u feed_l=1u feed_ng=1 nbias_w=0.3u nbias_l=40u nbias_ng=1 sink_w=0.3u sink_l=40u sink_ng=1
+ shift_w=0.5u shift_l=20u shift_ng=1
+ pcascode_w=4u pcascode_l=2u pcascode_ng=1 ncascode_w=4u ncascode_l=8u ncascode_ng=1
+ mirror_w=2u mirror_l=20u mirror_ng=1

* input and feedback
* 1 pF units, so the pair's gate shot noise on neg stays negligible at the channel input
xcin1 in neg cap_cmim w=25.82u l=25.82u
xcin2 in neg cap_cmim w=25.82u l=25.82u
xcin3 in neg cap_cmim w=25.82u l=25.82u
xcin4 in neg cap_cmim w=25.82u l=25.82u
xcin5 in neg cap_cmim w=25.82u l=25.82u
xcf neg out2 cap_cmim w=25.82u l=25.82u
xpr neg out2 pseudo_resistor

* load
* CL2 centres the channel's low-pass corner near 8 kHz with the 1 pF probe, a tracking memory and Cf2
* counted. Cin2 loads OUT1 with 5 pF, which brings the preamplifier's own pole down to about 12 kHz, so this
* stage alone is set near 13 kHz.
xcl out2 vss cap_cmim w=53.4u l=53.4u

* reset switches
xrst_n neg amp_rst rmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_out rmid amp_rst out2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_mid rmid amp_rst_b vref vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends second_stage
