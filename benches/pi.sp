pi: phase against code over all 64 codes, and the edge move across a quadrant boundary

* Code mapping, as the logic drives it: quadrant q = c div 16. Cells 0..t-1 steer to Q, with
* t = c for c in 0..16, 32 - c for 16..32, c - 32 for 32..48 and 64 - c for 48..64.
* ISGN = 1 (negative I) for 16 < c < 48 and QSGN = 1 (negative Q) for 32 < c < 64, so a sign
* changes only while its side carries no cell or as its first cell joins. The edge interpolator
* runs 16 codes ahead.
* Nominal phase: c * 3.125 ps of the 5 GHz clock.

* KLU gives the default solver's phases to 1e-3 ps here and takes a quarter less time
.options klu

.param vccv={vcc} vddv={vdd}

* code schedule
* One transient steps the code through 0, 1, ..., 63 and on to 0 and 1 again. A code is held for h,
* and its phase comes from its last rising latch clock edge, 220 to 420 ps after its own change. A
* change takes more than 30 ps to reach the latch clock, so that edge may fall up to 20 ps after the
* next change.
* Codes where a sign pair settles slowly are held longer. When a side goes idle (16, 32, 48, 64), its
* sign emitter charges up to the idle level through the sign transistor, whose current dies away over
* about 2 ns. The first cell on an idle side (1, 17, 33, 49, 65) must first pull the sign emitter
* down to its working level, and where the sign changes with it (17, 33) the new base must rise as
* well. The logic updates the code on CK312, at most once every 3.2 ns, so no hold here is longer
* than a real one. The deck stops if a long hold's period, before its last edge, differs from
* 200 ps by more than 0.1 ps.
.param tstart=1n h=0.4n hidle=2n hflip=1.6n hjoin=1.2n skew=10p edge=30p
.func tc(c) {tstart + (c - 1)*h + (hidle - h)*((c > 16) + (c > 32) + (c > 48) + (c > 64))
+ + (hflip - h)*((c > 17) + (c > 33)) + (hjoin - h)*((c > 1) + (c > 49) + (c > 65))}
.csparam tstart={tstart}
.csparam h={h}
.csparam hidle={hidle}
.csparam hflip={hflip}
.csparam hjoin={hjoin}

* supplies and bias, and the reference bias block on supplies of its own for the operating-point check
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iiref 0 iref 100u
xbias iref vbn vbl vcas vterm vcc vdd 0 bias
vccr vccr 0 {vcc}
vddr vddr 0 {vdd}
iirefr 0 irefr 100u
xbiasref irefr vbnr vblr vcasr vtermr vccr vddr 0 bias

* bench clocks: 300 mVppd at the clock pins, square waves with 30 ps edges behind 50 ohm and 1 nF a
* pin (600 mVppd open circuit); Q lags I by 50 ps. The waves are written as functions of time, which
* leave the solver no breakpoints, and start at zero, so that the operating point charges the
* coupling capacitors to the mean.
* With 10 pF the capacitors' ripple left a start-up offset that took 1 ns to decay and moved the
* phase by up to 1.7 ps at 0.7 ns. With 1 nF it is under 0.05 ps.
bsip sip 0 v = 0.15*max(-1, min(1, (50p - abs(time - 200p*floor((time + 50p)/200p) - 50p))/15p))
bsin sin 0 v = -0.15*max(-1, min(1, (50p - abs(time - 200p*floor((time + 50p)/200p) - 50p))/15p))
bsqp sqp 0 v = time < 50p ? 0 : 0.15*max(-1, min(1, (50p - abs(time - 200p*floor(time/200p) - 100p))/15p))
bsqn sqn 0 v = time < 50p ? 0 : -0.15*max(-1, min(1, (50p - abs(time - 200p*floor(time/200p) - 100p))/15p))
rsip sip aip 50
rsin sin ain 50
rsqp sqp aqp 50
rsqn sqn aqn 50
ccip aip ckip 1n
ccin ain ckin 1n
ccqp aqp ckqp 1n
ccqn aqn ckqn 1n

* receivers, both interpolators and both clock drivers
xin ckip ckin ckqp ckqn ip in qp qn vbn vcc 0 clkin
xpd ip in qp qn isgn qsgn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 pp pn vbn vbl vcas vcc vdd 0 pi
xpe ip in qp qn eisgn eqsgn e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 ep en vbn vbl vcas vcc vdd 0 pi
xdd pp pn ckl ckh vbn vcc 0 clkdrv stage=4 size=9 wire=300
xde ep en ekl ekh vbn vcc 0 clkdrv stage=2 size=3 wire=100

