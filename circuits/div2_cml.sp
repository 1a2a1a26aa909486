* div2_cml: CML divide by two and the latch clock driver of one demultiplexer stage
.subckt div2_cml CKP CKN CK2P CK2N VBN VCC VSS master=1 slave=3 rdelay=400 cdelay=2f
+ gain1=3 gain2=3 gain3=6 buffer=14 swing=0.12 shift=0.05 follower=8 sink=4 kick=6 ckick=80f lwire=400u

* Tails are counted in 100 uA hv units. Self-heating is off in every HBT (selft=0), because with
* the kit's thermal node on, transients of the demultiplexer chain stopped with "timestep too
* small" at fast_cold.

* master, transparent while the clock is low
xqm1 mn sn me1 VSS npn13G2 selft=0
xqm2 mp sp me1 VSS npn13G2 selft=0
xqm3 mn mp me2 VSS npn13G2 selft=0
xqm4 mp mn me2 VSS npn13G2 selft=0
xqm5 me1 CKN mt VSS npn13G2 selft=0
xqm6 me2 CKP mt VSS npn13G2 selft=0
xmm mt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={master} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrm1 VCC mp VSS rppd w=1u l={1.02*(0.24/(master*100u)-70)/256.9*1u} $ 2% long, so the divider leaves its balanced state at power-up
xrm2 VCC mn VSS rppd w=1u l={(0.24/(master*100u)-70)/256.9*1u}

* slave, transparent while the clock is high
xqs1 sn mp se1 VSS npn13G2 selft=0
xqs2 sp mn se1 VSS npn13G2 selft=0
xqs3 sn sp se2 VSS npn13G2 selft=0
xqs4 sp sn se2 VSS npn13G2 selft=0
xqs5 se1 CKP st VSS npn13G2 selft=0
xqs6 se2 CKN st VSS npn13G2 selft=0
xms st VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={slave} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrs1 VCC sp VSS rppd w=1u l={(0.24/(slave*100u)-70)/256.9*1u}
xrs2 VCC sn VSS rppd w=1u l={(0.24/(slave*100u)-70)/256.9*1u}

* Delay. The first divider takes half of its 78 ps from here, because an rppd and cap_cmim
* delay spreads less over the corners than a chain of CML stages does.
xrdp sp dp VSS rppd w=0.5u l={(rdelay-140)/507.8*1u}
xrdn sn dn VSS rppd w=0.5u l={(rdelay-140)/507.8*1u}
xcdp dp VSS cap_cmim w={sqrt(cdelay/1.5f)*1u} l={sqrt(cdelay/1.5f)*1u}
xcdn dn VSS cap_cmim w={sqrt(cdelay/1.5f)*1u} l={sqrt(cdelay/1.5f)*1u}

* gain stages
xq11 g1n dp g1t VSS npn13G2 selft=0
xq12 g1p dn g1t VSS npn13G2 selft=0
xm1 g1t VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={gain1} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr11 VCC g1p VSS rppd w=1u l={(0.24/(gain1*100u)-70)/256.9*1u}
xr12 VCC g1n VSS rppd w=1u l={(0.24/(gain1*100u)-70)/256.9*1u}

xq21 g2n g1p g2t VSS npn13G2 selft=0
xq22 g2p g1n g2t VSS npn13G2 selft=0
xm2 g2t VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={gain2} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr21 VCC g2p VSS rppd w=1u l={(0.24/(gain2*100u)-70)/256.9*1u}
xr22 VCC g2n VSS rppd w=1u l={(0.24/(gain2*100u)-70)/256.9*1u}

xq31 g3n g2p g3t VSS npn13G2 selft=0
xq32 g3p g2n g3t VSS npn13G2 selft=0
xm3 g3t VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={gain3} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr31 VCC g3p VSS rppd w=1u l={(0.24/(gain3*100u)-70)/256.9*1u}
xr32 VCC g3n VSS rppd w=1u l={(0.24/(gain3*100u)-70)/256.9*1u}

* buffer
xqb1 bn g3p bt VSS npn13G2 selft=0 Nx=2
xqb2 bp g3n bt VSS npn13G2 selft=0 Nx=2
xmb bt VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={buffer} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrb1 bs bp VSS rppd w=2u l={(swing/(buffer*100u)-35)/130*1u}
xrb2 bs bn VSS rppd w=2u l={(swing/(buffer*100u)-35)/130*1u}
xrbs VCC bs VSS rppd w=4u l={(shift/(buffer*100u)-17.5)/65*1u} $ sets the clock's common mode at the CKL level

* followers to the latch clock level
xqfp VCC bp CK2P VSS npn13G2 selft=0 Nx={follower}
xqfn VCC bn CK2N VSS npn13G2 selft=0 Nx={follower}
xrfp CK2P fp VSS rppd w=2u l={(0.6/(sink*100u)-35)/130*1u} $ 0.6 V drop hides the sink's drain capacitance
xrfn CK2N fn VSS rppd w=2u l={(0.6/(sink*100u)-35)/130*1u}
xmfp fp VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={sink} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfn fn VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={sink} as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Pull-downs, kicked through ckick by the opposite buffer output. On an edge the falling side's
* pull-down takes a few mA for some 20 ps and the rising side's turns off, which no fixed sink of
* the same mean current can do against 0.3 to 0.5 pF of latch clock pins and route.
xqcp CK2P kc kp VSS npn13G2 selft=0 Nx={kick} $ cascode: the clock's high level reaches 1.74 V at fast_cold, over the pull-down's 1.6 V
xqcn CK2N kc kn VSS npn13G2 selft=0 Nx={kick}
xqkp kp gp VSS VSS npn13G2 selft=0 Nx={kick}
xqkn kn gn VSS VSS npn13G2 selft=0 Nx={kick}
xckp gp bn cap_cmim w={sqrt(ckick/1.5f)*1u} l={sqrt(ckick/1.5f)*1u}
xckn gn bp cap_cmim w={sqrt(ckick/1.5f)*1u} l={sqrt(ckick/1.5f)*1u}
xcbp bn VSS cparasitic c={0.11*ckick} $ bottom plate
xcbn bp VSS cparasitic c={0.11*ckick}
xrgp gp kb VSS rppd w=0.5u l={(500-140)/507.8*1u} $ the kick decays within about 50 ps
xrgn gn kb VSS rppd w=0.5u l={(500-140)/507.8*1u}

* cascode bias, a Vbe under vcc
xqt VCC VCC kc VSS npn13G2 selft=0
xmt kc VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xct kc VSS cap_cmim w=12u l=12u $ 0.2 pF holds the bias against the cascodes' base current on an edge

* pull-down bias, about 110 uA in a unit device
xqd kb kb VSS VSS npn13G2 selft=0
xrd VCC kb VSS rppd w=0.5u l={(15k-140)/507.8*1u}

* clock route, 0.2 fF/um
xwp CK2P VSS cparasitic c={lwire*0.2n}
xwn CK2N VSS cparasitic c={lwire*0.2n}

.ends div2_cml
