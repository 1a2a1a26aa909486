pi: phase against code over all 64 codes, and the edge move across a quadrant boundary

* Code mapping, as the logic drives it: quadrant q = c div 16. Cells 0..t-1 steer to Q, with
* t = c for c in 0..16, 32 - c for 16..32, c - 32 for 32..48 and 64 - c for 48..64.
* ISGN = 1 (negative I) for 16 < c < 48 and QSGN = 1 (negative Q) for 32 < c < 64, so a sign
* changes only while its side carries no cell (this deck keeps ISGN = 0 at 16 and 48). The edge
* interpolator runs 16 codes ahead.
* Nominal phase: c * 3.125 ps of the 5 GHz clock.

.param vccv={vcc} vddv={vdd}

* codes before the first step, between the steps and after the second one
.param ca=0 cb=0 cc=0 ts1=10n ts2=20n skew=0 edge=30p
.func cells(c) {c <= 16 ? c : (c <= 32 ? 32 - c : (c <= 48 ? c - 32 : 64 - c))}
.func isgn(c) {(c > 16 && c < 48) ? vddv : 0}
.func qsgn(c) {c > 32 ? vddv : 0}
.func line(j, c) {j < cells(c) ? vddv : 0}
.func ahead(c) {c + 16 - 64*floor((c + 16)/64)}

* supplies and bias stand-ins: 100 uA into the hv tail unit, 20 uA into the lv DAC unit
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibn vcc vbn 100u
xbn vbn vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
ibl vdd vbl 20u
xbl vbl vbl 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcas vcas 0 {0.52*vcc}

* bench clocks: 600 mVppd differential square waves (open circuit, about 310 mVppd at the pins) with
* 30 ps edges behind 50 ohm and 10 pF a pin; Q lags I by 50 ps. Each wave starts at zero, so the
* operating point charges the coupling capacitors to the mean and no start-up transient is left.
vsip sip 0 pwl(0 0 15p 0.15 85p 0.15 115p -0.15 185p -0.15 200p 0) r=0
vsin sin 0 pwl(0 0 15p -0.15 85p -0.15 115p 0.15 185p 0.15 200p 0) r=0
vsqp sqp 0 pwl(0 0 15p 0.15 85p 0.15 115p -0.15 185p -0.15 200p 0) r=0 td=50p
vsqn sqn 0 pwl(0 0 15p -0.15 85p -0.15 115p 0.15 185p 0.15 200p 0) r=0 td=50p
rsip sip aip 50
rsin sin ain 50
rsqp sqp aqp 50
rsqn sqn aqn 50
ccip aip ckip 10p
ccin ain ckin 10p
ccqp aqp ckqp 10p
ccqn aqn ckqn 10p

* receivers, both interpolators and both clock drivers
xin ckip ckin ckqp ckqn ip in qp qn vbn vcc 0 clkin
xpd ip in qp qn isgn qsgn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pp pn vbn vbl vcas vcc vdd 0 pi
xpe ip in qp qn eisgn eqsgn e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 ep en vbn vbl vcas vcc vdd 0 pi
xdd pp pn ckl ckh vbn vcc 0 clkdrv stage=4 size=9 wire=300
xde ep en ekl ekh vbn vcc 0 clkdrv stage=2 size=3 wire=100

* clock loads: 11 latch clock pairs on the data clock and 2 on the edge clock, 11 fF a pin each
* (a latch clock pin takes 9 fF of charge over an edge). Capacitors stand in for the latches here
* because a latch at its operating point is bistable, and 64 operating points with latches in them
* failed to converge at a few codes.
xcl ckl 0 cparasitic c=121f
xch ckh 0 cparasitic c=121f
xcel ekl 0 cparasitic c=22f
xceh ekh 0 cparasitic c=22f

