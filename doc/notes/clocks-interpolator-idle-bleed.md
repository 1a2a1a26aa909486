# Idle sign pairs of the interpolator

Every interpolator cell steers its 115 uA either to the I sign pair (common emitter SI) or to the Q sign pair (SQ). At codes 0, 16, 32 and 48 all 16 cells are on one side, and the sign pair of the other side carries no current.

## What went wrong

The emitter node of the idle sign pair had no DC path except the off cell switches, so its level came from subthreshold leakage and, in ngspice, from `rshunt`. With IREF absent neither SI nor SQ had any path at all. This is one of the nodes behind the lane's ill-posed operating point at the slow corners (review finding R1).

We found it by comparing operating points of clkin, one pi and the data clkdrv with and without `.options rshunt`, at codes 0, 8, 16, 32 and 48 (scratch decks in build/scratch/clock/ with the bias block, at all four corners). Before the fix, 1 Gohm of rshunt moved SQ at code 0 from 1.145 V by 66 mV at typical and from 1.232 V by 84 mV at slow_hot, while every other node moved by less than 1 mV. No node of clkin or clkdrv depends on rshunt, because each of their pairs always has its tail current.

## Fix

SI and SQ each have a 400 kohm rppd to ground. With the same comparison, SI and SQ now move by at most 0.2 mV at every code and corner. The bleed also gives both nodes a level with IREF absent and during power-up.

| Corner | SI, SQ carrying cells (V) | SI, SQ idle (V) | Bleed (uA) |
|---|---|---|---|
| typical | 0.65 | 0.91 | 1.6 to 2.3 |
| slow_hot | 0.52 to 0.54 | 0.89 to 0.93 | 1.2 to 2.1 |
| slow_cold | 0.51 to 0.53 | 0.74 | 1.2 to 1.7 |
| fast_cold | 0.73 | 0.90 | 2.0 to 2.5 |

The bleed flows through the sign transistor that is on, so it adds to the weight of that side in the direction of its sign. Only the step across a sign flip changes, by twice the bleed against one cell (2 to 4%), because the flip reverses the bleed as well. The two resistors add 4 uA to each interpolator's vcc current at typical, against about 2.1 mA. The phase steps and the quadrant-boundary move stay within their limits at all four corners (see the note on interpolator linearity).

We first used 200 kohm (2.3 to 5 uA). It met every figure as well, with a boundary move of 5.95 ps at typical. That figure depends mostly on where a late step falls against the clock edges (see the linearity note), so the difference between the two values is within its scatter, and we kept the smaller current.
