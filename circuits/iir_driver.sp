* iir_driver: CML buffer of the feedback stream, its tail set by the IIR code
.subckt iir_driver INP INN OUTP OUTN ITAIL VCC VSS

* load
* 378 ohm: with the summer's load and IIR degeneration, code 31 gives about 175 mVppd
xrlp VCC OUTP VSS rppd w=1u l=1.19u
xrln VCC OUTN VSS rppd w=1u l=1.19u

* pair
* L1 input switches 0.6 mA fully
xq1 OUTN INP ITAIL VSS npn13G2
xq2 OUTP INN ITAIL VSS npn13G2
.ends iir_driver
