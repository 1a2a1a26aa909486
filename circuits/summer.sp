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

* DT tap pair, tail from tap_dac at ITAP
* L1 drive switches it fully, so the tap is the DAC current alone
xq3 OUTP DTP ITAP VSS npn13G2
xq4 OUTN DTN ITAP VSS npn13G2

* IIR tap pair
* 600 ohm between the emitters and 0.6 mA a side keep the pair linear over the
* largest filter swing (+-0.24 V): the incremental gain at the ends is 3% below the mean
xq5 c5 IIRP e5 VSS npn13G2
xq6 c6 IIRN e6 VSS npn13G2
xrei e5 e6 VSS rppd w=1u l=2.05u
xmi5 e5 VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=6 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmi6 e6 VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=6 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* The IIR pair's emitters sit two Vbe below the filter, which is near VCC, so its Vce would
* reach 1.8 to 2 V on its own. Cascodes with their bases on VCC hold it near 1 V.
xq7 OUTP VCC c5 VSS npn13G2
xq8 OUTN VCC c6 VSS npn13G2

* wire to latch D and latch E, 60 um
xcwp OUTP VSS cparasitic c=12f
xcwn OUTN VSS cparasitic c=12f
.ends summer