* latch clock loads as in the lane: eight latches and three stand-ins for the clock pairs of fbmux
* and the first divider on the data clock, two edge latches on the edge clock
* Each latch's data is held at a fixed sign, as the summers' outputs through 150 ohm at vcc - 0.25 V,
* so that every latch has one state at the operating point; with balanced data a latch whose clock
* sits balanced is bistable, and operating points failed at a few codes.
edp dps 0 vol='vccv-0.25+0.05'
edn dns 0 vol='vccv-0.25-0.05'
eop ops 0 vol='vccv-0.25-0.05'
eon ons 0 vol='vccv-0.25+0.05'
rdp dps sep 150
rdn dns sen 150
rop ops sop 150
ron ons son 150
xlde sep sen ckh ckl dep den vbn vcc 0 latch
xldo sop son ckl ckh dop don vbn vcc 0 latch
xlre dep den ckl ckh rep ren vbn vcc 0 latch
xlro dop don ckh ckl rop ron vbn vcc 0 latch
xlee1 eep een ckl ckh ea1p ea1n vbn vcc 0 latch
xlee2 ea1p ea1n ckh ckl eap ean vbn vcc 0 latch
xleo1 eop eon ckh ckl eb1p eb1n vbn vcc 0 latch
xleo2 eb1p eb1n ckl ckh ebp ebn vbn vcc 0 latch
xlfb dep den ckl ckh fbp fbn vbn vcc 0 latch
xldv1 rep ren ckl ckh dv1p dv1n vbn vcc 0 latch
xldv2 rop ron ckh ckl dv2p dv2n vbn vcc 0 latch
xlee sep sen ekh ekl eep een vbn vcc 0 latch
xleo sop son ekl ekh eop eon vbn vcc 0 latch

