v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap} -200 -160 0 0 0.6 0.6 {}
T {Written by cells/bandgap/make_sch.py from sizing/bandgap, do not edit} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA1 Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=NA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QA2 Nx=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=NA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=NA}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA3 Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=NA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=NA}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA4 Nx=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=NA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=NA}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QB1 Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=NQ}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=NQ}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QB2 Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=NQ}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=NQ}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QB3 Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=NQ}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=NQ}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QB4 Nx=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=NQ}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=NQ}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QB5 Nx=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=NQ}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=NQ}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QB6 Nx=1}
C {devices/lab_pin.sym} 220 170 0 1 {name=l37 lab=NQ}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=NQ}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QB7 Nx=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l41 lab=NQ}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=NQ}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QB8 Nx=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l45 lab=NQ}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=NQ}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QB9 Nx=1}
C {devices/lab_pin.sym} 820 170 0 1 {name=l49 lab=NQ}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=NQ}
C {devices/lab_pin.sym} 820 230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 200 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QB10 Nx=1}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l53 lab=NQ}
C {devices/lab_pin.sym} 980 200 0 0 {name=l54 lab=NQ}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QB11 Nx=1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l57 lab=NQ}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l58 lab=NQ}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QB12 Nx=1}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l61 lab=NQ}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l62 lab=NQ}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QB13 Nx=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=NQ}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=NQ}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QB14 Nx=1}
C {devices/lab_pin.sym} 220 370 0 1 {name=l69 lab=NQ}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 lab=NQ}
C {devices/lab_pin.sym} 220 430 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QB15 Nx=1}
C {devices/lab_pin.sym} 420 370 0 1 {name=l73 lab=NQ}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=NQ}
C {devices/lab_pin.sym} 420 430 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QB16 Nx=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l77 lab=NQ}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 lab=NQ}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QB17 Nx=1}
C {devices/lab_pin.sym} 820 370 0 1 {name=l81 lab=NQ}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=NQ}
C {devices/lab_pin.sym} 820 430 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QB18 Nx=1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l85 lab=NQ}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 lab=NQ}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QB19 Nx=1}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l89 lab=NQ}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 lab=NQ}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QB20 Nx=1}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l93 lab=NQ}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 lab=NQ}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QB21 Nx=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l97 lab=NQ}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=NQ}
C {devices/lab_pin.sym} 20 630 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QB22 Nx=1}
C {devices/lab_pin.sym} 220 570 0 1 {name=l101 lab=NQ}
C {devices/lab_pin.sym} 180 600 0 0 {name=l102 lab=NQ}
C {devices/lab_pin.sym} 220 630 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=QB23 Nx=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l105 lab=NQ}
C {devices/lab_pin.sym} 380 600 0 0 {name=l106 lab=NQ}
C {devices/lab_pin.sym} 420 630 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QB24 Nx=1}
C {devices/lab_pin.sym} 620 570 0 1 {name=l109 lab=NQ}
C {devices/lab_pin.sym} 580 600 0 0 {name=l110 lab=NQ}
C {devices/lab_pin.sym} 620 630 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QB25 Nx=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l113 lab=NQ}
C {devices/lab_pin.sym} 780 600 0 0 {name=l114 lab=NQ}
C {devices/lab_pin.sym} 820 630 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QB26 Nx=1}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l117 lab=NQ}
C {devices/lab_pin.sym} 980 600 0 0 {name=l118 lab=NQ}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QB27 Nx=1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l121 lab=NQ}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l122 lab=NQ}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QB28 Nx=1}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l125 lab=NQ}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l126 lab=NQ}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QB29 Nx=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l129 lab=NQ}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=NQ}
C {devices/lab_pin.sym} 20 830 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QB30 Nx=1}
C {devices/lab_pin.sym} 220 770 0 1 {name=l133 lab=NQ}
C {devices/lab_pin.sym} 180 800 0 0 {name=l134 lab=NQ}
C {devices/lab_pin.sym} 220 830 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QB31 Nx=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l137 lab=NQ}
C {devices/lab_pin.sym} 380 800 0 0 {name=l138 lab=NQ}
C {devices/lab_pin.sym} 420 830 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QB32 Nx=1}
C {devices/lab_pin.sym} 620 770 0 1 {name=l141 lab=NQ}
C {devices/lab_pin.sym} 580 800 0 0 {name=l142 lab=NQ}
C {devices/lab_pin.sym} 620 830 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=R1 w=1u l=105.38u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 770 0 0 {name=l145 lab=NB}
C {devices/lab_pin.sym} 800 830 0 0 {name=l146 lab=NQ}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R2A w=1u l=392.82u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l147 lab=VS}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l148 lab=NA}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R2B w=1u l=392.82u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l149 lab=VS}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l150 lab=NB}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RTOP w=1u l=149.73u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l151 lab=VREF}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l152 lab=VC}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RBOT w=1u l=1007.69u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 970 0 0 {name=l153 lab=VC}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RF w=1u l=2000u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 200 970 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l156 lab=VDDT}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CF w=40u l=40u m=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l157 lab=VDDT}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RC0 w=4u l=8u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 970 0 0 {name=l159 lab=VC}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l160 lab=T5}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RT4 w=4u l=200u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 970 0 0 {name=l161 lab=T5}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l162 lab=T4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MSW4 w=40u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l163 lab=T5}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l164 lab=TRIMB4}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l165 lab=T4}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MTP4 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l167 lab=TRIMB4}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l168 lab=TRIM4}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l169 lab=VDDT}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l170 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=MTN4 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l171 lab=TRIMB4}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l172 lab=TRIM4}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RT3 w=4u l=100u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l175 lab=T4}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l176 lab=T3}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MSW3 w=40u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l177 lab=T4}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l178 lab=TRIMB3}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l179 lab=T3}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MTP3 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l181 lab=TRIMB3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l182 lab=TRIM3}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l183 lab=VDDT}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l184 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MTN3 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l185 lab=TRIMB3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l186 lab=TRIM3}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RT2 w=4u l=50u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l189 lab=T3}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l190 lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MSW2 w=40u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l191 lab=T3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l192 lab=TRIMB2}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l193 lab=T2}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MTP2 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l195 lab=TRIMB2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l196 lab=TRIM2}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l197 lab=VDDT}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l198 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MTN2 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l199 lab=TRIMB2}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l200 lab=TRIM2}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RT1 w=4u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l203 lab=T2}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l204 lab=T1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MSW1 w=40u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l205 lab=T2}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l206 lab=TRIMB1}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l207 lab=T1}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=MTP1 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l209 lab=TRIMB1}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l210 lab=TRIM1}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l211 lab=VDDT}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l212 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MTN1 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l213 lab=TRIMB1}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l214 lab=TRIM1}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1400 0 0 {name=RT0 w=4u l=12.5u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l217 lab=T1}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l218 lab=VS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MSW0 w=40u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l219 lab=T1}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l220 lab=TRIMB0}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l221 lab=VS}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MTP0 w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l223 lab=TRIMB0}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l224 lab=TRIM0}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l225 lab=VDDT}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l226 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MTN0 w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l227 lab=TRIMB0}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l228 lab=TRIM0}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MB3 w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l231 lab=VBP}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l232 lab=VBP}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=MB4 w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l235 lab=VBN}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l236 lab=VBP}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MB1 w=2u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l239 lab=VBN}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l240 lab=VBN}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MB2 w=8u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l243 lab=VBP}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l244 lab=VBN}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l245 lab=NRB}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1600 0 0 {name=RB w=1u l=500u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l247 lab=NRB}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1600 0 0 {name=MB0 w=0.5u l=60u ng=1 m=1}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l249 lab=BS}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MS1 w=2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l253 lab=BS}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l254 lab=VBN}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=MS2 w=0.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l257 lab=VBP}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l258 lab=BS}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MT1 w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l261 lab=TAIL}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l262 lab=VBP}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=MT2 w=4u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l265 lab=TAIL}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l266 lab=VBP}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MIA w=40u l=8u ng=1 m=1}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l269 lab=D1A}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l270 lab=NA}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l271 lab=TAIL}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l272 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=MIB w=40u l=8u ng=1 m=1}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l273 lab=D1B}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l274 lab=NB}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l275 lab=TAIL}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l276 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MLA w=20u l=20u ng=1 m=1}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l277 lab=D1A}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l278 lab=D1A}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1800 0 0 {name=MLB w=20u l=20u ng=1 m=1}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l281 lab=D1B}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l282 lab=D1A}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MCS w=16u l=2u ng=1 m=1}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l285 lab=CSD}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l286 lab=D1B}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1800 0 0 {name=MCC w=2u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l289 lab=GATE}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l290 lab=VREF}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l291 lab=CSD}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MCL w=20u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l293 lab=GATE}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l294 lab=GATE}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=CC w=80u l=80u m=1}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l297 lab=D1B}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 2000 0 0 {name=COUT w=30u l=30u m=1}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l299 lab=VREF}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2000 0 0 {name=MPASS w=40u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l301 lab=VREF}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l302 lab=GATE}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2000 0 0 {name=MLEG1 w=5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l305 lab=IBIAS1}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l306 lab=GATE}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2000 0 0 {name=MLEG2 w=5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1020 2030 0 1 {name=l309 lab=IBIAS2}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l310 lab=GATE}
C {devices/lab_pin.sym} 1020 1970 0 1 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MSENSE w=5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l313 lab=X}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l314 lab=GATE}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2000 0 0 {name=MTH w=1.5u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l317 lab=X}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l318 lab=VBN}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MYP w=1u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l321 lab=Y}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l322 lab=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2200 0 0 {name=MYN w=0.5u l=0.45u ng=1 m=1}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l325 lab=Y}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l326 lab=X}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2200 0 0 {name=MSU w=0.5u l=8u ng=1 m=1}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l329 lab=GATE}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l330 lab=Y}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l331 lab=VSS}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2200 0 0 {name=MSD w=0.5u l=12u ng=1 m=1}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l333 lab=D1B}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l334 lab=X}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l336 lab=VDD}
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
