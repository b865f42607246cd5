merframe offset: sample_hold_cds alone, offset and carryover of a full-scale difference in both read polarities

.include ../cells/sample_hold_cds.sp

* supply
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n

* references as the bias distribution delivers them
iib ib 0 1u
vref_source vref_source 0 0.45
rvref vref_source vref 1k
cvref vref 0 10p
voutref_source outref_source 0 0.54
routref outref_source outref 1k

* input behind the second stage's output impedance and load
* Captures: A and B at VREF twice (offset_a, offset_b), then A at VREF - 0.18 V and B at VREF + 0.18 V
* (range_high), A at VREF + 0.18 V (carry_a), B at VREF + 0.18 V, A at VREF - 0.18 V (range_low) and B at
* VREF - 0.18 V (carry_b). Each carry read thus follows a 0.36 V difference of the other sign, read in the other
* polarity. Tracking is cut to 16 cycles, in which a 1 pF memory settles at the slow corner.
vin_source in_source 0 pwl(0n 0.45 59687.50n 0.45 59688.50n 0.27 70000.00n 0.27 70001.00n 0.63 119062.50n 0.63 119063.50n 0.27 157812.50n 0.27 157813.50n 0.45)
rin in_source in 10k
cin in 0 10p

* phases
v_a_bot a_bot_source 0 pwl(0n {vdd} 5781.25n {vdd} 5782.25n 0 10468.75n 0 10469.75n {vdd} 16093.75n {vdd} 16094.75n 0 59843.75n 0 59844.75n {vdd} 65468.75n {vdd} 65469.75n 0 84218.75n 0 84219.75n {vdd} 89843.75n {vdd} 89844.75n 0 119218.75n 0 119219.75n {vdd} 124843.75n {vdd} 124844.75n 0)
v_a_track a_track_source 0 pwl(0n 0 781.25n 0 782.25n {vdd} 6093.75n {vdd} 6094.75n 0 11093.75n 0 11094.75n {vdd} 16406.25n {vdd} 16407.25n 0 60468.75n 0 60469.75n {vdd} 65781.25n {vdd} 65782.25n 0 84843.75n 0 84844.75n {vdd} 90156.25n {vdd} 90157.25n 0 119843.75n 0 119844.75n {vdd} 125156.25n {vdd} 125157.25n 0)
v_a_rst a_rst_source 0 pwl(0n {vdd} 625.00n {vdd} 626.00n 0 10312.50n 0 10313.50n {vdd} 10937.50n {vdd} 10938.50n 0 59687.50n 0 59688.50n {vdd} 60312.50n {vdd} 60313.50n 0 84062.50n 0 84063.50n {vdd} 84687.50n {vdd} 84688.50n 0 119062.50n 0 119063.50n {vdd} 119687.50n {vdd} 119688.50n 0 157812.50n 0 157813.50n {vdd})
v_a_new a_new_source 0 pwl(0n 0 16718.75n 0 16719.75n {vdd} 34843.75n {vdd} 34844.75n 0 66093.75n 0 66094.75n {vdd} 69843.75n {vdd} 69844.75n 0 90468.75n 0 90469.75n {vdd} 108593.75n {vdd} 108594.75n 0 125468.75n 0 125469.75n {vdd} 132968.75n {vdd} 132969.75n 0)
v_a_old a_old_source 0 pwl(0n 0 6406.25n 0 6407.25n {vdd} 10156.25n {vdd} 10157.25n 0 41406.25n 0 41407.25n {vdd} 59531.25n {vdd} 59532.25n 0 76406.25n 0 76407.25n {vdd} 83906.25n {vdd} 83907.25n 0 115156.25n 0 115157.25n {vdd} 118906.25n {vdd} 118907.25n 0 139531.25n 0 139532.25n {vdd})
v_b_bot b_bot_source 0 pwl(0n {vdd} 5781.25n {vdd} 5782.25n 0 35156.25n 0 35157.25n {vdd} 40781.25n {vdd} 40782.25n 0 70156.25n 0 70157.25n {vdd} 75781.25n {vdd} 75782.25n 0 108906.25n 0 108907.25n {vdd} 114531.25n {vdd} 114532.25n 0 133281.25n 0 133282.25n {vdd} 138906.25n {vdd} 138907.25n 0)
v_b_track b_track_source 0 pwl(0n 0 781.25n 0 782.25n {vdd} 6093.75n {vdd} 6094.75n 0 35781.25n 0 35782.25n {vdd} 41093.75n {vdd} 41094.75n 0 70781.25n 0 70782.25n {vdd} 76093.75n {vdd} 76094.75n 0 109531.25n 0 109532.25n {vdd} 114843.75n {vdd} 114844.75n 0 133906.25n 0 133907.25n {vdd} 139218.75n {vdd} 139219.75n 0)
v_b_rst b_rst_source 0 pwl(0n {vdd} 625.00n {vdd} 626.00n 0 35000.00n 0 35001.00n {vdd} 35625.00n {vdd} 35626.00n 0 70000.00n 0 70001.00n {vdd} 70625.00n {vdd} 70626.00n 0 108750.00n 0 108751.00n {vdd} 109375.00n {vdd} 109376.00n 0 133125.00n 0 133126.00n {vdd} 133750.00n {vdd} 133751.00n 0)
v_b_new b_new_source 0 pwl(0n 0 6406.25n 0 6407.25n {vdd} 10156.25n {vdd} 10157.25n 0 41406.25n 0 41407.25n {vdd} 59531.25n {vdd} 59532.25n 0 76406.25n 0 76407.25n {vdd} 83906.25n {vdd} 83907.25n 0 115156.25n 0 115157.25n {vdd} 118906.25n {vdd} 118907.25n 0 139531.25n 0 139532.25n {vdd})
v_b_old b_old_source 0 pwl(0n 0 16718.75n 0 16719.75n {vdd} 34843.75n {vdd} 34844.75n 0 66093.75n 0 66094.75n {vdd} 69843.75n {vdd} 69844.75n 0 90468.75n 0 90469.75n {vdd} 108593.75n {vdd} 108594.75n 0 125468.75n 0 125469.75n {vdd} 132968.75n {vdd} 132969.75n 0)
v_cds_rst cds_rst_source 0 pwl(0n {vdd} 6250.00n {vdd} 6251.00n 0 10312.50n 0 10313.50n {vdd} 16562.50n {vdd} 16563.50n 0 35000.00n 0 35001.00n {vdd} 41250.00n {vdd} 41251.00n 0 59687.50n 0 59688.50n {vdd} 65937.50n {vdd} 65938.50n 0 70000.00n 0 70001.00n {vdd} 76250.00n {vdd} 76251.00n 0 84062.50n 0 84063.50n {vdd} 90312.50n {vdd} 90313.50n 0 108750.00n 0 108751.00n {vdd} 115000.00n {vdd} 115001.00n 0 119062.50n 0 119063.50n {vdd} 125312.50n {vdd} 125313.50n 0 133125.00n 0 133126.00n {vdd} 139375.00n {vdd} 139376.00n 0 157812.50n 0 157813.50n {vdd})

