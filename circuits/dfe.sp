* dfe: both summers with their DT and IIR taps and the feedback multiplexer, the drawn block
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

* wire loads until the block is drawn, 0.2 fF/um
* DAC outputs to the tap pair and driver tails, 30 um
xcwte itape VSS cparasitic c=6f
xcwto itapo VSS cparasitic c=6f
xcwti itaili VSS cparasitic c=6f
* fbmux to iir_driver, 50 um
xcwfp fbp VSS cparasitic c=10f
xcwfn fbn VSS cparasitic c=10f
* iir_driver to iir_filter, 20 um
xcwdp drvp VSS cparasitic c=4f
xcwdn drvn VSS cparasitic c=4f
* iir_filter to the IIR pairs of both summers, 150 um
xcwip iirp VSS cparasitic c=30f
xcwin iirn VSS cparasitic c=30f
.ends dfe
