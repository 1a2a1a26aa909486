* vistap receiver lane: pads to the 64 CMOS outputs, instances only
.subckt lane RXP RXN CKIP CKIN CKQP CKQN IREF
+ TC0 TC1 TC2 TC3 TC4 DTC0 DTC1 DTC2 DTC3 DTC4 IIRC0 IIRC1 IIRC2 IIRC3 IIRC4 TAUC0 TAUC1 TAUC2
+ PDI PDQ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ PEI PEQ PE0 PE1 PE2 PE3 PE4 PE5 PE6 PE7 PE8 PE9 PE10 PE11 PE12 PE13 PE14 PE15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31
+ Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47
+ Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 Q60 Q61 Q62 Q63
+ CK312 VCC VDD VSS

* pads, termination, bias
xpadp RXP rxpc VCC VSS pad_esd
xpadn RXN rxnc VCC VSS pad_esd
xterm rxpc rxnc vterm TC0 TC1 TC2 TC3 TC4 VCC VDD VSS term
xbias IREF vbn vbl vcas vterm VCC VDD VSS bias

* CTLE, and the two summers with their taps
xctle rxpc rxnc ctp ctn vbn VCC VSS ctle
xdfe ctp ctn dep den dop don rep ren rop ron ckdp ckdn sep sen sop son
+ DTC0 DTC1 DTC2 DTC3 DTC4 IIRC0 IIRC1 IIRC2 IIRC3 IIRC4 TAUC0 TAUC1 TAUC2 vbn vbl vcas VCC VDD VSS dfe

* summer outputs to latches D and E, 60 um
xcwsep sep VSS cparasitic c=12f
xcwsen sen VSS cparasitic c=12f
xcwsop sop VSS cparasitic c=12f
xcwson son VSS cparasitic c=12f

* data latches: D even samples on the rising edge of CKD, D odd on the falling edge
xlde sep sen ckdn ckdp dep den vbn VCC VSS latch
xldo sop son ckdp ckdn dop don vbn VCC VSS latch
xlre dep den ckdp ckdn rep ren vbn VCC VSS latch
xlro dop don ckdn ckdp rop ron vbn VCC VSS latch

* edge latches and their two retiming latches
xlee sep sen cken ckep eep een vbn VCC VSS latch
xleo sop son ckep cken eop eon vbn VCC VSS latch
xlee1 eep een ckdp ckdn ea1p ea1n vbn VCC VSS latch
xlee2 ea1p ea1n ckdn ckdp eap ean vbn VCC VSS latch
xleo1 eop eon ckdn ckdp eb1p eb1n vbn VCC VSS latch
xleo2 eb1p eb1n ckdp ckdn ebp ebn vbn VCC VSS latch

* clock path
xclkin CKIP CKIN CKQP CKQN cip cin cqp cqn vbn VCC VSS clkin
xpid cip cin cqp cqn PDI PDQ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 pdp pdn vbn vbl vcas VCC VDD VSS pi
xpie cip cin cqp cqn PEI PEQ PE0 PE1 PE2 PE3 PE4 PE5 PE6 PE7 PE8 PE9 PE10 PE11 PE12 PE13 PE14 PE15 pep pen vbn vbl vcas VCC VDD VSS pi
xckd pdp pdn ckdp ckdn vbn VCC VSS clkdrv stage=4 size=9 wire=300
xcke pep pen ckep cken vbn VCC VSS clkdrv stage=2 size=3 wire=100

* dividers
xdiv1 ckdp ckdn ck2p ck2n vbn VCC VSS div2_cml master=1 slave=5 rdelay=1.2k cdelay=35f gain1=5 gain2=5 gain3=5 buffer=10 follower=6 sink=3 kick=4 ckick=60f lwire=200u
xdiv2 ck2n ck2p ck4p ck4n vbn VCC VSS div2_cml lwire=400u

