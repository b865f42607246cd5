* currents of the operating-point ties, printed after the bench's own analyses

* tie currents
* The ties on the summing nodes carry the input pairs' gate current, so the figures they describe hold just
* after a reset, not in a settled state. Their currents are printed with every run.
.control
op
let tie_pre_neg_pa = 1e12*lhold_pre_n_b#branch
let tie_pre_pos_pa = 1e12*lhold_pre_p_b#branch
let tie_st2_neg_pa = 1e12*lhold_st2_b#branch
echo "tie_pre_neg_pa = $&tie_pre_neg_pa"
echo "tie_pre_pos_pa = $&tie_pre_pos_pa"
echo "tie_st2_neg_pa = $&tie_st2_neg_pa"
.endc
