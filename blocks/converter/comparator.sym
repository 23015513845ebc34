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
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} 75 14 0 1 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in pinnumber=3}
T {INP} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INM dir=in pinnumber=4}
T {INM} -75 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBP dir=in pinnumber=5}
T {VBP} -75 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CLK dir=in pinnumber=6}
T {CLK} -75 54 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=DEC dir=out pinnumber=7}
T {DEC} 75 34 0 1 0.2 0.2 {}
