* demux_cmos: CMOS 1:4 of one 1.25 Gb/s channel, outputs change as the PH3P window opens

.subckt demux_cmos D PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N Q0 Q1 Q2 Q3 VDD VSS

* Each PHk pair is a 400 ps window of clkdiv_cmos (PHkP high, PHkN low), one a
* 1.25 GHz period after the other. A switch into a capacitor takes bit k as the
* PHk window closes, and the PH3 window moves bits 0 to 2 and D itself into the
* four output latches, so bit 3 is taken as PH3 closes. Samples are held on the
* cap_cmim, which keeps the switches' charge and feedthrough to about 25 mV.

* bit 0
xs0n s0 PH0P D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ charges the sample within 150 ps at slow_hot
xs0p s0 PH0N D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as wide as the NMOS, so either level takes the same kick
xc0 s0 VSS cap_cmim w=2u l=2u $ 6 fF, about three times the node's own
xi0n t0 s0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one output switch
xi0p t0 s0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ pull-up

* bit 1
xs1n s1 PH1P D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs1p s1 PH1N D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1 s1 VSS cap_cmim w=2u l=2u
xi1n t1 s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p t1 s1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit 2
xs2n s2 PH2P D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2p s2 PH2N D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc2 s2 VSS cap_cmim w=2u l=2u
xi2n t2 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p t2 s2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bit 3, inverted like the samples of the other three
xi3n t3 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as the sample inverters
xi3p t3 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ pull-up
xc3 t3 VSS cap_cmim w=1.8u l=1.8u $ 5 fF slows the edges that D passes on to the output latch

* output 0
xt0n o0 PH3P t0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ smallest switch, the least charge injected
xt0p o0 PH3N t0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ smallest
xq0n Q0 o0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ 50 um and a logic input
xq0p Q0 o0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ pull-up

* output 1
xt1n o1 PH3P t1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt1p o1 PH3N t1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xq1n Q1 o1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xq1p Q1 o1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output 2
xt2n o2 PH3P t2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt2p o2 PH3N t2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xq2n Q2 o2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xq2p Q2 o2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output 3
xt3n o3 PH3P t3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt3p o3 PH3N t3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xq3n Q3 o3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xq3p Q3 o3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* routes to the logic, 50 um each
xw0 Q0 VSS cparasitic c=10f
xw1 Q1 VSS cparasitic c=10f
xw2 Q2 VSS cparasitic c=10f
xw3 Q3 VSS cparasitic c=10f

.ends demux_cmos
