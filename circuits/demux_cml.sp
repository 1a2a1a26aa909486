* demux_cml: HBT CML 1:2 of five latches, both outputs change on the rising clock edge
.subckt demux_cml DP DN CKP CKN Q0P Q0N Q1P Q1N VBN VCC VSS itail=200u

* Self-heating is off in every HBT (selft=0). With the kit's thermal node on, transients of the
* demultiplexer chain stopped with "timestep too small" at fast_cold; a device here heats by 2 K.

* latch A, holds D from the rising edge
xqa1 an DP ae1 VSS npn13G2 selft=0
xqa2 ap DN ae1 VSS npn13G2 selft=0
xqa3 an ap ae2 VSS npn13G2 selft=0
xqa4 ap an ae2 VSS npn13G2 selft=0
xqa5 ae1 CKN at VSS npn13G2 selft=0
xqa6 ae2 CKP at VSS npn13G2 selft=0
xma at VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xra1 VCC ap VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing
xra2 VCC an VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}

* latch B, passes A to Q1 while the clock is high
xqb1 Q1N ap be1 VSS npn13G2 selft=0
xqb2 Q1P an be1 VSS npn13G2 selft=0
xqb3 Q1N Q1P be2 VSS npn13G2 selft=0
xqb4 Q1P Q1N be2 VSS npn13G2 selft=0
xqb5 be1 CKP bt VSS npn13G2 selft=0
xqb6 be2 CKN bt VSS npn13G2 selft=0
xmb bt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb1 VCC Q1P VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}
xrb2 VCC Q1N VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}

* latch C, holds D from the falling edge
xqc1 cn DP ce1 VSS npn13G2 selft=0
xqc2 cp DN ce1 VSS npn13G2 selft=0
xqc3 cn cp ce2 VSS npn13G2 selft=0
xqc4 cp cn ce2 VSS npn13G2 selft=0
xqc5 ce1 CKP ct VSS npn13G2 selft=0
xqc6 ce2 CKN ct VSS npn13G2 selft=0
xmc ct VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrc1 VCC cp VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}
xrc2 VCC cn VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}

* latch L, holds C through the low phase
xql1 ln cp le1 VSS npn13G2 selft=0
xql2 lp cn le1 VSS npn13G2 selft=0
xql3 ln lp le2 VSS npn13G2 selft=0
xql4 lp ln le2 VSS npn13G2 selft=0
xql5 le1 CKN lt VSS npn13G2 selft=0
xql6 le2 CKP lt VSS npn13G2 selft=0
xml lt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrl1 VCC lp VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}
xrl2 VCC ln VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}

* latch E, passes L to Q0 while the clock is high, in step with Q1
xqe1 Q0N lp ee1 VSS npn13G2 selft=0
xqe2 Q0P ln ee1 VSS npn13G2 selft=0
xqe3 Q0N Q0P ee2 VSS npn13G2 selft=0
xqe4 Q0P Q0N ee2 VSS npn13G2 selft=0
xqe5 ee1 CKP et VSS npn13G2 selft=0
xqe6 ee2 CKN et VSS npn13G2 selft=0
xme et VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xre1 VCC Q0P VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}
xre2 VCC Q0N VSS rppd w=1u l={(0.24/itail-70)/256.9*1u}

* output routes, 50 um each to the next stage
xw0p Q0P VSS cparasitic c=10f
xw0n Q0N VSS cparasitic c=10f
xw1p Q1P VSS cparasitic c=10f
xw1n Q1N VSS cparasitic c=10f

.ends demux_cml
