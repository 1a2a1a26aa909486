* dfe: both summers with their DT and IIR taps and the feedback multiplexer, the drawn block
* Its wires are in its extraction (layout/dfe.py); those from its pins to the latches are in lane.sp.
.subckt dfe INP INN DEP DEN DOP DON REP REN ROP RON CKP CKN SEP SEN SOP SON
+ DTC0 DTC1 DTC2 DTC3 DTC4 IIRC0 IIRC1 IIRC2 IIRC3 IIRC4 TAUC0 TAUC1 TAUC2
+ VBN VBL VCAS VCC VDD VSS

* summers; each DT tap takes latch R of the other parity
xsume INP INN ROP RON iirp iirn SEP SEN itape VBN VCC VSS summer
xsumo INP INN REP REN iirp iirn SOP SON itapo VBN VCC VSS summer
xdte DTC0 DTC1 DTC2 DTC3 DTC4 itape VBL VCAS VDD VSS tap_dac
xdto DTC0 DTC1 DTC2 DTC3 DTC4 itapo VBL VCAS VDD VSS tap_dac

* IIR tap
xfbmux DEP DEN DOP DON CKP CKN fbp fbn VBN VCC VSS fbmux
xiird fbp fbn drvp drvn itaili VCC VSS iir_driver
xiirdac IIRC0 IIRC1 IIRC2 IIRC3 IIRC4 itaili VBL VCAS VDD VSS tap_dac
xiirf drvp drvn iirp iirn TAUC0 TAUC1 TAUC2 VBN VCC VDD VSS iir_filter

* antenna ties on the code lines, one under each tap_dac's code pins: an off NMOS whose drain is
* the protection diode, because the switch gates on a code line are two 1 x 0.13 um fingers against
* the Metal4 and Metal5 of the code buses (the kit's dantenna stalled the lane's start runs)
xadtc0 DTC0 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xadtc1 DTC1 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xadtc2 DTC2 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xadtc3 DTC3 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xadtc4 DTC4 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaiirc0 IIRC0 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaiirc1 IIRC1 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaiirc2 IIRC2 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaiirc3 IIRC3 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaiirc4 IIRC4 VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends dfe
