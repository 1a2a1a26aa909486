* Latch clock driver: three CML gain stages and emitter followers down to the CKL level
.subckt clkdrv CKP CKN CKLP CKLN VBN VCC VSS stage=2 size=3 wire=100

* The interpolator output has 40 to 50 ps edges; three gain stages bring the latch clock under 25 ps.
* stage is the tail of each gain stage and size the tail of each follower, both in 100 uA units:
* stage=4 size=9 for the data clock (3.0 mA), stage=2 size=3 for the edge clock (1.2 mA).

* Self-heating is off in every HBT (selft=0). With the kit's thermal node on, the lane's start
* (balanced clocks while the bias settles) stopped on a NaN temperature in this block at typical and
* slow_cold; these devices heat by under 1 K.

* first and second stages, 0.2 V into 2000/stage ohm
xr1p VCC BP VSS rppd w={0.295u*stage} l=2u
xr1n VCC BN VSS rppd w={0.295u*stage} l=2u
xq1 BN CKP E1 VSS npn13G2 selft=0
xq2 BP CKN E1 VSS npn13G2 selft=0
xm1 E1 VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={stage} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xr2p VCC CP VSS rppd w={0.295u*stage} l=2u
xr2n VCC CN VSS rppd w={0.295u*stage} l=2u
xq3 CN BP E2 VSS npn13G2 selft=0
xq4 CP BN E2 VSS npn13G2 selft=0
xm2 E2 VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={stage} as=3.4p ad=1.9p ps=21.36u pd=10.76u

* third stage, 0.155 V into 1300/stage ohm for the latch clock
* The shared resistor lowers the clock by 40 mV, which keeps the latch clock pair out of saturation
* when the summer sits at vcc - 0.3 V.
xrs VCC VT VSS rppd w={1.2u*stage} l=1.6u
xr3p VT AP VSS rppd w={0.45u*stage} l=2u
xr3n VT AN VSS rppd w={0.45u*stage} l=2u
xq5 AN CP E3 VSS npn13G2 selft=0
xq6 AP CN E3 VSS npn13G2 selft=0
xm3 E3 VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={stage} as=3.4p ad=1.9p ps=21.36u pd=10.76u

* followers; their tail current sets the falling edge into the clock load
xq7 VCC AP CKLP VSS npn13G2 Nx=2 selft=0
xq8 VCC AN CKLN VSS npn13G2 Nx=2 selft=0
xm7 CKLP VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={size} as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm8 CKLN VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m={size} as=3.4p ad=1.9p ps=21.36u pd=10.76u

* clock route to the latches, 0.15 fF/um over wire um
xcp CKLP VSS cparasitic c={wire*0.15f}
xcn CKLN VSS cparasitic c={wire*0.15f}
.ends clkdrv
