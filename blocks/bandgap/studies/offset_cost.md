# Cost of an amplifier offset on the bandgap's extraction

Made by `python blocks/bandgap/studies/offset_cost.py` on a copy of `build/signoff/bandgap/netlists/bandgap.spice`, at tt, one thread a run with KLU unless a row says otherwise. Processor times are those of each ngspice run, measured by the study while other runs shared the machine.

## Where the iterations go

A start-up transient of 15 us from a 1 us supply ramp at code 14, each time step at most 20 ns.

| case | Newton iterations | time points | accepted | rejected | iterations a point | processor s | VREF at 15 us, V |
|---|---|---|---|---|---|---|---|
| the extraction as signoff gives it | 3084 | 766 | 764 | 2 | 4.0 | 13 | 1.198973 |
| 0 V in series with the gates on NA | 45307 | 1818 | 1492 | 326 | 24.9 | 151 | 1.198973 |
| 0 V in series with the gates on NB | 3081 | 770 | 767 | 3 | 4.0 | 14 | 1.198973 |
| 0 V on NA, abstol 1e-10 in place of 1e-12 | 2049 | 766 | 764 | 2 | 2.7 | 11 | 1.198973 |
| 0 V on NA, the Sparse solver in place of KLU | 1909 | 766 | 764 | 2 | 2.5 | 164 | 1.198973 |
| 6 mV in series with the gates on NA | 46511 | 1821 | 1493 | 328 | 25.5 | 150 | 1.270321 |
| 6 mV on the threshold of the input device | 3012 | 766 | 764 | 2 | 3.9 | 11 | 1.271297 |

## The start-up bench with an offset

The bench `startup` at tt with a 1 us ramp, its trim search run with the offset in place.

| offset | inserted as | code | settle, us | VREF peak, V | processor s |
|---|---|---|---|---|---|
| none | none | 14 | 7.730 | 1.5624 | 32 |
| +6 mV | threshold | 0 | 7.586 | 1.5258 | 28 |
| +6 mV | source | 0 | 7.589 | 1.5252 | 632 |
| -6 mV | threshold | 31 | 7.029 | 1.6039 | 26 |
| -6 mV | source | 31 | 7.021 | 1.6046 | 708 |
