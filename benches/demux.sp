* demux: the demultiplexer chain of four streams, 64 outputs and CK312

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 pwl(0 0 0.3n {vdd})
vref vref 0 {vcc}
iref vref vbn 100u
xmref vbn vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* bias reference for the operating-point check, on supplies of its own
vccr vccr 0 {vcc}
vddr vddr 0 {vdd}
iirefr 0 irefr 100u
xbiasref irefr vbnr vblr vcasr vtermr vccr vddr 0 bias

* data clock CKD at the latch clock level, 30 ps edges, behind 50 ohm and the other latch clocks
vckp ckdp0 vcc pulse(-1.09 -0.85 185p 30p 30p 70p 200p)
vckn ckdn0 vcc pulse(-0.85 -1.09 185p 30p 30p 70p 200p)
rckp ckdp0 ckdp 50
rckn ckdn0 ckdn 50
cckp ckdp 0 100f
cckn ckdn 0 100f

* four streams, each the Thevenin source of a 0.8 mA switch into 300 ohm, 30 ps edges
* even_data, changes 20 ps after CKD rises
vs0p e0p vcc pwl(0p -0.24 5p -0.24 35p 0 205p 0 235p -0.24 1005p -0.24 1035p 0 1205p 0 1235p -0.24 1605p -0.24 1635p 0 1805p 0 1835p -0.24 2005p -0.24 2035p 0 2405p 0 2435p -0.24 2805p -0.24 2835p 0 3805p 0 3835p -0.24 4405p -0.24 4435p 0 4805p 0 4835p -0.24 5005p -0.24 5035p 0 5605p 0 5635p -0.24 5805p -0.24 5835p 0 6005p 0 6035p -0.24 6200p -0.24) r=0
vs0n e0n vcc pwl(0p 0 5p 0 35p -0.24 205p -0.24 235p 0 1005p 0 1035p -0.24 1205p -0.24 1235p 0 1605p 0 1635p -0.24 1805p -0.24 1835p 0 2005p 0 2035p -0.24 2405p -0.24 2435p 0 2805p 0 2835p -0.24 3805p -0.24 3835p 0 4405p 0 4435p -0.24 4805p -0.24 4835p 0 5005p 0 5035p -0.24 5605p -0.24 5635p 0 5805p 0 5835p -0.24 6005p -0.24 6035p 0 6200p 0) r=0
rs0p e0p d0p 300
rs0n e0n d0n 300
cs0p d0p 0 10f
cs0n d0n 0 10f
* odd_data, changes 140 ps after CKD rises
vs1p e1p vcc pwl(0p -0.24 125p -0.24 155p 0 325p 0 355p -0.24 1125p -0.24 1155p 0 1325p 0 1355p -0.24 1525p -0.24 1555p 0 1725p 0 1755p -0.24 1925p -0.24 1955p 0 2525p 0 2555p -0.24 2725p -0.24 2755p 0 3125p 0 3155p -0.24 3725p -0.24 3755p 0 4725p 0 4755p -0.24 5125p -0.24 5155p 0 5525p 0 5555p -0.24 5725p -0.24 5755p 0 5925p 0 5955p -0.24 6200p -0.24) r=0
vs1n e1n vcc pwl(0p 0 125p 0 155p -0.24 325p -0.24 355p 0 1125p 0 1155p -0.24 1325p -0.24 1355p 0 1525p 0 1555p -0.24 1725p -0.24 1755p 0 1925p 0 1955p -0.24 2525p -0.24 2555p 0 2725p 0 2755p -0.24 3125p -0.24 3155p 0 3725p 0 3755p -0.24 4725p -0.24 4755p 0 5125p 0 5155p -0.24 5525p -0.24 5555p 0 5725p 0 5755p -0.24 5925p -0.24 5955p 0 6200p 0) r=0
rs1p e1p d1p 300
rs1n e1n d1n 300
cs1p d1p 0 10f
cs1n d1n 0 10f
* even_edge, changes 40 ps after CKD rises
vs2p e2p vcc pwl(0p 0 25p 0 55p -0.24 225p -0.24 255p 0 1025p 0 1055p -0.24 1225p -0.24 1255p 0 1625p 0 1655p -0.24 1825p -0.24 1855p 0 2025p 0 2055p -0.24 2425p -0.24 2455p 0 2825p 0 2855p -0.24 3825p -0.24 3855p 0 4425p 0 4455p -0.24 4825p -0.24 4855p 0 5025p 0 5055p -0.24 5625p -0.24 5655p 0 5825p 0 5855p -0.24 6025p -0.24 6055p 0 6200p 0) r=0
vs2n e2n vcc pwl(0p -0.24 25p -0.24 55p 0 225p 0 255p -0.24 1025p -0.24 1055p 0 1225p 0 1255p -0.24 1625p -0.24 1655p 0 1825p 0 1855p -0.24 2025p -0.24 2055p 0 2425p 0 2455p -0.24 2825p -0.24 2855p 0 3825p 0 3855p -0.24 4425p -0.24 4455p 0 4825p 0 4855p -0.24 5025p -0.24 5055p 0 5625p 0 5655p -0.24 5825p -0.24 5855p 0 6025p 0 6055p -0.24 6200p -0.24) r=0
rs2p e2p d2p 300
rs2n e2n d2n 300
cs2p d2p 0 10f
cs2n d2n 0 10f
* odd_edge, changes 120 ps after CKD rises
vs3p e3p vcc pwl(0p 0 105p 0 135p -0.24 305p -0.24 335p 0 1105p 0 1135p -0.24 1305p -0.24 1335p 0 1505p 0 1535p -0.24 1705p -0.24 1735p 0 1905p 0 1935p -0.24 2505p -0.24 2535p 0 2705p 0 2735p -0.24 3105p -0.24 3135p 0 3705p 0 3735p -0.24 4705p -0.24 4735p 0 5105p 0 5135p -0.24 5505p -0.24 5535p 0 5705p 0 5735p -0.24 5905p -0.24 5935p 0 6200p 0) r=0
vs3n e3n vcc pwl(0p -0.24 105p -0.24 135p 0 305p 0 335p -0.24 1105p -0.24 1135p 0 1305p 0 1335p -0.24 1505p -0.24 1535p 0 1705p 0 1735p -0.24 1905p -0.24 1935p 0 2505p 0 2535p -0.24 2705p -0.24 2735p 0 3105p 0 3135p -0.24 3705p -0.24 3735p 0 4705p 0 4735p -0.24 5105p -0.24 5135p 0 5505p 0 5535p -0.24 5705p -0.24 5735p 0 5905p 0 5935p -0.24 6200p -0.24) r=0
rs3p e3p d3p 300
rs3n e3n d3n 300
cs3p d3p 0 10f
cs3n d3n 0 10f

