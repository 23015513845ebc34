* hbt array drawn 1:4 instead of 1:8: the bench must read ln 4 / ln 8 - 1 = -33.3%
.subckt hbt_array_1x8 CA BA CB BB VSS
xqa1 CA BA VSS VSS npn13G2 Nx=1
xqb1 CB BB VSS VSS npn13G2 Nx=1
xqb2 CB BB VSS VSS npn13G2 Nx=1
xqb3 CB BB VSS VSS npn13G2 Nx=1
xqb4 CB BB VSS VSS npn13G2 Nx=1
.ends
