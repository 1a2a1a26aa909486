* Line termination, 50 ohm per side with a 5-bit trim

.subckt term RXP RXN VTERM T0 T1 T2 T3 T4 VCC VDD VSS

* Every leg is built of one unit rppd (w=2u l=0.671u, 122 ohm with its heads), and the
* calibration replica must use the same unit. Code 16 gives 50 ohm, code 0 about 61 ohm and
* code 31 about 43 ohm, which covers the sheet and temperature corners with five codes to spare
* at the slow corners.
* The switches sit at the centre-tap end, behind their leg resistors. Their gates swing 0 to VCC
* and their wells sit at VCC, so they stay off with the pad anywhere between VSS and VCC.
* Off switches still load the pad through their legs, and they make up most of the 49 fF that
* the termination adds to a pad at 5 GHz.

* RXP fixed leg, 2 units in parallel (61 ohm)
xrfp RXP VTERM VSS rppd w=2u l=0.671u m=2

* RXP trim bit 4: one unit and a 16-finger switch (about 156 ohm), 278 ohm in all
xrp4_0 RXP p4 VSS rppd w=2u l=0.671u
xsp4 p4 gate4 VTERM VCC sg13_hv_pmos w=70.4u l=0.4u ng=16 as=14.7p ad=13.38p ps=85.88u pd=76.48u

* RXP trim bit 3: 2 units in series, 8-finger switch
xrp3_0 RXP p3_1 VSS rppd w=2u l=0.671u
xrp3_1 p3_1 p3 VSS rppd w=2u l=0.671u
xsp3 p3 gate3 VTERM VCC sg13_hv_pmos w=35.2u l=0.4u ng=8 as=8.008p ad=6.688p ps=47.64u pd=38.24u

* RXP trim bit 2: 4 units in series, 4-finger switch
xrp2_0 RXP p2_1 VSS rppd w=2u l=0.671u
xrp2_1 p2_1 p2_2 VSS rppd w=2u l=0.671u
xrp2_2 p2_2 p2_3 VSS rppd w=2u l=0.671u
xrp2_3 p2_3 p2 VSS rppd w=2u l=0.671u
xsp2 p2 gate2 VTERM VCC sg13_hv_pmos w=17.6u l=0.4u ng=4 as=4.664p ad=3.344p ps=28.52u pd=19.12u

* RXP trim bit 1: 8 units in series, 2-finger switch
xrp1_0 RXP p1_1 VSS rppd w=2u l=0.671u
xrp1_1 p1_1 p1_2 VSS rppd w=2u l=0.671u
xrp1_2 p1_2 p1_3 VSS rppd w=2u l=0.671u
xrp1_3 p1_3 p1_4 VSS rppd w=2u l=0.671u
xrp1_4 p1_4 p1_5 VSS rppd w=2u l=0.671u
xrp1_5 p1_5 p1_6 VSS rppd w=2u l=0.671u
xrp1_6 p1_6 p1_7 VSS rppd w=2u l=0.671u
xrp1_7 p1_7 p1 VSS rppd w=2u l=0.671u
xsp1 p1 gate1 VTERM VCC sg13_hv_pmos w=8.8u l=0.4u ng=2 as=2.992p ad=1.672p ps=18.96u pd=9.56u

* RXP trim bit 0: 16 units in series, 1-finger switch
xrp0_0 RXP p0_1 VSS rppd w=2u l=0.671u
xrp0_1 p0_1 p0_2 VSS rppd w=2u l=0.671u
xrp0_2 p0_2 p0_3 VSS rppd w=2u l=0.671u
xrp0_3 p0_3 p0_4 VSS rppd w=2u l=0.671u
xrp0_4 p0_4 p0_5 VSS rppd w=2u l=0.671u
xrp0_5 p0_5 p0_6 VSS rppd w=2u l=0.671u
xrp0_6 p0_6 p0_7 VSS rppd w=2u l=0.671u
xrp0_7 p0_7 p0_8 VSS rppd w=2u l=0.671u
xrp0_8 p0_8 p0_9 VSS rppd w=2u l=0.671u
xrp0_9 p0_9 p0_10 VSS rppd w=2u l=0.671u
xrp0_10 p0_10 p0_11 VSS rppd w=2u l=0.671u
xrp0_11 p0_11 p0_12 VSS rppd w=2u l=0.671u
xrp0_12 p0_12 p0_13 VSS rppd w=2u l=0.671u
xrp0_13 p0_13 p0_14 VSS rppd w=2u l=0.671u
xrp0_14 p0_14 p0_15 VSS rppd w=2u l=0.671u
xrp0_15 p0_15 p0 VSS rppd w=2u l=0.671u
xsp0 p0 gate0 VTERM VCC sg13_hv_pmos w=4.4u l=0.4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u

