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
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF_1 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 lab=RF_1}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RF_2 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l12 lab=RF_1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l13 lab=RF_2}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RF_3 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l14 lab=RF_2}
C {devices/lab_pin.sym} 900 30 0 0 {name=l15 lab=RF_3}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RF_4 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 lab=RF_3}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 lab=RF_4}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RF_5 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l18 lab=RF_4}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l19 lab=RF_5}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RF_6 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l20 lab=RF_5}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l21 lab=RF_6}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RF_7 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l22 lab=RF_6}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l23 lab=RF_7}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RF_8 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 170 0 0 {name=l24 lab=RF_7}
C {devices/lab_pin.sym} 0 230 0 0 {name=l25 lab=RF_8}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RF_9 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 170 0 0 {name=l26 lab=RF_8}
C {devices/lab_pin.sym} 300 230 0 0 {name=l27 lab=RF_9}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RF_10 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 170 0 0 {name=l28 lab=RF_9}
C {devices/lab_pin.sym} 600 230 0 0 {name=l29 lab=RF_10}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RF_11 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 170 0 0 {name=l30 lab=RF_10}
C {devices/lab_pin.sym} 900 230 0 0 {name=l31 lab=RF_11}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RF_12 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l32 lab=RF_11}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l33 lab=RF_12}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RF_13 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l34 lab=RF_12}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l35 lab=RF_13}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RF_14 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l36 lab=RF_13}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l37 lab=RF_14}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RF_15 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l38 lab=RF_14}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l39 lab=RF_15}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RF_16 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 370 0 0 {name=l40 lab=RF_15}
C {devices/lab_pin.sym} 0 430 0 0 {name=l41 lab=RF_16}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RF_17 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 370 0 0 {name=l42 lab=RF_16}
C {devices/lab_pin.sym} 300 430 0 0 {name=l43 lab=RF_17}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RF_18 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 370 0 0 {name=l44 lab=RF_17}
C {devices/lab_pin.sym} 600 430 0 0 {name=l45 lab=RF_18}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RF_19 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 370 0 0 {name=l46 lab=RF_18}
C {devices/lab_pin.sym} 900 430 0 0 {name=l47 lab=RF_19}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RF_20 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l48 lab=RF_19}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l49 lab=RF_20}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RF_21 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l50 lab=RF_20}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l51 lab=RF_21}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RF_22 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l52 lab=RF_21}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l53 lab=RF_22}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RF_23 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l54 lab=RF_22}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l55 lab=RF_23}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF_24 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 570 0 0 {name=l56 lab=RF_23}
C {devices/lab_pin.sym} 0 630 0 0 {name=l57 lab=RF_24}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RF_25 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 570 0 0 {name=l58 lab=RF_24}
C {devices/lab_pin.sym} 300 630 0 0 {name=l59 lab=RF_25}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RF_26 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 570 0 0 {name=l60 lab=RF_25}
C {devices/lab_pin.sym} 600 630 0 0 {name=l61 lab=RF_26}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RF_27 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 570 0 0 {name=l62 lab=RF_26}
C {devices/lab_pin.sym} 900 630 0 0 {name=l63 lab=RF_27}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RF_28 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l64 lab=RF_27}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l65 lab=RF_28}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RF_29 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l66 lab=RF_28}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l67 lab=RF_29}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RF_30 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l68 lab=RF_29}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l69 lab=RF_30}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RF_31 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l70 lab=RF_30}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l71 lab=RF_31}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RF_32 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 770 0 0 {name=l72 lab=RF_31}
C {devices/lab_pin.sym} 0 830 0 0 {name=l73 lab=RF_32}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RF_33 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 770 0 0 {name=l74 lab=RF_32}
C {devices/lab_pin.sym} 300 830 0 0 {name=l75 lab=RF_33}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RF_34 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 770 0 0 {name=l76 lab=RF_33}
C {devices/lab_pin.sym} 600 830 0 0 {name=l77 lab=RF_34}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RF_35 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 770 0 0 {name=l78 lab=RF_34}
C {devices/lab_pin.sym} 900 830 0 0 {name=l79 lab=RF_35}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RF_36 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l80 lab=RF_35}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l81 lab=RF_36}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=RF_37 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l82 lab=RF_36}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l83 lab=RF_37}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=RF_38 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l84 lab=RF_37}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l85 lab=RF_38}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RF_39 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l86 lab=RF_38}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l87 lab=RF_39}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RF_40 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 970 0 0 {name=l88 lab=RF_39}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l89 lab=RF_40}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RF_41 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 970 0 0 {name=l90 lab=RF_40}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l91 lab=RF_41}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RF_42 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 970 0 0 {name=l92 lab=RF_41}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l93 lab=RF_42}
C {sg13g2_pr/rppd.sym} 900 1000 0 0 {name=RF_43 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 970 0 0 {name=l94 lab=RF_42}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l95 lab=RF_43}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RF_44 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l96 lab=RF_43}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l97 lab=RF_44}
C {sg13g2_pr/rppd.sym} 1500 1000 0 0 {name=RF_45 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l98 lab=RF_44}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l99 lab=RF_45}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RF_46 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l100 lab=RF_45}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l101 lab=RF_46}
C {sg13g2_pr/rppd.sym} 2100 1000 0 0 {name=RF_47 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 970 0 0 {name=l102 lab=RF_46}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=l103 lab=RF_47}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RF_48 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l104 lab=RF_47}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l105 lab=RF_48}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RF_49 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l106 lab=RF_48}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l107 lab=RF_49}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RF_50 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l108 lab=RF_49}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l109 lab=RF_50}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RF_51 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l110 lab=RF_50}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l111 lab=RF_51}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RF_52 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l112 lab=RF_51}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l113 lab=RF_52}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=RF_53 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l114 lab=RF_52}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l115 lab=RF_53}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RF_54 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l116 lab=RF_53}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l117 lab=RF_54}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=RF_55 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l118 lab=RF_54}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l119 lab=RF_55}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RF_56 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l120 lab=RF_55}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l121 lab=RF_56}
C {sg13g2_pr/rppd.sym} 300 1400 0 0 {name=RF_57 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l122 lab=RF_56}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l123 lab=RF_57}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RF_58 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l124 lab=RF_57}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l125 lab=RF_58}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=RF_59 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l126 lab=RF_58}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l127 lab=RF_59}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RF_60 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l128 lab=RF_59}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l129 lab=RF_60}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=RF_61 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l130 lab=RF_60}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l131 lab=RF_61}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=RF_62 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l132 lab=RF_61}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l133 lab=RF_62}
C {sg13g2_pr/rppd.sym} 2100 1400 0 0 {name=RF_63 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=l134 lab=RF_62}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=l135 lab=RF_63}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RF_64 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l136 lab=RF_63}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l137 lab=RF_64}
C {sg13g2_pr/rppd.sym} 300 1600 0 0 {name=RF_65 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l138 lab=RF_64}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l139 lab=RF_65}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RF_66 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l140 lab=RF_65}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l141 lab=RF_66}
C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=RF_67 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l142 lab=RF_66}
C {devices/lab_pin.sym} 900 1630 0 0 {name=l143 lab=RF_67}
C {sg13g2_pr/rppd.sym} 1200 1600 0 0 {name=RF_68 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l144 lab=RF_67}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l145 lab=RF_68}
C {sg13g2_pr/rppd.sym} 1500 1600 0 0 {name=RF_69 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l146 lab=RF_68}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l147 lab=RF_69}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RF_70 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l148 lab=RF_69}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l149 lab=RF_70}
C {sg13g2_pr/rppd.sym} 2100 1600 0 0 {name=RF_71 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l150 lab=RF_70}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l151 lab=RF_71}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RF_72 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l152 lab=RF_71}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l153 lab=RF_72}
C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=RF_73 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l154 lab=RF_72}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l155 lab=RF_73}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RF_74 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l156 lab=RF_73}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l157 lab=RF_74}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=RF_75 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l158 lab=RF_74}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l159 lab=RF_75}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RF_76 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l160 lab=RF_75}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l161 lab=RF_76}
C {sg13g2_pr/rppd.sym} 1500 1800 0 0 {name=RF_77 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l162 lab=RF_76}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l163 lab=RF_77}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RF_78 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l164 lab=RF_77}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l165 lab=RF_78}
C {sg13g2_pr/rppd.sym} 2100 1800 0 0 {name=RF_79 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l166 lab=RF_78}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l167 lab=RF_79}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RF_80 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l168 lab=RF_79}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l169 lab=VDDT}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=CF_1 w=20u l=20u m=1}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l171 lab=VDDT}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=CF_2 w=20u l=20u m=1}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l172 lab=VSS}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l173 lab=VDDT}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=CF_3 w=20u l=20u m=1}
C {devices/lab_pin.sym} 900 1970 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l175 lab=VDDT}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CF_4 w=20u l=20u m=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l176 lab=VSS}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l177 lab=VDDT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2000 0 0 {name=MTP4 w=1u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l178 lab=TRIMB4}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l179 lab=TRIM4}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l180 lab=VDDT}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l181 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2000 0 0 {name=MTN4 w=0.6u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l182 lab=TRIMB4}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l183 lab=TRIM4}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l184 lab=VSS}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l185 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2000 0 0 {name=MTP3 w=1u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l186 lab=TRIMB3}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l187 lab=TRIM3}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l188 lab=VDDT}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l189 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MTN3 w=0.6u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l190 lab=TRIMB3}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l191 lab=TRIM3}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l193 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2200 0 0 {name=MTP2 w=1u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l194 lab=TRIMB2}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l195 lab=TRIM2}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l196 lab=VDDT}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l197 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=MTN2 w=0.6u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l198 lab=TRIMB2}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l199 lab=TRIM2}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l201 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2200 0 0 {name=MTP1 w=1u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l202 lab=TRIMB1}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l203 lab=TRIM1}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l204 lab=VDDT}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l205 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2200 0 0 {name=MTN1 w=0.6u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l206 lab=TRIMB1}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l207 lab=TRIM1}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l209 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2200 0 0 {name=MTP0 w=1u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1520 2230 0 1 {name=l210 lab=TRIMB0}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l211 lab=TRIM0}
C {devices/lab_pin.sym} 1520 2170 0 1 {name=l212 lab=VDDT}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=l213 lab=VDDT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2200 0 0 {name=MTN0 w=0.6u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l214 lab=TRIMB0}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l215 lab=TRIM0}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l216 lab=VSS}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l217 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2200 0 0 {name=MB3_1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l218 lab=VBP}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l219 lab=VBP}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l221 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MB3_2 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l222 lab=VBP}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l223 lab=VBP}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l225 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2400 0 0 {name=MB4_1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l226 lab=VBN}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l227 lab=VBP}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l228 lab=VDD}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l229 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2400 0 0 {name=MB4_2 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l230 lab=VBN}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l231 lab=VBP}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l232 lab=VDD}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l233 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2400 0 0 {name=MB1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 920 2370 0 1 {name=l234 lab=VBN}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l235 lab=VBN}
C {devices/lab_pin.sym} 920 2430 0 1 {name=l236 lab=VSS}
C {devices/lab_pin.sym} 920 2400 0 1 {name=l237 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MB2 w=8u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l238 lab=VBP}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l239 lab=VBN}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l240 lab=NRB}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l241 lab=VSS}
C {sg13g2_pr/rppd.sym} 1500 2400 0 0 {name=RB_1 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l242 lab=NRB}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l243 lab=RB_1}
C {sg13g2_pr/rppd.sym} 1800 2400 0 0 {name=RB_2 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l244 lab=RB_1}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l245 lab=RB_2}
C {sg13g2_pr/rppd.sym} 2100 2400 0 0 {name=RB_3 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l246 lab=RB_2}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l247 lab=RB_3}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=RB_4 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l248 lab=RB_3}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l249 lab=RB_4}
C {sg13g2_pr/rppd.sym} 300 2600 0 0 {name=RB_5 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l250 lab=RB_4}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l251 lab=RB_5}
C {sg13g2_pr/rppd.sym} 600 2600 0 0 {name=RB_6 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l252 lab=RB_5}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l253 lab=RB_6}
C {sg13g2_pr/rppd.sym} 900 2600 0 0 {name=RB_7 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 2570 0 0 {name=l254 lab=RB_6}
C {devices/lab_pin.sym} 900 2630 0 0 {name=l255 lab=RB_7}
C {sg13g2_pr/rppd.sym} 1200 2600 0 0 {name=RB_8 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l256 lab=RB_7}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l257 lab=RB_8}
C {sg13g2_pr/rppd.sym} 1500 2600 0 0 {name=RB_9 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l258 lab=RB_8}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l259 lab=RB_9}
C {sg13g2_pr/rppd.sym} 1800 2600 0 0 {name=RB_10 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 2570 0 0 {name=l260 lab=RB_9}
C {devices/lab_pin.sym} 1800 2630 0 0 {name=l261 lab=RB_10}
C {sg13g2_pr/rppd.sym} 2100 2600 0 0 {name=RB_11 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 2570 0 0 {name=l262 lab=RB_10}
C {devices/lab_pin.sym} 2100 2630 0 0 {name=l263 lab=RB_11}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=RB_12 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l264 lab=RB_11}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l265 lab=RB_12}
C {sg13g2_pr/rppd.sym} 300 2800 0 0 {name=RB_13 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 300 2770 0 0 {name=l266 lab=RB_12}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l267 lab=RB_13}
C {sg13g2_pr/rppd.sym} 600 2800 0 0 {name=RB_14 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 600 2770 0 0 {name=l268 lab=RB_13}
C {devices/lab_pin.sym} 600 2830 0 0 {name=l269 lab=RB_14}
C {sg13g2_pr/rppd.sym} 900 2800 0 0 {name=RB_15 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 900 2770 0 0 {name=l270 lab=RB_14}
C {devices/lab_pin.sym} 900 2830 0 0 {name=l271 lab=RB_15}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=RB_16 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1200 2770 0 0 {name=l272 lab=RB_15}
C {devices/lab_pin.sym} 1200 2830 0 0 {name=l273 lab=RB_16}
C {sg13g2_pr/rppd.sym} 1500 2800 0 0 {name=RB_17 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1500 2770 0 0 {name=l274 lab=RB_16}
C {devices/lab_pin.sym} 1500 2830 0 0 {name=l275 lab=RB_17}
C {sg13g2_pr/rppd.sym} 1800 2800 0 0 {name=RB_18 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 1800 2770 0 0 {name=l276 lab=RB_17}
C {devices/lab_pin.sym} 1800 2830 0 0 {name=l277 lab=RB_18}
C {sg13g2_pr/rppd.sym} 2100 2800 0 0 {name=RB_19 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 2100 2770 0 0 {name=l278 lab=RB_18}
C {devices/lab_pin.sym} 2100 2830 0 0 {name=l279 lab=RB_19}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RB_20 w=1u l=25u m=1 b=0 body=VSS}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l280 lab=RB_19}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l281 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3000 0 0 {name=MB0 w=0.6u l=60u ng=2 m=1}
C {devices/lab_pin.sym} 320 3030 0 1 {name=l282 lab=BS}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 320 2970 0 1 {name=l284 lab=VDD}
C {devices/lab_pin.sym} 320 3000 0 1 {name=l285 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3000 0 0 {name=MS1 w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l286 lab=BS}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l287 lab=VBN}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l288 lab=VSS}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l289 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3000 0 0 {name=MS2 w=0.6u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 920 2970 0 1 {name=l290 lab=VBP}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l291 lab=BS}
C {devices/lab_pin.sym} 920 3030 0 1 {name=l292 lab=VSS}
C {devices/lab_pin.sym} 920 3000 0 1 {name=l293 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3000 0 0 {name=MT_1 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1220 3030 0 1 {name=l294 lab=TAIL}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l295 lab=VBP}
C {devices/lab_pin.sym} 1220 2970 0 1 {name=l296 lab=VDD}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l297 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3000 0 0 {name=MT_2 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1520 3030 0 1 {name=l298 lab=TAIL}
C {devices/lab_pin.sym} 1480 3000 0 0 {name=l299 lab=VBP}
C {devices/lab_pin.sym} 1520 2970 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 1520 3000 0 1 {name=l301 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3000 0 0 {name=MT_3 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1820 3030 0 1 {name=l302 lab=TAIL}
C {devices/lab_pin.sym} 1780 3000 0 0 {name=l303 lab=VBP}
C {devices/lab_pin.sym} 1820 2970 0 1 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 1820 3000 0 1 {name=l305 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=MT_4 w=2u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=l306 lab=TAIL}
C {devices/lab_pin.sym} 2080 3000 0 0 {name=l307 lab=VBP}
C {devices/lab_pin.sym} 2120 2970 0 1 {name=l308 lab=VDD}
C {devices/lab_pin.sym} 2120 3000 0 1 {name=l309 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MIA_1 w=10u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l310 lab=D1A}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l311 lab=NA}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l312 lab=TAIL}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l313 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3200 0 0 {name=MIA_2 w=10u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 320 3230 0 1 {name=l314 lab=D1A}
C {devices/lab_pin.sym} 280 3200 0 0 {name=l315 lab=NA}
C {devices/lab_pin.sym} 320 3170 0 1 {name=l316 lab=TAIL}
C {devices/lab_pin.sym} 320 3200 0 1 {name=l317 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3200 0 0 {name=MIA_3 w=10u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 620 3230 0 1 {name=l318 lab=D1A}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l319 lab=NA}
C {devices/lab_pin.sym} 620 3170 0 1 {name=l320 lab=TAIL}
C {devices/lab_pin.sym} 620 3200 0 1 {name=l321 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3200 0 0 {name=MIA_4 w=10u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 920 3230 0 1 {name=l322 lab=D1A}
C {devices/lab_pin.sym} 880 3200 0 0 {name=l323 lab=NA}
C {devices/lab_pin.sym} 920 3170 0 1 {name=l324 lab=TAIL}
C {devices/lab_pin.sym} 920 3200 0 1 {name=l325 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3200 0 0 {name=MIB_1 w=10u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 1220 3230 0 1 {name=l326 lab=D1B}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l327 lab=NB}
C {devices/lab_pin.sym} 1220 3170 0 1 {name=l328 lab=TAIL}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l329 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3200 0 0 {name=MIB_2 w=10u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 1520 3230 0 1 {name=l330 lab=D1B}
C {devices/lab_pin.sym} 1480 3200 0 0 {name=l331 lab=NB}
C {devices/lab_pin.sym} 1520 3170 0 1 {name=l332 lab=TAIL}
C {devices/lab_pin.sym} 1520 3200 0 1 {name=l333 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3200 0 0 {name=MIB_3 w=10u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 1820 3230 0 1 {name=l334 lab=D1B}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l335 lab=NB}
C {devices/lab_pin.sym} 1820 3170 0 1 {name=l336 lab=TAIL}
C {devices/lab_pin.sym} 1820 3200 0 1 {name=l337 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3200 0 0 {name=MIB_4 w=10u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 2120 3230 0 1 {name=l338 lab=D1B}
C {devices/lab_pin.sym} 2080 3200 0 0 {name=l339 lab=NB}
C {devices/lab_pin.sym} 2120 3170 0 1 {name=l340 lab=TAIL}
C {devices/lab_pin.sym} 2120 3200 0 1 {name=l341 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=MLA_1 w=10u l=20u ng=2 m=1}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l342 lab=D1A}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l343 lab=D1A}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l344 lab=VSS}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l345 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3400 0 0 {name=MLA_2 w=10u l=20u ng=2 m=1}
C {devices/lab_pin.sym} 320 3370 0 1 {name=l346 lab=D1A}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l347 lab=D1A}
C {devices/lab_pin.sym} 320 3430 0 1 {name=l348 lab=VSS}
C {devices/lab_pin.sym} 320 3400 0 1 {name=l349 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3400 0 0 {name=MLB_1 w=10u l=20u ng=2 m=1}
C {devices/lab_pin.sym} 620 3370 0 1 {name=l350 lab=D1B}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l351 lab=D1A}
C {devices/lab_pin.sym} 620 3430 0 1 {name=l352 lab=VSS}
C {devices/lab_pin.sym} 620 3400 0 1 {name=l353 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3400 0 0 {name=MLB_2 w=10u l=20u ng=2 m=1}
C {devices/lab_pin.sym} 920 3370 0 1 {name=l354 lab=D1B}
C {devices/lab_pin.sym} 880 3400 0 0 {name=l355 lab=D1A}
C {devices/lab_pin.sym} 920 3430 0 1 {name=l356 lab=VSS}
C {devices/lab_pin.sym} 920 3400 0 1 {name=l357 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3400 0 0 {name=MCS w=16u l=2u ng=2 m=1}
C {devices/lab_pin.sym} 1220 3370 0 1 {name=l358 lab=CSD}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l359 lab=D1B}
C {devices/lab_pin.sym} 1220 3430 0 1 {name=l360 lab=VSS}
C {devices/lab_pin.sym} 1220 3400 0 1 {name=l361 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3400 0 0 {name=MCC w=2u l=1u ng=2 m=1}
C {devices/lab_pin.sym} 1520 3370 0 1 {name=l362 lab=GATE}
C {devices/lab_pin.sym} 1480 3400 0 0 {name=l363 lab=VREF}
C {devices/lab_pin.sym} 1520 3430 0 1 {name=l364 lab=CSD}
C {devices/lab_pin.sym} 1520 3400 0 1 {name=l365 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3400 0 0 {name=MCL_1 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1820 3430 0 1 {name=l366 lab=GATE}
C {devices/lab_pin.sym} 1780 3400 0 0 {name=l367 lab=GATE}
C {devices/lab_pin.sym} 1820 3370 0 1 {name=l368 lab=VDD}
C {devices/lab_pin.sym} 1820 3400 0 1 {name=l369 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3400 0 0 {name=MCL_2 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 2120 3430 0 1 {name=l370 lab=GATE}
C {devices/lab_pin.sym} 2080 3400 0 0 {name=l371 lab=GATE}
C {devices/lab_pin.sym} 2120 3370 0 1 {name=l372 lab=VDD}
C {devices/lab_pin.sym} 2120 3400 0 1 {name=l373 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MCL_3 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l374 lab=GATE}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l375 lab=GATE}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l376 lab=VDD}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l377 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3600 0 0 {name=MCL_4 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 320 3630 0 1 {name=l378 lab=GATE}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l379 lab=GATE}
C {devices/lab_pin.sym} 320 3570 0 1 {name=l380 lab=VDD}
C {devices/lab_pin.sym} 320 3600 0 1 {name=l381 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3600 0 0 {name=MCL_5 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l382 lab=GATE}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l383 lab=GATE}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l384 lab=VDD}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l385 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3600 0 0 {name=MCL_6 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 920 3630 0 1 {name=l386 lab=GATE}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l387 lab=GATE}
C {devices/lab_pin.sym} 920 3570 0 1 {name=l388 lab=VDD}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l389 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3600 0 0 {name=MCL_7 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l390 lab=GATE}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l391 lab=GATE}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l392 lab=VDD}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l393 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3600 0 0 {name=MCL_8 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1520 3630 0 1 {name=l394 lab=GATE}
C {devices/lab_pin.sym} 1480 3600 0 0 {name=l395 lab=GATE}
C {devices/lab_pin.sym} 1520 3570 0 1 {name=l396 lab=VDD}
C {devices/lab_pin.sym} 1520 3600 0 1 {name=l397 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 3600 0 0 {name=CC_1 w=20u l=20u m=1}
C {devices/lab_pin.sym} 1800 3570 0 0 {name=l398 lab=VSS}
C {devices/lab_pin.sym} 1800 3630 0 0 {name=l399 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 2100 3600 0 0 {name=CC_2 w=20u l=20u m=1}
C {devices/lab_pin.sym} 2100 3570 0 0 {name=l400 lab=VSS}
C {devices/lab_pin.sym} 2100 3630 0 0 {name=l401 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 0 3800 0 0 {name=CC_3 w=20u l=20u m=1}
C {devices/lab_pin.sym} 0 3770 0 0 {name=l402 lab=VSS}
C {devices/lab_pin.sym} 0 3830 0 0 {name=l403 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 300 3800 0 0 {name=CC_4 w=20u l=20u m=1}
C {devices/lab_pin.sym} 300 3770 0 0 {name=l404 lab=VSS}
C {devices/lab_pin.sym} 300 3830 0 0 {name=l405 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 600 3800 0 0 {name=CC_5 w=20u l=20u m=1}
C {devices/lab_pin.sym} 600 3770 0 0 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 600 3830 0 0 {name=l407 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 900 3800 0 0 {name=CC_6 w=20u l=20u m=1}
C {devices/lab_pin.sym} 900 3770 0 0 {name=l408 lab=VSS}
C {devices/lab_pin.sym} 900 3830 0 0 {name=l409 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 1200 3800 0 0 {name=CC_7 w=20u l=20u m=1}
C {devices/lab_pin.sym} 1200 3770 0 0 {name=l410 lab=VSS}
C {devices/lab_pin.sym} 1200 3830 0 0 {name=l411 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 1500 3800 0 0 {name=CC_8 w=20u l=20u m=1}
C {devices/lab_pin.sym} 1500 3770 0 0 {name=l412 lab=VSS}
C {devices/lab_pin.sym} 1500 3830 0 0 {name=l413 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 1800 3800 0 0 {name=CC_9 w=20u l=20u m=1}
C {devices/lab_pin.sym} 1800 3770 0 0 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 1800 3830 0 0 {name=l415 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 2100 3800 0 0 {name=CC_10 w=20u l=20u m=1}
C {devices/lab_pin.sym} 2100 3770 0 0 {name=l416 lab=VSS}
C {devices/lab_pin.sym} 2100 3830 0 0 {name=l417 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 0 4000 0 0 {name=CC_11 w=20u l=20u m=1}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l418 lab=VSS}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l419 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 300 4000 0 0 {name=CC_12 w=20u l=20u m=1}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l420 lab=VSS}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l421 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 600 4000 0 0 {name=CC_13 w=20u l=20u m=1}
C {devices/lab_pin.sym} 600 3970 0 0 {name=l422 lab=VSS}
C {devices/lab_pin.sym} 600 4030 0 0 {name=l423 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 900 4000 0 0 {name=CC_14 w=20u l=20u m=1}
C {devices/lab_pin.sym} 900 3970 0 0 {name=l424 lab=VSS}
C {devices/lab_pin.sym} 900 4030 0 0 {name=l425 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 1200 4000 0 0 {name=CC_15 w=20u l=20u m=1}
C {devices/lab_pin.sym} 1200 3970 0 0 {name=l426 lab=VSS}
C {devices/lab_pin.sym} 1200 4030 0 0 {name=l427 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 1500 4000 0 0 {name=CC_16 w=20u l=20u m=1}
C {devices/lab_pin.sym} 1500 3970 0 0 {name=l428 lab=VSS}
C {devices/lab_pin.sym} 1500 4030 0 0 {name=l429 lab=D1B}
C {sg13g2_pr/cap_cmim.sym} 1800 4000 0 0 {name=COUT_1 w=20u l=20u m=1}
C {devices/lab_pin.sym} 1800 3970 0 0 {name=l430 lab=VSS}
C {devices/lab_pin.sym} 1800 4030 0 0 {name=l431 lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 2100 4000 0 0 {name=COUT_2 w=20u l=20u m=1}
C {devices/lab_pin.sym} 2100 3970 0 0 {name=l432 lab=VSS}
C {devices/lab_pin.sym} 2100 4030 0 0 {name=l433 lab=VREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4200 0 0 {name=MPASS_1 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l434 lab=VREF}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l435 lab=GATE}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l436 lab=VDD}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l437 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4200 0 0 {name=MPASS_2 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 320 4230 0 1 {name=l438 lab=VREF}
C {devices/lab_pin.sym} 280 4200 0 0 {name=l439 lab=GATE}
C {devices/lab_pin.sym} 320 4170 0 1 {name=l440 lab=VDD}
C {devices/lab_pin.sym} 320 4200 0 1 {name=l441 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4200 0 0 {name=MPASS_3 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 620 4230 0 1 {name=l442 lab=VREF}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l443 lab=GATE}
C {devices/lab_pin.sym} 620 4170 0 1 {name=l444 lab=VDD}
C {devices/lab_pin.sym} 620 4200 0 1 {name=l445 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4200 0 0 {name=MPASS_4 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 920 4230 0 1 {name=l446 lab=VREF}
C {devices/lab_pin.sym} 880 4200 0 0 {name=l447 lab=GATE}
C {devices/lab_pin.sym} 920 4170 0 1 {name=l448 lab=VDD}
C {devices/lab_pin.sym} 920 4200 0 1 {name=l449 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4200 0 0 {name=MPASS_5 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1220 4230 0 1 {name=l450 lab=VREF}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=l451 lab=GATE}
C {devices/lab_pin.sym} 1220 4170 0 1 {name=l452 lab=VDD}
C {devices/lab_pin.sym} 1220 4200 0 1 {name=l453 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4200 0 0 {name=MPASS_6 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1520 4230 0 1 {name=l454 lab=VREF}
C {devices/lab_pin.sym} 1480 4200 0 0 {name=l455 lab=GATE}
C {devices/lab_pin.sym} 1520 4170 0 1 {name=l456 lab=VDD}
C {devices/lab_pin.sym} 1520 4200 0 1 {name=l457 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 4200 0 0 {name=MPASS_7 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1820 4230 0 1 {name=l458 lab=VREF}
C {devices/lab_pin.sym} 1780 4200 0 0 {name=l459 lab=GATE}
C {devices/lab_pin.sym} 1820 4170 0 1 {name=l460 lab=VDD}
C {devices/lab_pin.sym} 1820 4200 0 1 {name=l461 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4200 0 0 {name=MPASS_8 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 2120 4230 0 1 {name=l462 lab=VREF}
C {devices/lab_pin.sym} 2080 4200 0 0 {name=l463 lab=GATE}
C {devices/lab_pin.sym} 2120 4170 0 1 {name=l464 lab=VDD}
C {devices/lab_pin.sym} 2120 4200 0 1 {name=l465 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4400 0 0 {name=MPASS_9 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l466 lab=VREF}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l467 lab=GATE}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l468 lab=VDD}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l469 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4400 0 0 {name=MPASS_10 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 320 4430 0 1 {name=l470 lab=VREF}
C {devices/lab_pin.sym} 280 4400 0 0 {name=l471 lab=GATE}
C {devices/lab_pin.sym} 320 4370 0 1 {name=l472 lab=VDD}
C {devices/lab_pin.sym} 320 4400 0 1 {name=l473 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4400 0 0 {name=MPASS_11 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 620 4430 0 1 {name=l474 lab=VREF}
C {devices/lab_pin.sym} 580 4400 0 0 {name=l475 lab=GATE}
C {devices/lab_pin.sym} 620 4370 0 1 {name=l476 lab=VDD}
C {devices/lab_pin.sym} 620 4400 0 1 {name=l477 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4400 0 0 {name=MPASS_12 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 920 4430 0 1 {name=l478 lab=VREF}
C {devices/lab_pin.sym} 880 4400 0 0 {name=l479 lab=GATE}
C {devices/lab_pin.sym} 920 4370 0 1 {name=l480 lab=VDD}
C {devices/lab_pin.sym} 920 4400 0 1 {name=l481 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4400 0 0 {name=MPASS_13 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1220 4430 0 1 {name=l482 lab=VREF}
C {devices/lab_pin.sym} 1180 4400 0 0 {name=l483 lab=GATE}
C {devices/lab_pin.sym} 1220 4370 0 1 {name=l484 lab=VDD}
C {devices/lab_pin.sym} 1220 4400 0 1 {name=l485 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4400 0 0 {name=MPASS_14 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1520 4430 0 1 {name=l486 lab=VREF}
C {devices/lab_pin.sym} 1480 4400 0 0 {name=l487 lab=GATE}
C {devices/lab_pin.sym} 1520 4370 0 1 {name=l488 lab=VDD}
C {devices/lab_pin.sym} 1520 4400 0 1 {name=l489 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 4400 0 0 {name=MPASS_15 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1820 4430 0 1 {name=l490 lab=VREF}
C {devices/lab_pin.sym} 1780 4400 0 0 {name=l491 lab=GATE}
C {devices/lab_pin.sym} 1820 4370 0 1 {name=l492 lab=VDD}
C {devices/lab_pin.sym} 1820 4400 0 1 {name=l493 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4400 0 0 {name=MPASS_16 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 2120 4430 0 1 {name=l494 lab=VREF}
C {devices/lab_pin.sym} 2080 4400 0 0 {name=l495 lab=GATE}
C {devices/lab_pin.sym} 2120 4370 0 1 {name=l496 lab=VDD}
C {devices/lab_pin.sym} 2120 4400 0 1 {name=l497 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4600 0 0 {name=MLEG1_1 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 20 4630 0 1 {name=l498 lab=IBIAS1}
C {devices/lab_pin.sym} -20 4600 0 0 {name=l499 lab=GATE}
C {devices/lab_pin.sym} 20 4570 0 1 {name=l500 lab=VDD}
C {devices/lab_pin.sym} 20 4600 0 1 {name=l501 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4600 0 0 {name=MLEG1_2 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 320 4630 0 1 {name=l502 lab=IBIAS1}
C {devices/lab_pin.sym} 280 4600 0 0 {name=l503 lab=GATE}
C {devices/lab_pin.sym} 320 4570 0 1 {name=l504 lab=VDD}
C {devices/lab_pin.sym} 320 4600 0 1 {name=l505 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4600 0 0 {name=MLEG2_1 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 620 4630 0 1 {name=l506 lab=IBIAS2}
C {devices/lab_pin.sym} 580 4600 0 0 {name=l507 lab=GATE}
C {devices/lab_pin.sym} 620 4570 0 1 {name=l508 lab=VDD}
C {devices/lab_pin.sym} 620 4600 0 1 {name=l509 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 4600 0 0 {name=MLEG2_2 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 920 4630 0 1 {name=l510 lab=IBIAS2}
C {devices/lab_pin.sym} 880 4600 0 0 {name=l511 lab=GATE}
C {devices/lab_pin.sym} 920 4570 0 1 {name=l512 lab=VDD}
C {devices/lab_pin.sym} 920 4600 0 1 {name=l513 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4600 0 0 {name=MSENSE_1 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1220 4630 0 1 {name=l514 lab=X}
C {devices/lab_pin.sym} 1180 4600 0 0 {name=l515 lab=GATE}
C {devices/lab_pin.sym} 1220 4570 0 1 {name=l516 lab=VDD}
C {devices/lab_pin.sym} 1220 4600 0 1 {name=l517 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 4600 0 0 {name=MSENSE_2 w=2.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1520 4630 0 1 {name=l518 lab=X}
C {devices/lab_pin.sym} 1480 4600 0 0 {name=l519 lab=GATE}
C {devices/lab_pin.sym} 1520 4570 0 1 {name=l520 lab=VDD}
C {devices/lab_pin.sym} 1520 4600 0 1 {name=l521 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4600 0 0 {name=MTH w=1.5u l=4u ng=2 m=1}
C {devices/lab_pin.sym} 1820 4570 0 1 {name=l522 lab=X}
C {devices/lab_pin.sym} 1780 4600 0 0 {name=l523 lab=VBN}
C {devices/lab_pin.sym} 1820 4630 0 1 {name=l524 lab=VSS}
C {devices/lab_pin.sym} 1820 4600 0 1 {name=l525 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 4600 0 0 {name=MYP w=1u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 2120 4630 0 1 {name=l526 lab=Y}
C {devices/lab_pin.sym} 2080 4600 0 0 {name=l527 lab=X}
C {devices/lab_pin.sym} 2120 4570 0 1 {name=l528 lab=VDD}
C {devices/lab_pin.sym} 2120 4600 0 1 {name=l529 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MYN w=0.6u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l530 lab=Y}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l531 lab=X}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l532 lab=VSS}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l533 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 4800 0 0 {name=MSU w=0.6u l=8u ng=2 m=1}
C {devices/lab_pin.sym} 320 4770 0 1 {name=l534 lab=GATE}
C {devices/lab_pin.sym} 280 4800 0 0 {name=l535 lab=Y}
C {devices/lab_pin.sym} 320 4830 0 1 {name=l536 lab=VSS}
C {devices/lab_pin.sym} 320 4800 0 1 {name=l537 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4800 0 0 {name=MSD w=0.6u l=12u ng=2 m=1}
C {devices/lab_pin.sym} 620 4830 0 1 {name=l538 lab=D1B}
C {devices/lab_pin.sym} 580 4800 0 0 {name=l539 lab=X}
C {devices/lab_pin.sym} 620 4770 0 1 {name=l540 lab=VDD}
C {devices/lab_pin.sym} 620 4800 0 1 {name=l541 lab=VDD}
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
