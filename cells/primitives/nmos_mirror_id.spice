* nmos_mirror_id: written by cells/primitives/make_spice.py, do not edit
* Dummy fingers have drain, gate and source on one net and are left out, as LVS drops them.
.subckt nmos_mirror_id IN OUT VSS
xma IN IN VSS VSS sg13_hv_nmos w=12u l=4u ng=2
xmb OUT IN VSS VSS sg13_hv_nmos w=48u l=4u ng=8
.ends
