taps: DT and IIR taps at the summer output, on the dfe block with the latches as loads

.include circuits/dfe.sp

.param incm = 'vcc - 0.55'
.param ckcm = 'vcc - 1.0'

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iiref 0 iref 100u
xbias iref vbn vbl vcas vterm vcc vdd 0 bias

* reference bias block for the operating-point check
iirefr 0 irefr 100u
xbiasref irefr vbnr vblr vcasr vtermr vcc vdd 0 bias

* starting guesses
* From nets at 0 V the first Newton step sends the HBT self-heating nodes to NaN. Guesses on the
* nets next to HBT emitters outside the dfe and rshunt at 1 Gohm let the operating point finish
* in gmin stepping. Inside the dfe, whose extracted layout names only its labelled nets, only the
* IIR filter nodes take a guess: without it the operating point at IIR code 31 and TAUCODE 7
* failed on every mismatch sample at typical, gmin and source stepping included.
.options rshunt=1e9
.param vbe = 0.85
.nodeset v(vbn)=0.9 v(vbl)=0.5 v(vcas)={0.52*vcc} v(iref)=0.9 v(irefr)=0.9 v(vbnr)=0.9 v(vblr)=0.5
.nodeset v(ctp)={incm} v(ctn)={incm} v(ckdp)={ckcm+0.075} v(ckdn)={ckcm-0.075}
.nodeset v(rop)={vcc-0.12} v(ron)={vcc-0.12} v(rep)={vcc-0.12} v(ren)={vcc-0.12}
.nodeset v(dep)={vcc-0.12} v(den)={vcc-0.12} v(dop)={vcc-0.12} v(don)={vcc-0.12}
.nodeset v(sep)={vcc-0.2} v(sen)={vcc-0.2} v(sop)={vcc-0.2} v(son)={vcc-0.2}
.nodeset v(xdfe.xiirf.fp)={vcc-0.12} v(xdfe.xiirf.fn)={vcc-0.12}
.nodeset v(qdep)={vcc-0.12} v(qden)={vcc-0.12} v(qeep)={vcc-0.12} v(qeen)={vcc-0.12}
.nodeset v(qdop)={vcc-0.12} v(qdon)={vcc-0.12} v(qeop)={vcc-0.12} v(qeon)={vcc-0.12}
.nodeset v(xlde.ed)={vcc-0.2-vbe} v(xlee.ed)={vcc-0.2-vbe} v(xldo.ed)={vcc-0.2-vbe} v(xleo.ed)={vcc-0.2-vbe}
.nodeset v(xlde.eh)={vcc-0.12-vbe} v(xlee.eh)={vcc-0.12-vbe} v(xldo.eh)={vcc-0.12-vbe} v(xleo.eh)={vcc-0.12-vbe}
.nodeset v(xlde.et)={ckcm-vbe} v(xlee.et)={ckcm-vbe} v(xldo.et)={ckcm-vbe} v(xleo.et)={ckcm-vbe}

* codes and tap data
* One DC sweep per tap takes the code up from 0 to 31 with the tap data at 0, turns the data
* to 1, and takes the code back down, sweep value u = 64 - code. Between integer codes the
* bits move as ramps, so every point starts from a close neighbour. With step changes, the
* 15 to 16 step fell back to source stepping at fast_cold, and that once returned a state
* with the data sources at other values.
.func bitn(n, k) {floor(n/2^k) - 2*floor(n/2^(k + 1))}
.func ramp(f) {min(max((f - 0.1)/0.8, 0), 1)}
.func bit(x, k) {bitn(floor(x), k) + (bitn(floor(x) + 1, k) - bitn(floor(x), k))*ramp(x - floor(x))}
.func code(u) {u < 31 ? u : (u > 33 ? 64 - u : 31)}
.func data(u) {min(max(u - 31.5, 0), 1)}
vdtsweep dtu 0 0
bdc0 dc0 0 v = {vdd}*bit(code(v(dtu)), 0)
bdc1 dc1 0 v = {vdd}*bit(code(v(dtu)), 1)
bdc2 dc2 0 v = {vdd}*bit(code(v(dtu)), 2)
bdc3 dc3 0 v = {vdd}*bit(code(v(dtu)), 3)
bdc4 dc4 0 v = {vdd}*bit(code(v(dtu)), 4)
bdtdata dtdata 0 v = data(v(dtu))
viirsweep iiru 0 0
bic0 ic0 0 v = {vdd}*bit(code(v(iiru)), 0)
bic1 ic1 0 v = {vdd}*bit(code(v(iiru)), 1)
bic2 ic2 0 v = {vdd}*bit(code(v(iiru)), 2)
bic3 ic3 0 v = {vdd}*bit(code(v(iiru)), 3)
bic4 ic4 0 v = {vdd}*bit(code(v(iiru)), 4)
badata adata 0 v = data(v(iiru))
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0

