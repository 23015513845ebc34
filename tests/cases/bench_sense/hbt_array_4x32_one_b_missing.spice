* hbt array with 31 B units instead of 32: each B unit carries 32/31 of the single B device's current,
* so the bench must read -NF (kT/q) ln(32/31) / delta VBE of the single pair, -1.52% at 27 C
.subckt hbt_array_4x32 CA BA CB BB VSS
xqa1 CA BA VSS VSS npn13G2 Nx=1
xqa2 CA BA VSS VSS npn13G2 Nx=1
xqa3 CA BA VSS VSS npn13G2 Nx=1
xqa4 CA BA VSS VSS npn13G2 Nx=1
xqb1 CB BB VSS VSS npn13G2 Nx=1
xqb2 CB BB VSS VSS npn13G2 Nx=1
xqb3 CB BB VSS VSS npn13G2 Nx=1
xqb4 CB BB VSS VSS npn13G2 Nx=1
xqb5 CB BB VSS VSS npn13G2 Nx=1
xqb6 CB BB VSS VSS npn13G2 Nx=1
xqb7 CB BB VSS VSS npn13G2 Nx=1
xqb8 CB BB VSS VSS npn13G2 Nx=1
xqb9 CB BB VSS VSS npn13G2 Nx=1
xqb10 CB BB VSS VSS npn13G2 Nx=1
xqb11 CB BB VSS VSS npn13G2 Nx=1
xqb12 CB BB VSS VSS npn13G2 Nx=1
xqb13 CB BB VSS VSS npn13G2 Nx=1
xqb14 CB BB VSS VSS npn13G2 Nx=1
xqb15 CB BB VSS VSS npn13G2 Nx=1
xqb16 CB BB VSS VSS npn13G2 Nx=1
xqb17 CB BB VSS VSS npn13G2 Nx=1
xqb18 CB BB VSS VSS npn13G2 Nx=1
xqb19 CB BB VSS VSS npn13G2 Nx=1
xqb20 CB BB VSS VSS npn13G2 Nx=1
xqb21 CB BB VSS VSS npn13G2 Nx=1
xqb22 CB BB VSS VSS npn13G2 Nx=1
xqb23 CB BB VSS VSS npn13G2 Nx=1
xqb24 CB BB VSS VSS npn13G2 Nx=1
xqb25 CB BB VSS VSS npn13G2 Nx=1
xqb26 CB BB VSS VSS npn13G2 Nx=1
xqb27 CB BB VSS VSS npn13G2 Nx=1
xqb28 CB BB VSS VSS npn13G2 Nx=1
xqb29 CB BB VSS VSS npn13G2 Nx=1
xqb30 CB BB VSS VSS npn13G2 Nx=1
xqb31 CB BB VSS VSS npn13G2 Nx=1
.ends
