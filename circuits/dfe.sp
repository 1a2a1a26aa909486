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

* antenna diodes on the code lines, one under each tap_dac's code pins: the switch gates on a
* code line are two 1 x 0.13 um fingers against the Metal4 and Metal5 of the code buses
xadtc0 VSS DTC0 dantenna w=0.78u l=0.78u m=2
xadtc1 VSS DTC1 dantenna w=0.78u l=0.78u m=2
xadtc2 VSS DTC2 dantenna w=0.78u l=0.78u m=2
xadtc3 VSS DTC3 dantenna w=0.78u l=0.78u m=2
xadtc4 VSS DTC4 dantenna w=0.78u l=0.78u m=2
xaiirc0 VSS IIRC0 dantenna w=0.78u l=0.78u
xaiirc1 VSS IIRC1 dantenna w=0.78u l=0.78u
xaiirc2 VSS IIRC2 dantenna w=0.78u l=0.78u
xaiirc3 VSS IIRC3 dantenna w=0.78u l=0.78u
xaiirc4 VSS IIRC4 dantenna w=0.78u l=0.78u

.ends dfe
