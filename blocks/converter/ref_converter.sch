v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_converter} -200 -160 0 0 0.6 0.6 {}
T {Written by blocks/converter/make_sch.py from blocks/converter/sizing, do not edit} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MAT_1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=AT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MAT_2 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=AT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MA1 w=8u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=A1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=AT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=AT}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MA2 w=8u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 lab=A2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=AT}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=AT}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MA3 w=14.5u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=A1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=A1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MA4 w=14.5u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=A2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=A1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MA5_1 w=14.5u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=G}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=A2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MA5_2 w=14.5u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=G}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=A2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MA6_1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=G}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MA6_2 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l37 lab=G}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 220 170 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CA_1 w=5u l=5u m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l41 lab=A2}
C {devices/lab_pin.sym} 400 230 0 0 {name=l42 lab=G}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CA_2 w=5u l=5u m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l43 lab=A2}
C {devices/lab_pin.sym} 600 230 0 0 {name=l44 lab=G}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CA_3 w=5u l=5u m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l45 lab=A2}
C {devices/lab_pin.sym} 800 230 0 0 {name=l46 lab=G}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=CA_4 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l47 lab=A2}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l48 lab=G}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CA_5 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l49 lab=A2}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l50 lab=G}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=CA_6 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l51 lab=A2}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l52 lab=G}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CA_7 w=5u l=5u m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l53 lab=A2}
C {devices/lab_pin.sym} 0 430 0 0 {name=l54 lab=G}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CA_8 w=5u l=5u m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l55 lab=A2}
C {devices/lab_pin.sym} 200 430 0 0 {name=l56 lab=G}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MF w=20u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l57 lab=PG}
C {devices/lab_pin.sym} 380 400 0 0 {name=l58 lab=G}
C {devices/lab_pin.sym} 420 430 0 1 {name=l59 lab=S}
C {devices/lab_pin.sym} 420 400 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R_1 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 370 0 0 {name=l61 lab=S}
C {devices/lab_pin.sym} 600 430 0 0 {name=l62 lab=R_1}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R_2 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 370 0 0 {name=l63 lab=R_1}
C {devices/lab_pin.sym} 800 430 0 0 {name=l64 lab=R_2}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R_3 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l65 lab=R_2}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l66 lab=R_3}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R_4 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l67 lab=R_3}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l68 lab=R_4}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=R_5 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l69 lab=R_4}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l70 lab=R_5}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R_6 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 570 0 0 {name=l71 lab=R_5}
C {devices/lab_pin.sym} 0 630 0 0 {name=l72 lab=R_6}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R_7 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 570 0 0 {name=l73 lab=R_6}
C {devices/lab_pin.sym} 200 630 0 0 {name=l74 lab=R_7}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R_8 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 400 570 0 0 {name=l75 lab=R_7}
C {devices/lab_pin.sym} 400 630 0 0 {name=l76 lab=R_8}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R_9 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 570 0 0 {name=l77 lab=R_8}
C {devices/lab_pin.sym} 600 630 0 0 {name=l78 lab=R_9}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R_10 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 570 0 0 {name=l79 lab=R_9}
C {devices/lab_pin.sym} 800 630 0 0 {name=l80 lab=R_10}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R_11 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l81 lab=R_10}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l82 lab=R_11}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R_12 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l83 lab=R_11}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l84 lab=R_12}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R_13 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l85 lab=R_12}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l86 lab=R_13}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R_14 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 770 0 0 {name=l87 lab=R_13}
C {devices/lab_pin.sym} 0 830 0 0 {name=l88 lab=R_14}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R_15 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 770 0 0 {name=l89 lab=R_14}
C {devices/lab_pin.sym} 200 830 0 0 {name=l90 lab=R_15}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R_16 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 400 770 0 0 {name=l91 lab=R_15}
C {devices/lab_pin.sym} 400 830 0 0 {name=l92 lab=R_16}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R_17 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 770 0 0 {name=l93 lab=R_16}
C {devices/lab_pin.sym} 600 830 0 0 {name=l94 lab=R_17}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=R_18 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 770 0 0 {name=l95 lab=R_17}
C {devices/lab_pin.sym} 800 830 0 0 {name=l96 lab=R_18}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R_19 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l97 lab=R_18}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l98 lab=R_19}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R_20 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l99 lab=R_19}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l100 lab=R_20}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=R_21 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l101 lab=R_20}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l102 lab=R_21}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R_22 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 970 0 0 {name=l103 lab=R_21}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l104 lab=R_22}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=R_23 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 970 0 0 {name=l105 lab=R_22}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l106 lab=R_23}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=R_24 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 400 970 0 0 {name=l107 lab=R_23}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MP1 w=6u l=12u ng=2 m=1}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l109 lab=X1}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l110 lab=PG}
C {devices/lab_pin.sym} 620 970 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=MC1 w=8u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l113 lab=PG}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l114 lab=C1}
C {devices/lab_pin.sym} 820 970 0 1 {name=l115 lab=X1}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MR1 w=10u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l117 lab=C1}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l118 lab=X1}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MRL1 w=1u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l121 lab=C1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l122 lab=VBN}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MP2 w=6u l=12u ng=2 m=1}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l125 lab=X2}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l126 lab=PG}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MC2 w=8u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l129 lab=NG}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=C2}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l131 lab=X2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MR2 w=10u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l133 lab=C2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l134 lab=X2}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MRL2 w=1u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l137 lab=C2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l138 lab=VBN}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MN1 w=2u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l141 lab=Y1}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l142 lab=NG}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MNC1 w=4u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l145 lab=NG}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l146 lab=E1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l147 lab=Y1}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MRN1 w=20u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l149 lab=E1}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l150 lab=Y1}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MRNL1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l153 lab=E1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l154 lab=VBP}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MN2_1 w=2u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l157 lab=Y2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l158 lab=NG}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MN2_2 w=2u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l161 lab=Y2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l162 lab=NG}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MN2_3 w=2u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l165 lab=Y2}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l166 lab=NG}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MN2_4 w=2u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l169 lab=Y2}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l170 lab=NG}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNC2_1 w=4u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l173 lab=ISW}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l174 lab=E2}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l175 lab=Y2}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MNC2_2 w=4u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l177 lab=ISW}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l178 lab=E2}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l179 lab=Y2}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MNC2_3 w=4u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l181 lab=ISW}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l182 lab=E2}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l183 lab=Y2}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MNC2_4 w=4u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l185 lab=ISW}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l186 lab=E2}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l187 lab=Y2}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MRN2 w=20u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l189 lab=E2}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l190 lab=Y2}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MRNL2 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l193 lab=E2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 lab=VBP}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l196 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=VBN sim_pinnumber=4}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=VBP sim_pinnumber=5}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=ISW sim_pinnumber=6}