* dividers; the second toggles on the falling edge of CK2
xdiv1 ckdp ckdn ck2p ck2n vbn vcc 0 div2_cml master=1 slave=5 rdelay=1.2k cdelay=35f gain1=5 gain2=5 gain3=5 buffer=10 follower=6 sink=3 kick=4 ckick=60f lwire=200u
xdiv2 ck2n ck2p ck4p ck4n vbn vcc 0 div2_cml lwire=400u

* CML 1:4 of each stream
xa0 d0p d0n ck2p ck2n a00p a00n a01p a01n vbn vcc 0 demux_cml itail=200u
xb00 a00p a00n ck4p ck4n c00p c00n c01p c01n vbn vcc 0 demux_cml itail=100u
xb01 a01p a01n ck4p ck4n c02p c02n c03p c03n vbn vcc 0 demux_cml itail=100u
xa1 d1p d1n ck2p ck2n a10p a10n a11p a11n vbn vcc 0 demux_cml itail=200u
xb10 a10p a10n ck4p ck4n c10p c10n c11p c11n vbn vcc 0 demux_cml itail=100u
xb11 a11p a11n ck4p ck4n c12p c12n c13p c13n vbn vcc 0 demux_cml itail=100u
xa2 d2p d2n ck2p ck2n a20p a20n a21p a21n vbn vcc 0 demux_cml itail=200u
xb20 a20p a20n ck4p ck4n c20p c20n c21p c21n vbn vcc 0 demux_cml itail=100u
xb21 a21p a21n ck4p ck4n c22p c22n c23p c23n vbn vcc 0 demux_cml itail=100u
xa3 d3p d3n ck2p ck2n a30p a30n a31p a31n vbn vcc 0 demux_cml itail=200u
xb30 a30p a30n ck4p ck4n c30p c30n c31p c31n vbn vcc 0 demux_cml itail=100u
xb31 a31p a31n ck4p ck4n c32p c32n c33p c33n vbn vcc 0 demux_cml itail=100u

