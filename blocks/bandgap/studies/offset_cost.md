# Cost of an amplifier offset on the bandgap's extraction

Made by `python blocks/bandgap/studies/offset_cost.py` on a copy of the extraction of a `signoff run signoff/bandgap.toml`, at tt, one thread a run with KLU unless a row says otherwise. Processor times are those of each ngspice run, measured by the study while other runs shared the machine.

## Where the iterations go

A start-up transient of 15 us from a 1 us supply ramp at code 14, each time step at most 20 ns.

| case | Newton iterations | time points | accepted | rejected | iterations a point | processor s | VREF at 15 us, V |
|---|---|---|---|---|---|---|---|
| the extraction as signoff gives it | 3084 | 766 | 764 | 2 | 4.0 | 20 | 1.198973 |
| 0 V in series with the gates on NA | 45307 | 1818 | 1492 | 326 | 24.9 | 199 | 1.198973 |
| 0 V in series with the gates on NB | 3081 | 770 | 767 | 3 | 4.0 | 14 | 1.198973 |
| 0 V on NA, abstol 1e-10 in place of 1e-12 | 2049 | 766 | 764 | 2 | 2.7 | 15 | 1.198973 |
| 0 V on NA, the Sparse solver in place of KLU | 1909 | 766 | 764 | 2 | 2.5 | 237 | 1.198973 |
| 6 mV in series with the gates on NA | 46511 | 1821 | 1493 | 328 | 25.5 | 208 | 1.270321 |
| 6 mV on the threshold of the input device | 3012 | 766 | 764 | 2 | 3.9 | 13 | 1.271297 |

## The slow ramp at the trim's codes

A start-up transient of 125 us from a 100 us supply ramp, each time step at most 100 ns, at the code that the trim picks at tt without an offset and at the code that it picks with +6 mV.

| case | Newton iterations | time points | accepted | rejected | iterations a point | processor s | VREF at 125 us, V |
|---|---|---|---|---|---|---|---|
| code 14, no offset | 11259 | 1307 | 1291 | 16 | 8.6 | 57 | 1.198962 |
| code 14, +6 mV on the threshold | 12116 | 1339 | 1314 | 25 | 9.0 | 54 | 1.271288 |
| code 0, no offset | 20568 | 1552 | 1468 | 84 | 13.3 | 99 | 1.144262 |
| code 0, +6 mV on the threshold | 22704 | 1594 | 1499 | 95 | 14.2 | 102 | 1.208848 |

## The start-up bench with an offset

The bench `startup` at tt with a 1 us ramp, its trim search run with the offset in place.

| offset | inserted as | code | settle, us | VREF peak, V | processor s |
|---|---|---|---|---|---|
| none | none | 14 | 7.730 | 1.5624 | 39 |
| +6 mV | threshold | 0 | 7.586 | 1.5258 | 37 |
| +6 mV | source | 0 | 7.589 | 1.5252 | 677 |
| -6 mV | threshold | 31 | 7.029 | 1.6039 | 28 |
| -6 mV | source | 31 | 7.021 | 1.6046 | 711 |
