* pair with 2 mV in series with the INP gate: the currents balance at INP - INN = -2 mV
.subckt nmos_pair_cc INP INN OUTP OUTN TAIL VSS
vshift GA INP 2m
xma OUTP GA TAIL VSS sg13_hv_nmos w=32u l=2u ng=8
xmb OUTN INN TAIL VSS sg13_hv_nmos w=32u l=2u ng=8
.ends
