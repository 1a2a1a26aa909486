* fbmux: CML 2:1 of the two data latches' outputs, selected by the data clock
.subckt fbmux AP AN BP BN SELP SELN YP YN VBN VCC VSS

* load
* 240 ohm at 1.0 mA gives the L1 swing of 0.24 V per side
xrlp VCC YP VSS rppd w=2u l=1.58u
xrln VCC YN VSS rppd w=2u l=1.58u

* A pair, on while SELP > SELN
xqa1 YN AP ea VSS npn13G2
xqa2 YP AN ea VSS npn13G2

* B pair
xqb1 YN BP eb VSS npn13G2
xqb2 YP BN eb VSS npn13G2

* select pair
xqs1 ea SELP es VSS npn13G2
xqs2 eb SELN es VSS npn13G2
xmt es VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends fbmux