* code lines: 30 ps CMOS edges at each change, a sign line 10 ps late when it rises and 10 ps early
* when it falls, so that the sign is wrong for a moment while a cell moves on its side
vt0 t0 0 pwl(0 0 {tc(1)} 0 {tc(1)+edge} {vddv} {tc(32)} {vddv} {tc(32)+edge} 0 {tc(33)} 0 {tc(33)+edge} {vddv}
+ {tc(64)} {vddv} {tc(64)+edge} 0 {tc(65)} 0 {tc(65)+edge} {vddv})
vt1 t1 0 pwl(0 0 {tc(2)} 0 {tc(2)+edge} {vddv} {tc(31)} {vddv} {tc(31)+edge} 0 {tc(34)} 0 {tc(34)+edge} {vddv}
+ {tc(63)} {vddv} {tc(63)+edge} 0)
vt2 t2 0 pwl(0 0 {tc(3)} 0 {tc(3)+edge} {vddv} {tc(30)} {vddv} {tc(30)+edge} 0 {tc(35)} 0 {tc(35)+edge} {vddv}
+ {tc(62)} {vddv} {tc(62)+edge} 0)
vt3 t3 0 pwl(0 0 {tc(4)} 0 {tc(4)+edge} {vddv} {tc(29)} {vddv} {tc(29)+edge} 0 {tc(36)} 0 {tc(36)+edge} {vddv}
+ {tc(61)} {vddv} {tc(61)+edge} 0)
vt4 t4 0 pwl(0 0 {tc(5)} 0 {tc(5)+edge} {vddv} {tc(28)} {vddv} {tc(28)+edge} 0 {tc(37)} 0 {tc(37)+edge} {vddv}
+ {tc(60)} {vddv} {tc(60)+edge} 0)
vt5 t5 0 pwl(0 0 {tc(6)} 0 {tc(6)+edge} {vddv} {tc(27)} {vddv} {tc(27)+edge} 0 {tc(38)} 0 {tc(38)+edge} {vddv}
+ {tc(59)} {vddv} {tc(59)+edge} 0)
vt6 t6 0 pwl(0 0 {tc(7)} 0 {tc(7)+edge} {vddv} {tc(26)} {vddv} {tc(26)+edge} 0 {tc(39)} 0 {tc(39)+edge} {vddv}
+ {tc(58)} {vddv} {tc(58)+edge} 0)
vt7 t7 0 pwl(0 0 {tc(8)} 0 {tc(8)+edge} {vddv} {tc(25)} {vddv} {tc(25)+edge} 0 {tc(40)} 0 {tc(40)+edge} {vddv}
+ {tc(57)} {vddv} {tc(57)+edge} 0)
vt8 t8 0 pwl(0 0 {tc(9)} 0 {tc(9)+edge} {vddv} {tc(24)} {vddv} {tc(24)+edge} 0 {tc(41)} 0 {tc(41)+edge} {vddv}
+ {tc(56)} {vddv} {tc(56)+edge} 0)
vt9 t9 0 pwl(0 0 {tc(10)} 0 {tc(10)+edge} {vddv} {tc(23)} {vddv} {tc(23)+edge} 0 {tc(42)} 0 {tc(42)+edge}
+ {vddv} {tc(55)} {vddv} {tc(55)+edge} 0)
vt10 t10 0 pwl(0 0 {tc(11)} 0 {tc(11)+edge} {vddv} {tc(22)} {vddv} {tc(22)+edge} 0 {tc(43)} 0 {tc(43)+edge}
+ {vddv} {tc(54)} {vddv} {tc(54)+edge} 0)
vt11 t11 0 pwl(0 0 {tc(12)} 0 {tc(12)+edge} {vddv} {tc(21)} {vddv} {tc(21)+edge} 0 {tc(44)} 0 {tc(44)+edge}
+ {vddv} {tc(53)} {vddv} {tc(53)+edge} 0)
vt12 t12 0 pwl(0 0 {tc(13)} 0 {tc(13)+edge} {vddv} {tc(20)} {vddv} {tc(20)+edge} 0 {tc(45)} 0 {tc(45)+edge}
+ {vddv} {tc(52)} {vddv} {tc(52)+edge} 0)
vt13 t13 0 pwl(0 0 {tc(14)} 0 {tc(14)+edge} {vddv} {tc(19)} {vddv} {tc(19)+edge} 0 {tc(46)} 0 {tc(46)+edge}
+ {vddv} {tc(51)} {vddv} {tc(51)+edge} 0)
vt14 t14 0 pwl(0 0 {tc(15)} 0 {tc(15)+edge} {vddv} {tc(18)} {vddv} {tc(18)+edge} 0 {tc(47)} 0 {tc(47)+edge}
+ {vddv} {tc(50)} {vddv} {tc(50)+edge} 0)
vt15 t15 0 pwl(0 0 {tc(16)} 0 {tc(16)+edge} {vddv} {tc(17)} {vddv} {tc(17)+edge} 0 {tc(48)} 0 {tc(48)+edge}
+ {vddv} {tc(49)} {vddv} {tc(49)+edge} 0)
visgn isgn 0 pwl(0 0 {tc(17)+skew} 0 {tc(17)+skew+edge} {vddv} {tc(48)-skew} {vddv} {tc(48)-skew+edge} 0)
vqsgn qsgn 0 pwl(0 0 {tc(33)+skew} 0 {tc(33)+skew+edge} {vddv} {tc(64)-skew} {vddv} {tc(64)-skew+edge} 0)
ve0 e0 0 pwl(0 {vddv} {tc(16)} {vddv} {tc(16)+edge} 0 {tc(17)} 0 {tc(17)+edge} {vddv} {tc(48)} {vddv}
+ {tc(48)+edge} 0 {tc(49)} 0 {tc(49)+edge} {vddv})
ve1 e1 0 pwl(0 {vddv} {tc(15)} {vddv} {tc(15)+edge} 0 {tc(18)} 0 {tc(18)+edge} {vddv} {tc(47)} {vddv}
+ {tc(47)+edge} 0 {tc(50)} 0 {tc(50)+edge} {vddv})
ve2 e2 0 pwl(0 {vddv} {tc(14)} {vddv} {tc(14)+edge} 0 {tc(19)} 0 {tc(19)+edge} {vddv} {tc(46)} {vddv}
+ {tc(46)+edge} 0 {tc(51)} 0 {tc(51)+edge} {vddv})
ve3 e3 0 pwl(0 {vddv} {tc(13)} {vddv} {tc(13)+edge} 0 {tc(20)} 0 {tc(20)+edge} {vddv} {tc(45)} {vddv}
+ {tc(45)+edge} 0 {tc(52)} 0 {tc(52)+edge} {vddv})
ve4 e4 0 pwl(0 {vddv} {tc(12)} {vddv} {tc(12)+edge} 0 {tc(21)} 0 {tc(21)+edge} {vddv} {tc(44)} {vddv}
+ {tc(44)+edge} 0 {tc(53)} 0 {tc(53)+edge} {vddv})
ve5 e5 0 pwl(0 {vddv} {tc(11)} {vddv} {tc(11)+edge} 0 {tc(22)} 0 {tc(22)+edge} {vddv} {tc(43)} {vddv}
+ {tc(43)+edge} 0 {tc(54)} 0 {tc(54)+edge} {vddv})
ve6 e6 0 pwl(0 {vddv} {tc(10)} {vddv} {tc(10)+edge} 0 {tc(23)} 0 {tc(23)+edge} {vddv} {tc(42)} {vddv}
+ {tc(42)+edge} 0 {tc(55)} 0 {tc(55)+edge} {vddv})
ve7 e7 0 pwl(0 {vddv} {tc(9)} {vddv} {tc(9)+edge} 0 {tc(24)} 0 {tc(24)+edge} {vddv} {tc(41)} {vddv}
+ {tc(41)+edge} 0 {tc(56)} 0 {tc(56)+edge} {vddv})
ve8 e8 0 pwl(0 {vddv} {tc(8)} {vddv} {tc(8)+edge} 0 {tc(25)} 0 {tc(25)+edge} {vddv} {tc(40)} {vddv}
+ {tc(40)+edge} 0 {tc(57)} 0 {tc(57)+edge} {vddv})
ve9 e9 0 pwl(0 {vddv} {tc(7)} {vddv} {tc(7)+edge} 0 {tc(26)} 0 {tc(26)+edge} {vddv} {tc(39)} {vddv}
+ {tc(39)+edge} 0 {tc(58)} 0 {tc(58)+edge} {vddv})
ve10 e10 0 pwl(0 {vddv} {tc(6)} {vddv} {tc(6)+edge} 0 {tc(27)} 0 {tc(27)+edge} {vddv} {tc(38)} {vddv}
+ {tc(38)+edge} 0 {tc(59)} 0 {tc(59)+edge} {vddv})
ve11 e11 0 pwl(0 {vddv} {tc(5)} {vddv} {tc(5)+edge} 0 {tc(28)} 0 {tc(28)+edge} {vddv} {tc(37)} {vddv}
+ {tc(37)+edge} 0 {tc(60)} 0 {tc(60)+edge} {vddv})
ve12 e12 0 pwl(0 {vddv} {tc(4)} {vddv} {tc(4)+edge} 0 {tc(29)} 0 {tc(29)+edge} {vddv} {tc(36)} {vddv}
+ {tc(36)+edge} 0 {tc(61)} 0 {tc(61)+edge} {vddv})
ve13 e13 0 pwl(0 {vddv} {tc(3)} {vddv} {tc(3)+edge} 0 {tc(30)} 0 {tc(30)+edge} {vddv} {tc(35)} {vddv}
+ {tc(35)+edge} 0 {tc(62)} 0 {tc(62)+edge} {vddv})
ve14 e14 0 pwl(0 {vddv} {tc(2)} {vddv} {tc(2)+edge} 0 {tc(31)} 0 {tc(31)+edge} {vddv} {tc(34)} {vddv}
+ {tc(34)+edge} 0 {tc(63)} 0 {tc(63)+edge} {vddv})
ve15 e15 0 pwl(0 {vddv} {tc(1)} {vddv} {tc(1)+edge} 0 {tc(32)} 0 {tc(32)+edge} {vddv} {tc(33)} {vddv}
+ {tc(33)+edge} 0 {tc(64)} 0 {tc(64)+edge} {vddv} {tc(65)} {vddv} {tc(65)+edge} 0)
veisgn eisgn 0 pwl(0 0 {tc(1)+skew} 0 {tc(1)+skew+edge} {vddv} {tc(32)-skew} {vddv} {tc(32)-skew+edge} 0
+ {tc(65)+skew} 0 {tc(65)+skew+edge} {vddv})
veqsgn eqsgn 0 pwl(0 0 {tc(17)+skew} 0 {tc(17)+skew+edge} {vddv} {tc(48)-skew} {vddv} {tc(48)-skew+edge} 0)

