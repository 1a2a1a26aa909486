latch: offset and clock-to-Q of the data latch, clocked at 5 GHz through the data clkdrv

.param vccv={vcc} cm={vcc-0.25} ramp=20m period=200p

* supplies and bias stand-in: 100 uA into the hv tail unit
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibn vcc vbn 100u
xbn vbn vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* 5 GHz clock of 480 mVppd at the clock driver's pins (L1, 0.12 V a side about vcc - 0.12 V), from
* the interpolator's 200 ohm with its 40 ps (20-80%) edges
vck ckd 0 pulse(-0.24 0.24 0 70p 70p 30p {period})
ecp ckpi 0 vol='vccv-0.12+v(ckd)/2'
ecn ckni 0 vol='vccv-0.12-v(ckd)/2'
rcp ckpi ckp 200
rcn ckni ckn 200
xdrv ckp ckn ckl ckh vbn vcc 0 clkdrv stage=4 size=9 wire=300

* bias reference for the operating-point check
iirefr 0 irefr 100u
xbiasref irefr vbnr vblr vcasr vtermr vcc vdd 0 bias

* the other nine latch clock pairs on the data clock
xcl ckl 0 cparasitic c=99f
xch ckh 0 cparasitic c=99f

* data from the summer at vcc - 0.25 V through 150 ohm per side
* The differential input ramps from -20 mV to +20 mV and back at 0.5 mV a clock period. It then steps
* to +50 mV in the middle of a hold phase (clock-to-Q), and to -50 mV half a UI before a sampling edge
* (sampling edge to latch R output, the start of the DT loop).
vd dd 0 pwl(0 {-ramp} 1n {-ramp} 17n {ramp} 33n {-ramp} 33.3n -50m 34.194n -50m 34.224n 50m 34.493n 50m 34.523n -50m)
edp dps 0 vol='cm+v(dd)/2'
edn dns 0 vol='cm-v(dd)/2'
rdp dps dp 150
rdn dns dn 150

* device under test: latch D, transparent while ckl > ckh
xd dp dn ckl ckh qp qn vbn vcc 0 latch

* its loads: latch R on the opposite phase and the fbmux input pair
xr qp qn ckh ckl rp rn vbn vcc 0 latch
xf1 vcc qp fe 0 npn13G2
xf2 vcc qn fe 0 npn13G2
xft fe vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=5 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.control
op
write opcheck.raw

tran 2p 34.8n
let ckdiff = v(ckl) - v(ckh)
let qdiff = v(qp) - v(qn)
let rdiff = v(rp) - v(rn)
let din = v(dps) - v(dns)

* sampling instants: falling crossings of the latch clock
let tck0 = -1
let tck1 = -1
meas tran tck0 when ckdiff=0 fall=1 td=0.5n
meas tran tck1 when ckdiff=0 fall=2 td=0.5n

* first positive decision on the way up, first negative one on the way down
let tup = -1
let tdown = -1
meas tran tup when qdiff=0.2 rise=1 td=1n
meas tran tdown when qdiff=-0.2 fall=1 td=17.1n

if tck0 > 0 & tck1 > tck0 & tup > 0 & tdown > 0
  let period = tck1 - tck0
  let tsup = tck0 + period*floor((tup - tck0)/period)
  let tsdown = tck0 + period*floor((tdown - tck0)/period)
  let tsup0 = tsup - period
  let tsdown0 = tsdown - period
  meas tran vup find din at=$&tsup
  meas tran vup0 find din at=$&tsup0
  meas tran vdown find din at=$&tsdown
  meas tran vdown0 find din at=$&tsdown0

  * Each threshold lies between the first flipped decision and the one before it. Their mean is
  * the offset; their difference is the pull of the earlier decisions on the next one.
  let offset_mv = 1000*(vup + vup0 + vdown + vdown0)/4
  let hysteresis_mv = 1000*((vup + vup0)/2 - (vdown + vdown0)/2)
  print offset_mv hysteresis_mv
end

* clock-to-Q: from the clock edge that opens the latch to the output crossing
let topen = -1
let tq = -1
meas tran topen when ckdiff=0 rise=1 td=34.21n
meas tran tq when qdiff=0 rise=1 td=34.21n
if topen > 0 & tq > topen
  let clk_to_q_ps = 1e12*(tq - topen)
  print clk_to_q_ps
end

* sampling edge to the latch R output crossing: latch D resolving and latch R passing it on
let tsample = -1
let tr = -1
meas tran tsample when ckdiff=0 fall=1 td=34.45n
meas tran tr when rdiff=0 fall=1 td=34.45n
if tsample > 0 & tr > tsample
  let sample_to_r_ps = 1e12*(tr - tsample)
  print sample_to_r_ps
end
.endc
.end
