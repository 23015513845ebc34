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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
T {@symname} -70 -45 0 0 0.3 0.3 {}
T {@name} -70 105 0 0 0.3 0.3 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=inout pinnumber=1}
T {VREF} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=NA dir=out pinnumber=2}
T {NA} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=NB dir=out pinnumber=3}
T {NB} 75 34 0 1 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIMB0 dir=in pinnumber=4}
T {TRIMB0} -75 -6 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIMB1 dir=in pinnumber=5}
T {TRIMB1} -75 14 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIMB2 dir=in pinnumber=6}
T {TRIMB2} -75 34 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIMB3 dir=in pinnumber=7}
T {TRIMB3} -75 54 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIMB4 dir=in pinnumber=8}
T {TRIMB4} -75 74 0 0 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout pinnumber=9}
T {VSS} 75 54 0 1 0.2 0.2 {}
