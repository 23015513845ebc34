v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap} -200 -160 0 0 0.6 0.6 {}
T {Written by blocks/bandgap/make_sch.py from blocks/bandgap/sizing, do not edit} -200 -220 0 0 0.3 0.3 {}
C {bandgap_core.sym} 0 0 0 0 {name=XCORE}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 100 20 0 1 {name=l2 lab=NA}
C {devices/lab_pin.sym} 100 40 0 1 {name=l3 lab=NB}
C {devices/lab_pin.sym} -100 0 0 0 {name=l4 lab=TRIMB0}
C {devices/lab_pin.sym} -100 20 0 0 {name=l5 lab=TRIMB1}
C {devices/lab_pin.sym} -100 40 0 0 {name=l6 lab=TRIMB2}
C {devices/lab_pin.sym} -100 60 0 0 {name=l7 lab=TRIMB3}
C {devices/lab_pin.sym} -100 80 0 0 {name=l8 lab=TRIMB4}
C {devices/lab_pin.sym} 100 60 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RF w=1u l=2000u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l11 lab=VDDT}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CF w=40u l=40u m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l12 lab=VDDT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MTP4 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 lab=TRIMB4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=TRIM4}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l16 lab=VDDT}
C {devices/lab_pin.sym} 620 0 0 1 {name=l17 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MTN4 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l18 lab=TRIMB4}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=TRIM4}
C {devices/lab_pin.sym} 820 30 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MTP3 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l22 lab=TRIMB3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=TRIM3}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l24 lab=VDDT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l25 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MTN3 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l26 lab=TRIMB3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=TRIM3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l29 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MTP2 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l30 lab=TRIMB2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=TRIM2}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l32 lab=VDDT}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l33 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MTN2 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l34 lab=TRIMB2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 lab=TRIM2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MTP1 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 220 230 0 1 {name=l38 lab=TRIMB1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l39 lab=TRIM1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l40 lab=VDDT}
C {devices/lab_pin.sym} 220 200 0 1 {name=l41 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MTN1 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l42 lab=TRIMB1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l43 lab=TRIM1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MTP0 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l46 lab=TRIMB0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l47 lab=TRIM0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l48 lab=VDDT}
C {devices/lab_pin.sym} 620 200 0 1 {name=l49 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MTN0 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l50 lab=TRIMB0}
C {devices/lab_pin.sym} 780 200 0 0 {name=l51 lab=TRIM0}
C {devices/lab_pin.sym} 820 230 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MB3 w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l54 lab=VBP}
C {devices/lab_pin.sym} 980 200 0 0 {name=l55 lab=VBP}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l57 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MB4 w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MB1 w=2u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l63 lab=VBN}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MB2 w=8u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l66 lab=VBP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l67 lab=VBN}
C {devices/lab_pin.sym} 20 430 0 1 {name=l68 lab=NRB}
C {devices/lab_pin.sym} 20 400 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RB w=1u l=500u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 370 0 0 {name=l70 lab=NRB}
C {devices/lab_pin.sym} 200 430 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MB0 w=0.5u l=60u ng=1 m=1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l72 lab=BS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 420 370 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 420 400 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MS1 w=2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l76 lab=BS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l77 lab=VBN}
C {devices/lab_pin.sym} 620 430 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MS2 w=0.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l80 lab=VBP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l81 lab=BS}
C {devices/lab_pin.sym} 820 430 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MT1 w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l84 lab=TAIL}
C {devices/lab_pin.sym} 980 400 0 0 {name=l85 lab=VBP}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MT2 w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l88 lab=TAIL}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l89 lab=VBP}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l91 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MIA w=40u l=8u ng=1 m=1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l92 lab=D1A}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l93 lab=NA}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l94 lab=TAIL}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l95 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MIB w=40u l=8u ng=1 m=1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l96 lab=D1B}
C {devices/lab_pin.sym} -20 600 0 0 {name=l97 lab=NB}
C {devices/lab_pin.sym} 20 570 0 1 {name=l98 lab=TAIL}
C {devices/lab_pin.sym} 20 600 0 1 {name=l99 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MLA w=20u l=20u ng=1 m=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l100 lab=D1A}
C {devices/lab_pin.sym} 180 600 0 0 {name=l101 lab=D1A}
C {devices/lab_pin.sym} 220 630 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MLB w=20u l=20u ng=1 m=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l104 lab=D1B}
C {devices/lab_pin.sym} 380 600 0 0 {name=l105 lab=D1A}
C {devices/lab_pin.sym} 420 630 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MCS w=16u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l108 lab=CSD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l109 lab=D1B}
C {devices/lab_pin.sym} 620 630 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MCC w=2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l112 lab=GATE}
C {devices/lab_pin.sym} 780 600 0 0 {name=l113 lab=VREF}
C {devices/lab_pin.sym} 820 630 0 1 {name=l114 lab=CSD}
C {devices/lab_pin.sym} 820 600 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MCL w=20u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l116 lab=GATE}
C {devices/lab_pin.sym} 980 600 0 0 {name=l117 lab=GATE}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CC w=80u l=80u m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l120 lab=D1B}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l121 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=COUT w=30u l=30u m=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l122 lab=VREF}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPASS w=40u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l124 lab=VREF}
C {devices/lab_pin.sym} -20 800 0 0 {name=l125 lab=GATE}
C {devices/lab_pin.sym} 20 770 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MLEG1 w=5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 830 0 1 {name=l128 lab=IBIAS1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l129 lab=GATE}
C {devices/lab_pin.sym} 220 770 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 220 800 0 1 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MLEG2 w=5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 420 830 0 1 {name=l132 lab=IBIAS2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l133 lab=GATE}
C {devices/lab_pin.sym} 420 770 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 420 800 0 1 {name=l135 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=MSENSE w=5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 830 0 1 {name=l136 lab=X}
C {devices/lab_pin.sym} 580 800 0 0 {name=l137 lab=GATE}
C {devices/lab_pin.sym} 620 770 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 620 800 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MTH w=1.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 820 770 0 1 {name=l140 lab=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l141 lab=VBN}
C {devices/lab_pin.sym} 820 830 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=MYP w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l144 lab=Y}
C {devices/lab_pin.sym} 980 800 0 0 {name=l145 lab=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l147 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MYN w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l148 lab=Y}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l149 lab=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MSU w=0.5u l=8u ng=1 m=1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l152 lab=GATE}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l153 lab=Y}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l155 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MSD w=0.5u l=12u ng=1 m=1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l156 lab=D1B}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l157 lab=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l159 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/opin.sym} -200 120 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=TRIM0 sim_pinnumber=4}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=TRIM1 sim_pinnumber=5}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=TRIM2 sim_pinnumber=6}
C {devices/ipin.sym} -200 280 0 0 {name=p7 lab=TRIM3 sim_pinnumber=7}
C {devices/ipin.sym} -200 320 0 0 {name=p8 lab=TRIM4 sim_pinnumber=8}
C {devices/opin.sym} -200 360 0 0 {name=p9 lab=IBIAS1 sim_pinnumber=9}
C {devices/opin.sym} -200 400 0 0 {name=p10 lab=IBIAS2 sim_pinnumber=10}
