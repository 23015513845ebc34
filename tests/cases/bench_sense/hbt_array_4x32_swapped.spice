* hbt array with groups A and B swapped at the ports: the bench must read -200%
.subckt hbt_array_4x32 CA BA CB BB VSS
xqa1 CB BB VSS VSS npn13G2 Nx=1
xqa2 CB BB VSS VSS npn13G2 Nx=1
xqa3 CB BB VSS VSS npn13G2 Nx=1
xqa4 CB BB VSS VSS npn13G2 Nx=1
xqb1 CA BA VSS VSS npn13G2 Nx=1
xqb2 CA BA VSS VSS npn13G2 Nx=1
xqb3 CA BA VSS VSS npn13G2 Nx=1
xqb4 CA BA VSS VSS npn13G2 Nx=1
xqb5 CA BA VSS VSS npn13G2 Nx=1
xqb6 CA BA VSS VSS npn13G2 Nx=1
xqb7 CA BA VSS VSS npn13G2 Nx=1
xqb8 CA BA VSS VSS npn13G2 Nx=1
xqb9 CA BA VSS VSS npn13G2 Nx=1
xqb10 CA BA VSS VSS npn13G2 Nx=1
xqb11 CA BA VSS VSS npn13G2 Nx=1
xqb12 CA BA VSS VSS npn13G2 Nx=1
xqb13 CA BA VSS VSS npn13G2 Nx=1
xqb14 CA BA VSS VSS npn13G2 Nx=1
xqb15 CA BA VSS VSS npn13G2 Nx=1
xqb16 CA BA VSS VSS npn13G2 Nx=1
xqb17 CA BA VSS VSS npn13G2 Nx=1
xqb18 CA BA VSS VSS npn13G2 Nx=1
xqb19 CA BA VSS VSS npn13G2 Nx=1
xqb20 CA BA VSS VSS npn13G2 Nx=1
xqb21 CA BA VSS VSS npn13G2 Nx=1
xqb22 CA BA VSS VSS npn13G2 Nx=1
xqb23 CA BA VSS VSS npn13G2 Nx=1
xqb24 CA BA VSS VSS npn13G2 Nx=1
xqb25 CA BA VSS VSS npn13G2 Nx=1
xqb26 CA BA VSS VSS npn13G2 Nx=1
xqb27 CA BA VSS VSS npn13G2 Nx=1
xqb28 CA BA VSS VSS npn13G2 Nx=1
xqb29 CA BA VSS VSS npn13G2 Nx=1
xqb30 CA BA VSS VSS npn13G2 Nx=1
xqb31 CA BA VSS VSS npn13G2 Nx=1
xqb32 CA BA VSS VSS npn13G2 Nx=1
.ends
