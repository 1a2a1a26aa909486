# Interpolator sign bases at 105 C

The sign pairs of the interpolator steer the I and the Q current to the straight or the crossed clock pair. Their bases come from a vcc divider and are pulled to ground by hv NMOS switches. Their emitters also set the drain level of the cell switches, so a base that sags lets the cells leak into the wrong side.

## What went wrong

At slow_hot the step across the ISGN boundary grew to 6.4 ps (47 to 48) and then, after a first change, to 20 ps, while the QSGN boundary stayed normal. Two faults added up:

- The divider had 30 kohm behind each base. At 105 C beta falls to about 260, and 1.8 mA through a sign transistor drops 0.26 V in the divider. The Q switches then held their cell nodes only 0.15 V above the I switch gate level, and each Q cell leaked 3% of its current into the I side. At codes 16 and 48 the I side carried half a cell, whose sign flipped with ISGN.
- The switches driven by ISGN and QSGN were 1 um hv NMOS with only vdd on the gate. They could not sink the divider current and left the off base at 0.95 V, so the other base of the pair sagged as well.

The figures come from the pi deck at slow_hot and from operating points of clkin and pi at codes 16 and 48.

## Fix

The divider is now 0.63 vcc from 20 kohm, and the switches on ISGN and QSGN are 10 um (the second switch of each pair, gated by the first base, is 4 um). Off bases sit below 0.08 V at every corner, the cell leak at code 48 and slow_hot is 0.5%, and the slow_hot steps around both boundaries are 2.6 to 3.7 ps. The dividers draw about 200 uA a pi, which puts the pi at about 2.1 mA.

## Slow turn-on of a base

A base that turned on rose through its 20 kohm divider from ground to 1.5 V with a 0.45 ns time constant. When a sign changes as the first cell joins its side (codes 16 to 17 and 32 to 33), the cell discharged the sign emitter from its idle level, 0.9 V, to about 0.5 V before the base caught up, and then recharged it through the sign transistor. The step reached the latch clock 0.95 ns late and then overshot by about one step, and the edge moved by 6.19 ps at the ISGN boundary and 6.40 ps at the QSGN boundary at typical, against 6.25 ps (stepped pi deck with the old bases, build/scratch/pibench/n2_typ.sp). The old pi deck had looked at the ISGN boundaries alone and printed 5.56 ps.

Every base now hangs from one node, ST, through 5 kohm, and each pair's off base is pulled 0.3 to 0.4 V down by a 75 uA sink (15 kohm behind a 5 um hv switch). ISGN and QSGN drive the straight pairs' switches and, through an lv inverter each, the crossed pairs'. A base that turns on then rises by 0.35 V through 5 kohm instead of 1.5 V through 20 kohm. ST sits at 0.63 vcc from a 5 kohm divider, with 0.6 pF. Its load is constant, because exactly one sink of each pair is on.

| Corner | ST (V) | On base (V) | Off base (V) | SI, 16 cells (V) | Base-collector forward bias (V) |
|---|---|---|---|---|---|
| typical | 1.575 | 1.563 | 1.197 | 0.70 | 0.09 |
| slow_hot | 1.498 | 1.463 | 1.151 | 0.65 | 0.07 |
| slow_cold | 1.498 | 1.487 | 1.139 | 0.56 | 0.20 |
| fast_cold | 1.649 | 1.646 | 1.245 | 0.74 | 0.08 |

These are operating points of the pi deck at code 0, which puts all 16 cells on the I side. The slow_cold forward bias is within the 0.3 V limit at vcc = 2.375 V and -40 C. The base current now drops at most 35 mV in the 5 kohm, so the sign emitters sit higher at slow_hot than before (0.65 against 0.54 V), and the Q cells together leak about 2 uA into the I side at code 16 instead of 5 uA.

With the faster bases alone, fast_cold still overshot by 2.4 ps at code 33. The sign emitter, whose capacitance halved with the 10 um cell switches (see the note on interpolator linearity), fell below its working level in the 100 ps before the base was up. A 16 fF cap_cmim from ISGN to BIN and from QSGN to BQN now lifts the crossed base by about its full step with the sign edge. The same kick on the straight pairs' bases, from the inverted lines, made things worse at slow_hot. There a sign falls as its side goes idle, and the kicked base charged the idle emitter through the straight pair in one burst, which moved the clock edge by 2.9 ps. The straight bases therefore have no kick capacitor.

The earlier attempt with a kick capacitor from ISGN to BIN (50 and 100 fF, see the note on interpolator linearity) failed because the base had to rise by 1.5 V through 20 kohm. The added capacitance slowed the rest of that rise more than the kick helped. With a 0.35 V step and 5 kohm, 16 fF does its job.

The first version failed the power-up rule. Before vdd is up, both sinks of a pair are off, and ST, no longer loaded, rose to 0.94 vcc. The sign emitters followed, and the cell switches saw 1.70 V from drain to bulk during the vdd ramp at fast_cold (`signoff sim signoff/vistap.toml power_up --corner fast_cold --samples 0`). A PMOS load on ST gated by vdd was not enough, because it let go while vdd was still below the sinks' threshold, and the figure was 1.40 V. Each pair now has a stand-in sink, two hv NMOS in series gated by the two sink drains, over 5 kohm. It conducts only while both sinks are off, because the drain of a sink that is on sits below 0.12 V. The power_up bench then gives 1.21, 1.15, 1.14 and 1.26 V at typical, slow_hot, slow_cold and fast_cold, none of it in the interpolator, whose sign emitters peak at 1.13 V (slow_hot).

Each interpolator draws 60 uA less from vcc at typical, and the inverters draw no static current from vdd. The interpolator has 73 transistors instead of 65 (4 lv MOS in the inverters and 4 hv MOS in the stand-in sinks), 22 resistors instead of 18, and 3 more cap_cmim.
