* BLOCK: two rppd unit groups, written in mixed case and over continuation lines
.subckt other A B VSS
xr2a_0 A B VSS rppd w=0.5u l=2u
.ends other

.SUBCKT block IN OUT VSS
xr2a_0 IN n1 VSS rppd w=0.5u l=2u
XR2a_1 n1 n2 VSS
+ rppd w=0.5u l=2u
XRBOT_0
* a comment between a line and its continuation
+ n2 n3 VSS
+ rppd w = 0.5u l = 2u
xrbot_1 n3 OUT VSS rppd w=0.5u l=2u $ last unit
XMCS OUT bias VSS VSS sg13_hv_nmos w=1u l=1u
XCORE IN OUT VSS core
.ENDS
