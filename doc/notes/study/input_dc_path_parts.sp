* parts of the input DC path study
.subckt rint3 a b vbi
xe1 e_1 vbi a a sg13_lv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xe2 e_2 vbi e_1 e_1 sg13_lv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xe3 b vbi e_2 e_2 sg13_lv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends rint3
.subckt bleeder20 a b vb
xe1 e_1 vb a a sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe2 e_2 vb e_1 e_1 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe3 e_3 vb e_2 e_2 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe4 e_4 vb e_3 e_3 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe5 e_5 vb e_4 e_4 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe6 e_6 vb e_5 e_5 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe7 e_7 vb e_6 e_6 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe8 e_8 vb e_7 e_7 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe9 e_9 vb e_8 e_8 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe10 e_10 vb e_9 e_9 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe11 e_11 vb e_10 e_10 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe12 e_12 vb e_11 e_11 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe13 e_13 vb e_12 e_12 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe14 e_14 vb e_13 e_13 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe15 e_15 vb e_14 e_14 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe16 e_16 vb e_15 e_15 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe17 e_17 vb e_16 e_16 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe18 e_18 vb e_17 e_17 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe19 e_19 vb e_18 e_18 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xe20 b vb e_19 e_19 sg13_lv_pmos w=2u l=4u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
.ends bleeder20
