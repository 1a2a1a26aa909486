taps: DT and IIR taps at the summer output

.param incm = 'vcc - 0.55'
.param ckcm = 'vcc - 1.0'

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias stand-in
ibn vcc vbn 100u
xmbn vbn vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
ibl vdd vbl 20u
xmbl vbl vbl 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vcas vcas 0 {0.52*vcc}

* starting guesses
* From all nets at 0 V the first Newton step sends the HBT self-heating nodes to NaN,
* and every operating point then needs gmin stepping.
.nodeset v(vbn)=0.9 v(vbl)=0.5
.nodeset v(yp)={vcc-0.1} v(yn)={vcc-0.1} v(drvp)={vcc-0.1} v(drvn)={vcc-0.1}
.nodeset v(outp)={vcc-0.2} v(outn)={vcc-0.2} v(out2p)={vcc-0.2} v(out2n)={vcc-0.2}

* codes: DT and IIR codes as numbers, decoded to CMOS bits; TAUCODE bits
.func bit(x, k) {floor(floor(x + 0.5)/2^k) - 2*floor(floor(x + 0.5)/2^(k + 1))}
vdtcode dtcode 0 0
bdc0 dc0 0 v = {vdd}*bit(v(dtcode), 0)
bdc1 dc1 0 v = {vdd}*bit(v(dtcode), 1)
bdc2 dc2 0 v = {vdd}*bit(v(dtcode), 2)
bdc3 dc3 0 v = {vdd}*bit(v(dtcode), 3)
bdc4 dc4 0 v = {vdd}*bit(v(dtcode), 4)
viircode iircode 0 0
bic0 ic0 0 v = {vdd}*bit(v(iircode), 0)
bic1 ic1 0 v = {vdd}*bit(v(iircode), 1)
bic2 ic2 0 v = {vdd}*bit(v(iircode), 2)
bic3 ic3 0 v = {vdd}*bit(v(iircode), 3)
bic4 ic4 0 v = {vdd}*bit(v(iircode), 4)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0

* CTLE output stand-in at its common mode, 250 ohm a side
vinp inps 0 dc {incm} ac 0.5
vinn inns 0 dc {incm} ac 0.5 180
rinp inps inp 250
rinn inns inn 250

* latch R output stand-in for the DT input: L1 through 300 ohm, a 1 from 100 ps on.
* dtdata moves it from 0 to 1 in the DC sweeps.
vdtdata dtdata 0 0
vdtp dtp0 0 dc {vcc-0.24} pwl(0 {vcc-0.24} 100p {vcc-0.24} 120p {vcc})
vdtn dtn0 0 dc {vcc} pwl(0 {vcc} 100p {vcc} 120p {vcc-0.24})
edtp dtps dtp0 dtdata 0 0.24
edtn dtns dtn0 dtdata 0 -0.24
rdtp dtps dtp 300
rdtn dtns dtn 300

* data clock at latch-clock level, rising at 100 ps + k x 200 ps; held high in DC
vckp ckp 0 dc {ckcm+0.075} pulse({ckcm-0.075} {ckcm+0.075} 85p 30p 30p 70p 200p)
vckn ckn 0 dc {ckcm-0.075} pulse({ckcm+0.075} {ckcm-0.075} 85p 30p 30p 70p 200p)
* latch clocks held transparent
vlkp lkp 0 {ckcm+0.075}
vlkn lkn 0 {ckcm-0.075}

