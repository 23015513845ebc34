* cmim_array: written by cells/primitives/make_spice.py, do not edit
* Dummy units hold their bottom plates on VSS.
.subckt cmim_array TOP A B C VSS
xca1 TOP A cap_cmim w=10u l=10u
xcb1 TOP B cap_cmim w=10u l=10u
xcb2 TOP B cap_cmim w=10u l=10u
xcc1 TOP C cap_cmim w=10u l=10u
xcc2 TOP C cap_cmim w=10u l=10u
xcc3 TOP C cap_cmim w=10u l=10u
xcc4 TOP C cap_cmim w=10u l=10u
xcd1 TOP VSS cap_cmim w=10u l=10u
xcd2 TOP VSS cap_cmim w=10u l=10u
xcd3 TOP VSS cap_cmim w=10u l=10u
xcd4 TOP VSS cap_cmim w=10u l=10u
xcd5 TOP VSS cap_cmim w=10u l=10u
xcd6 TOP VSS cap_cmim w=10u l=10u
xcd7 TOP VSS cap_cmim w=10u l=10u
xcd8 TOP VSS cap_cmim w=10u l=10u
xcd9 TOP VSS cap_cmim w=10u l=10u
xcd10 TOP VSS cap_cmim w=10u l=10u
xcd11 TOP VSS cap_cmim w=10u l=10u
xcd12 TOP VSS cap_cmim w=10u l=10u
xcd13 TOP VSS cap_cmim w=10u l=10u
xcd14 TOP VSS cap_cmim w=10u l=10u
xcd15 TOP VSS cap_cmim w=10u l=10u
xcd16 TOP VSS cap_cmim w=10u l=10u
xcd17 TOP VSS cap_cmim w=10u l=10u
xcd18 TOP VSS cap_cmim w=10u l=10u
.ends
