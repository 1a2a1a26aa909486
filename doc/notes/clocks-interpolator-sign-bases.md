# Interpolator sign bases at 105 C

The sign pairs of the interpolator steer the I and the Q current to the straight or the crossed clock pair. Their bases come from a vcc divider and are pulled to ground by hv NMOS switches. Their emitters also set the drain level of the cell switches, so a base that sags lets the cells leak into the wrong side.

## What went wrong

At slow_hot the step across the ISGN boundary grew to 6.4 ps (47 to 48) and then, after a first change, to 20 ps, while the QSGN boundary stayed normal. Two faults added up:

- The divider had 30 kohm behind each base. At 105 C beta falls to about 260, and 1.8 mA through a sign transistor drops 0.26 V in the divider. The Q switches then held their cell nodes only 0.15 V above the I switch gate level, and each Q cell leaked 3% of its current into the I side. At codes 16 and 48 the I side carried half a cell, whose sign flipped with ISGN.
- The switches driven by ISGN and QSGN were 1 um hv NMOS with only vdd on the gate. They could not sink the divider current and left the off base at 0.95 V, so the other base of the pair sagged as well.

The figures come from the pi deck at slow_hot and from operating points of clkin and pi at codes 16 and 48.

## Fix

The divider is now 0.63 vcc from 20 kohm, and the switches on ISGN and QSGN are 10 um (the second switch of each pair, gated by the first base, is 4 um). Off bases sit below 0.08 V at every corner, the cell leak at code 48 and slow_hot is 0.5%, and the slow_hot steps around both boundaries are 2.6 to 3.7 ps. The dividers draw about 200 uA a pi, which puts the pi at about 2.1 mA.