* latch D outputs, L1 through 300 ohm; even bits valid 20 ps ahead of the rising edge,
* odd bits ahead of the falling edge. An isolated 1 in the bit at 500 ps, then all ones
* from the bit at 4.5 ns. adata moves A from 0 to 1 in the DC sweeps.
vadata adata 0 0
vap ap0 0 dc {vcc-0.24} pwl(0 {vcc-0.24} 470p {vcc-0.24} 490p {vcc} 670p {vcc} 690p {vcc-0.24}
+ 4.47n {vcc-0.24} 4.49n {vcc})
van an0 0 dc {vcc} pwl(0 {vcc} 470p {vcc} 490p {vcc-0.24} 670p {vcc-0.24} 690p {vcc}
+ 4.47n {vcc} 4.49n {vcc-0.24})
eap aps ap0 adata 0 0.24
ean ans an0 adata 0 -0.24
vbp bps 0 dc {vcc-0.24} pwl(0 {vcc-0.24} 4.57n {vcc-0.24} 4.59n {vcc})
vbn bns 0 dc {vcc} pwl(0 {vcc} 4.57n {vcc} 4.59n {vcc-0.24})
rap aps ap 300
ran ans an 300
rbp bps bp 300
rbn bns bn 300

* taps of the summer under test
xdac1 dc0 dc1 dc2 dc3 dc4 itap1 vbl vcas vdd 0 tap_dac
xsum1 inp inn dtp dtn iirp iirn outp outn itap1 vbn vcc 0 summer
xlatd outp outn lkp lkn qdp qdn vbn vcc 0 latch
xlate outp outn lkp lkn qep qen vbn vcc 0 latch

* the other parity's summer, as load on the filter
xdac2 dc0 dc1 dc2 dc3 dc4 itap2 vbl vcas vdd 0 tap_dac
xsum2 inp inn dtp dtn iirp iirn out2p out2n itap2 vbn vcc 0 summer

* IIR path
xmux ap an bp bn ckp ckn yp yn vbn vcc 0 fbmux
xdac3 ic0 ic1 ic2 ic3 ic4 itail vbl vcas vdd 0 tap_dac
xdrv yp yn drvp drvn itail vcc 0 iir_driver
xfilt drvp drvn iirp iirn t0 t1 t2 vbn vcc vdd 0 iir_filter

.control
set num_threads=1
let ui = 100p
let one = 0

* Each DC sweep steps the code with the tap data held, so every point starts from the last.
* DT tap: output change between tap data 1 and 0 at every code
let vzero = vector(32)
let vone = vector(32)
alter vdtdata dc = 0
dc vdtcode 0 31 1
let const.one = v(vdd)[0]
let vout = v(outp) - v(outn)
let k = 0
while k < 32
  let const.vzero[k] = vout[k]
  let k = k + 1
end
alter vdtdata dc = 1
dc vdtcode 0 31 1
let vout = v(outp) - v(outn)
let k = 0
while k < 32
  let const.vone[k] = vout[k]
  let k = k + 1
end
alter vdtdata dc = 0
destroy all
let dtv = 1000*(vzero - vone)
let dtstep = dtv[1,31] - dtv[0,30]
let dtfs = dtv[31]
let dtzero = abs(dtv[0])
let dtmin = vecmin(dtstep)
echo "dt_full_scale_mv = $&dtfs"
echo "dt_zero_mv = $&dtzero"
echo "dt_min_step_mv = $&dtmin"

* IIR tap: fbmux held on A, output change between A = 1 and A = 0, settled
alter vadata dc = 0
dc viircode 0 31 1
let vout = v(outp) - v(outn)
let k = 0
while k < 32
  let const.vzero[k] = vout[k]
  let k = k + 1
end
alter vadata dc = 1
dc viircode 0 31 1
let vout = v(outp) - v(outn)
let k = 0
while k < 32
  let const.vone[k] = vout[k]
  let k = k + 1
end
alter vadata dc = 0
destroy all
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
alter viircode dc = 31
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
  let vout = v(outp) - v(outn)
  let ymux = v(yp) - v(yn)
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
alter vdtcode dc = 31
alter viircode dc = 0
tran 2p 400p
linearize
let dt = 2p
let vout = v(outp) - v(outn)
let vdt = v(dtp) - v(dtn)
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
alter vdtcode dc = 15
alter viircode dc = 16
ac dec 50 100meg 100g
let gdb = vdb(outp, outn)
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