.control
* operating point at code 0 for the check
op
write opcheck.raw

save v(ckl) v(ckh) v(ekl) v(ekh) v(ckip) v(ckin)

* the change into each code, 0 to 66, as tc() above, kept in the const plot, which every plot sees
setplot const
let period = 200e-12
let change = vector(67)
let c = 1
while c < 67
  let hold = h
  if c = 1
    let hold = tstart
  end
  if c = 17 | c = 33 | c = 49 | c = 65
    let hold = hidle
  end
  if c = 18 | c = 34
    let hold = hflip
  end
  if c = 2 | c = 50 | c = 66
    let hold = hjoin
  end
  let change[c] = change[c - 1] + hold
  let c = c + 1
end
let tstop = change[66] + period
tran 2p $&tstop

let pin = v(ckip) - v(ckin)
let ck = v(ckl) - v(ckh)
let phase = vector(64)
let step = vector(64)
let unwrapped = vector(64)
let residual = vector(64)

* latch clock edges and swings of both drivers at code 0
let t20 = -1
let t80 = -1
let e20 = -1
let e80 = -1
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
if t20 < 0 | t80 < 0 | e20 < 0 | e80 < 0
  echo "no latch clock edge at code 0"
  quit 1
end
let ckd_edge_ps = 1e12*(t80 - t20)
let ckd_swing_mv = 1000*(ckhi - cklo)
let cke_edge_ps = 1e12*(e80 - e20)
let cke_swing_mv = 1000*(ekhi - eklo)