* code lines: 30 ps CMOS edges at ts1 and ts2, the sign lines shifted by skew
vt0 t0 0 pwl(0 {line(0,ca)} {ts1} {line(0,ca)} {ts1+edge} {line(0,cb)} {ts2} {line(0,cb)} {ts2+edge} {line(0,cc)})
vt1 t1 0 pwl(0 {line(1,ca)} {ts1} {line(1,ca)} {ts1+edge} {line(1,cb)} {ts2} {line(1,cb)} {ts2+edge} {line(1,cc)})
vt2 t2 0 pwl(0 {line(2,ca)} {ts1} {line(2,ca)} {ts1+edge} {line(2,cb)} {ts2} {line(2,cb)} {ts2+edge} {line(2,cc)})
vt3 t3 0 pwl(0 {line(3,ca)} {ts1} {line(3,ca)} {ts1+edge} {line(3,cb)} {ts2} {line(3,cb)} {ts2+edge} {line(3,cc)})
vt4 t4 0 pwl(0 {line(4,ca)} {ts1} {line(4,ca)} {ts1+edge} {line(4,cb)} {ts2} {line(4,cb)} {ts2+edge} {line(4,cc)})
vt5 t5 0 pwl(0 {line(5,ca)} {ts1} {line(5,ca)} {ts1+edge} {line(5,cb)} {ts2} {line(5,cb)} {ts2+edge} {line(5,cc)})
vt6 t6 0 pwl(0 {line(6,ca)} {ts1} {line(6,ca)} {ts1+edge} {line(6,cb)} {ts2} {line(6,cb)} {ts2+edge} {line(6,cc)})
vt7 t7 0 pwl(0 {line(7,ca)} {ts1} {line(7,ca)} {ts1+edge} {line(7,cb)} {ts2} {line(7,cb)} {ts2+edge} {line(7,cc)})
vt8 t8 0 pwl(0 {line(8,ca)} {ts1} {line(8,ca)} {ts1+edge} {line(8,cb)} {ts2} {line(8,cb)} {ts2+edge} {line(8,cc)})
vt9 t9 0 pwl(0 {line(9,ca)} {ts1} {line(9,ca)} {ts1+edge} {line(9,cb)} {ts2} {line(9,cb)} {ts2+edge} {line(9,cc)})
vt10 t10 0 pwl(0 {line(10,ca)} {ts1} {line(10,ca)} {ts1+edge} {line(10,cb)} {ts2} {line(10,cb)} {ts2+edge} {line(10,cc)})
vt11 t11 0 pwl(0 {line(11,ca)} {ts1} {line(11,ca)} {ts1+edge} {line(11,cb)} {ts2} {line(11,cb)} {ts2+edge} {line(11,cc)})
vt12 t12 0 pwl(0 {line(12,ca)} {ts1} {line(12,ca)} {ts1+edge} {line(12,cb)} {ts2} {line(12,cb)} {ts2+edge} {line(12,cc)})
vt13 t13 0 pwl(0 {line(13,ca)} {ts1} {line(13,ca)} {ts1+edge} {line(13,cb)} {ts2} {line(13,cb)} {ts2+edge} {line(13,cc)})
vt14 t14 0 pwl(0 {line(14,ca)} {ts1} {line(14,ca)} {ts1+edge} {line(14,cb)} {ts2} {line(14,cb)} {ts2+edge} {line(14,cc)})
vt15 t15 0 pwl(0 {line(15,ca)} {ts1} {line(15,ca)} {ts1+edge} {line(15,cb)} {ts2} {line(15,cb)} {ts2+edge} {line(15,cc)})
visgn isgn 0 pwl(0 {isgn(ca)} {ts1+skew} {isgn(ca)} {ts1+skew+edge} {isgn(cb)} {ts2+skew} {isgn(cb)} {ts2+skew+edge} {isgn(cc)})
vqsgn qsgn 0 pwl(0 {qsgn(ca)} {ts1+skew} {qsgn(ca)} {ts1+skew+edge} {qsgn(cb)} {ts2+skew} {qsgn(cb)} {ts2+skew+edge} {qsgn(cc)})
ve0 e0 0 pwl(0 {line(0,ahead(ca))} {ts1} {line(0,ahead(ca))} {ts1+edge} {line(0,ahead(cb))} {ts2} {line(0,ahead(cb))} {ts2+edge} {line(0,ahead(cc))})
ve1 e1 0 pwl(0 {line(1,ahead(ca))} {ts1} {line(1,ahead(ca))} {ts1+edge} {line(1,ahead(cb))} {ts2} {line(1,ahead(cb))} {ts2+edge} {line(1,ahead(cc))})
ve2 e2 0 pwl(0 {line(2,ahead(ca))} {ts1} {line(2,ahead(ca))} {ts1+edge} {line(2,ahead(cb))} {ts2} {line(2,ahead(cb))} {ts2+edge} {line(2,ahead(cc))})
ve3 e3 0 pwl(0 {line(3,ahead(ca))} {ts1} {line(3,ahead(ca))} {ts1+edge} {line(3,ahead(cb))} {ts2} {line(3,ahead(cb))} {ts2+edge} {line(3,ahead(cc))})
ve4 e4 0 pwl(0 {line(4,ahead(ca))} {ts1} {line(4,ahead(ca))} {ts1+edge} {line(4,ahead(cb))} {ts2} {line(4,ahead(cb))} {ts2+edge} {line(4,ahead(cc))})
ve5 e5 0 pwl(0 {line(5,ahead(ca))} {ts1} {line(5,ahead(ca))} {ts1+edge} {line(5,ahead(cb))} {ts2} {line(5,ahead(cb))} {ts2+edge} {line(5,ahead(cc))})
ve6 e6 0 pwl(0 {line(6,ahead(ca))} {ts1} {line(6,ahead(ca))} {ts1+edge} {line(6,ahead(cb))} {ts2} {line(6,ahead(cb))} {ts2+edge} {line(6,ahead(cc))})
ve7 e7 0 pwl(0 {line(7,ahead(ca))} {ts1} {line(7,ahead(ca))} {ts1+edge} {line(7,ahead(cb))} {ts2} {line(7,ahead(cb))} {ts2+edge} {line(7,ahead(cc))})
ve8 e8 0 pwl(0 {line(8,ahead(ca))} {ts1} {line(8,ahead(ca))} {ts1+edge} {line(8,ahead(cb))} {ts2} {line(8,ahead(cb))} {ts2+edge} {line(8,ahead(cc))})
ve9 e9 0 pwl(0 {line(9,ahead(ca))} {ts1} {line(9,ahead(ca))} {ts1+edge} {line(9,ahead(cb))} {ts2} {line(9,ahead(cb))} {ts2+edge} {line(9,ahead(cc))})
ve10 e10 0 pwl(0 {line(10,ahead(ca))} {ts1} {line(10,ahead(ca))} {ts1+edge} {line(10,ahead(cb))} {ts2} {line(10,ahead(cb))} {ts2+edge} {line(10,ahead(cc))})
ve11 e11 0 pwl(0 {line(11,ahead(ca))} {ts1} {line(11,ahead(ca))} {ts1+edge} {line(11,ahead(cb))} {ts2} {line(11,ahead(cb))} {ts2+edge} {line(11,ahead(cc))})
ve12 e12 0 pwl(0 {line(12,ahead(ca))} {ts1} {line(12,ahead(ca))} {ts1+edge} {line(12,ahead(cb))} {ts2} {line(12,ahead(cb))} {ts2+edge} {line(12,ahead(cc))})
ve13 e13 0 pwl(0 {line(13,ahead(ca))} {ts1} {line(13,ahead(ca))} {ts1+edge} {line(13,ahead(cb))} {ts2} {line(13,ahead(cb))} {ts2+edge} {line(13,ahead(cc))})
ve14 e14 0 pwl(0 {line(14,ahead(ca))} {ts1} {line(14,ahead(ca))} {ts1+edge} {line(14,ahead(cb))} {ts2} {line(14,ahead(cb))} {ts2+edge} {line(14,ahead(cc))})
ve15 e15 0 pwl(0 {line(15,ahead(ca))} {ts1} {line(15,ahead(ca))} {ts1+edge} {line(15,ahead(cb))} {ts2} {line(15,ahead(cb))} {ts2+edge} {line(15,ahead(cc))})
veisgn eisgn 0 pwl(0 {isgn(ahead(ca))} {ts1+skew} {isgn(ahead(ca))} {ts1+skew+edge} {isgn(ahead(cb))} {ts2+skew} {isgn(ahead(cb))} {ts2+skew+edge} {isgn(ahead(cc))})
veqsgn eqsgn 0 pwl(0 {qsgn(ahead(ca))} {ts1+skew} {qsgn(ahead(ca))} {ts1+skew+edge} {qsgn(ahead(cb))} {ts2+skew} {qsgn(ahead(cb))} {ts2+skew+edge} {qsgn(ahead(cc))})