* level shifters, the last one for the clock
xl00 c00p c00n m00 vbn vcc vdd 0 cml2cmos
xl01 c01p c01n m01 vbn vcc vdd 0 cml2cmos
xl02 c02p c02n m02 vbn vcc vdd 0 cml2cmos
xl03 c03p c03n m03 vbn vcc vdd 0 cml2cmos
xl10 c10p c10n m10 vbn vcc vdd 0 cml2cmos
xl11 c11p c11n m11 vbn vcc vdd 0 cml2cmos
xl12 c12p c12n m12 vbn vcc vdd 0 cml2cmos
xl13 c13p c13n m13 vbn vcc vdd 0 cml2cmos
xl20 c20p c20n m20 vbn vcc vdd 0 cml2cmos
xl21 c21p c21n m21 vbn vcc vdd 0 cml2cmos
xl22 c22p c22n m22 vbn vcc vdd 0 cml2cmos
xl23 c23p c23n m23 vbn vcc vdd 0 cml2cmos
xl30 c30p c30n m30 vbn vcc vdd 0 cml2cmos
xl31 c31p c31n m31 vbn vcc vdd 0 cml2cmos
xl32 c32p c32n m32 vbn vcc vdd 0 cml2cmos
xl33 c33p c33n m33 vbn vcc vdd 0 cml2cmos
xlck ck4p ck4n ck1g vbn vcc vdd 0 cml2cmos vin=1.5

* CMOS 1:4 and the word clock
xclk ck1g ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ck312 vdd 0 clkdiv_cmos
xm00 m00 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q0 q1 q2 q3 vdd 0 demux_cmos
xm01 m01 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q4 q5 q6 q7 vdd 0 demux_cmos
xm02 m02 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q8 q9 q10 q11 vdd 0 demux_cmos
xm03 m03 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q12 q13 q14 q15 vdd 0 demux_cmos
xm10 m10 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q16 q17 q18 q19 vdd 0 demux_cmos
xm11 m11 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q20 q21 q22 q23 vdd 0 demux_cmos
xm12 m12 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q24 q25 q26 q27 vdd 0 demux_cmos
xm13 m13 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q28 q29 q30 q31 vdd 0 demux_cmos
xm20 m20 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q32 q33 q34 q35 vdd 0 demux_cmos
xm21 m21 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q36 q37 q38 q39 vdd 0 demux_cmos
xm22 m22 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q40 q41 q42 q43 vdd 0 demux_cmos
xm23 m23 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q44 q45 q46 q47 vdd 0 demux_cmos
xm30 m30 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q48 q49 q50 q51 vdd 0 demux_cmos
xm31 m31 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q52 q53 q54 q55 vdd 0 demux_cmos
xm32 m32 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q56 q57 q58 q59 vdd 0 demux_cmos
xm33 m33 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n q60 q61 q62 q63 vdd 0 demux_cmos

* logic inputs, 10 fF each
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
cq16 q16 0 10f
cq17 q17 0 10f
cq18 q18 0 10f
cq19 q19 0 10f
cq20 q20 0 10f
cq21 q21 0 10f
cq22 q22 0 10f
cq23 q23 0 10f
cq24 q24 0 10f
cq25 q25 0 10f
cq26 q26 0 10f
cq27 q27 0 10f
cq28 q28 0 10f
cq29 q29 0 10f
cq30 q30 0 10f
cq31 q31 0 10f
cq32 q32 0 10f
cq33 q33 0 10f
cq34 q34 0 10f
cq35 q35 0 10f
cq36 q36 0 10f
cq37 q37 0 10f
cq38 q38 0 10f
cq39 q39 0 10f
cq40 q40 0 10f
cq41 q41 0 10f
cq42 q42 0 10f
cq43 q43 0 10f
cq44 q44 0 10f
cq45 q45 0 10f
cq46 q46 0 10f
cq47 q47 0 10f
cq48 q48 0 10f
cq49 q49 0 10f
cq50 q50 0 10f
cq51 q51 0 10f
cq52 q52 0 10f
cq53 q53 0 10f
cq54 q54 0 10f
cq55 q55 0 10f
cq56 q56 0 10f
cq57 q57 0 10f
cq58 q58 0 10f
cq59 q59 0 10f
cq60 q60 0 10f
cq61 q61 0 10f
cq62 q62 0 10f
cq63 q63 0 10f
cck312 ck312 0 10f

