* demux_cml: HBT CML 1:2 of five latches, both outputs change on the rising clock edge

.subckt demux_cml DP DN CKP CKN Q0P Q0N Q1P Q1N VBN VCC VSS itail=200u

* Latch A samples D on the rising edge and latch B passes it to Q1 while the
* clock is high. Latch C samples D on the falling edge, latch L holds it
* through the low phase and latch E lines it up with Q1, so Q0 is the earlier bit.

* Self-heating is off in every HBT (selft=0). With the kit's thermal node on,
* transients of the demultiplexer chain aborted with "timestep too small" at
* fast_cold; a latch transistor here would heat by about 2 K.

* latch A, transparent while clock low
xqa1 an DP ae1 VSS npn13G2 selft=0 $ data pair, unit device at 0.1 to 0.2 mA
xqa2 ap DN ae1 VSS npn13G2 selft=0 $ data pair
xqa3 an ap ae2 VSS npn13G2 selft=0 $ hold pair
xqa4 ap an ae2 VSS npn13G2 selft=0 $ hold pair
xqa5 ae1 CKN at VSS npn13G2 selft=0 $ clock pair
xqa6 ae2 CKP at VSS npn13G2 selft=0 $ clock pair
xma at VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail units of 100 uA
xra1 VCC ap VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing at the tail current
xra2 VCC an VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing

* latch B, transparent while clock high, drives Q1
xqb1 Q1N ap be1 VSS npn13G2 selft=0 $ data pair
xqb2 Q1P an be1 VSS npn13G2 selft=0 $ data pair
xqb3 Q1N Q1P be2 VSS npn13G2 selft=0 $ hold pair
xqb4 Q1P Q1N be2 VSS npn13G2 selft=0 $ hold pair
xqb5 be1 CKP bt VSS npn13G2 selft=0 $ clock pair
xqb6 be2 CKN bt VSS npn13G2 selft=0 $ clock pair
xmb bt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail
xrb1 VCC Q1P VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing
xrb2 VCC Q1N VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing

* latch C, transparent while clock high
xqc1 cn DP ce1 VSS npn13G2 selft=0 $ data pair
xqc2 cp DN ce1 VSS npn13G2 selft=0 $ data pair
xqc3 cn cp ce2 VSS npn13G2 selft=0 $ hold pair
xqc4 cp cn ce2 VSS npn13G2 selft=0 $ hold pair
xqc5 ce1 CKP ct VSS npn13G2 selft=0 $ clock pair
xqc6 ce2 CKN ct VSS npn13G2 selft=0 $ clock pair
xmc ct VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail
xrc1 VCC cp VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing
xrc2 VCC cn VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing

* latch L, transparent while clock low
xql1 ln cp le1 VSS npn13G2 selft=0 $ data pair
xql2 lp cn le1 VSS npn13G2 selft=0 $ data pair
xql3 ln lp le2 VSS npn13G2 selft=0 $ hold pair
xql4 lp ln le2 VSS npn13G2 selft=0 $ hold pair
xql5 le1 CKN lt VSS npn13G2 selft=0 $ clock pair
xql6 le2 CKP lt VSS npn13G2 selft=0 $ clock pair
xml lt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail
xrl1 VCC lp VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing
xrl2 VCC ln VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing

* latch E, transparent while clock high, drives Q0
xqe1 Q0N lp ee1 VSS npn13G2 selft=0 $ data pair
xqe2 Q0P ln ee1 VSS npn13G2 selft=0 $ data pair
xqe3 Q0N Q0P ee2 VSS npn13G2 selft=0 $ hold pair
xqe4 Q0P Q0N ee2 VSS npn13G2 selft=0 $ hold pair
xqe5 ee1 CKP et VSS npn13G2 selft=0 $ clock pair
xqe6 ee2 CKN et VSS npn13G2 selft=0 $ clock pair
xme et VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={itail/100u} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ tail
xre1 VCC Q0P VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing
xre2 VCC Q0N VSS rppd w=1u l={(0.24/itail-70)/256.9*1u} $ 0.24 V swing

* output routes, 50 um each to the next stage
xw0p Q0P VSS cparasitic c=10f
xw0n Q0N VSS cparasitic c=10f
xw1p Q1P VSS cparasitic c=10f
xw1n Q1N VSS cparasitic c=10f

.ends demux_cml
