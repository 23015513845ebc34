* hbt_array_1x8: written by cells/primitives/make_spice.py, do not edit
* Dummy units have every terminal on the substrate net and are left out, as LVS drops them.
.subckt hbt_array_1x8 CA BA CB BB VSS
xqa1 CA BA VSS VSS npn13G2 Nx=1
xqb1 CB BB VSS VSS npn13G2 Nx=1
xqb2 CB BB VSS VSS npn13G2 Nx=1
xqb3 CB BB VSS VSS npn13G2 Nx=1
xqb4 CB BB VSS VSS npn13G2 Nx=1
xqb5 CB BB VSS VSS npn13G2 Nx=1
xqb6 CB BB VSS VSS npn13G2 Nx=1
xqb7 CB BB VSS VSS npn13G2 Nx=1
xqb8 CB BB VSS VSS npn13G2 Nx=1
.ends
