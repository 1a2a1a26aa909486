# CPU time of the lane bench

The plan gave the lane bench about 13 CPU minutes a corner for 400 UI and under 3 minutes of
characterisation. The first complete lane run took far more, and the lane bench is still over
the 15 CPU minutes that it is allowed at one corner.

## Where the time goes

A run of the whole lane deck at typical (44 ns, Gear integration, `.options acct`, scratch run of
the deck that the lane bench writes) gave:

| Figure | Value |
|---|---|
| CPU time, operating point and transient | 38.2 min |
| accepted time points | 15356 (2.87 ps on average) |
| Newton iterations in the transient | 58672 (3.8 a time point) |
| device evaluation (load) | 1320 s, 22.5 ms an iteration |
| matrix factor and solve (sparse) | 641 s, 10.9 ms an iteration |

The lane holds 1303 sg13_lv and 135 sg13_hv MOS (PSP, about 10 us an evaluation in a scratch
deck of 500 inverters), 631 npn13G2 (VBIC with self-heating, about 7 us) and 375 rppd (OSDI).
demux_cmos alone holds 992 of the MOS, so about 10 ms of every iteration. The step is set by the
5 GHz clocks and 100 ps data, whose edges are never far apart.

## Attempts

1. Gear integration in every lane-bench deck. With the trapezoidal rule the transient rang: over
   its first nanosecond it took 3845 Newton iterations for 415 time points against 1247 for 348
   with Gear. Over a whole run Gear is about 25% faster (0.71 against 0.93 CPU minutes a
   simulated nanosecond).
2. A shorter run. The transmitter starts 0.3 ns in (the channel's own 3.5 ns delay lets the
   clocks settle), the run stops at 37 ns, which still leaves eight whole words after the
   first at any CK312 phase, the pulse run stops at 7.5 ns, and the clock characterisation
   leaves out the edge clock driver and the edge latches. Characterisation fell from 8 to under
   4 CPU minutes.
3. KLU. KLU halves the transient's factor and solve time, but ngspice 45 refuses a `.nodeset` on a
   node that only OSDI devices touch, and without those nodesets the lane's operating point
   fails under KLU. Skipping the operating point (`uic` from a guessed state) fails at the first
   step, because the npn13G2's internal nodes start at 0 V under its external base and emitter
   and its self-heating returns NaN.

The lane bench prints its own CPU time (`cpu_minutes`): 32.4 minutes at typical and 48.2 at
fast_cold in the final CI run of 2026-12-20 (40.2 ns run, characterisation included). The miss stays in `signoff/pending`. What is left to try: a
demux_cmos with fewer transistors, and the operating point from each block's own operating point
so that the lane's starts without gmin stepping.