* phase of the data clock against the I clock pins, from the last rising edge of each code
let c = 0
while c < 64
  let tfrom = change[c + 1] - period + 20e-12
  let tck = -1
  let tpin = -1
  meas tran tck when ck=0 rise=1 td=$&tfrom
  let tfrom = tck - period
  meas tran tpin when pin=0 rise=1 td=$&tfrom
  if tpin < 0 | tck < 0
    echo "no clock edge at code $&c"
    quit 1
  end
  let delay = tck - tpin
  let phase[c] = delay - period*floor(delay/period)

  * the long holds must have settled, judged on the two edges before the last, because at
  * fast_cold the next code's change already moves the last edge by 0.1 ps
  if c = 1 | c = 16 | c = 17 | c = 32 | c = 33 | c = 48 | c = 49
    let tfrom = tck - 2.5*period
    let tbefore = -1
    meas tran tbefore when ck=0 rise=1 td=$&tfrom
    let tfrom = tck - 1.5*period
    let tlast = -1
    meas tran tlast when ck=0 rise=1 td=$&tfrom
    if tbefore < 0 | tlast < 0 | abs(tlast - tbefore - period) > 1e-13
      echo "code $&c has not settled"
      quit 1
    end
  end
  let c = c + 1
end
let pi_delay_code0_ps = 1e12*phase[0]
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

* Edge moves: every rising latch clock edge from the first change on, against the edge before it.
* A move within two steps (6.25 ps) shows that no decode glitch, late sign or code line kick reaches
* the clock. The boundary figure takes the edges from one period before the change into 16, 32, 48
* and 64 to the end of the code after it. Over the sweep the code changes land at every offset from
* the clock edge, on which the kick of a code line depends.
let moves = 0*vector(400)
let edges = 0*vector(400)
let tfrom = change[1] - period
let n = 0
let tk = 0
while tk < change[66]
  let tk = -1
  meas tran tk when ck=0 rise=1 td=$&tfrom
  if tk < 0
    echo "missing clock edge"
    quit 1
  end
  let edges[n] = tk
  if n > 0
    let moves[n] = abs(tk - edges[n - 1] - period)
  end
  let tfrom = tk + period/2
  let n = n + 1
end
let pi_edge_move_ps = 1e12*vecmax(moves)
let pi_boundary_move_ps = 0
let k = 1
while k < n
  let b = 16
  while b < 65
    if edges[k - 1] > change[b] - period & edges[k] < change[b + 2] & moves[k] > pi_boundary_move_ps
      let pi_boundary_move_ps = moves[k]
    end
    let b = b + 16
  end
  let k = k + 1
end
let pi_boundary_move_ps = 1e12*pi_boundary_move_ps
print pi_boundary_move_ps pi_edge_move_ps
.endc
.end
