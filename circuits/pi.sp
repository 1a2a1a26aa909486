* CML phase interpolator: thermometer cells steer a unit current to the I or the Q pairs, sign pairs pick the polarity
.subckt pi IP IN QP QN ISGN QSGN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CKP CKN VBN VBL VCAS VCC VDD VSS wire=50

* Self-heating is off in every HBT (selft=0). With the kit's thermal node on, the lane's start
* stopped on a NaN temperature in a sign pair at slow_cold and fast_cold, and the stepped phase
* sweep lagged the code by the devices' 5 ns thermal time.

* VBN and VCAS are not used. The sign pairs double as the cascodes over the cells, and their emitters
* must stay near 0.5 V for the cell switches; VCAS - Vbe falls to 0.3 V at -40 C, while the sign bases
* below (0.63 vcc less their base current drop) hold 0.55 to 0.8 V at every corner.

* loads, 200 ohm, with 160 fF: a 40 ps time constant against the 50 ps between I and Q evens out the steps
xrp VCC CKP VSS rppd w=4u l=2.81u
xrn VCC CKN VSS rppd w=4u l=2.81u
xcip CKP VSS cap_cmim w=10.3u l=10.3u
xcin CKN VSS cap_cmim w=10.3u l=10.3u

* I pairs, straight and crossed; Nx=1, up to 1.8 mA near peak fT
xqi1 CKN IP EIP VSS npn13G2 selft=0
xqi2 CKP IN EIP VSS npn13G2 selft=0
xqi3 CKP IP EIN VSS npn13G2 selft=0
xqi4 CKN IN EIN VSS npn13G2 selft=0

* Q pairs, straight and crossed
xqq1 CKN QP EQP VSS npn13G2 selft=0
xqq2 CKP QN EQP VSS npn13G2 selft=0
xqq3 CKP QP EQN VSS npn13G2 selft=0
xqq4 CKN QN EQN VSS npn13G2 selft=0

* pair bleeds, 100 kohm (15 uA)
* The pair of the unused sign would otherwise float up to its bases, and its sign transistor would see
* 1.9 V collector to emitter when it turns on. Straight and crossed pairs bleed alike, so the bleeds cancel.
xrbip EIP VSS VSS rppd w=0.5u l=195u
xrbin EIN VSS VSS rppd w=0.5u l=195u
xrbqp EQP VSS VSS rppd w=0.5u l=195u
xrbqn EQN VSS VSS rppd w=0.5u l=195u

* sign pairs; Nx=2 keeps Vbe and the base current low at 1.8 mA
xqs1 EIP BIP SI VSS npn13G2 Nx=2 selft=0
xqs2 EIN BIN SI VSS npn13G2 Nx=2 selft=0
xqs3 EQP BQP SQ VSS npn13G2 Nx=2 selft=0
xqs4 EQN BQN SQ VSS npn13G2 Nx=2 selft=0

* sign pair bleeds, 400 kohm (1 to 3 uA)
* When every cell steers to the other side, nothing else holds the sign emitter, and with IREF
* absent nothing holds either. The bleed adds to the weight in the sign's direction, so the step
* across a sign flip grows by twice the bleed against a 115 uA cell.
xrbsi SI VSS VSS rppd w=0.5u l=770u
xrbsq SQ VSS VSS rppd w=0.5u l=770u

* sign bases: every base hangs from ST through 5 kohm, and a 75 uA sink pulls the off base of each
* pair 0.3 to 0.4 V down. Switched between ground and a 20 kohm divider, a base took 1 ns to turn on,
* and the first cell after a sign change reached the clock 1 ns late with an overshoot of one step.
* ST sits at 0.63 vcc. The sinks draw a constant 150 uA from it, and 0.6 pF holds it while a pair
* changes over.
xrst VCC ST VSS rppd w=0.5u l=10.2u
xrsb ST VSS VSS rppd w=0.5u l=152u
xcst ST VSS cap_cmim w=20u l=20u
xrsip ST BIP VSS rppd w=0.5u l=9.6u
xrsin ST BIN VSS rppd w=0.5u l=9.6u
xrsqp ST BQP VSS rppd w=0.5u l=9.6u
xrsqn ST BQN VSS rppd w=0.5u l=9.6u

