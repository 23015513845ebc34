Passive array ratio bench: rppd 1:4:4 interleaved, cap_cmim 1:2:4 common centroid
* rppd: one current through every group, so each unit carries the same current and
* drops the same voltage whatever its group; the ratio is that of the group voltages.
.param irppd = 20u
.csparam irppd = {irppd}
* cap_cmim: the common top plate is driven, each group's bottom plates are held at
* ground by a zero source, whose current is then that group's capacitance alone.
.param fcmim = 1meg
.csparam fcmim = {fcmim}

Vdd vdd 0 {vdd}

* rppd 1:4:4
Ia vdd a1 {irppd}
Ib vdd b1 {irppd}
Ic vdd c1 {irppd}
Xr a1 0 b1 0 c1 0 0 rppd_array

* cap_cmim 1:2:4, top plate at vdd
Vtop top 0 dc {vdd} ac 1
Va a 0 0
Vb b 0 0
Vc c 0 0
Xc top a b c 0 cmim_array

.control
op
let rppd_a_ohm = v(a1) / irppd
let rppd_b_error_pct = 100 * (v(b1) / (4 * v(a1)) - 1)
let rppd_c_error_pct = 100 * (v(c1) / (4 * v(a1)) - 1)
ac lin 1 $&fcmim $&fcmim
let ca = imag(i(Va))
let cb = imag(i(Vb))
let cc = imag(i(Vc))
let cmim_b_error_pct = 100 * (cb / (2 * ca) - 1)
let cmim_c_error_pct = 100 * (cc / (4 * ca) - 1)
let cmim_a_ff = 1e15 * abs(ca) / (2 * pi * fcmim)
echo "rppd_a_ohm = $&op1.rppd_a_ohm"
echo "rppd_b_error_pct = $&op1.rppd_b_error_pct"
echo "rppd_c_error_pct = $&op1.rppd_c_error_pct"
echo "cmim_a_ff = $&cmim_a_ff"
echo "cmim_b_error_pct = $&cmim_b_error_pct"
echo "cmim_c_error_pct = $&cmim_c_error_pct"
.endc
.end
