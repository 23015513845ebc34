* cmim_array with three units in group B instead of two: C_B / C_A reads 3, an error of +50%.
.subckt cmim_array TOP A B C VSS
xca1 TOP A cap_cmim w=10u l=10u
xcb1 TOP B cap_cmim w=10u l=10u
xcb2 TOP B cap_cmim w=10u l=10u
xcb3 TOP B cap_cmim w=10u l=10u
xcc1 TOP C cap_cmim w=10u l=10u
xcc2 TOP C cap_cmim w=10u l=10u
xcc3 TOP C cap_cmim w=10u l=10u
xcc4 TOP C cap_cmim w=10u l=10u
.ends
