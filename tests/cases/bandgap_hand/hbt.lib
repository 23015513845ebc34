* npn13G2 card cut to the values the hand calculation reads
.subckt npn13G2 c b e bn
.param Nx=1
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ pe = 0.92
+ me = 0.12
+ ver = 5.3
+ fc = 0.80
+ is = '4.81E-17*(Nx*0.25)*vbic_is'
+ nf = 1.018
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
+ ea = 1.056
+ xre = -0.42
+ xis = 2.30
+ tnf = 0.00015
.ends npn13G2
