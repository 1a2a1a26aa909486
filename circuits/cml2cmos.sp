* cml2cmos: CML to 1.2 V CMOS, resistive level shift and a mirror comparator

.subckt cml2cmos INP INN OUT VBN VCC VDD VSS vin=2.26

* The dividers bring the input down to about 0.75 V before any lv gate, so no
* lv device sees more than the divided input or vdd. vin is the nominal input
* common mode: 2.26 V behind a demux_cml output (L1 less the drop that the
* dividers' own 50 uA makes in its load), 1.5 V on a latch clock line (CKL).
* The dividers' current comes from vcc through the driver, and VBN is not used.
* The capacitors pass edges at close to full swing while the resistors set the
* level: each comparator input swings about 0.19 V just after a transition and
* settles to 0.08 V (peak to peak) after a long run, never of the wrong sign.
* The 0.75 V level keeps the input pair on at slow_cold, where 0.6 V left the
* clock's output stuck low.
* The output stage takes its input from the smallest inverter, because with fast
* edges on its gates OUT overshot the rails by about 40 mV at fast_cold.

* level shift
xrtp INP xp VSS rppd w=0.5u l={(15k*(vin/0.75-1)-140)/507.8*1u} $ upper leg, divides to 0.75 V
xrbp xp VSS VSS rppd w=0.5u l={(15k-140)/507.8*1u} $ 15k lower leg, 50 uA
xrtn INN xn VSS rppd w=0.5u l={(15k*(vin/0.75-1)-140)/507.8*1u} $ upper leg
xrbn xn VSS VSS rppd w=0.5u l={(15k-140)/507.8*1u} $ lower leg
xcp xp INP cap_cmim w=3.5u l=3.5u $ 18 fF, about four times the node's own
xcn xn INN cap_cmim w=3.5u l=3.5u $ 18 fF
xbp INP VSS cparasitic c=2f $ bottom plate
xbn INN VSS cparasitic c=2f $ bottom plate

* mirror comparator
xm1 d1 xp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input, about 35 uA at 0.75 V
xm2 y xn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input
xm3 d1 d1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ mirror
xm4 y d1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ mirror

* output buffer
xm5 z y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ smallest: keeps y light and the output stage's input edges slow
xm6 z y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pull-up
xm7 OUT z VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ a demux_cmos input or the clock inputs of clkdiv_cmos, and 50 um
xm8 OUT z VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ pull-up
xw OUT VSS cparasitic c=10f $ 50 um route

.ends cml2cmos
