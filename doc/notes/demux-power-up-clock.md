# The CMOS demultiplexer while vcc ramps

## What went wrong

The power_up testbench ramps the supplies with the clocks absent. The CMOS demultiplexer sees vcc only through the outputs of cml2cmos, but its clock converter passes on whatever the CML clock does while vcc rises. In a scratch deck with a running 1.25 GHz clock whose CML levels scale with vcc (build/scratch/cmos/gen/pu_gen.py: the clock and two data cml2cmos, clkdiv_cmos, two demux_cmos and the gate load of the other fourteen on the window lines, `.options rshunt=1e9`), vcc ramped from 0 in 1 us with vdd on gave at fast_cold:

| Case (fast_cold, vcc ramp in 1 us) | Highest lv voltage | Device |
|---|---|---|
| cells as committed | 1.326 V | xclk.xsp1an (d-g), 630 ns into the ramp |

The same ramp at typical reached 1.275 V (xclk.xcsip, d-b), and the vdd ramp with vcc on stayed at the running figures. The committed cells are listed in the note on the dynamic-node overshoot.

## Cause

Around vcc = 1.6 V the clock converter's comparator sits near the threshold of its input pair, and CK swings only from 0.37 to 1.09 V with edges of about 150 ps. ck1, one inverter from CK, then never completes a transition (it stays between 0.22 and 0.58 V), while ckp, two inverters from CK, still switches in about 80 ps. The switches of every static latch in clkdiv_cmos see their two gates move at different times and rates, and the latch storage nodes go 60 to 65 mV past the rails; two of them on one device make 1.326 V.

## Attempts

Each was run through the same 1 us vcc ramp at fast_cold (build/scratch/cmos/pu/) and the scratch chain deck at fast_cold and slow_hot (build/scratch/cmos/it/):

| Run | Change to clkdiv_cmos | vcc ramp, fast_cold | Running |
|---|---|---|---|
| c2 | cross-coupled clock pair at half width | 1.327 V | 1.314 V at fast_cold |
| c4 | an inverter in front of the clock split, cml2cmos in the opposite sense, D inverted in demux_cmos | 1.326 V | 1.326 V at fast_cold (D's inverter) |
| c6 | no cross-coupled pair, ck1 driven by 0.4/0.8 um | 1.329 V | 1.318 V at fast_cold |
| c9 | two inverters in front of the split, no cross-coupled pair | 1.328 V | 1.321 V at fast_cold |
| c1, c8 | 2 fF cap_cmim on the latch storage nodes | not run | 31 to 65 errors at slow_hot |

Regenerating CK before the split did not help: with sharp clock edges the latch and clock nodes themselves sit 40 to 60 mV past the rails, and the slow part of the ramp lines two such excursions up on one device. Loading the latch nodes makes the latches too slow to flip within a half period at slow_hot.

## What is left

This is not fixed. The rule is broken by about 6 mV at fast_cold, during the part of the vcc ramp in which the CML clock is running but small, and only if it runs then; whether it does in the lane depends on the CML clock path at low vcc, which this deck only stands in for. Ways out that were not tried: hold clkdiv_cmos still until CK has full swing (a clock qualifier), or run its ring at half rate from a single toggle flip-flop, which would give each latch twice the time and so allow the slower edges that keep its nodes inside the rails. The ramps of the plan take 10 us; these runs used 1 us, which passes through the same levels faster.