* Operating point. vdd ramps so that the CMOS starts from zero. VBN needs a first guess:
* the reference current into a diode starts Newton's iterations far off, and the kit's MOS
* models then fail to converge. With vdd at 0 V the CMOS nodes float, and the operating
* point at typical converges only with 1 Gohm of rshunt.
.nodeset v(vbn)=0.9
.options rshunt=1e9

.control
* every node at the operating point, for the check
save all
op
write opcheck.raw
delete all

* the transient keeps only what the measurements read, which keeps the script fast
save v(vdd) v(ckdp) v(ckdn) v(ck2p) v(ck2n) v(ck4p) v(ck4n) v(ck312) v(d0p) v(d0n) v(d1p) v(d1n)
save v(d2p) v(d2n) v(d3p) v(d3n) v(a00p) v(a00n) v(a01p) v(a01n) v(a10p) v(a10n) v(a11p) v(a11n)
save v(a20p) v(a20n) v(a21p) v(a21n) v(a30p) v(a30n) v(a31p) v(a31n) v(q0) v(q1) v(q2) v(q3)
save v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27)
save v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39)
save v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51)
save v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
save v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n)
save v(m00) v(m01) v(m02) v(m03) v(m10) v(m11) v(m12) v(m13)
save v(m20) v(m21) v(m22) v(m23) v(m30) v(m31) v(m32) v(m33)
save i(vcc) i(vdd)

* 5 ps steps: at 10 ps the interpolated 20-80% clock edges read up to 3 ps slow
tran 5p 30n

* supplies
meas tran vddv find v(vdd) at=2n > /dev/null
let vhalf = vddv/2
meas tran ivcc avg i(vcc) from=4.0n to=30.0n > /dev/null
meas tran ivdd avg i(vdd) from=4.0n to=30.0n > /dev/null
let demux_vcc_ma = -ivcc*1e3
let demux_vdd_ma = -ivdd*1e3

* clock crossings; CK2 crosses every 200 ps and CK4 every 400 ps
let ckd = v(ckdp) - v(ckdn)
let ck2 = v(ck2p) - v(ck2n)
let ck4 = v(ck4p) - v(ck4n)
let t0 = 4.0n
let n2 = floor((30.0n - t0 - 0.5n)/0.2n)
let n4 = floor((30.0n - t0 - 0.9n)/0.4n)
let tc2 = vector(n2 + 1)
let tc4 = vector(n4 + 1)
let k = 0
while k lt n2
  let kk = k + 1
  meas tran tx when ck2=0 cross=$&kk from=$&t0 > /dev/null
  let tc2[k] = tx
  let k = k + 1
end
let k = 0
while k lt n4
  let kk = k + 1
  meas tran tx when ck4=0 cross=$&kk from=$&t0 > /dev/null
  let tc4[k] = tx
  let k = k + 1
end

* CK2 edges after the rising edge of CKD before them
let dmin = 1
let dmax = -1
let k = 0
while k lt n2
  let tc = tc2[k]
  let tb = tc - 0.2n
  meas tran tx when ckd=0 rise=last from=$&tb to=$&tc > /dev/null
  let dl = tc - tx
  if dl lt dmin
    let dmin = dl
  end
  if dl gt dmax
    let dmax = dl
  end
  let k = k + 1
end
let ck2_after_ckd_min_ps = dmin*1e12
let ck2_after_ckd_max_ps = dmax*1e12

