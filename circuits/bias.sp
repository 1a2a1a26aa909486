* Bias lines from the 100 uA reference

.subckt bias IREF VBN VBL VCAS VTERM VCC VDD VSS

* VBN reference, IREF into one hv tail unit
xnref IREF IREF VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* VBN filter: 10 kohm into the line's 20 pF of tail gates and 2 pF local
xrvbn IREF VBN VSS rppd w=0.5u l=19.19u
xcvbn VBN VSS cap_cmim w=36.5u l=36.5u

* VBL: 100 uA from one hv unit, a 5:1 PMOS mirror and 20 uA into one DAC unit, 2 pF local
* With IREF absent the mirror is off and VBL falls to 0, so every lv device here stays within VDD.
xnvbl pref VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpref pref pref VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpvbl VBL pref VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnvbl2 VBL VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvbl VBL VSS cap_cmim w=36.5u l=36.5u

* VCAS divider, 0.52 of VCC at 0.5 mA, 1.25 kohm source and 5 pF local
xrcas1 VCC VCAS VSS rppd w=1u l=9.02u
xrcas2 VCAS VSS VSS rppd w=1u l=9.91u
xccas VCAS VSS cap_cmim w=57.7u l=57.7u

* VTERM divider, 0.704 of VCC at 0.45 mA and 10 pF local
* With its 1.15 kohm source and about 9 uA of CTLE base current it gives vcc - 0.75 V at 2.5 V.
* A divider holds VTERM within 40 mV of vcc - 0.75 V over supply, sheet and temperature, where a
* current into a resistor moves with the rppd sheet. With IREF absent VTERM stays put.
xrterm1 VCC VTERM VSS rppd w=2u l=12.29u
xrterm2 VTERM VSS VSS rppd w=2u l=29.6u
xcterm VTERM VSS cap_cmim w=81.6u l=81.6u

.ends bias
