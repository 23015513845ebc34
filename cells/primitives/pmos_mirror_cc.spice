* pmos_mirror_cc: written by cells/primitives/make_spice.py, do not edit
* Dummy fingers have drain, gate and source on one net and are left out, as LVS drops them.
.subckt pmos_mirror_cc IN OUT1 OUT2 VDD
xma IN IN VDD VDD sg13_hv_pmos w=16u l=2u ng=4
xmb OUT1 IN VDD VDD sg13_hv_pmos w=16u l=2u ng=4
xmc OUT2 IN VDD VDD sg13_hv_pmos w=32u l=2u ng=8
.ends
