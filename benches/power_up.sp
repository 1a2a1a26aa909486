power_up: sg13_lv devices beside vcc nets while vcc ramps with vdd on, and vdd ramps with vcc on

.include circuits/dfe.sp

* The blocks whose sg13_lv devices have nodes set from vcc (bias, both interpolators, the three DACs
* and iir_filter inside the dfe block, two cml2cmos) sit between their lane neighbours or stand-ins
* for their output stages. term holds no lv device. Codes are tied to vdd or ground, so they rise with vdd as the
* logic's would, and they leave DAC cells, filter switches and one side of each interpolator off.
* The 5 GHz clocks are absent and every latch input is static, so each run takes few time points.

.param vccv={vcc} vddv={vdd} vccon=0 vddon=1 irefon=1 ramp=10u

* supplies and IREF: vccon = 0 ramps vcc with vdd on, vddon = 0 ramps vdd with vcc on
* IREF rises with the supply that ramps, so each run starts in the off state (IREF absent).
vcc vcc 0 pwl(0 {vccon*vccv} {ramp} {vccv})
vdd vdd 0 pwl(0 {vddon*vddv} {ramp} {vddv})
iiref 0 iref pwl(0 0 {ramp} {irefon*100u})
xbias iref vbn vbl vcas vterm vcc vdd 0 bias
iirefr 0 irefr pwl(0 0 {ramp} 100u)
xbiasref irefr vbnr vblr vcasr vtermr vcc vdd 0 bias

* clock path, with the clock pins left on their terminations
xclkin ckip ckin ckqp ckqn cip cin cqp cqn vbn vcc 0 clkin
xpid cip cin cqp cqn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pdp pdn vbn vbl vcas vcc vdd 0 pi
xpie cip cin cqp cqn 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd pep pen vbn vbl vcas vcc vdd 0 pi
xckd pdp pdn ckdp ckdn vbn vcc 0 clkdrv stage=4 size=9 wire=300
xcke pep pen ckep cken vbn vcc 0 clkdrv stage=2 size=3 wire=100

* the dfe block: summers, DT and IIR DACs, fbmux, iir_driver and iir_filter, DT code 21, IIR code 0,
* TAUCODE 0; the CTLE on the termination's VTERM ahead of it, and the output stages of latches D
* and R (300 ohm, 0.8 mA on one side) at its latch inputs
xctle vterm vterm ctp ctn vbn vcc 0 ctle
rdep vcc dep 300
rden vcc den 300
rdop vcc dop 300
rdon vcc don 300
rrep vcc rep 300
rren vcc ren 300
rrop vcc rop 300
rron vcc ron 300
xtde den vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xtdo dop vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xtre ren vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xtro rop vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdfe ctp ctn dep den dop don rep ren rop ron ckdp ckdn sep sen sop son
+ vdd 0 vdd 0 vdd 0 0 0 0 0 0 0 0 vbn vbl vcas vcc vdd 0 dfe

* CML to CMOS: a data converter behind the last demux_cml stage, the clock converter behind the
* second divider; the divider's input is held static at about the CKL level
rck2a vcc ck2p 7k
rck2b ck2p 0 16k
rck2c vcc ck2n 9k
rck2d ck2n 0 14k
xdiv2 ck2p ck2n ck4p ck4n vbn vcc 0 div2_cml lwire=400u
rdmp vcc dmp 300
rdmn vcc dmn 300
xdmt dmn vbn 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdm dmp dmn ck4p ck4n q0p q0n q1p q1n vbn vcc 0 demux_cml itail=100u
xccd q0p q0n d00 vbn vcc vdd 0 cml2cmos
xccck ck4p ck4n ck4c vbn vcc vdd 0 cml2cmos vin=1.5

.control
* Gear and a 20 ns step limit: with trapezoidal steps and 50 ns, or Gear and 100 ns, the vdd ramp
* stopped with "timestep too small" in the clock path's input pairs while IREF was a few uA.
option method=gear

* vcc ramp, then vdd ramp; each starts from its off state, whose operating point is checked
* The vdd ramp's off state (vcc on, vdd and IREF absent) is written last.
let run = 0
while run < 2
  if run = 0
    alterparam vccon = 0
    alterparam vddon = 1
  else
    alterparam vccon = 1
    alterparam vddon = 0
    set appendwrite
  end
  reset
  op
  write opcheck_off.raw
  unset appendwrite
  tran 10n 20u 0 20n
  if run = 0
    write power_up_vcc.raw
  else
    write power_up_vdd.raw
  end
  let run = run + 1
end

* both supplies on and IREF absent, an operating point
alterparam vccon = 1
alterparam vddon = 1
alterparam irefon = 0
reset
op
set appendwrite
write opcheck_off.raw
unset appendwrite
write power_up_iref_off.raw
.endc
.end
