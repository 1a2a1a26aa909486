dfe: DT tap full scale of both summers at code 31, the dfe block with the latches as loads

.include circuits/dfe.sp
.include circuits/bias.sp
.include circuits/latch.sp

.param incm = 'vcc - 0.55'
.param ckcm = 'vcc - 1.0'
.param vbe = 0.85

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iiref 0 iref 100u
xbias iref vbn vbl vcas vterm vcc vdd 0 bias

* reference bias block for the operating-point check
iirefr 0 irefr 100u
xbiasref irefr vbnr vblr vcasr vtermr vcc vdd 0 bias

* starting guesses
* From nets at 0 V the first Newton step sends the HBT self-heating nodes to NaN. Guesses on
* the dfe's pins and the latches' emitters, and rshunt at 1 Gohm, let the operating point finish
* in gmin stepping. The dfe's inner nets take no guess, because the extracted block names only
* its labelled nets.
.options rshunt=1e9
.nodeset v(vbn)=0.9 v(vbl)=0.5 v(vcas)={0.52*vcc} v(iref)=0.9 v(irefr)=0.9 v(vbnr)=0.9 v(vblr)=0.5
.nodeset v(ctp)={incm} v(ctn)={incm} v(ckdp)={ckcm+0.075} v(ckdn)={ckcm-0.075}
.nodeset v(rop)={vcc-0.12} v(ron)={vcc-0.12} v(rep)={vcc-0.12} v(ren)={vcc-0.12}
.nodeset v(dep)={vcc-0.12} v(den)={vcc-0.12} v(dop)={vcc-0.12} v(don)={vcc-0.12}
.nodeset v(sep)={vcc-0.2} v(sen)={vcc-0.2} v(sop)={vcc-0.2} v(son)={vcc-0.2}
.nodeset v(qdep)={vcc-0.12} v(qden)={vcc-0.12} v(qeep)={vcc-0.12} v(qeen)={vcc-0.12}
.nodeset v(qdop)={vcc-0.12} v(qdon)={vcc-0.12} v(qeop)={vcc-0.12} v(qeon)={vcc-0.12}
.nodeset v(xlde.ed)={vcc-0.2-vbe} v(xlee.ed)={vcc-0.2-vbe} v(xldo.ed)={vcc-0.2-vbe} v(xleo.ed)={vcc-0.2-vbe}
.nodeset v(xlde.eh)={vcc-0.12-vbe} v(xlee.eh)={vcc-0.12-vbe} v(xldo.eh)={vcc-0.12-vbe} v(xleo.eh)={vcc-0.12-vbe}
.nodeset v(xlde.et)={ckcm-vbe} v(xlee.et)={ckcm-vbe} v(xldo.et)={ckcm-vbe} v(xleo.et)={ckcm-vbe}

* codes: DT 31, IIR 0, TAUCODE 0
vdtc dtc 0 {vdd}
vzero zero 0 0

* CTLE output stand-in at its common mode, 250 ohm a side
vinp inps 0 {incm}
vinn inns 0 {incm}
rinp inps ctp 250
rinn inns ctn 250

* latch R output stand-ins, L1 through 300 ohm, into both DT inputs; dtdata takes the tap
* data from 0 to 1
vdtdata dtdata 0 0
edtp dtps 0 vol='vcc - 0.24 + 0.24*v(dtdata)'
edtn dtns 0 vol='vcc - 0.24*v(dtdata)'
rrop dtps rop 300
rron dtns ron 300
rrep dtps rep 300
rren dtns ren 300

* latch D output stand-ins at 0, L1 through 300 ohm, and the data clock held high, 50 ohm
vdlp dlp 0 {vcc-0.24}
vdln dln 0 {vcc}
rdep dlp dep 300
rden dln den 300
rdop dlp dop 300
rdon dln don 300
vckp ckps 0 {ckcm+0.075}
vckn ckns 0 {ckcm-0.075}
rckp ckps ckdp 50
rckn ckns ckdn 50

* latch clocks held transparent
vlkp lkp 0 {ckcm+0.075}
vlkn lkn 0 {ckcm-0.075}

xdfe ctp ctn dep den dop don rep ren rop ron ckdp ckdn sep sen sop son
+ dtc dtc dtc dtc dtc zero zero zero zero zero zero zero zero vbn vbl vcas vcc vdd 0 dfe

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

* tap data from 0 to 1 in steps, each point starting from its neighbour
* The sweep's first point (tap data 0) is the operating point that the check reads: a separate
* op would solve the same point from the guesses once more, which took half the run at the
* cold corners.
let fsev = -1000
let fsod = -1000
dc vdtdata 0 1 0.1
write opcheck.raw
let d = v(dtdata)
if length(d) = 11
  if abs(d[0]) + abs(d[10] - 1) < 1e-6
    let even = v(sep) - v(sen)
    let odd = v(sop) - v(son)
    let const.fsev = 1000*(even[0] - even[10])
    let const.fsod = 1000*(odd[0] - odd[10])
  end
end
destroy all

setplot const
if fsev > -999
  let fsmin = fsev
  if fsod < fsev
    let fsmin = fsod
  end
  echo "dt_full_scale_even_mv = $&fsev"
  echo "dt_full_scale_odd_mv = $&fsod"
  echo "dt_full_scale_mv = $&fsmin"
else
  echo "dfe: the tap data sweep did not reach both levels"
  quit 1
end
.endc
.end