* capture margins: the last data crossing before each clock crossing and the next one,
* looked for only when the data's sign differs across one bit period
let s1_even_data = v(d0p) - v(d0n)
let s1_odd_data = v(d1p) - v(d1n)
let s1_even_edge = v(d2p) - v(d2n)
let s1_odd_edge = v(d3p) - v(d3n)
let s2_even_data_0 = v(a00p) - v(a00n)
let s2_even_data_1 = v(a01p) - v(a01n)
let s2_odd_data_0 = v(a10p) - v(a10n)
let s2_odd_data_1 = v(a11p) - v(a11n)
let s2_even_edge_0 = v(a20p) - v(a20n)
let s2_even_edge_1 = v(a21p) - v(a21n)
let s2_odd_edge_0 = v(a30p) - v(a30n)
let s2_odd_edge_1 = v(a31p) - v(a31n)
let setups = vector(13)
let holds = vector(13)
let j = 0
foreach sig s1_even_data s1_odd_data s1_even_edge s1_odd_edge
  let dd = $sig
  let sumin = 1
  let homin = 1
  let k = 0
  while k lt n2
    let tc = tc2[k]
    let tb = tc - 0.2n
    let ta = tc + 0.2n
    meas tran v0 find dd at=$&tb > /dev/null
    meas tran v1 find dd at=$&tc > /dev/null
    meas tran v2 find dd at=$&ta > /dev/null
    if v0*v1 lt 0
      meas tran tx when dd=0 cross=last from=$&tb to=$&tc > /dev/null
      if tc - tx lt sumin
        let sumin = tc - tx
      end
    end
    if v1*v2 lt 0
      meas tran tx when dd=0 cross=1 from=$&tc to=$&ta > /dev/null
      if tx - tc lt homin
        let homin = tx - tc
      end
    end
    let k = k + 1
  end
  let setups[j] = sumin*1e12
  let holds[j] = homin*1e12
  let j = j + 1
end
foreach sig s2_even_data_0 s2_even_data_1 s2_odd_data_0 s2_odd_data_1 s2_even_edge_0 s2_even_edge_1 s2_odd_edge_0 s2_odd_edge_1
  let dd = $sig
  let sumin = 1
  let homin = 1
  let k = 0
  while k lt n4
    let tc = tc4[k]
    let tb = tc - 0.4n
    let ta = tc + 0.4n
    meas tran v0 find dd at=$&tb > /dev/null
    meas tran v1 find dd at=$&tc > /dev/null
    meas tran v2 find dd at=$&ta > /dev/null
    if v0*v1 lt 0
      meas tran tx when dd=0 cross=last from=$&tb to=$&tc > /dev/null
      if tc - tx lt sumin
        let sumin = tc - tx
      end
    end
    if v1*v2 lt 0
      meas tran tx when dd=0 cross=1 from=$&tc to=$&ta > /dev/null
      if tx - tc lt homin
        let homin = tx - tc
      end
    end
    let k = k + 1
  end
  let setups[j] = sumin*1e12
  let holds[j] = homin*1e12
  let j = j + 1
end

* latch clocks, 20-80% of the differential peak-to-peak over 8 rising and 8 falling edges;
* a clock's figure counts only when all 16 edges were found
let edges = vector(2)
let found = vector(2)
let c = 0
foreach ck ck2 ck4
  let cc = $ck
  meas tran ckhi max cc from=$&t0 to=30.0n > /dev/null
  meas tran cklo min cc from=$&t0 to=30.0n > /dev/null
  let l20 = cklo + 0.2*(ckhi - cklo)
  let l80 = cklo + 0.8*(ckhi - cklo)
  if c eq 0
    let td = tc2[0] + 0.1n
    let demux_clock_swing_mv = (ckhi - cklo)*1e3
  else
    let td = tc4[0] + 0.1n
  end
  let emax = 0
  let nfound = 0
  let k = 1
  while k le 8
    let er = -1
    let ef = -1
    meas tran er trig cc val=$&l20 td=$&td rise=$&k targ cc val=$&l80 td=$&td rise=$&k > /dev/null
    meas tran ef trig cc val=$&l80 td=$&td fall=$&k targ cc val=$&l20 td=$&td fall=$&k > /dev/null
    if er gt 0
      let nfound = nfound + 1
      let emax = emax + (er - emax)*(er gt emax)
    end
    if ef gt 0
      let nfound = nfound + 1
      let emax = emax + (ef - emax)*(ef gt emax)
    end
    let k = k + 1
  end
  let edges[c] = emax*1e12
  let found[c] = nfound
  let c = c + 1
