dt_loop: DT loop with a marginal decision, the dfe between latches D and R of both parities

.include circuits/dfe.sp

.param incm = 'vcc - 0.55'

* Bit pattern at the summer inputs, one UI per bit, even bits sampled on the rising edges of
* CKD: ones up to the odd bit three UI before the marked even bit, a 0 two UI before, then the
* marginal level inm for the last odd bit and the marked bit itself. With the DT tap of the
* previous decision, the even summer output at the marked bit is g*inm - A/2, and the control
* part trims inm until that is 5 mV at latch D even's sampling edge. The odd summer's DT tap
* then turns from the 0 to the marginal 1, which is the loop being measured.
.param inm = 0.1
.param tmark = 1.665n
.param ui = 100p

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iiref 0 iref 100u
xbias iref vbn vbl vcas vterm vcc vdd 0 bias

* reference bias block for the operating-point check
iirefr 0 irefr 100u
xbiasref irefr vbnr vblr vcasr vtermr vcc vdd 0 bias

* codes: DT 31, IIR 0, TAUCODE 0
vdtc dtc 0 {vdd}
vzero zero 0 0

* summer inputs: the CTLE output, 125 ohm a side, with its route to both summers.
* Pattern edges are 30 ps and lie half a UI from the sampling edges.
vin in 0 pwl(0 0.2 {tmark-2.5*ui-15p} 0.2 {tmark-2.5*ui+15p} -0.1 {tmark-1.5*ui-15p} -0.1
+ {tmark-1.5*ui+15p} {inm} {tmark+5*ui} {inm})
einp inps 0 vol='incm + v(in)/2'
einn inns 0 vol='incm - v(in)/2'
rinp inps ctp 125
rinn inns ctn 125
xcwcp ctp 0 cparasitic c=10f
xcwcn ctn 0 cparasitic c=10f

* 5 GHz data and edge clocks at L1 from the interpolators' 200 ohm, 40 ps (20-80%) edges;
* CKD rises at the latch pins about 35 ps + k x 200 ps plus the driver's delay, CKE 50 ps later
vckd ckd 0 pulse(-0.24 0.24 0 70p 70p 30p 200p)
vcke cke 0 pulse(-0.24 0.24 50p 70p 70p 30p 200p)
ecdp cdpi 0 vol='vcc - 0.12 + v(ckd)/2'
ecdn cdni 0 vol='vcc - 0.12 - v(ckd)/2'
ecep cepi 0 vol='vcc - 0.12 + v(cke)/2'
ecen ceni 0 vol='vcc - 0.12 - v(cke)/2'
rcdp cdpi pdp 200
rcdn cdni pdn 200
rcep cepi pep 200
rcen ceni pen 200
xckd pdp pdn ckdp ckdn vbn vcc 0 clkdrv stage=4 size=9 wire=300
xcke pep pen ckep cken vbn vcc 0 clkdrv stage=2 size=3 wire=100

* the dfe
xdfe ctp ctn dep den dop don rep ren rop ron ckdp ckdn sep sen sop son
+ dtc dtc dtc dtc dtc zero zero zero zero zero zero zero zero vbn vbl vcas vcc vdd 0 dfe

* summer outputs to latches D and E, 60 um
xcwsep sep 0 cparasitic c=12f
xcwsen sen 0 cparasitic c=12f
xcwsop sop 0 cparasitic c=12f
xcwson son 0 cparasitic c=12f

* data latches and their retiming latches, as in the lane
xlde sep sen ckdn ckdp dep den vbn vcc 0 latch
xldo sop son ckdp ckdn dop don vbn vcc 0 latch
xlre dep den ckdp ckdn rep ren vbn vcc 0 latch
xlro dop don ckdn ckdp rop ron vbn vcc 0 latch

* edge latches and their retiming latches, loads on the summers and on CKD
xlee sep sen cken ckep eep een vbn vcc 0 latch
xleo sop son ckep cken eop eon vbn vcc 0 latch
xlee1 eep een ckdp ckdn ea1p ea1n vbn vcc 0 latch
xlee2 ea1p ea1n ckdn ckdp eap ean vbn vcc 0 latch
xleo1 eop eon ckdn ckdp eb1p eb1n vbn vcc 0 latch
xleo2 eb1p eb1n ckdp ckdn ebp ebn vbn vcc 0 latch

* the first divider and the first demultiplexer stages of both data streams, loads on CKD and latch R
xdiv1 ckdp ckdn ck2p ck2n vbn vcc 0 div2_cml master=1 slave=5 rdelay=1.2k cdelay=35f gain1=5 gain2=5 gain3=5 buffer=10 follower=6 sink=3 kick=4 ckick=60f lwire=200u
xdm0a rep ren ck2p ck2n s0a0p s0a0n s0a1p s0a1n vbn vcc 0 demux_cml itail=200u
xdm1a rop ron ck2p ck2n s1a0p s1a0n s1a1p s1a1n vbn vcc 0 demux_cml itail=200u

