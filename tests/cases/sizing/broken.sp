* The mirror with its output device on a model the kit lacks
.param w_out_um = 4
.param l_um = 1
.param vdd = 3.3
.param iref = 10u
.csparam iref = {iref}
Vdd vdd 0 {vdd}
Iin vdd in {iref}
Vhold hold 0 {vdd / 2}
Vsense hold out 0
XM1 in in 0 0 sg13_hv_nmos w=2u l={l_um * 1e-6} ng=1
XM2 out in 0 0 sg13_hv_nmos_missing w={w_out_um * 1e-6} l={l_um * 1e-6} ng=1
.control
op
let ratio_error_pct = 100 * (i(Vsense) / (2 * iref) - 1)
let vgs_v = v(in)
print ratio_error_pct
print vgs_v
.endc
.end
