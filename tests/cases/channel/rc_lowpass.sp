RC low-pass case of the channel measurement tests
* 1 kohm and 1 pF, corner 159.15 MHz, so the loss is 10 log10(1 + (f / 159.15 MHz)^2) dB.
* Rerun from this folder with `ngspice -b rc_lowpass.sp` to write rc_lowpass_ac.txt.
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set wr_vecnames
set wr_singlescale
ac lin 101 0 2g
let s21 = v(out)
wrdata rc_lowpass_ac.txt s21
.endc
.end
