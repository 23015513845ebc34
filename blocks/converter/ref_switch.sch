v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_switch} -200 -160 0 0 0.6 0.6 {}
T {Written by blocks/converter/make_sch.py from blocks/converter/sizing, do not edit} -200 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS1 w=4u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=SUM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ISW}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MS2 w=4u l=0.45u ng=2 m=1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=DUMMY}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=REFB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=ISW}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {devices/iopin.sym} -200 40 0 0 {name=p1 lab=VSS sim_pinnumber=1}
C {devices/ipin.sym} -200 80 0 0 {name=p2 lab=REF sim_pinnumber=2}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=REFB sim_pinnumber=3}
C {devices/iopin.sym} -200 160 0 0 {name=p4 lab=ISW sim_pinnumber=4}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=SUM sim_pinnumber=5}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=DUMMY sim_pinnumber=6}
