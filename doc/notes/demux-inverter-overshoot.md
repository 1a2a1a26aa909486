# Overshoot of driven CMOS nodes at fast_cold

## What went wrong

Once every floating node of the demultiplexer had a capacitor or a switch to hold it, the lv limit was broken by nodes that are driven all the time. The first static clkdiv_cmos, built of switch-and-inverter latches with 0.3 to 0.6 um devices, had latch and buffer nodes 60 to 160 mV past the rails at fast_cold in the scratch chain deck, and the worst device saw 1.42 V (build/scratch/cmos/it/a1). At fast_cold vdd is 1.26 V, so a device whose terminals sit at such a node and at a rail breaks the 1.32 V rule with one node alone.

## Cause

An inverter's gate-drain overlap couples its input edge into its output before the output starts to switch. The transistor that holds the output at the rail is weakening while this happens, so the output goes past the rail by an amount that grows with the input edge rate and falls with the output load. A 2/4 um inverter at fast_cold, driven by ramps of the given length (0 to 100%) into the given load, overshoots vdd by (build/scratch/cmos/exp/miller.sp):

| Input ramp | 5 fF | 20 fF | 80 fF |
|---|---|---|---|
| 10 ps | 219 mV | 119 mV | 40 mV |
| 20 ps | 136 mV | 86 mV | 33 mV |
| 40 ps | 75 mV | 57 mV | 26 mV |
| 80 ps | 38 mV | 33 mV | 19 mV |
| 160 ps | 19 mV | 18 mV | 13 mV |

It overshoots ground by about three quarters of these figures. The same size driving the same load at slow_hot overshoots about as much, because the weaker devices and the slower edges cancel, but vdd is 1.14 V there and the rule leaves 180 mV.

The nodes of a switch-and-inverter latch also take charge from the four clocked switches that meet there. With ckp one inverter after ck1 (48 ps later at fast_cold), the charges of the opening and closing switches no longer cancel, and those nodes reached 120 mV past the rails.

## Fix

A node stays within about 40 mV of the rails at fast_cold when its input edges take about 45 ps (20 to 80%) and it drives some 20 fF per um of NMOS width. In clkdiv_cmos, which is placed once, small cap_cmim loads (3 to 8 fF, 26 of them) set that edge rate on the nodes that had none, and the window switches were made small (0.2/0.25 um), so that the window clock couples little into the latches that drive their gates. ck1 and ckp come from parallel inverters of CK, held together by a cross-coupled pair, and are now 10 ps apart at fast_cold. In demux_cmos the samples sit on 6 fF and the bit 3 inverter on 5 fF. In cml2cmos the output stage is driven by the smallest inverter, which brought OUT from 40 to 28 mV over vdd at fast_cold.

The loads cost speed at the slow corners, and the divider's timing had to be rearranged for it; the note on the divider's timing covers that. The result is a worst device at 1.313 V at fast_cold in the demux bench with every node saved, so the rule is met with about 7 mV to spare. Any further CMOS on vdd needs the same care: with ordinary fan-outs, two nodes that each overshoot by 30 mV on one device already take it to 1.32 V at fast_cold.
