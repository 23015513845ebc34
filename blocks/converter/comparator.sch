v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -200 -160 0 0 0.6 0.6 {}
T {Written by blocks/converter/make_sch.py from blocks/converter/sizing, do not edit} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MCT_1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=CT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MCT_2 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 lab=CT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MCT_3 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=CT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MCT_4 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 lab=CT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MCP1 w=8u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l17 lab=PA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l19 lab=CT}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=CT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MCP2 w=8u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 lab=PB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=INM}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l23 lab=CT}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=CT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MCL1 w=2u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=PA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=PA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MCL2 w=2u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=PB}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MKP w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=CLKB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MKN w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l37 lab=CLKB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MLT_1 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l41 lab=LT}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=CLKB}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MLT_2 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l45 lab=LT}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=CLKB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MLI1 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l49 lab=DA}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=PA}
C {devices/lab_pin.sym} 820 230 0 1 {name=l51 lab=LT}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MLI2 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l53 lab=DB}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=PB}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 lab=LT}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MLN1 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l57 lab=QN}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=QP}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 lab=DA}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MLN2 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l61 lab=QP}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=QN}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l63 lab=DB}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MLP1 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l65 lab=QN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=QP}
C {devices/lab_pin.sym} 20 370 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MLP2 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l69 lab=QP}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 lab=QN}
C {devices/lab_pin.sym} 220 370 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 220 400 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPQN w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l73 lab=QN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=CLKB}
C {devices/lab_pin.sym} 420 370 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 420 400 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPQP w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l77 lab=QP}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 lab=CLKB}
C {devices/lab_pin.sym} 620 370 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPDA w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l81 lab=DA}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=CLKB}
C {devices/lab_pin.sym} 820 370 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPDB w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l85 lab=DB}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 lab=CLKB}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MSPP w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l89 lab=SETP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 lab=QP}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MSPN w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l93 lab=SETP}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 lab=QP}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MSNP w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l97 lab=SETN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=QN}
C {devices/lab_pin.sym} 20 570 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MSNN w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l101 lab=SETN}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 lab=QN}
C {devices/lab_pin.sym} 220 630 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MNSP1 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l105 lab=NSM}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 lab=SETP}
C {devices/lab_pin.sym} 420 570 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MNSP2 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l109 lab=DECB}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 lab=DEC}
C {devices/lab_pin.sym} 620 570 0 1 {name=l111 lab=NSM}
C {devices/lab_pin.sym} 620 600 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNSN1 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l113 lab=DECB}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 lab=SETP}
C {devices/lab_pin.sym} 820 630 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MNSN2 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l117 lab=DECB}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=DEC}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MNRP1 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l121 lab=NRM}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 lab=SETN}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MNRP2 w=2u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l125 lab=DEC}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 lab=DECB}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l127 lab=NRM}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNRN1 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=DEC}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=SETN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MNRN2 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 220 770 0 1 {name=l133 lab=DEC}
C {devices/lab_pin.sym} 180 800 0 0 {name=l134 lab=DECB}
C {devices/lab_pin.sym} 220 830 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l136 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=INP sim_pinnumber=3}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=INM sim_pinnumber=4}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=VBP sim_pinnumber=5}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=CLK sim_pinnumber=6}
C {devices/opin.sym} -200 280 0 0 {name=p7 lab=DEC sim_pinnumber=7}