* phase drivers on the shared supply
r_a_bot a_bot_source a_bot_in 100
xbuf_a_bot a_bot a_bot_in vdd 0 sg13g2_buf_1
xinv_a_bot a_bot_b a_bot_in vdd 0 sg13g2_inv_1
r_a_track a_track_source a_track_in 100
xbuf_a_track a_track a_track_in vdd 0 sg13g2_buf_1
xinv_a_track a_track_b a_track_in vdd 0 sg13g2_inv_1
r_a_rst a_rst_source a_rst_in 100
xbuf_a_rst a_rst a_rst_in vdd 0 sg13g2_buf_1
xinv_a_rst a_rst_b a_rst_in vdd 0 sg13g2_inv_1
r_a_new a_new_source a_new_in 100
xbuf_a_new a_new a_new_in vdd 0 sg13g2_buf_1
xinv_a_new a_new_b a_new_in vdd 0 sg13g2_inv_1
r_a_old a_old_source a_old_in 100
xbuf_a_old a_old a_old_in vdd 0 sg13g2_buf_1
xinv_a_old a_old_b a_old_in vdd 0 sg13g2_inv_1
r_b_bot b_bot_source b_bot_in 100
xbuf_b_bot b_bot b_bot_in vdd 0 sg13g2_buf_1
xinv_b_bot b_bot_b b_bot_in vdd 0 sg13g2_inv_1
r_b_track b_track_source b_track_in 100
xbuf_b_track b_track b_track_in vdd 0 sg13g2_buf_1
xinv_b_track b_track_b b_track_in vdd 0 sg13g2_inv_1
r_b_rst b_rst_source b_rst_in 100
xbuf_b_rst b_rst b_rst_in vdd 0 sg13g2_buf_1
xinv_b_rst b_rst_b b_rst_in vdd 0 sg13g2_inv_1
r_b_new b_new_source b_new_in 100
xbuf_b_new b_new b_new_in vdd 0 sg13g2_buf_1
xinv_b_new b_new_b b_new_in vdd 0 sg13g2_inv_1
r_b_old b_old_source b_old_in 100
xbuf_b_old b_old b_old_in vdd 0 sg13g2_buf_1
xinv_b_old b_old_b b_old_in vdd 0 sg13g2_inv_1
r_cds_rst cds_rst_source cds_rst_in 100
xbuf_cds_rst cds_rst cds_rst_in vdd 0 sg13g2_buf_1
xinv_cds_rst cds_rst_b cds_rst_in vdd 0 sg13g2_inv_1

