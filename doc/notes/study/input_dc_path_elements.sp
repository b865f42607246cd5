* pseudo-resistor elements at their replica biases: conductance and leakage at 5 mV
.include hdr_CORNER.sp
.temp TEMP
.include input_dc_path_parts.sp
.options gmin=1e-15
vref vref 0 0.45
vlow vlow 0 0.35

* 2u/4u element at a 1 nA replica of its own size
xrep vb vb vref vref sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
irep vb 0 1n
vwide wide 0 0.445
xwide wide vb vref vref sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 0.15u/100u element at the same bias, and at a replica of 400 fingers of 0.15u/10u
vnarrow narrow 0 0.445
xnarrow narrow vb vref vref sg13_lv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrepi vbi vbi vlow vlow sg13_lv_pmos w=60u l=10u ng=400 as=20.4p ad=20.4p ps=200u pd=200u
irepi vbi 0 1n

* 0.15u/100u element at a replica of 400 of its own fingers
xrepo vbo vbo vref vref sg13_lv_pmos w=60u l=100u ng=400 as=20.4p ad=20.4p ps=200u pd=200u
irepo vbo 0 1n
vown own 0 0.445
xown own vbo vref vref sg13_lv_pmos w=0.15u l=100u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* three-element integrator resistor: leakage with both ends at 0.35 V, conductance at 2 mV
va a 0 0.35
vb b 0 0.35
xri a b vbi rint3
va2 a2 0 0.351
vb2 b2 0 0.349
xri2 a2 b2 vbi rint3

.control
set num_threads=1
op
let g_wide = i(vwide)/5m
let g_narrow = i(vnarrow)/5m
let g_own = i(vown)/5m
let g_rint = (i(vb2)-i(vb))/2m
let leak_rint = -i(vb)
print g_wide g_narrow g_own g_rint leak_rint
.endc
.end
