v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator} -200 -160 0 0 0.6 0.6 {}
T {Written by blocks/converter/make_sch.py from blocks/converter/sizing, do not edit} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIT_1 w=1.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MIT_2 w=1.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=IT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MIT_3 w=1.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=IT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MIT_4 w=1.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=IT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MI1 w=10u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=B1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=SUM}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=IT}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MI2 w=10u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=B2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=VCM}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=IT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MIL1 w=4u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l25 lab=B1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=B1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MIL2 w=4u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l29 lab=B2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=B1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MO w=18.5u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=B2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MOL_1 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MOL_2 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=VBN}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MOL_3 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MOL_4 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 820 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MOL_5 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MOL_6 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MOL_7 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l61 lab=OUT}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MOL_8 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=OUT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=VBN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MOL_9 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 lab=VBN}
C {devices/lab_pin.sym} 220 430 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MOL_10 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=VBN}
C {devices/lab_pin.sym} 420 430 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MOL_11 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 lab=VBN}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MOL_12 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l81 lab=OUT}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=VBN}
C {devices/lab_pin.sym} 820 430 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MOL_13 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l85 lab=OUT}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 lab=VBN}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MOL_14 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l89 lab=OUT}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MOL_15 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l93 lab=OUT}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MOL_16 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=OUT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=VBN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MOL_17 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 lab=VBN}
C {devices/lab_pin.sym} 220 630 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MOL_18 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 lab=VBN}
C {devices/lab_pin.sym} 420 630 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MOL_19 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l109 lab=OUT}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 lab=VBN}
C {devices/lab_pin.sym} 620 630 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MOL_20 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l113 lab=OUT}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 lab=VBN}
C {devices/lab_pin.sym} 820 630 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MOL_21 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l117 lab=OUT}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=VBN}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MOL_22 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l121 lab=OUT}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 lab=VBN}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MOL_23 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l125 lab=OUT}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 lab=VBN}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MOL_24 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=OUT}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=VBN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MOL_25 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 770 0 1 {name=l133 lab=OUT}
C {devices/lab_pin.sym} 180 800 0 0 {name=l134 lab=VBN}
C {devices/lab_pin.sym} 220 830 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MOL_26 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l137 lab=OUT}
C {devices/lab_pin.sym} 380 800 0 0 {name=l138 lab=VBN}
C {devices/lab_pin.sym} 420 830 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MOL_27 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 770 0 1 {name=l141 lab=OUT}
C {devices/lab_pin.sym} 580 800 0 0 {name=l142 lab=VBN}
C {devices/lab_pin.sym} 620 830 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MOL_28 w=0.7u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 820 770 0 1 {name=l145 lab=OUT}
C {devices/lab_pin.sym} 780 800 0 0 {name=l146 lab=VBN}
C {devices/lab_pin.sym} 820 830 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CI_1 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l149 lab=B2}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l150 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CI_2 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l151 lab=B2}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l152 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CI_3 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l153 lab=B2}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l154 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CI_4 w=5u l=5u m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l155 lab=B2}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l156 lab=CZ}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RZ_1 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 970 0 0 {name=l157 lab=CZ}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l158 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CF_1 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l159 lab=SUM}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l160 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CF_2 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l161 lab=SUM}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l162 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CF_3 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l163 lab=SUM}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l164 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=CF_4 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l165 lab=SUM}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l166 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CF_5 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l167 lab=SUM}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l168 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=CF_6 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l169 lab=SUM}
C {devices/lab_pin.sym} 1400 1030 0 0 {name=l170 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CF_7 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l171 lab=SUM}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l172 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CF_8 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l173 lab=SUM}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l174 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CF_9 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l175 lab=SUM}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l176 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CF_10 w=11.5u l=11.5u m=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l177 lab=SUM}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l178 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MRS w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l179 lab=OUT}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l180 lab=RESET}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l181 lab=SUM}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l182 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=VCM sim_pinnumber=3}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=VBN sim_pinnumber=4}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=RESET sim_pinnumber=5}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=SUM sim_pinnumber=6}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=OUT sim_pinnumber=7}
