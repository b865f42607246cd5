* bias_distribution: cascoded current sinks, VREF and OUTREF
* ib_pre, ib_st2 and ib_cds each sink 1 uA from the OTA's own PMOS diode.
.subckt bias_distribution ibias ib_pre ib_st2 ib_cds vref outref vdd vss

* input branch, wide-swing cascode
xcin ibias vcas nin vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin nin ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sinks
xcpre ib_pre vcas npre vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpre npre ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcst2 ib_st2 vcas nst2 vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xst2 nst2 ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccds ib_cds vcas ncds vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcds ncds ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS mirror for the cascode gate and the references
xaux pdiode ibias vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcas vcas pdiode vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcasdiode vcas vcas vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpref outref_raw pdiode vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* references, 1 uA through a polysilicon string
* rppd is used because its spread over corners is less than half of rhigh's.
xrtop outref_raw vref_raw vss rppd w=0.5u l=162u
xrref1 vref_raw r1 vss rppd w=0.5u l=162u
xrref2 r1 r2 vss rppd w=0.5u l=162u
xrref3 r2 r3 vss rppd w=0.5u l=162u
xrref4 r3 r4 vss rppd w=0.5u l=162u
xrref5 r4 vss vss rppd w=0.5u l=162u

* filters
xfref1 vref_raw fref vss rhigh w=0.5u l=100u
xfref2 fref vref vss rhigh w=0.5u l=100u
xcvref vref vss cap_cmim w=44.72u l=44.72u
xfout1 outref_raw fout vss rhigh w=0.5u l=100u
xfout2 fout outref vss rhigh w=0.5u l=100u
xcoutref outref vss cap_cmim w=44.72u l=44.72u
.ends bias_distribution
