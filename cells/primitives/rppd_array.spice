* rppd_array: written by cells/primitives/make_spice.py, do not edit
* Dummy units have both ends on VSS and are left out, as LVS drops them.
.subckt rppd_array A1 A2 B1 B2 C1 C2 VSS
xra1 A1 A2 VSS rppd w=1u l=10u
xrb1 B1 B1_1 VSS rppd w=1u l=10u
xrb2 B1_1 B1_2 VSS rppd w=1u l=10u
xrb3 B1_2 B1_3 VSS rppd w=1u l=10u
xrb4 B1_3 B2 VSS rppd w=1u l=10u
xrc1 C1 C1_1 VSS rppd w=1u l=10u
xrc2 C1_1 C1_2 VSS rppd w=1u l=10u
xrc3 C1_2 C1_3 VSS rppd w=1u l=10u
xrc4 C1_3 C2 VSS rppd w=1u l=10u
.ends