end

* clock swing at each pin, the smaller side
let swings = vector(2)
let c = 0
foreach ck ck2 ck4
  meas tran php max v({$ck}p) from=$&t0 to=30.0n > /dev/null
  meas tran plo min v({$ck}p) from=$&t0 to=30.0n > /dev/null
  meas tran nhi max v({$ck}n) from=$&t0 to=30.0n > /dev/null
  meas tran nlo min v({$ck}n) from=$&t0 to=30.0n > /dev/null
  let swings[c] = 1e3*((php - plo) + ((nhi - nlo) - (php - plo))*((nhi - nlo) lt (php - plo)))
  let c = c + 1
end

* word clock
let t0w = 7.0n
let nw = floor((30.0n - t0w - 0.2n)/3.2n)
let nf = floor((30.0n - t0w - 1.2n)/3.2n)
let tr312 = vector(nw + 1)
let tf312 = vector(nf + 1)
let k = 0
while k lt nw
  let kk = k + 1
  meas tran tx when v(ck312)=$&vhalf rise=$&kk from=$&t0w > /dev/null
  let tr312[k] = tx
  let k = k + 1
end
let k = 0
while k lt nf
  let kk = k + 1
  meas tran tx when v(ck312)=$&vhalf fall=$&kk from=$&t0w > /dev/null
  let tf312[k] = tx
  let k = k + 1
end

* CMOS capture: each window of clkdiv_cmos takes D as it closes (PHkP falls through PHkN)
let w0 = v(ph0p) - v(ph0n)
let w1 = v(ph1p) - v(ph1n)
let w2 = v(ph2p) - v(ph2n)
let w3 = v(ph3p) - v(ph3n)
let nclose = floor((30.0n - t0w - 0.9n)/3.2n)
let su3 = 1
let ho3 = 1
foreach wn w0 w1 w2 w3
  let win = $wn
  let k = 1
  while k le nclose
    let tc = -1
    meas tran tc when win=0 fall=$&k from=$&t0w > /dev/null
    if tc gt 0
      let tb = tc - 0.8n
      let ta = tc + 0.8n
      foreach mn m00 m01 m02 m03 m10 m11 m12 m13 m20 m21 m22 m23 m30 m31 m32 m33
        let dd = v($mn) - vhalf
        meas tran v0 find dd at=$&tb > /dev/null
        meas tran v1 find dd at=$&tc > /dev/null
        meas tran v2 find dd at=$&ta > /dev/null
        if v0*v1 lt 0
          let tx = -1
          meas tran tx when dd=0 cross=last from=$&tb to=$&tc > /dev/null
          if tx gt 0
            let su3 = su3 + ((tc - tx) - su3)*((tc - tx) lt su3)
          end
        end
        if v1*v2 lt 0
          let tx = -1
          meas tran tx when dd=0 cross=1 from=$&tc to=$&ta > /dev/null
          if tx gt 0
            let ho3 = ho3 + ((tx - tc) - ho3)*((tx - tc) lt ho3)
          end
        end
      end
    end
    let k = k + 1
  end
end

* output changes after each falling edge of CK312
let chmin = 1
let chmax = -1
let first = vector(nf + 1)
let last = vector(nf + 1)
let w = 0
while w lt nf
  let first[w] = 1
  let last[w] = -1
  let w = w + 1
end
foreach qn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
  let qq = v($qn)
  let w = 0
  while w lt nf
    let tb = tf312[w] - 0.2n
    let ta = tf312[w] + 1.0n
    meas tran v0 find qq at=$&tb > /dev/null
    meas tran v2 find qq at=$&ta > /dev/null
    if (v0 - vhalf)*(v2 - vhalf) lt 0
      meas tran tx when qq=$&vhalf cross=1 from=$&tb to=$&ta > /dev/null
      let dl = tx - tf312[w]
      if dl lt chmin
        let chmin = dl
      end
      if dl gt chmax
        let chmax = dl
      end
      if tx lt first[w]
        let first[w] = tx
      end
      if tx gt last[w]
        let last[w] = tx
      end
    end
    let w = w + 1
  end