* CTLE output stand-in at its common mode, 250 ohm a side
vinp inps 0 dc {incm} ac 0.5
vinn inns 0 dc {incm} ac 0.5 180
rinp inps ctp 250
rinn inns ctn 250

* latch R output stand-ins for both DT inputs: L1 through 300 ohm, a 1 from 100 ps on.
* dtdata moves them from 0 to 1 in the DC sweeps.
vdtp dtp0 0 dc {vcc-0.24} pwl(0 {vcc-0.24} 100p {vcc-0.24} 120p {vcc})
vdtn dtn0 0 dc {vcc} pwl(0 {vcc} 100p {vcc} 120p {vcc-0.24})
edtp dtps dtp0 dtdata 0 0.24
edtn dtns dtn0 dtdata 0 -0.24
rrop dtps rop 300
rron dtns ron 300
rrep dtps rep 300
rren dtns ren 300

* data clock from the clock driver's followers, 50 ohm, rising at 100 ps + k x 200 ps;
* held high in DC
vckp ckps 0 dc {ckcm+0.075} pulse({ckcm-0.075} {ckcm+0.075} 85p 30p 30p 70p 200p)
vckn ckns 0 dc {ckcm-0.075} pulse({ckcm+0.075} {ckcm-0.075} 85p 30p 30p 70p 200p)
rckp ckps ckdp 50
rckn ckns ckdn 50
* latch clocks held transparent
vlkp lkp 0 {ckcm+0.075}
vlkn lkn 0 {ckcm-0.075}

* latch D outputs, L1 through 300 ohm; even bits valid 20 ps ahead of the rising edge,
* odd bits ahead of the falling edge. An isolated 1 in the bit at 500 ps, then all ones
* from the bit at 4.5 ns. adata moves A from 0 to 1 in the DC sweeps.
vap ap0 0 dc {vcc-0.24} pwl(0 {vcc-0.24} 470p {vcc-0.24} 490p {vcc} 670p {vcc} 690p {vcc-0.24}
+ 4.47n {vcc-0.24} 4.49n {vcc})
van an0 0 dc {vcc} pwl(0 {vcc} 470p {vcc} 490p {vcc-0.24} 670p {vcc-0.24} 690p {vcc}
+ 4.47n {vcc} 4.49n {vcc-0.24})
eap aps ap0 adata 0 0.24
ean ans an0 adata 0 -0.24
vbdp bps 0 dc {vcc-0.24} pwl(0 {vcc-0.24} 4.57n {vcc-0.24} 4.59n {vcc})
vbdn bns 0 dc {vcc} pwl(0 {vcc} 4.57n {vcc} 4.59n {vcc-0.24})
rdep aps dep 300
rden ans den 300
rdop bps dop 300
rdon bns don 300

* the dfe; the even summer is under test
xdfe ctp ctn dep den dop don rep ren rop ron ckdp ckdn sep sen sop son
+ dc0 dc1 dc2 dc3 dc4 ic0 ic1 ic2 ic3 ic4 t0 t1 t2 vbn vbl vcas vcc vdd 0 dfe

* wires to the latches, 60 um
xcwsep sep 0 cparasitic c=12f
xcwsen sen 0 cparasitic c=12f
xcwsop sop 0 cparasitic c=12f
xcwson son 0 cparasitic c=12f

* latches D and E of both summers
xlde sep sen lkp lkn qdep qden vbn vcc 0 latch
xlee sep sen lkp lkn qeep qeen vbn vcc 0 latch
xldo sop son lkp lkn qdop qdon vbn vcc 0 latch
xleo sop son lkp lkn qeop qeon vbn vcc 0 latch