* CML 1:4 of the four streams: even data, odd data, even edge, odd edge
xdm0a rep ren ck2p ck2n s0a0p s0a0n s0a1p s0a1n vbn VCC VSS demux_cml itail=200u
xdm0b0 s0a0p s0a0n ck4p ck4n s0c0p s0c0n s0c1p s0c1n vbn VCC VSS demux_cml itail=100u
xdm0b1 s0a1p s0a1n ck4p ck4n s0c2p s0c2n s0c3p s0c3n vbn VCC VSS demux_cml itail=100u
xdm1a rop ron ck2p ck2n s1a0p s1a0n s1a1p s1a1n vbn VCC VSS demux_cml itail=200u
xdm1b0 s1a0p s1a0n ck4p ck4n s1c0p s1c0n s1c1p s1c1n vbn VCC VSS demux_cml itail=100u
xdm1b1 s1a1p s1a1n ck4p ck4n s1c2p s1c2n s1c3p s1c3n vbn VCC VSS demux_cml itail=100u
xdm2a eap ean ck2p ck2n s2a0p s2a0n s2a1p s2a1n vbn VCC VSS demux_cml itail=200u
xdm2b0 s2a0p s2a0n ck4p ck4n s2c0p s2c0n s2c1p s2c1n vbn VCC VSS demux_cml itail=100u
xdm2b1 s2a1p s2a1n ck4p ck4n s2c2p s2c2n s2c3p s2c3n vbn VCC VSS demux_cml itail=100u
xdm3a ebp ebn ck2p ck2n s3a0p s3a0n s3a1p s3a1n vbn VCC VSS demux_cml itail=200u
xdm3b0 s3a0p s3a0n ck4p ck4n s3c0p s3c0n s3c1p s3c1n vbn VCC VSS demux_cml itail=100u
xdm3b1 s3a1p s3a1n ck4p ck4n s3c2p s3c2n s3c3p s3c3n vbn VCC VSS demux_cml itail=100u

* CML to CMOS

xcc00 s0c0p s0c0n d00 vbn VCC VDD VSS cml2cmos
xcc01 s0c1p s0c1n d01 vbn VCC VDD VSS cml2cmos
xcc02 s0c2p s0c2n d02 vbn VCC VDD VSS cml2cmos
xcc03 s0c3p s0c3n d03 vbn VCC VDD VSS cml2cmos

xcc10 s1c0p s1c0n d10 vbn VCC VDD VSS cml2cmos
xcc11 s1c1p s1c1n d11 vbn VCC VDD VSS cml2cmos
xcc12 s1c2p s1c2n d12 vbn VCC VDD VSS cml2cmos
xcc13 s1c3p s1c3n d13 vbn VCC VDD VSS cml2cmos

xcc20 s2c0p s2c0n d20 vbn VCC VDD VSS cml2cmos
xcc21 s2c1p s2c1n d21 vbn VCC VDD VSS cml2cmos
xcc22 s2c2p s2c2n d22 vbn VCC VDD VSS cml2cmos
xcc23 s2c3p s2c3n d23 vbn VCC VDD VSS cml2cmos

xcc30 s3c0p s3c0n d30 vbn VCC VDD VSS cml2cmos
xcc31 s3c1p s3c1n d31 vbn VCC VDD VSS cml2cmos
xcc32 s3c2p s3c2n d32 vbn VCC VDD VSS cml2cmos
xcc33 s3c3p s3c3n d33 vbn VCC VDD VSS cml2cmos
xccck ck4p ck4n ck4c vbn VCC VDD VSS cml2cmos vin=1.5

* CMOS 1:4 and the word clock
xcdiv ck4c ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n CK312 VDD VSS clkdiv_cmos
xdc00 d00 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q0 Q1 Q2 Q3 VDD VSS demux_cmos
xdc01 d01 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q4 Q5 Q6 Q7 VDD VSS demux_cmos
xdc02 d02 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q8 Q9 Q10 Q11 VDD VSS demux_cmos
xdc03 d03 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q12 Q13 Q14 Q15 VDD VSS demux_cmos
xdc10 d10 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q16 Q17 Q18 Q19 VDD VSS demux_cmos
xdc11 d11 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q20 Q21 Q22 Q23 VDD VSS demux_cmos
xdc12 d12 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q24 Q25 Q26 Q27 VDD VSS demux_cmos
xdc13 d13 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q28 Q29 Q30 Q31 VDD VSS demux_cmos
xdc20 d20 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q32 Q33 Q34 Q35 VDD VSS demux_cmos
xdc21 d21 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q36 Q37 Q38 Q39 VDD VSS demux_cmos
xdc22 d22 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q40 Q41 Q42 Q43 VDD VSS demux_cmos
xdc23 d23 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q44 Q45 Q46 Q47 VDD VSS demux_cmos
xdc30 d30 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q48 Q49 Q50 Q51 VDD VSS demux_cmos
xdc31 d31 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q52 Q53 Q54 Q55 VDD VSS demux_cmos
xdc32 d32 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q56 Q57 Q58 Q59 VDD VSS demux_cmos
xdc33 d33 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n Q60 Q61 Q62 Q63 VDD VSS demux_cmos

.ends lane
