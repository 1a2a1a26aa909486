* summer: half-rate DFE summer, main pair, DT tap pair and degenerated IIR pair into one load
.subckt summer INP INN DTP DTN IIRP IIRN OUTP OUTN ITAP VBN VCC VSS

* load
* 147 ohm: one DAC unit (20 uA) steps the output by 5.6 mVppd
xrlp VCC OUTP VSS rppd w=3u l=1.43u
xrln VCC OUTN VSS rppd w=3u l=1.43u

* main pair
* 1.4 mA tail, 2 x 100 ohm degeneration: gain about 1, linear to about +-0.2 V, which
* the CTLE reaches on long runs
xq1 OUTN INP e1 VSS npn13G2
xq2 OUTP INN e2 VSS npn13G2
xre1 e1 em VSS rppd w=8u l=2.8u
xre2 e2 em VSS rppd w=8u l=2.8u
xmm em VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=14 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* DT input level shift
* The latch R output reaches VCC, and with the summer output 0.4 V below VCC the tap pair's
* base-collector junction would be forward biased that far. A 6.2 and 93.8 kohm divider to VSS
* lowers the bases by about 6% (0.13 to 0.16 V over the corners). A ratio of rppd is used
* because a resistor over a mirrored current moved too far with the sheet and the mirror.
* The 100 fF across the upper resistor passes the edges. The pair is fully switched well before
* the divider's slow remainder settles, and that remainder does not show at the output.
xrsp DTP dtbp VSS rppd w=0.5u l=11.65u
xrsn DTN dtbn VSS rppd w=0.5u l=11.65u
xcsp DTP dtbp cap_cmim w=8.2u l=8.2u
xcsn DTN dtbn cap_cmim w=8.2u l=8.2u
xrgp dtbp VSS VSS rppd w=0.5u l=180.1u
xrgn dtbn VSS VSS rppd w=0.5u l=180.1u

* DT tap pair, tail from tap_dac at ITAP
* L1 drive switches it fully, so the tap is the DAC current alone
xq3 OUTP dtbp ITAP VSS npn13G2
xq4 OUTN dtbn ITAP VSS npn13G2

* IIR tap pair
* 600 ohm between the emitters and 0.6 mA a side keep the pair linear over the
* largest filter swing (+-0.24 V): the incremental gain at the ends is 3% below the mean
xq5 c5 IIRP e5 VSS npn13G2
xq6 c6 IIRN e6 VSS npn13G2
xrei e5 e6 VSS rppd w=1u l=2.05u
xmi5 e5 VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=6 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi6 e6 VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=6 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* cascode base line, the same ratio below VCC (0.16 to 0.18 V with the base current)
xrcb VCC vcb VSS rppd w=0.5u l=11.65u
xrcg vcb VSS VSS rppd w=0.5u l=180.1u
xccb VCC vcb cap_cmim w=12u l=12u

* IIR cascodes
* The IIR pair's emitters sit two Vbe below the filter, which is near VCC, so its Vce would
* reach 1.8 to 2 V on its own. Cascodes hold it near 0.9 V. Their bases sit below VCC for
* the same reason as the DT bases.
xq7 OUTP vcb c5 VSS npn13G2
xq8 OUTN vcb c6 VSS npn13G2
.ends summer
