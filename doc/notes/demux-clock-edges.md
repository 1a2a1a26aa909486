# Edges of the demultiplexer clocks

## What went wrong

The first div2_cml drove each clock line with a follower pair over fixed hv sinks. The demux bench gave 20-80% edges of 31.8 ps on CK2 and 87.1 ps on CK4 at typical, against 25 ps for every latch clock (`signoff sim signoff/vistap.toml demux --corner typical --samples 0`, before this change).

## Cause

CK4 carries the clock pairs of 40 latches, the clock converter and 400 um of route. Driven from ideal 20 ps sources with both sides moving, a side takes the charge of 0.35 pF at typical and 0.41 pF at slow_hot, and on a slow ramp up to 0.8 pF for the few tens of mV around the crossing, where the clock pairs switch. CK2 carries about half of that. A follower pulls its line up on demand but pulls it down only with its sink, and the 0.4 mA sinks of CK4 slewed the falling side at about 1 mV/ps. A fixed sink fast enough for 25 ps would need several mA on each line. The rising side needs standing current as well, because a follower settles with a time constant of C Vt/I once its base has arrived.

## Fix

Each line now has a second pull-down, an npn13G2 whose base is coupled through a cap_cmim to the opposite buffer output and held at a small quiescent current by a mirror. On an edge the falling line's pull-down takes a few mA for some 20 ps, while the rising line's turns off. The hv sinks stay for the followers' standing current, and three gain stages and a buffer ahead of the followers give their bases fast edges.

Tried on the way, in scratch decks under build/scratch/cmlclk/ (CK4 edge at slow_hot, 2 ps steps):

| Variant | CK4 edge |
|---|---|
| pull-down pair cross-coupled to the lines themselves, whole chain | 124 ps; the pair holds the rising side down until the lines cross |
| the same pair driven from light followers of the buffer, whole chain | 72 ps |
| pull-downs kicked from the opposite line, ideal buffer outputs | 38 ps; the kick comes late |
| pull-downs kicked from the opposite buffer output, ideal buffer outputs | 25 ps |
| the same behind a Darlington, one divider on its load | 38 to 45 ps |
| the same with 200 ohm in each pull-down's collector, whole chain | 28 ps against 22 ps without; the collector node swings and feeds back through the base-collector capacitance |

## Pull-down Vce

A pull-down with its emitter on ground sees the line's high level as its Vce, and that level reaches 1.74 V at fast_cold. Lowering the clock's common mode by 0.2 V kept it at 1.57 V, but then the clock converter's input pair (cml2cmos, vin=1.5) no longer switched at slow_cold and CK312 never started (210 errors in the demux bench). Each pull-down therefore sits under a cascode whose base is one Vbe under vcc, and the clock stays at the CKL common mode that the converter expects. In scratch runs of the CML chain (5 ps steps) no HBT of either divider sees more than 1.12 V of Vce at slow_cold or fast_cold. The largest steady base-collector forward bias at slow_cold is 0.22 V, on the pull-downs; during a kick it reaches 0.34 V for a few picoseconds. The cascode costs about 1.5 ps of edge, which the gain stages and buffer of the second divider make up.

## Results

From `signoff sim build/scratch/cmlclk/vistap.toml demux --corner C --samples 0`, a copy of signoff/vistap.toml that adds the operating-point check to the demux bench, 5 ps steps. The swing is the smaller of the two pins' peak-to-peak.

| Corner | CK2 edge (ps) | CK4 edge (ps) | CK2 swing a pin (mV) | CK4 swing a pin (mV) |
|---|---|---|---|---|
| typical | 16.9 | 16.3 | 206 | 206 |
| slow_hot | 21.9 | 23.0 | 190 | 187 |
| slow_cold | 16.5 | 17.1 | 209 | 212 |
| fast_cold | 13.9 | 12.9 | 217 | 219 |

The deck's step was 10 ps before. At that step the interpolated 20-80% edges read up to 3 ps slow: CK4 at slow_hot read 25.7 ps at 10 ps, 23.1 ps at 5 ps and 22.5 ps at 2 ps in the same scratch deck.

## Current

At the operating point at typical the first divider draws 5.1 mA and the second 5.6 mA, against 2.7 and 1.3 mA before and the 4.0 mA of the plan's table (scratch operating point of each block on its own supply, build/scratch/cmlclk/iccf_typical.sp). Most of it goes into the edges: CK4 at slow_hot rose by 1 to 1.5 ps for each 0.4 to 0.5 mA taken out of the pull-downs' bias or the hv sinks.