* stand-in loads: a pair whose two sinks are both off, as before vdd is up, draws its sink current
* through two hv NMOS gated by the sink drains instead
* Without them ST rose to 0.94 vcc with vdd absent, which put 1.7 V on the cell switches' drains
* during the vdd ramp at fast_cold. While one sink of the pair is on, its drain holds the stack off.
xmlia ST DIP LIA VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlib LIA DIN LI VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrli LI VSS VSS rppd w=0.5u l=10u
xmlqa ST DQP LQA VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlqb LQA DQN LQ VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrlq LQ VSS VSS rppd w=0.5u l=10u

* sinks, 15 kohm behind an hv switch: ISGN and QSGN switch the straight pairs' bases off, their
* inverses the crossed pairs'
xrdip BIP DIP VSS rppd w=0.5u l=29u
xrdin BIN DIN VSS rppd w=0.5u l=29u
xrdqp BQP DQP VSS rppd w=0.5u l=29u
xrdqn BQN DQN VSS rppd w=0.5u l=29u
xmsi DIP ISGN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmsib DIN ISGNB VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmsq DQP QSGN VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmsqb DQN QSGNB VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* kicks, 16 fF from ISGN and QSGN to the crossed pairs' bases
* When a sign rises, the first cell on that side arrives with it. The kick moves the released base by
* about its 0.35 V step at once, so that it is up before the cell has pulled the sign emitter below
* its working level. At fast_cold that undershoot gave a 2.4 ps overshoot. The straight pairs' bases
* get none, because a sign falls as its side goes idle, and a kick there pushed the idle emitter up
* through the straight pair in one burst, 2.9 ps on the clock edge at slow_hot.
xckin ISGN BIN cap_cmim w=3.2u l=3.2u
xckqn QSGN BQN cap_cmim w=3.2u l=3.2u

* inverses of ISGN and QSGN
xmpi ISGNB ISGN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmni ISGNB ISGN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpq QSGNB QSGN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnq QSGNB QSGN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate of the I switches: a fifth-size replica at about a fifth of the cell current, over 0.16 V
* A cell sends its current to I only while its Q switch is off. With Tj high the Q switch holds the
* cell node at least 0.2 V above the level that this gate sets, which keeps the I switch off to 0.5%.
xrvt VDD VM VSS rppd w=0.5u l=37.7u
xmv VM VM VR VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrvb VR VSS VSS rppd w=0.5u l=23.7u

* cells: the lv unit m=6 (about 115 uA) under 10 um switches
* A code line's edge couples through its Q switch into SQ, and the sign transistor passes the charge on
* to the output. With 20 um switches a change 60 to 90 ps before a latch clock edge moved that edge
* back by up to 2.7 ps and the next one forward by a step more. 10 um halves the charge, and a vdd
* gate still needs little Vgs.
xms0 X0 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq0 SQ T0 X0 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi0 SI VM X0 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms1 X1 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq1 SQ T1 X1 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi1 SI VM X1 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms2 X2 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq2 SQ T2 X2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi2 SI VM X2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms3 X3 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq3 SQ T3 X3 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi3 SI VM X3 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms4 X4 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq4 SQ T4 X4 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi4 SI VM X4 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms5 X5 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq5 SQ T5 X5 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi5 SI VM X5 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms6 X6 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq6 SQ T6 X6 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi6 SI VM X6 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms7 X7 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq7 SQ T7 X7 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi7 SI VM X7 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms8 X8 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq8 SQ T8 X8 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi8 SI VM X8 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms9 X9 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq9 SQ T9 X9 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi9 SI VM X9 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms10 X10 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq10 SQ T10 X10 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi10 SI VM X10 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms11 X11 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq11 SQ T11 X11 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi11 SI VM X11 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms12 X12 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq12 SQ T12 X12 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi12 SI VM X12 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms13 X13 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq13 SQ T13 X13 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi13 SI VM X13 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms14 X14 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq14 SQ T14 X14 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi14 SI VM X14 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xms15 X15 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq15 SQ T15 X15 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi15 SI VM X15 VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output route to clkdrv, 0.15 fF/um over wire um
xcp CKP VSS cparasitic c={wire*0.15f}
xcn CKN VSS cparasitic c={wire*0.15f}
.ends pi
