* iir_filter: switched-capacitor RC low-pass and emitter followers for the IIR tap
.subckt iir_filter INP INN OUTP OUTN T0 T1 T2 VBN VCC VDD VSS

* series resistor
* 1 kohm plus the driver's 378 ohm load sets tau = 1.38 kohm times the node capacitance
xrfp INP fp VSS rppd w=1u l=3.6u
xrfn INN fn VSS rppd w=1u l=3.6u

* fixed capacitor
* 18 fF; the drawn filter node adds about 15 fF of wiring and plate parasitics (doc/dfe.md),
* which brings tau to 0.65 UI at TAUCODE 0
xcfp fp VSS cap_cmim w=3.5u l=3.5u
xcfn fn VSS cap_cmim w=3.5u l=3.5u

* switched capacitors
* binary, 49 fF a step (0.68 UI), switched at their bottom plates
xc0p fp b0p cap_cmim w=5.7u l=5.7u
xc1p fp b1p cap_cmim w=8.06u l=8.06u
xc2p fp b2p cap_cmim w=11.4u l=11.4u
xc0n fn b0n cap_cmim w=5.7u l=5.7u
xc1n fn b1n cap_cmim w=8.06u l=8.06u
xc2n fn b2n cap_cmim w=11.4u l=11.4u

* plate switches
* An off plate is coupled to the filter node, near VCC, so the switches are hv NMOS with their
* gates at 0 or VCC. About 500 ohm per 49 fF step at typical (740 ohm at slow_hot), drain on
* the plate.
xs0p b0p g0 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2 m=1 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xs1p b1p g1 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2 m=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xs2p b2p g2 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2 m=4 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xs0n b0n g0 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2 m=1 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xs1n b1n g1 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2 m=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xs2n b2n g2 VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2 m=4 as=1.224p ad=0.684p ps=8.56u pd=4.36u

* off plate holds
* A small hv PMOS ties an off plate to its filter node, so the plate has a DC level and its
* capacitor holds no charge. It is off while the plate is grounded (gate at VCC).
xh0p b0p g0 fp VCC sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh1p b1p g1 fp VCC sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh2p b2p g2 fp VCC sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh0n b0n g0 fn VCC sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh1n b1n g1 fn VCC sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh2n b2n g2 fn VCC sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* level shifters
* The hv NMOS has its gate on VDD and its source on the 1.2 V code bit, so it pulls the switch
* gates to VSS while the bit is 0 and lets the always-on hv PMOS (about 5 uA) lift them to VCC
* when it is 1. A bit that is 0 sinks those 5 uA into the logic's output. One stage and no
* feedback, so the gates have an obvious DC level from any starting point.
xnl0 g0 VDD T0 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl0 g0 VSS VCC VCC sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnl1 g1 VDD T1 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl1 g1 VSS VCC VCC sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnl2 g2 VDD T2 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl2 g2 VSS VCC VCC sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* emitter followers
* 100 uA drives the IIR pairs of both summers
xqfp VCC fp OUTP VSS npn13G2
xqfn VCC fn OUTN VSS npn13G2
xmfp OUTP VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfn OUTN VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends iir_filter
