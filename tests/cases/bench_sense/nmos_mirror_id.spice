* nmos mirror drawn 1:3 instead of 1:4: the bench must read -25%
.subckt nmos_mirror_id IN OUT VSS
xma IN IN VSS VSS sg13_hv_nmos w=12u l=4u ng=2
xmb OUT IN VSS VSS sg13_hv_nmos w=36u l=4u ng=6
.ends