.control
* Results live in the const plot; each tran makes a plot of its own, so scalars cross over as strings.
setplot const
let period = 200e-12
let phase = vector(64)
let step = vector(64)
let unwrapped = vector(64)
let residual = vector(64)

* phase of the data clock against the I clock pins, one short run a code
let c = 0
while c < 64
  alterparam ca = $&c
  alterparam cb = $&c
  alterparam cc = $&c
  reset
  tran 2p 1n
  let pin = v(ckip) - v(ckin)
  let ck = v(ckl) - v(ckh)
  let tpin = -1
  let tck = -1
  meas tran tpin when pin=0 rise=1 td=0.6n
  meas tran tck when ck=0 rise=1 td=0.6n
  if tpin < 0 | tck < 0
    echo "no clock edge at code $&c"
    quit 1
  end
  let delay = tck - tpin
  set delay = "$&delay"

  * at code 0 also the latch clock edges and swings of both drivers
  if c = 0
    meas tran cklo min ck from=0.6n to=1n
    meas tran ckhi max ck from=0.6n to=1n
    let lo = cklo + 0.2*(ckhi - cklo)
    let hi = cklo + 0.8*(ckhi - cklo)
    meas tran t20 when ck=$&lo rise=1 td=0.6n
    meas tran t80 when ck=$&hi rise=1 td=0.6n
    let eck = v(ekl) - v(ekh)
    meas tran eklo min eck from=0.6n to=1n
    meas tran ekhi max eck from=0.6n to=1n
    let lo = eklo + 0.2*(ekhi - eklo)
    let hi = eklo + 0.8*(ekhi - eklo)
    meas tran e20 when eck=$&lo rise=1 td=0.6n
    meas tran e80 when eck=$&hi rise=1 td=0.6n
    let ckd_edge = t80 - t20
    let ckd_swing = ckhi - cklo
    let cke_edge = e80 - e20
    let cke_swing = ekhi - eklo
    set ckd_edge = "$&ckd_edge"
    set ckd_swing = "$&ckd_swing"
    set cke_edge = "$&cke_edge"
    set cke_swing = "$&cke_swing"
  end

  setplot const
  let phase[c] = $delay - period*floor($delay/period)
  let c = c + 1
