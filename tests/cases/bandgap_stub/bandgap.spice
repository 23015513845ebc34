* Ideal stand-in for the bandgap, whose figures follow from its equations; a test fixture only.
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBIAS1 IBIAS2
.param tzero = 300.15
.param threshold = 2.0

* Trim code from the logic levels
Bcode code VSS v = (v(TRIM0, VSS) > 0.5 * v(VDD, VSS) ? 1 : 0) + (v(TRIM1, VSS) > 0.5 * v(VDD, VSS) ? 2 : 0)
+ + (v(TRIM2, VSS) > 0.5 * v(VDD, VSS) ? 4 : 0) + (v(TRIM3, VSS) > 0.5 * v(VDD, VSS) ? 8 : 0)
+ + (v(TRIM4, VSS) > 0.5 * v(VDD, VSS) ? 16 : 0)

* Start-up once the supply passes the threshold
Benable enable VSS v = 0.5 * (1 + tanh((v(VDD, VSS) - threshold) / 0.02))

* Core: 1.200 V at code 18, 27 C and 3.3 V; a PTAT step of 1.1 mV at 27 C, a bow peaking at 52.5 C
Bcore core VSS v = v(enable, VSS) * (1.2 + 1.1m * (v(code, VSS) - 18) * (temper + 273.15) / tzero
+ - 0.2u * ((temper - 52.5) ** 2 - (27 - 52.5) ** 2) + 1m * (v(VDD, VSS) - 3.3))

* Output filter, 2 us
Rfilter core VREF 200k
Cfilter VREF VSS 10p
Ccouple VDD VREF 1f

* Supply load and PTAT bias outputs
Rload VDD VSS 330k
Bibias1 VDD IBIAS1 i = v(enable, VSS) * 1u * (temper + 273.15) / tzero
Bibias2 VDD IBIAS2 i = v(enable, VSS) * 1u * (temper + 273.15) / tzero

* Loop of known gain for the loop bench, apart from the rest: the second stage's driver on
* GATE as in the bandgap, GATE's load, and two poles at 5 MHz and 50 MHz back to FB
XMCC GATE FB VSS VSS loop_driver
Cgate GATE VSS 0.5p
Efirst first VSS GATE VSS 1
Rfirst first second 1k
Csecond second VSS 31.831p
Esecond third VSS second VSS 1
Rthird third FB 1k
Cfb FB VSS 3.1831p

* Diode-connected HBT branches, the B units 54.75 mV under the A unit at 27 C. NA is a net
* of bandgap and NQ lies inside XCORE, as in the bandgap.
Bna na VSS v = v(enable, VSS) * (0.68 - 2m * (temper - 27))
XCORE enable VSS bandgap_core
.ends bandgap

.subckt bandgap_core enable VSS
.param tzero = 300.15
Bnq nq VSS v = v(enable, VSS) * (0.68 - 2m * (temper - 27) - 54.75m * (temper + 273.15) / tzero)
.ends bandgap_core

* The loop's driver: a transconductance into its own output impedance and a series RC
.subckt loop_driver d g s b
Gdrive d s g s 100u
Rout d s 1Meg
Cout d s 1p
Rzero d z 20k
Cz z s 0.5p
.ends loop_driver