.control
set num_threads=1
op
write opcheck.raw

* The IIR tail is measured against the fbmux output, the dfe's nets fbp and fbn, which the
* layout labels. A failed test counts as absent.
let found = 0
if length(v(xdfe.fbp)) > 0
  if length(v(xdfe.fbn)) > 0
    let found = 1
  end
end
if found = 0
  echo "taps: no net xdfe.fbp or xdfe.fbn (the fbmux output) in the dfe"
  quit 1
end
destroy all
let ui = 100p
let one = 0

* DT tap: output change between tap data 1 and 0 at every code
let vzero = vector(32)
let vone = vector(32)
let swept = -1
dc vdtsweep 0 64.01 0.1
let const.one = v(vdd)[0]
let vout = v(sep) - v(sen)
let u = v(dtu)
if length(u) = 641
  let const.swept = abs(u[310] - 31) + abs(u[330] - 33) + abs(u[640] - 64)
  let k = 0
  while k < 32
    let const.vzero[k] = vout[10*k]
    let const.vone[k] = vout[640 - 10*k]
    let k = k + 1
  end
end
destroy all
if swept > 1e-6
  echo "DT sweep did not land on the codes"
  quit 1
end
if swept < 0
  echo "DT sweep did not land on the codes"
  quit 1
end
let dtv = 1000*(vzero - vone)
let dtstep = dtv[1,31] - dtv[0,30]
let dtfs = dtv[31]
let dtzero = abs(dtv[0])
let dtmin = vecmin(dtstep)
echo "dt_full_scale_mv = $&dtfs"
echo "dt_zero_mv = $&dtzero"
echo "dt_min_step_mv = $&dtmin"

* IIR tap: fbmux held on A, output change between A = 1 and A = 0, settled
let swept = -1
dc viirsweep 0 64.01 0.1
let vout = v(sep) - v(sen)
let u = v(iiru)
if length(u) = 641
  let const.swept = abs(u[310] - 31) + abs(u[330] - 33) + abs(u[640] - 64)
  let k = 0
  while k < 32
    let const.vzero[k] = vout[10*k]
    let const.vone[k] = vout[640 - 10*k]
    let k = k + 1
  end
end
destroy all
if swept > 1e-6
  echo "IIR sweep did not land on the codes"
  quit 1
end
if swept < 0
  echo "IIR sweep did not land on the codes"
  quit 1
end
let iirv = 1000*(vzero - vone)
let iirstep = iirv[1,31] - iirv[0,30]
let iirfs = iirv[31]
let iirzero = abs(iirv[0])
let iirmin = vecmin(iirstep)
echo "iir_full_scale_mv = $&iirfs"
echo "iir_zero_mv = $&iirzero"
echo "iir_min_step_mv = $&iirmin"

