* div2_cml: CML divide by two with the demultiplexer clock buffer

.subckt div2_cml CKP CKN CK2P CK2N VBN VCC VSS mlat=1 mpre=1 mbuf=4 mef=10 vsw=0.2 lwire=200u

* The slave is transparent while CKP is high and CK2P follows it, so CK2
* toggles after every rising edge of CK. mlat, mpre, mbuf and mef set the tails
* of the latches, the two buffer stages and the followers in units of 100 uA,
* vsw is the clock swing a side and lwire the clock route that the outputs
* drive. The latches and the first buffer stage run at 0.1 mA on purpose: a
* divider clocked by CKD then puts its edges about 77 ps after CKD rises, in
* the middle of the first demultiplexer stage's capture window.

* Self-heating is off in every HBT (selft=0). With the kit's thermal node on,
* transients of the demultiplexer chain aborted with "timestep too small" in
* these latches at fast_cold; the followers would heat by about 10 K and the
* latches by about 1 K.

* master, transparent while clock low
xqm1 mn sn me1 VSS npn13G2 selft=0 $ data pair, unit device
xqm2 mp sp me1 VSS npn13G2 selft=0 $ data pair
xqm3 mn mp me2 VSS npn13G2 selft=0 $ hold pair
xqm4 mp mn me2 VSS npn13G2 selft=0 $ hold pair
xqm5 me1 CKN mt VSS npn13G2 selft=0 $ clock pair
xqm6 me2 CKP mt VSS npn13G2 selft=0 $ clock pair
xmm mt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={mlat} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ latch tail
xrm1 VCC mp VSS rppd w=1u l={1.02*(0.24/(mlat*100u)-70)/256.9*1u} $ 2% over xrm2: leaves the balanced state at power-up
xrm2 VCC mn VSS rppd w=1u l={(0.24/(mlat*100u)-70)/256.9*1u} $ 0.24 V swing

* slave, transparent while clock high
xqs1 sn mp se1 VSS npn13G2 selft=0 $ data pair
xqs2 sp mn se1 VSS npn13G2 selft=0 $ data pair
xqs3 sn sp se2 VSS npn13G2 selft=0 $ hold pair
xqs4 sp sn se2 VSS npn13G2 selft=0 $ hold pair
xqs5 se1 CKP st VSS npn13G2 selft=0 $ clock pair
xqs6 se2 CKN st VSS npn13G2 selft=0 $ clock pair
xms st VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={mlat} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ latch tail
xrs1 VCC sp VSS rppd w=1u l={(0.24/(mlat*100u)-70)/256.9*1u} $ 0.24 V swing
xrs2 VCC sn VSS rppd w=1u l={(0.24/(mlat*100u)-70)/256.9*1u} $ 0.24 V swing

* clock buffer, two stages
xqp1 pn sp pt VSS npn13G2 selft=0 $ first stage pair
xqp2 pp sn pt VSS npn13G2 selft=0 $ first stage pair
xmp pt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={mpre} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ first stage tail
xrp1 VCC pp VSS rppd w=1u l={(0.24/(mpre*100u)-70)/256.9*1u} $ 0.24 V swing
xrp2 VCC pn VSS rppd w=1u l={(0.24/(mpre*100u)-70)/256.9*1u} $ 0.24 V swing
xqb1 bn pp bt VSS npn13G2 selft=0 $ second stage pair
xqb2 bp pn bt VSS npn13G2 selft=0 $ second stage pair
xmb bt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={mbuf} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ buffer tail
xrb1 VCC bp VSS rppd w=1u l={(vsw/(mbuf*100u)-70)/256.9*1u} $ vsw a side, sets CKL
xrb2 VCC bn VSS rppd w=1u l={(vsw/(mbuf*100u)-70)/256.9*1u} $ vsw a side

* followers to the latch clock level
xqfp VCC bp CK2P VSS npn13G2 selft=0 $ follower
xqfn VCC bn CK2N VSS npn13G2 selft=0 $ follower
xrfp CK2P fp VSS rppd w=2u l={(0.8/(mef*100u)*2-70)/256.9*1u} $ 0.8 V drop hides the sink's drain capacitance
xrfn CK2N fn VSS rppd w=2u l={(0.8/(mef*100u)*2-70)/256.9*1u} $ 0.8 V drop
xmfp fp VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={mef} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ pull-down slews the clock route
xmfn fn VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={mef} as=3.4p ad=1.9p ps=21.36u pd=10.76u $ pull-down

* clock route to the demultiplexer latches
xwp CK2P VSS cparasitic c={lwire*0.2n} $ 0.2 fF/um over lwire
xwn CK2N VSS cparasitic c={lwire*0.2n} $ 0.2 fF/um over lwire

.ends div2_cml