* RXN fixed leg, 2 units in parallel (61 ohm)
xrfn RXN VTERM VSS rppd w=2u l=0.671u m=2

* RXN trim bit 4: one unit and a 16-finger switch (about 156 ohm), 278 ohm in all
xrn4_0 RXN n4 VSS rppd w=2u l=0.671u
xsn4 n4 gate4 VTERM VCC sg13_hv_pmos w=70.4u l=0.4u ng=16 as=14.7p ad=13.38p ps=85.88u pd=76.48u

* RXN trim bit 3: 2 units in series, 8-finger switch
xrn3_0 RXN n3_1 VSS rppd w=2u l=0.671u
xrn3_1 n3_1 n3 VSS rppd w=2u l=0.671u
xsn3 n3 gate3 VTERM VCC sg13_hv_pmos w=35.2u l=0.4u ng=8 as=8.008p ad=6.688p ps=47.64u pd=38.24u

* RXN trim bit 2: 4 units in series, 4-finger switch
xrn2_0 RXN n2_1 VSS rppd w=2u l=0.671u
xrn2_1 n2_1 n2_2 VSS rppd w=2u l=0.671u
xrn2_2 n2_2 n2_3 VSS rppd w=2u l=0.671u
xrn2_3 n2_3 n2 VSS rppd w=2u l=0.671u
xsn2 n2 gate2 VTERM VCC sg13_hv_pmos w=17.6u l=0.4u ng=4 as=4.664p ad=3.344p ps=28.52u pd=19.12u

* RXN trim bit 1: 8 units in series, 2-finger switch
xrn1_0 RXN n1_1 VSS rppd w=2u l=0.671u
xrn1_1 n1_1 n1_2 VSS rppd w=2u l=0.671u
xrn1_2 n1_2 n1_3 VSS rppd w=2u l=0.671u
xrn1_3 n1_3 n1_4 VSS rppd w=2u l=0.671u
xrn1_4 n1_4 n1_5 VSS rppd w=2u l=0.671u
xrn1_5 n1_5 n1_6 VSS rppd w=2u l=0.671u
xrn1_6 n1_6 n1_7 VSS rppd w=2u l=0.671u
xrn1_7 n1_7 n1 VSS rppd w=2u l=0.671u
xsn1 n1 gate1 VTERM VCC sg13_hv_pmos w=8.8u l=0.4u ng=2 as=2.992p ad=1.672p ps=18.96u pd=9.56u

* RXN trim bit 0: 16 units in series, 1-finger switch
xrn0_0 RXN n0_1 VSS rppd w=2u l=0.671u
xrn0_1 n0_1 n0_2 VSS rppd w=2u l=0.671u
xrn0_2 n0_2 n0_3 VSS rppd w=2u l=0.671u
xrn0_3 n0_3 n0_4 VSS rppd w=2u l=0.671u
xrn0_4 n0_4 n0_5 VSS rppd w=2u l=0.671u
xrn0_5 n0_5 n0_6 VSS rppd w=2u l=0.671u
xrn0_6 n0_6 n0_7 VSS rppd w=2u l=0.671u
xrn0_7 n0_7 n0_8 VSS rppd w=2u l=0.671u
xrn0_8 n0_8 n0_9 VSS rppd w=2u l=0.671u
xrn0_9 n0_9 n0_10 VSS rppd w=2u l=0.671u
xrn0_10 n0_10 n0_11 VSS rppd w=2u l=0.671u
xrn0_11 n0_11 n0_12 VSS rppd w=2u l=0.671u
xrn0_12 n0_12 n0_13 VSS rppd w=2u l=0.671u
xrn0_13 n0_13 n0_14 VSS rppd w=2u l=0.671u
xrn0_14 n0_14 n0_15 VSS rppd w=2u l=0.671u
xrn0_15 n0_15 n0 VSS rppd w=2u l=0.671u
xsn0 n0 gate0 VTERM VCC sg13_hv_pmos w=4.4u l=0.4u ng=1 as=1.496p ad=1.496p ps=9.48u pd=9.48u

* Level shifters, one per bit for both sides. T high pulls the switch gates to VSS.
* The pull-up is a weak always-on hv PMOS (about 5 uA), so a bit that is set costs 5 uA from VCC
* and the gates rise to VCC within about 0.1 us after a bit clears. The hv NMOS takes T straight
* from the 1.2 V logic.
xnls0 gate0 T0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpls0 gate0 VSS VCC VCC sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnls1 gate1 T1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpls1 gate1 VSS VCC VCC sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnls2 gate2 T2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpls2 gate2 VSS VCC VCC sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnls3 gate3 T3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpls3 gate3 VSS VCC VCC sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnls4 gate4 T4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpls4 gate4 VSS VCC VCC sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends term
