v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
T {@symname} -70 -45 0 0 0.3 0.3 {}
T {@name} -70 125 0 0 0.3 0.3 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} 75 14 0 1 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=in pinnumber=3}
T {VIN} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in pinnumber=4}
T {VREF} -75 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=REF dir=in pinnumber=5}
T {REF} -75 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=REFB dir=in pinnumber=6}
T {REFB} -75 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=RESET dir=in pinnumber=7}
T {RESET} -75 74 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CLK dir=in pinnumber=8}
T {CLK} -75 94 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VBN dir=inout pinnumber=9}
T {VBN} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=DEC dir=out pinnumber=10}
T {DEC} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=OUT dir=out pinnumber=11}
T {OUT} 75 74 0 1 0.2 0.2 {}