* starting guesses
* From nets at 0 V the first Newton step sends the HBT self-heating nodes to NaN. Guesses on
* the bias lines and the dfe's pins, and rshunt at 1 Gohm, let the operating point finish in
* gmin stepping. The dfe's inner nets take no guess, because the extracted block names only its
* labelled nets.
.options rshunt=1e9
.nodeset v(vbn)=0.9 v(vbl)=0.5 v(vcas)={0.52*vcc} v(iref)=0.9 v(irefr)=0.9 v(vbnr)=0.9 v(vblr)=0.5
.nodeset v(ctp)={incm+0.1} v(ctn)={incm-0.1}
.nodeset v(sep)={vcc-0.2} v(sen)={vcc-0.2} v(sop)={vcc-0.2} v(son)={vcc-0.2}
.nodeset v(dep)={vcc-0.12} v(den)={vcc-0.12} v(dop)={vcc-0.12} v(don)={vcc-0.12}
.nodeset v(rep)={vcc-0.12} v(ren)={vcc-0.12} v(rop)={vcc-0.12} v(ron)={vcc-0.12}

.control
set num_threads=1
op
write opcheck.raw
destroy all

* Each run trims inm by the secant rule until latch D even sees 5 mV at its sampling edge. The
* decision must come out 1 against the 0 that the latch decided two UI before.
let target = 0.005
let tol = 0.0001
let inmv = 0.1
let gain = 0.85
let err = 1
let lastin = 0
let lasterr = 0
let iter = 0
let ok = 0
while iter < 6
  alterparam inm = $&inmv
  reset
  tran 1p 2.1n 1.2n
  let ck = v(ckdp) - v(ckdn)
  let eout = v(sep) - v(sen)
  let tsamp = -1
  let eat = -1
  meas tran tsamp when ck=0 rise=1 td=1.62n
  if tsamp < 1.62n
    echo "dt_loop: no rising CKD edge near the marked bit"
    quit 1
  end
  meas tran eat find eout at=$&tsamp
  let err = eat - target
  if abs(err) < tol
    let ok = 1
    break
  end
  if iter > 0
    if abs(inmv - lastin) > 1e-6
      let gain = (err - lasterr)/(inmv - lastin)
    end
  end
  let lastin = inmv
  let lasterr = err
  let inmv = inmv - err/gain
  let iter = iter + 1
end
if ok = 0
  echo "dt_loop: the input trim did not reach its target at the sampling edge"
  quit 1
end

* latch D even's decision, at the end of its hold phase
let dec = v(dep) - v(den)
let tnext = -1
let dnext = 0
meas tran tnext when ck=0 fall=1 td=$&tsamp
if tnext < tsamp + 50p
  echo "dt_loop: no falling CKD edge after the sampling edge"
  quit 1
end
meas tran dnext find dec at=$&tnext
if dnext < 0.1
  echo "dt_loop: latch D even did not decide 1 on 5 mV against its previous 0"
  quit 1
end

* Times: the sampling edge of latch D even (CKD rising at the latch pins) and of latch D odd
* one UI later. The odd summer's DT step runs from its mean over the 30 ps before the edge to
* its mean over the middle of the next low phase, while latch R even holds the decision.
let vodd = v(sop) - v(son)
let v0 = 0
let v1 = 0
let t90 = -1
let vnext = 0
let ta = tsamp - 30p
let tb = tnext + 40p
let tc = tnext + 90p
meas tran v0 avg vodd from=$&ta to=$&tsamp
meas tran v1 avg vodd from=$&tb to=$&tc
meas tran vnext find vodd at=$&tnext
let step = v1 - v0
if step > -0.05
  echo "dt_loop: the odd summer's DT tap did not turn"
  quit 1
end
let lev = v0 + 0.9*step
meas tran t90 when vodd=$&lev fall=1 td=$&tsamp
if t90 < tsamp
  echo "dt_loop: the DT tap did not reach 90% of its step"
  quit 1
end
let dt_loop_delay_ps = (t90 - tsamp)/1p
let dt_residual_pct = 100*abs(v1 - vnext)/abs(step)
let dt_step_mv = 1000*abs(step)
let sample_mv = 1000*eat
echo "dt_sample_mv = $&sample_mv"
echo "dt_step_mv = $&dt_step_mv"
echo "dt_loop_delay_ps = $&dt_loop_delay_ps"
echo "dt_residual_pct = $&dt_residual_pct"
.endc
.end