end
let sumin = 1
let homin = 1
let w = 0
while w lt nf
  let j = 0
  while j lt nw
    if tr312[j] gt tf312[w]
      if tr312[j] lt tf312[w] + 3.2n
        if last[w] gt 0
          if tr312[j] - last[w] lt sumin
            let sumin = tr312[j] - last[w]
          end
        end
        if w + 1 lt nf
          if first[w + 1] lt 1
            if first[w + 1] - tr312[j] lt homin
              let homin = first[w + 1] - tr312[j]
            end
          end
        end
      end
    end
    let j = j + 1
  end
  let w = w + 1
end

* the outputs at each rising edge of CK312
let rx = vector(64*nw)
let n = 0
foreach qn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
  let qq = v($qn)
  let w = 0
  while w lt nw
    let tx = tr312[w]
    meas tran v0 find qq at=$&tx > /dev/null
    let rx[64*w + n] = v0 gt vhalf
    let w = w + 1
  end
  let n = n + 1
end
let w = 0
while w lt nw
  let lo = 64*w
  let hi = 64*w + 63
  let bits = rx[lo,hi]
  let tw = tr312[w]
  echo demux word $&w at $&tw: $&bits
  let w = w + 1
end

* each stream against its pattern at the best of the 31 word offsets;
* output 16s + 4c + k holds the stream bit at position 4k + c/2 + 2(c mod 2) of the word
compose pat values 0 0 0 0 1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1
let best = 64*nw
let bestoff = -1
let off = 0
while off lt 31
  let nerr = 0
  let w = 0
  while w lt nw
    let col = 0
    while col lt 16
      let chan = floor(col/4)
      let p = 4*(col % 4) + floor(chan/2) + 2*(chan % 2)
      let nerr = nerr + (rx[64*w + 0 + col] ne pat[(16*w + p + off) % 31])
      let col = col + 1
    end
    let w = w + 1
  end
  if nerr lt best
    let best = nerr
    let bestoff = off
  end
  let off = off + 1
end
let err_even_data = best
let off_even_data = bestoff
compose pat values 0 0 0 0 1 0 1 0 1 1 1 0 1 1 0 0 0 1 1 1 1 1 0 0 1 1 0 1 0 0 1
let best = 64*nw
let bestoff = -1
let off = 0
while off lt 31
  let nerr = 0
  let w = 0
  while w lt nw
    let col = 0
    while col lt 16
      let chan = floor(col/4)
      let p = 4*(col % 4) + floor(chan/2) + 2*(chan % 2)
      let nerr = nerr + (rx[64*w + 16 + col] ne pat[(16*w + p + off) % 31])
      let col = col + 1
    end
    let w = w + 1
  end
  if nerr lt best
    let best = nerr
    let bestoff = off
  end
  let off = off + 1
end
let err_odd_data = best
let off_odd_data = bestoff
compose pat values 1 1 1 1 0 1 1 0 1 0 0 1 1 0 0 0 0 0 1 1 1 0 0 1 0 0 0 1 0 1 0
let best = 64*nw
let bestoff = -1
let off = 0
while off lt 31
  let nerr = 0
  let w = 0
  while w lt nw
    let col = 0
    while col lt 16
      let chan = floor(col/4)
      let p = 4*(col % 4) + floor(chan/2) + 2*(chan % 2)
      let nerr = nerr + (rx[64*w + 32 + col] ne pat[(16*w + p + off) % 31])
      let col = col + 1
    end
    let w = w + 1
  end
  if nerr lt best
    let best = nerr
    let bestoff = off
  end
  let off = off + 1
