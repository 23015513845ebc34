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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
T {@symname} -70 -45 0 0 0.3 0.3 {}
T {@name} -70 85 0 0 0.3 0.3 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout pinnumber=1}
T {VSS} 75 -6 0 1 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=REF dir=in pinnumber=2}
T {REF} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=REFB dir=in pinnumber=3}
T {REFB} -75 14 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ISW dir=inout pinnumber=4}
T {ISW} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=SUM dir=inout pinnumber=5}
T {SUM} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=DUMMY dir=inout pinnumber=6}
T {DUMMY} 75 54 0 1 0.2 0.2 {}