* IIR step and isolated-1 response at IIR code 31, TAUCODE 0 and 7
* Waveforms are resampled every 5 ps and crossings interpolated, so no meas can fail or
* leave a stale value. tau is the time from 63.2% to 86.5% of the settled step, one time
* constant of a single pole and free of the path delay.
alter viirsweep dc = 31
let tau = vector(2)*0 - 1
let tail = vector(3)*0 - 1000
let taillin = vector(3)*0 - 1
let dtsettle = -1
let sgain = -1
let sbw = -1
let tc = 0
while tc < 2
  alter vt0 dc = one*tc
  alter vt1 dc = one*tc
  alter vt2 dc = one*tc
  tran 5p 8.5n
  linearize
  let dt = 5p
  let vout = v(sep) - v(sen)
  let ymux = v(xdfe.fbp) - v(xdfe.fbn)
  let base = mean(vout[840,880])
  let final = mean(vout[1640,1680])
  let swing = base - final
  let t63 = -1
  let t86 = -1
  if swing > 0.01
    let lev = base - swing*(1 - exp(-1))
    let above = vout[900,1640] gt lev
    let n = 900 + mean(above)*length(above) - 1
    if n > 900
      let t63 = (n + (vout[n] - lev)/(vout[n] - vout[n+1]))*dt
    end
    let lev = base - swing*(1 - exp(-2))
    let above = vout[900,1640] gt lev
    let n = 900 + mean(above)*length(above) - 1
    if n > 900
      let t86 = (n + (vout[n] - lev)/(vout[n] - vout[n+1]))*dt
    end
  end
  if t63 > 0
    if t86 > t63
      let const.tau[tc] = (t86 - t63)/ui
    end
  end

  * tail of an isolated 1, against the ideal filter driven by a pulse of the mux's width
  if tc = 1
    let base0 = mean(vout[40,80])
    let low = ymux[60,116] lt 0
    let n = 60 + mean(low)*length(low) - 1
    let ystart = -1
    if n > 60
      let ystart = (n + ymux[n]/(ymux[n] - ymux[n+1]))*dt
    end
    let high = ymux[110,150] gt 0
    let n = 110 + mean(high)*length(high) - 1
    let yend = -1
    if n > 110
      let yend = (n + ymux[n]/(ymux[n] - ymux[n+1]))*dt
    end
    if ystart > 0
      if yend > ystart
        if const.tau[1] > 0
          let width = (yend - ystart)/ui
          let k = 0
          while k < 3
            let at = (ystart + (k + 2)*ui)/dt
            let n = floor(at)
            let vat = vout[n] + (at - n)*(vout[n+1] - vout[n])
            let const.tail[k] = 100*(base0 - vat)/swing
            let const.taillin[k] = 100*(1 - exp(-width/tau[1]))*exp(-(k + 2 - width)/tau[1])
            let k = k + 1
          end
        end
      end
    end
  end
  destroy all
  let tc = tc + 1
end

* DT tap settling at code 31: from the DT input's crossing to 90% of the output step
alter vdtsweep dc = 31
alter viirsweep dc = 0
tran 2p 400p
linearize
let dt = 2p
let vout = v(sep) - v(sen)
let vdt = v(rop) - v(ron)
let v0 = mean(vout[10,40])
let v1 = mean(vout[175,200])
let low = vdt[0,150] lt 0
let n = mean(low)*length(low) - 1
let tin = -1
if n > 0
  let tin = (n + vdt[n]/(vdt[n] - vdt[n+1]))*dt
end
let t90 = -1
if v0 - v1 > 0.01
  let lev = v0 - 0.9*(v0 - v1)
  let above = vout[50,200] gt lev
  let n = 50 + mean(above)*length(above) - 1
  if n > 50
    let t90 = (n + (vout[n] - lev)/(vout[n] - vout[n+1]))*dt
  end
end
if tin > 0
  if t90 > tin
    let const.dtsettle = (t90 - tin)/1p
  end
end
destroy all

* small-signal gain and bandwidth from IN to OUT, DT code 15, IIR code 16
alter vdtsweep dc = 15
alter viirsweep dc = 16
ac dec 50 100meg 100g
let gdb = vdb(sep, sen)
let f = real(frequency)
let pass = gdb gt gdb[0] - 3
let n = mean(pass)*length(pass) - 1
if n > 0
  if n < length(gdb) - 1
    let lev = gdb[0] - 3
    let x = (gdb[n] - lev)/(gdb[n] - gdb[n+1])
    let const.sbw = f[n]*(f[n+1]/f[n])^x/1g
    let const.sgain = gdb[0]
  end
end
destroy all

* printed only where the measure succeeded
setplot const
if tau[0] > 0
  let taumin = tau[0]
  echo "iir_tau_min_ui = $&taumin"
end
if tau[1] > 0
  let taumax = tau[1]
  echo "iir_tau_max_ui = $&taumax"
end
if tail[0] > -999
  let x = tail[0]
  let y = taillin[0]
  echo "iir_tail2_pct = $&x"
  echo "iir_tail2_lin_pct = $&y"
  let x = tail[1]
  let y = taillin[1]
  echo "iir_tail3_pct = $&x"
  echo "iir_tail3_lin_pct = $&y"
  let x = tail[2]
  let y = taillin[2]
  echo "iir_tail4_pct = $&x"
  echo "iir_tail4_lin_pct = $&y"
end
if dtsettle > 0
  echo "dt_settle_ps = $&dtsettle"
end
if sbw > 0
  echo "summer_gain_db = $&sgain"
  echo "summer_bw_ghz = $&sbw"
end
.endc
.end
