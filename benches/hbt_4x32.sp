HBT bench: delta VBE of the 4:32 array against two single npn13G2 at the same unit currents
* Both branches carry the same current, so each A unit runs at eight times the density of each B unit.
* The single pair sees the same unit currents in the same deck, so the figure is what the layout adds.
* 2 uA a branch is the bandgap core's PTAT current at tt, so each A unit carries 0.5 uA and each
* B unit 62.5 nA, as in the bandgap.
.param ibranch = 2u

Vdd vdd 0 {vdd}

* Array, each group diode-connected
Ia vdd ca {ibranch}
Ib vdd cb {ibranch}
Xarray ca ca cb cb 0 hbt_array_4x32

* Single devices at the unit currents
Isingle_a vdd single_a {ibranch / 4}
Isingle_b vdd single_b {ibranch / 32}
Xsingle_a single_a single_a 0 0 npn13G2 Nx=1
Xsingle_b single_b single_b 0 0 npn13G2 Nx=1

.control
op
let dvbe_array = v(ca) - v(cb)
let dvbe_single = v(single_a) - v(single_b)
let dvbe_array_mv = 1000 * dvbe_array
let dvbe_single_mv = 1000 * dvbe_single
let vbe_single_a_v = v(single_a)
let vbe_single_b_v = v(single_b)
let dvbe_error_pct = 100 * (dvbe_array / dvbe_single - 1)
echo "dvbe_array_mv = $&dvbe_array_mv"
echo "dvbe_single_mv = $&dvbe_single_mv"
echo "vbe_single_a_v = $&vbe_single_a_v"
echo "vbe_single_b_v = $&vbe_single_b_v"
echo "dvbe_error_pct = $&dvbe_error_pct"
.endc
.end
