v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcm_bias} -200 -160 0 0 0.6 0.6 {}
T {Written by blocks/converter/make_sch.py from blocks/converter/sizing, do not edit} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBN w=1u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MBPN w=1u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MBP w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CBN_1 w=5u l=5u m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=VBN}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CBN_2 w=5u l=5u m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 lab=VBN}
C {devices/lab_pin.sym} 800 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CBN_3 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CBN_4 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CBP_1 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CBP_2 w=5u l=5u m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 0 230 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CBP_3 w=5u l=5u m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 200 230 0 0 {name=l26 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CBP_4 w=5u l=5u m=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 400 230 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MCM_1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 lab=VG}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 620 170 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MCM_2 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l33 lab=VG}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 820 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 820 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MREP w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l37 lab=VG}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 lab=VG}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l39 lab=VCM}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RTH_1 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l41 lab=VCM}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l42 lab=RTH_1}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RTH_2 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l43 lab=RTH_1}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l44 lab=RTH_2}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RTH_3 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 370 0 0 {name=l45 lab=RTH_2}
C {devices/lab_pin.sym} 0 430 0 0 {name=l46 lab=RTH_3}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RTH_4 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 370 0 0 {name=l47 lab=RTH_3}
C {devices/lab_pin.sym} 200 430 0 0 {name=l48 lab=RTH_4}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RTH_5 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 400 370 0 0 {name=l49 lab=RTH_4}
C {devices/lab_pin.sym} 400 430 0 0 {name=l50 lab=RTH_5}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RTH_6 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 370 0 0 {name=l51 lab=RTH_5}
C {devices/lab_pin.sym} 600 430 0 0 {name=l52 lab=RTH_6}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RTH_7 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 370 0 0 {name=l53 lab=RTH_6}
C {devices/lab_pin.sym} 800 430 0 0 {name=l54 lab=RTH_7}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RTH_8 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l55 lab=RTH_7}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l56 lab=RTH_8}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RTH_9 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l57 lab=RTH_8}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l58 lab=RTH_9}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RTH_10 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l59 lab=RTH_9}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l60 lab=RTH_10}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RTH_11 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 570 0 0 {name=l61 lab=RTH_10}
C {devices/lab_pin.sym} 0 630 0 0 {name=l62 lab=RTH_11}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RTH_12 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 570 0 0 {name=l63 lab=RTH_11}
C {devices/lab_pin.sym} 200 630 0 0 {name=l64 lab=RTH_12}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RTH_13 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 400 570 0 0 {name=l65 lab=RTH_12}
C {devices/lab_pin.sym} 400 630 0 0 {name=l66 lab=RTH_13}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RTH_14 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 570 0 0 {name=l67 lab=RTH_13}
C {devices/lab_pin.sym} 600 630 0 0 {name=l68 lab=RTH_14}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RTH_15 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 570 0 0 {name=l69 lab=RTH_14}
C {devices/lab_pin.sym} 800 630 0 0 {name=l70 lab=RTH_15}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RTH_16 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l71 lab=RTH_15}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l72 lab=RTH_16}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RTH_17 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l73 lab=RTH_16}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l74 lab=RTH_17}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RTH_18 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l75 lab=RTH_17}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l76 lab=RTH_18}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RTH_19 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 770 0 0 {name=l77 lab=RTH_18}
C {devices/lab_pin.sym} 0 830 0 0 {name=l78 lab=RTH_19}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RTH_20 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 770 0 0 {name=l79 lab=RTH_19}
C {devices/lab_pin.sym} 200 830 0 0 {name=l80 lab=RTH_20}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=RTH_21 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 400 770 0 0 {name=l81 lab=RTH_20}
C {devices/lab_pin.sym} 400 830 0 0 {name=l82 lab=RTH_21}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RTH_22 w=1u l=38.65u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 770 0 0 {name=l83 lab=RTH_21}
C {devices/lab_pin.sym} 600 830 0 0 {name=l84 lab=VTH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MD w=1u l=6u ng=1 m=1}
C {devices/lab_pin.sym} 820 770 0 1 {name=l85 lab=VTH}
C {devices/lab_pin.sym} 780 800 0 0 {name=l86 lab=VTH}
C {devices/lab_pin.sym} 820 830 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MFD_1 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 980 800 0 0 {name=l90 lab=VG}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l91 lab=DUMMY}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MFD_2 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 lab=VG}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l95 lab=DUMMY}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MFD_3 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l98 lab=VG}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l99 lab=DUMMY}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MFD_4 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l102 lab=VG}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l103 lab=DUMMY}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MFD_5 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 220 970 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l106 lab=VG}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l107 lab=DUMMY}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MFD_6 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 420 970 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l110 lab=VG}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l111 lab=DUMMY}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MFD_7 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l114 lab=VG}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l115 lab=DUMMY}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MFD_8 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 820 970 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l118 lab=VG}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l119 lab=DUMMY}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MFD_9 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l122 lab=VG}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l123 lab=DUMMY}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MFD_10 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l126 lab=VG}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l127 lab=DUMMY}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=MDS w=1u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l129 lab=DUMMY}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l130 lab=VBN}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CVG_1 w=5u l=5u m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l133 lab=VG}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CVG_2 w=5u l=5u m=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l135 lab=VG}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CVG_3 w=5u l=5u m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l137 lab=VG}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=CVG_4 w=5u l=5u m=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l139 lab=VG}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CCM_1 w=5u l=5u m=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l141 lab=VCM}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CCM_2 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l143 lab=VCM}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CCM_3 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l145 lab=VCM}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CCM_4 w=5u l=5u m=1}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l147 lab=VCM}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l148 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} -200 120 0 0 {name=p3 lab=VBN sim_pinnumber=3}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=VBP sim_pinnumber=4}
C {devices/opin.sym} -200 200 0 0 {name=p5 lab=VCM sim_pinnumber=5}
C {devices/opin.sym} -200 240 0 0 {name=p6 lab=VTH sim_pinnumber=6}
C {devices/iopin.sym} -200 280 0 0 {name=p7 lab=DUMMY sim_pinnumber=7}
