# Self-heating and aborted transients

The demux deck at fast_cold stopped at 11.27 ns with "Timestep too small ... trouble with xdiv1.xqm2", and the CML part alone stopped at the same instant. Nothing in the waveforms was unusual there: the divider's latch was toggling as in every other cycle. The abort moved with the solver settings (5.07 ns with `method=gear`, 8.67 ns with `abstol=1e-11`), stayed at 11.27 ns with a tighter `reltol` or more iterations per time point (`itl4` of 40 and 100), and went away with a 5 ps `tstep`. An earlier scratch run at typical, with vcc ramping from 0 V, had stopped the same way at 2.06 ns on xdiv1.xqm1.

With self-heating off in every HBT of the CML part (`selft=0`, an instance parameter of the kit's npn13G2), the default run, the gear run and the abstol run all reached the end. The kit's own message about its temperature limiting function receiving NaN, printed at the start of every run with self-heating on, points the same way. div2_cml and demux_cml now set `selft=0` on every npn13G2. The largest rise that the thermal network would give there is about 10 K in the div2_cml followers (1 mA at 0.95 V against 11 K/mW), and 1 to 2 K in the latches.

The rest of the lane keeps self-heating on, so the same abort can appear in its transients at any corner.
