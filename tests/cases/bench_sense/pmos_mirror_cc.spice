* pmos mirror with OUT2 drawn 1:1 instead of 1:2: the bench must read -50% as the worst output
.subckt pmos_mirror_cc IN OUT1 OUT2 VDD
xma IN IN VDD VDD sg13_hv_pmos w=16u l=2u ng=4
xmb OUT1 IN VDD VDD sg13_hv_pmos w=16u l=2u ng=4
xmc OUT2 IN VDD VDD sg13_hv_pmos w=16u l=2u ng=4
.ends
