Mirror ratio bench: nmos 1:4 interdigitated, pmos 1:1:2 common centroid
* Each output is held at its input's voltage, so the figure is the matching, not the output resistance.
.param iref = 40u
.csparam iref = {iref}

* nmos 1:4
Vdd vdd 0 {vdd}
Iin_n vdd in_n {iref}
Eout_n force_n 0 in_n 0 1
Vout_n force_n out_n 0
Xn in_n out_n 0 nmos_mirror_id

* pmos 1:1:2
Iin_p in_p 0 {iref}
Eout1_p force1_p 0 in_p 0 1
Vout1_p force1_p out1_p 0
Eout2_p force2_p 0 in_p 0 1
Vout2_p force2_p out2_p 0
Xp in_p out1_p out2_p vdd pmos_mirror_cc

.control
op
let nmos_ratio_error_pct = 100 * (i(Vout_n) / (4 * iref) - 1)
let pmos_out1_error_pct = 100 * (-i(Vout1_p) / iref - 1)
let pmos_out2_error_pct = 100 * (-i(Vout2_p) / (2 * iref) - 1)
* Signed figures, so the mismatch rows take sigma about the true mean
echo "nmos_ratio_error_pct = $&nmos_ratio_error_pct"
echo "pmos_out1_error_pct = $&pmos_out1_error_pct"
echo "pmos_out2_error_pct = $&pmos_out2_error_pct"
.endc
.end