xcore in out outref vref ib a_bot a_bot_b a_track a_track_b a_rst a_rst_b a_new a_new_b a_old a_old_b
+ b_bot b_bot_b b_track b_track_b b_rst b_rst_b b_new b_new_b b_old b_old_b cds_rst cds_rst_b vdd 0 sample_hold_cds

* column lines
cload out 0 2p
cloadref outref 0 2p

* The cell's wire and plate estimates sit here on its nodes, because LVS allows no ideal element in the drawn
* cell. Each memory's Metal5 plate adds about 9 fF to the substrate.
cwire_in in 0 6f
cwire_out out 0 6f
cwire_outref outref 0 4f
cwire_vref vref 0 6f
cwire_core_top_a xcore.top_a 0 3f
cwire_core_top_b xcore.top_b 0 3f
cwire_core_bot_a xcore.bot_a 0 10f
cwire_core_bot_b xcore.bot_b 0 10f
cwire_core_sum xcore.sum 0 2f
cwire_core_inn xcore.inn 0 1f

.control
set num_threads=1
save out outref
tran 50n 157.34375u
let difference = v(out) - v(outref)
* averages over cycles 12 to 59 of the offset and carry reads, and 16 to 25 of the range reads
meas tran offset_a avg difference from=19.84375u to=34.53125u
meas tran offset_b avg difference from=44.53125u to=59.21875u
meas tran range_high avg difference from=80.78125u to=83.59375u
meas tran carry_a avg difference from=93.59375u to=108.28125u
meas tran range_low avg difference from=129.84375u to=132.65625u
meas tran carry_b avg difference from=142.65625u to=157.34375u
let offset_a_mv = offset_a*1000
let offset_b_mv = offset_b*1000
let range_high_mv = range_high*1000
let carry_a_mv = carry_a*1000
let range_low_mv = range_low*1000
let carry_b_mv = carry_b*1000
print offset_a_mv offset_b_mv range_high_mv carry_a_mv range_low_mv carry_b_mv
.endc
.end
