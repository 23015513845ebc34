Pair offset bench: sg13_hv nmos pair ABBA/BAAB
* Both drains sit at one fixed voltage; the offset is the input difference that balances the drain currents.
.param itail = 20u
.param vcm = 1.5

Vdd vdd 0 {vdd}
Itail tail 0 {itail}
Vcm inn 0 {vcm}
Vdiff inp inn 0
Vdrain_p drain_p outp 0
Vdrain_n drain_n outn 0
Edrain_p drain_p 0 vdd 0 0.7
Edrain_n drain_n 0 vdd 0 0.7
Xpair inp inn outp outn tail 0 nmos_pair_cc

.control
dc Vdiff -30m 30m 0.05m
meas dc offset_v when i(Vdrain_p)=i(Vdrain_n)
let offset_mv = offset_v * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
