* CML phase interpolator: thermometer cells steer a unit current to the I or the Q pairs, sign pairs pick the polarity
.subckt pi IP IN QP QN ISGN QSGN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CKP CKN VBN VBL VCAS VCC VDD VSS wire=50

* VBN and VCAS are not used. The sign pairs double as the cascodes over the cells, and their emitters
* must stay near 0.5 V for the cell switches; VCAS - Vbe falls to 0.3 V at -40 C, while a vcc divider
* less its base current drop holds 0.5 to 0.8 V at every corner.

* loads, 200 ohm, with 160 fF: a 40 ps time constant against the 50 ps between I and Q evens out the steps
xrp VCC CKP VSS rppd w=4u l=2.81u
xrn VCC CKN VSS rppd w=4u l=2.81u
xcip CKP VSS cap_cmim w=10.3u l=10.3u
xcin CKN VSS cap_cmim w=10.3u l=10.3u

* I pairs, straight and crossed; Nx=1, up to 1.8 mA near peak fT
xqi1 CKN IP EIP VSS npn13G2
xqi2 CKP IN EIP VSS npn13G2
xqi3 CKP IP EIN VSS npn13G2
xqi4 CKN IN EIN VSS npn13G2

* Q pairs, straight and crossed
xqq1 CKN QP EQP VSS npn13G2
xqq2 CKP QN EQP VSS npn13G2
xqq3 CKP QP EQN VSS npn13G2
xqq4 CKN QN EQN VSS npn13G2

* pair bleeds, 100 kohm (15 uA)
* The pair of the unused sign would otherwise float up to its bases, and its sign transistor would see
* 1.9 V collector to emitter when it turns on. Straight and crossed pairs bleed alike, so the bleeds cancel.
xrbip EIP VSS VSS rppd w=0.5u l=195u
xrbin EIN VSS VSS rppd w=0.5u l=195u
xrbqp EQP VSS VSS rppd w=0.5u l=195u
xrbqn EQN VSS VSS rppd w=0.5u l=195u

* sign pairs; Nx=2 keeps Vbe and the base current low at 1.8 mA
xqs1 EIP BIP SI VSS npn13G2 Nx=2
xqs2 EIN BIN SI VSS npn13G2 Nx=2
xqs3 EQP BQP SQ VSS npn13G2 Nx=2
xqs4 EQN BQN SQ VSS npn13G2 Nx=2

* sign bases: 0.63 vcc from 20 kohm when on, pulled to ground when off
* The divider is as stiff as 200 uA a pi allows; at 105 C the sign base current still drops 0.15 V in it.
xrtbip VCC BIP VSS rppd w=0.5u l=61.4u
xrbbip BIP VSS VSS rppd w=0.5u l=105u
xrtbin VCC BIN VSS rppd w=0.5u l=61.4u
xrbbin BIN VSS VSS rppd w=0.5u l=105u
xrtbqp VCC BQP VSS rppd w=0.5u l=61.4u
xrbbqp BQP VSS VSS rppd w=0.5u l=105u
xrtbqn VCC BQN VSS rppd w=0.5u l=61.4u
xrbbqn BQN VSS VSS rppd w=0.5u l=105u

* sign switches: 10 um where only vdd drives the hv gate, 4 um where the other base (0.63 vcc) does
xmsi BIP ISGN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmsib BIN BIP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsq BQP QSGN VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmsqb BQN BQP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate of the I switches: a fifth-size replica at about a fifth of the cell current, over 0.16 V
* A cell sends its current to I only while its Q switch is off. With Tj high the Q switch holds the
* cell node at least 0.2 V above the level that this gate sets, which keeps the I switch off to 0.5%.
xrvt VDD VM VSS rppd w=0.5u l=37.7u
xmv VM VM VR VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrvb VR VSS VSS rppd w=0.5u l=23.7u

* cells: the lv unit m=6 (about 115 uA); 20 um switches so that a vdd gate needs little Vgs
xms0 X0 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq0 SQ T0 X0 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi0 SI VM X0 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms1 X1 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq1 SQ T1 X1 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi1 SI VM X1 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms2 X2 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq2 SQ T2 X2 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi2 SI VM X2 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms3 X3 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq3 SQ T3 X3 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi3 SI VM X3 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms4 X4 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq4 SQ T4 X4 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi4 SI VM X4 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms5 X5 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq5 SQ T5 X5 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi5 SI VM X5 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms6 X6 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq6 SQ T6 X6 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi6 SI VM X6 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms7 X7 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq7 SQ T7 X7 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi7 SI VM X7 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms8 X8 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq8 SQ T8 X8 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi8 SI VM X8 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms9 X9 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq9 SQ T9 X9 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi9 SI VM X9 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms10 X10 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq10 SQ T10 X10 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi10 SI VM X10 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms11 X11 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq11 SQ T11 X11 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi11 SI VM X11 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms12 X12 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq12 SQ T12 X12 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi12 SI VM X12 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms13 X13 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq13 SQ T13 X13 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi13 SI VM X13 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms14 X14 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq14 SQ T14 X14 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi14 SI VM X14 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xms15 X15 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq15 SQ T15 X15 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmi15 SI VM X15 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* output route to clkdrv, 0.15 fF/um over wire um
xcp CKP VSS cparasitic c={wire*0.15f}
xcn CKN VSS cparasitic c={wire*0.15f}
.ends pi