end
let err_even_edge = best
let off_even_edge = bestoff
compose pat values 1 1 1 1 0 1 0 1 0 0 0 1 0 0 1 1 1 0 0 0 0 0 1 1 0 0 1 0 1 1 0
let best = 64*nw
let bestoff = -1
let off = 0
while off lt 31
  let nerr = 0
  let w = 0
  while w lt nw
    let col = 0
    while col lt 16
      let chan = floor(col/4)
      let p = 4*(col % 4) + floor(chan/2) + 2*(chan % 2)
      let nerr = nerr + (rx[64*w + 48 + col] ne pat[(16*w + p + off) % 31])
      let col = col + 1
    end
    let w = w + 1
  end
  if nerr lt best
    let best = nerr
    let bestoff = off
  end
  let off = off + 1
end
let err_odd_edge = best
let off_odd_edge = bestoff
let demux_errors = err_even_data + err_odd_data + err_even_edge + err_odd_edge
let demux_bits_checked = 64*nw

* figures
echo "demux_errors = $&demux_errors"
echo "demux_bits_checked = $&demux_bits_checked"
echo "demux_word_offset_even_data = $&off_even_data"
echo "demux_word_offset_odd_data = $&off_odd_data"
echo "demux_word_offset_even_edge = $&off_even_edge"
echo "demux_word_offset_odd_edge = $&off_odd_edge"
let su = vecmin(setups[0,3])
let ho = vecmin(holds[0,3])
if su lt 1e12
  echo "capture_setup_min_ps = $&su"
end
if ho lt 1e12
  echo "capture_hold_min_ps = $&ho"
end
let su = vecmin(setups[4,11])
let ho = vecmin(holds[4,11])
if su lt 1e12
  echo "capture2_setup_min_ps = $&su"
end
if ho lt 1e12
  echo "capture2_hold_min_ps = $&ho"
end
if su3 lt 1
  let su = su3*1e12
  echo "capture3_setup_min_ps = $&su"
end
if ho3 lt 1
  let ho = ho3*1e12
  echo "capture3_hold_min_ps = $&ho"
end
let su = setups[0]
let ho = holds[0]
if su lt 1e12
  echo "capture_setup_min_ps_even_data = $&su"
end
if ho lt 1e12
  echo "capture_hold_min_ps_even_data = $&ho"
end
let su = setups[1]
let ho = holds[1]
if su lt 1e12
  echo "capture_setup_min_ps_odd_data = $&su"
end
if ho lt 1e12
  echo "capture_hold_min_ps_odd_data = $&ho"
end
let su = setups[2]
let ho = holds[2]
if su lt 1e12
  echo "capture_setup_min_ps_even_edge = $&su"
end
if ho lt 1e12
  echo "capture_hold_min_ps_even_edge = $&ho"
end
let su = setups[3]
let ho = holds[3]
if su lt 1e12
  echo "capture_setup_min_ps_odd_edge = $&su"
end
if ho lt 1e12
  echo "capture_hold_min_ps_odd_edge = $&ho"
end
echo "ck2_after_ckd_min_ps = $&ck2_after_ckd_min_ps"
echo "ck2_after_ckd_max_ps = $&ck2_after_ckd_max_ps"
if found[0] eq 16
  let e = edges[0]
  echo "ck2_edge_max_ps = $&e"
end
if found[1] eq 16
  let e = edges[1]
  echo "ck4_edge_max_ps = $&e"
end
let s = swings[0]
echo "ck2_swing_mv = $&s"
let s = swings[1]
echo "ck4_swing_mv = $&s"
echo "demux_clock_swing_mv = $&demux_clock_swing_mv"
if chmax gt -1
  let chmin_ps = chmin*1e12
  let chmax_ps = chmax*1e12
  echo "out_change_after_ck312_fall_min_ps = $&chmin_ps"
  echo "out_change_after_ck312_fall_max_ps = $&chmax_ps"
end
if sumin lt 1
  let sumin_ps = sumin*1e12
  echo "out_setup_to_ck312_rise_ps = $&sumin_ps"
end
if homin lt 1
  let homin_ps = homin*1e12
  echo "out_hold_after_ck312_rise_ps = $&homin_ps"
end
echo "demux_vcc_ma = $&demux_vcc_ma"
echo "demux_vdd_ma = $&demux_vdd_ma"
.endc

.end
