* iir_filter: switched-capacitor RC low-pass and emitter followers for the IIR tap
.subckt iir_filter INP INN OUTP OUTN T0 T1 T2 VBN VCC VDD VSS

* series resistor
* 1 kohm plus the driver's 378 ohm load sets tau = 1.38 kohm times the node capacitance
xrfp INP fp VSS rppd w=1u l=3.6u
xrfn INN fn VSS rppd w=1u l=3.6u

* fixed capacitor
* 33 fF; with the parasitics, tau is 0.6 UI at TAUCODE 0
xcfp fp VSS cap_cmim w=4.7u l=4.7u
xcfn fn VSS cap_cmim w=4.7u l=4.7u

* switched capacitors
* binary, 49 fF a step (0.68 UI); bottom plates to ground so the switches stay near 0 V
xc0p fp b0p cap_cmim w=5.7u l=5.7u
xc1p fp b1p cap_cmim w=8.06u l=8.06u
xc2p fp b2p cap_cmim w=11.4u l=11.4u
xc0n fn b0n cap_cmim w=5.7u l=5.7u
xc1n fn b1n cap_cmim w=8.06u l=8.06u
xc2n fn b2n cap_cmim w=11.4u l=11.4u

* switches
* about 470 ohm per 49 fF step, so every bit's series RC is 23 ps
xs0p b0p T0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs1p b1p T1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs2p b2p T2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs0n b0n T0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs1n b1n T1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xs2n b2n T2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=4 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* emitter followers
* 100 uA drives the IIR pairs of both summers
xqfp VCC fp OUTP VSS npn13G2
xqfn VCC fn OUTN VSS npn13G2
xmfp OUTP VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfn OUTN VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* wire to the IIR pairs of both summers, 150 um
xcwp OUTP VSS cparasitic c=30f
xcwn OUTN VSS cparasitic c=30f
.ends iir_filter
