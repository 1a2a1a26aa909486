* vistap receive front end: pads, termination at code 16, CTLE into both summers, bias

* supplies; the summers get their own so that icc_frontend_ma holds the four front-end blocks alone
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccs vccs 0 {vcc}

* reference current with its source resistance
iref 0 iref dc 100u
rref iref 0 1meg

* bias, with the lane's VBN gate load (about 100 hv tails)
xbias iref vbn vbl vcas vterm vcc vdd 0 bias
xcvbn vbn 0 cparasitic c=20p

* 50 ohm per side port, AC coupled as on the board
vportp srcp 0 dc 0 ac 0.5
vportn srcn 0 dc 0 ac -0.5
rportp srcp ap 50
rportn srcn an 50
ccplp ap padp 1u
ccpln an padn 1u

* pads and termination at code 16
xpadp padp rxp vcc 0 pad_esd
xpadn padn rxn vcc 0 pad_esd
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc {vdd}
xterm rxp rxn vterm t0 t1 t2 t3 t4 vcc vdd 0 term

* DC test current for the termination, zero except in its sweep. It runs from RXN into RXP,
* so VTERM, whose source impedance is about 1.15 kohm, stays where it is.
itest rxn rxp dc 0

* bias reference for the operating-point check, on supplies of its own so that no current figure holds it
vccr vccr 0 {vcc}
vddr vddr 0 {vdd}
iirefr 0 irefr 100u
xbiasref irefr vbnr vblr vcasr vtermr vccr vddr 0 bias

* CTLE into the even and odd summers
xctle rxp rxn ctlp ctln vbn vcc 0 ctle

* Both summers idle: DT pair balanced at the L1 level with its DAC at code 0,
* IIR pair at the filter's resting level (one Vbe below VCC)
vdtp dt 0 dc {vcc-0.12}
viir iir 0 dc {vcc-0.9}
itape itape 0 dc 0
rtape itape 0 1meg
itapo itapo 0 dc 0
rtapo itapo 0 1meg
xsume ctlp ctln dt dt iir iir sume_p sume_n itape vbn vccs 0 summer
xsumo ctlp ctln dt dt iir iir sumo_p sumo_n itapo vbn vccs 0 summer
* summer outputs to latches D and E, 60 um
xcwep sume_p 0 cparasitic c=12f
xcwen sume_n 0 cparasitic c=12f
xcwop sumo_p 0 cparasitic c=12f
xcwon sumo_n 0 cparasitic c=12f

* Starting guesses. Without them the typical operating point needs gmin stepping and the r3_cmc
* resistors fill the log with vmax warnings on the way. At the cold and hot corners the summers
* still need gmin stepping, which converges.
.nodeset v(vterm)={0.7*vcc} v(rxp)={0.7*vcc} v(rxn)={0.7*vcc} v(padp)={0.7*vcc} v(padn)={0.7*vcc}
.nodeset v(iref)=0.9 v(vbn)=0.9 v(vbl)=0.49 v(vcas)={0.52*vcc} v(ctlp)={vcc-0.55} v(ctln)={vcc-0.55}
.nodeset v(irefr)=0.9 v(vbnr)=0.9 v(vblr)=0.49 v(vcasr)={0.52*vcc} v(vtermr)={0.7*vcc}

.control

* Every analysis starts from an empty plot list, so a run that fails leaves no stale
* vector behind and the figures that use it stop the run with an error.

* operating point, IREF on
op
write opcheck.raw
let icc_fe = -i(vcc)*1000
let ctle_cm = (v(ctlp)+v(ctln))/2

* The only sg13_lv devices in the front end are the VBL mirror in bias:
* xpref (pref, pref, vdd, vdd), xpvbl (vbl, pref, vdd, vdd), xnvbl2 (vbl, vbl, 0, 0).
let spans = vector(4)
let spans[0] = abs(v(vdd)-v(xbias.pref))
let spans[1] = abs(v(vbl)-v(xbias.pref))
let spans[2] = abs(v(vdd)-v(vbl))
let spans[3] = abs(v(vbl))
let lv_on = vecmax(spans)
echo "vbn_v = $&v(vbn)"
echo "vbl_v = $&v(vbl)"
echo "vcas_v = $&v(vcas)"
echo "vterm_v = $&v(vterm)"
echo "ctle_out_cm_v = $&ctle_cm"
echo "icc_frontend_ma = $&icc_fe"
echo "lv_max_v = $&lv_on"

* termination, DC, from 100 uA into RXP and out of RXN
destroy all
dc itest 0 100u 100u
let vrp = v(rxp)-v(vterm)
let vrn = v(vterm)-v(rxn)
let rterm_p = (vrp[1]-vrp[0])/100u
let rterm_n = (vrn[1]-vrn[0])/100u
echo "rterm_p_ohm = $&rterm_p"
echo "rterm_n_ohm = $&rterm_n"

* differential return loss at the pads, 100 MHz to 5 GHz
destroy all
ac dec 50 100meg 5g
let iport = (v(srcp)-v(ap))/50
let zdiff = (v(padp)-v(padn))/iport
let rl = db((zdiff-100)/(zdiff+100))
let rl_worst = vecmax(rl)
echo "return_loss_db = $&rl_worst"

* CTLE, RXP/RXN to its outputs, peaking against its gain at 1 MHz
destroy all
ac lin 1 1meg 1meg
let gdc = real(db((v(ctlp)-v(ctln))/(v(rxp)-v(rxn))))
set gdc_db = "$&gdc"
destroy all
ac lin 1 5g 5g
let g5 = real(db((v(ctlp)-v(ctln))/(v(rxp)-v(rxn))))
let peaking = g5-$gdc_db
echo "ctle_dc_gain_db = $gdc_db"
echo "ctle_gain_5ghz_db = $&g5"
echo "ctle_peaking_db = $&peaking"
destroy all
ac dec 50 100meg 40g
let gall = real(db((v(ctlp)-v(ctln))/(v(rxp)-v(rxn))))
let gpk = vecmax(gall)
echo "ctle_peak_db = $&gpk"

* operating point, IREF absent
alter iref dc = 0
destroy all
op
write opcheck_off.raw
let spans = vector(4)
let spans[0] = abs(v(vdd)-v(xbias.pref))
let spans[1] = abs(v(vbl)-v(xbias.pref))
let spans[2] = abs(v(vdd)-v(vbl))
let spans[3] = abs(v(vbl))
let lv_off = vecmax(spans)
let icc_off = -i(vcc)*1000
echo "lv_max_v_iref_off = $&lv_off"
echo "vbn_v_iref_off = $&v(vbn)"
echo "vterm_v_iref_off = $&v(vterm)"
echo "icc_frontend_iref_off_ma = $&icc_off"

.endc
.end
