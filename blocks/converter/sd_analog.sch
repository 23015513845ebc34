v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sd_analog} -200 -160 0 0 0.6 0.6 {}
T {Written by blocks/converter/make_sch.py from blocks/converter/sizing, do not edit} -200 -220 0 0 0.3 0.3 {}
C {vcm_bias.sym} 0 0 0 0 {name=XBIAS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 100 20 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 100 40 0 1 {name=l3 lab=VBN}
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 lab=VBP}
C {devices/lab_pin.sym} 100 80 0 1 {name=l5 lab=VCM}
C {devices/lab_pin.sym} 100 100 0 1 {name=l6 lab=VTH}
C {devices/lab_pin.sym} 100 120 0 1 {name=l7 lab=DUMMY}
C {vi_converter.sym} 300 0 0 0 {name=XVI}
C {devices/lab_pin.sym} 400 0 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 400 20 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 200 0 0 0 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 200 20 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 200 40 0 0 {name=l12 lab=VBP}
C {devices/lab_pin.sym} 400 40 0 1 {name=l13 lab=SUM}
C {ref_converter.sym} 600 0 0 0 {name=XREF}
C {devices/lab_pin.sym} 700 0 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 700 20 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=VREF}
C {devices/lab_pin.sym} 500 20 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 500 40 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 700 40 0 1 {name=l19 lab=ISW}
C {ref_switch.sym} 900 0 0 0 {name=XSW}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l21 lab=REF}
C {devices/lab_pin.sym} 800 20 0 0 {name=l22 lab=REFB}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l23 lab=ISW}
C {devices/lab_pin.sym} 1000 40 0 1 {name=l24 lab=SUM}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l25 lab=DUMMY}
C {integrator.sym} 1200 0 0 0 {name=XINT}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1300 20 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l28 lab=VCM}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l29 lab=VBN}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l30 lab=RESET}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l31 lab=SUM}
C {devices/lab_pin.sym} 1300 60 0 1 {name=l32 lab=OUT}
C {comparator.sym} 1500 0 0 0 {name=XCMP}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1600 20 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l35 lab=VTH}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l36 lab=OUT}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l39 lab=DEC}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -200 80 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=VIN sim_pinnumber=3}
C {devices/ipin.sym} -200 160 0 0 {name=p4 lab=VREF sim_pinnumber=4}
C {devices/ipin.sym} -200 200 0 0 {name=p5 lab=REF sim_pinnumber=5}
C {devices/ipin.sym} -200 240 0 0 {name=p6 lab=REFB sim_pinnumber=6}
C {devices/ipin.sym} -200 280 0 0 {name=p7 lab=RESET sim_pinnumber=7}
C {devices/ipin.sym} -200 320 0 0 {name=p8 lab=CLK sim_pinnumber=8}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=VBN sim_pinnumber=9}
C {devices/opin.sym} -200 400 0 0 {name=p10 lab=DEC sim_pinnumber=10}
C {devices/opin.sym} -200 440 0 0 {name=p11 lab=OUT sim_pinnumber=11}