end
let pi_delay_code0_ps = 1e12*phase[0]
let ckd_edge_ps = 1e12*$ckd_edge
let ckd_swing_mv = 1000*$ckd_swing
let cke_edge_ps = 1e12*$cke_edge
let cke_swing_mv = 1000*$cke_swing
print pi_delay_code0_ps ckd_edge_ps ckd_swing_mv cke_edge_ps cke_swing_mv

* steps between neighbouring codes, 63 to 0 included, folded into one period
let c = 0
while c < 64
  let next = phase[0]
  if c < 63
    let next = phase[c + 1]
  end
  let d = next - phase[c] + period/2
  let step[c] = d - period*floor(d/period) - period/2
  let c = c + 1
end
let pi_step_min_ps = 1e12*vecmin(step)
let pi_step_max_ps = 1e12*vecmax(step)
let pi_monotonic = 0
if vecmin(step) > 0
  let pi_monotonic = 1
end

* integral nonlinearity against the straight line, half the spread of the residual
let lsb = mean(step)
let c = 1
while c < 64
  let unwrapped[c] = unwrapped[c - 1] + step[c - 1]
  let residual[c] = unwrapped[c] - c*lsb
  let c = c + 1
end
let pi_inl_ps = 1e12*(vecmax(residual) - vecmin(residual))/2
print pi_step_min_ps pi_step_max_ps pi_monotonic pi_inl_ps

* The code steps 15, 16, 17 and then 47, 48, 49 in running clocks. The sign lines are 10 ps late in
* the first run (ISGN lags the cell that leaves Q) and 10 ps early in the second (ISGN leads the cell
* that joins Q). Each latch clock edge is compared with the one before it; a move within two steps
* (6.25 ps) shows that no decode glitch reaches the clock.
let pi_boundary_move_ps = 0
let run = 0
while run < 2
  if run = 0
    alterparam ca = 15
    alterparam cb = 16
    alterparam cc = 17
    alterparam skew = 10p
  else
    alterparam ca = 47
    alterparam cb = 48
    alterparam cc = 49
    alterparam skew = -10p
  end
  alterparam ts1 = 1n
  alterparam ts2 = 2.6n
  reset
  tran 2p 4.2n
  let ck = v(ckl) - v(ckh)
  let edges = vector(18)
  let k = 0
  while k < 18
    let tk = -1
    let n = k + 1
    meas tran tk when ck=0 rise=$&n td=0.6n
    if tk < 0
      echo "missing clock edge in the boundary run"
      quit 1
    end
    let edges[k] = tk
    let k = k + 1
  end
  let largest = 0
  let k = 1
  while k < 18
    let move = abs(edges[k] - edges[k - 1] - period)
    if move > largest
      let largest = move
    end
    let k = k + 1
  end
  set largest = "$&largest"
  setplot const
  if $largest > pi_boundary_move_ps
    let pi_boundary_move_ps = $largest
  end
  let run = run + 1
end
let pi_boundary_move_ps = 1e12*pi_boundary_move_ps
print pi_boundary_move_ps
.endc
.end
