* nmos_pair_cc: written by cells/primitives/make_spice.py, do not edit
* Dummy fingers have drain, gate and source on one net and are left out, as LVS drops them.
.subckt nmos_pair_cc INP INN OUTP OUTN TAIL VSS
xma OUTP INP TAIL VSS sg13_hv_nmos w=32u l=2u ng=8
xmb OUTN INN TAIL VSS sg13_hv_nmos w=32u l=2u ng=8
.ends
