* rppd card cut to the values the hand calculation reads
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 m=1
+weff=w+0.006e-6
+rzspec=35e-6
NR1 1 bn 2 dt res_rppd L=l W=weff m=m
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+tc1=170e-6
+tc2=0.4e-6
.ends rppd
