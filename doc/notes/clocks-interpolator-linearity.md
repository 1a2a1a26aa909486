# Interpolator phase steps

The interpolator adds the I and Q clocks, weighted by its cells, in one load. Its phase steps must be monotonic and between 1.5 and 5 ps over all 64 codes.

## What went wrong

The first cut passed the clkin outputs to the interpolator pairs with their own 15 ps edges and had no capacitance at the interpolator output beyond the wiring. Each pair then switched its whole current within about 15 ps, so the output was two separate steps 50 ps apart. The crossing stayed with whichever side had more weight, and the first quadrant's steps ran from 0.6 ps at the ends to 19 ps in the middle (scratch runs of the clkin, pi and clkdrv chain, one run a code, at typical).

## Fix

The clocks are now rounded twice. clkin loads each output with 200 fF (cap_cmim), which turns the square wave into something close to a sine, and the interpolator loads its 200 ohm outputs with 160 fF, a 40 ps time constant against the 50 ps between I and Q. Swings went up at the same time (clkin 300 ohm, interpolator 200 ohm) so that the clock driver still gets enough signal at slow_hot.

Larger capacitors trade the fast corner's linearity against the slow corner's latch clock edges: with 150 fF at clkin the fast_cold steps reached 5.5 ps, and with 200 fF the slow_hot latch clock edge reached 25.3 ps until the clock driver got its third gain stage. The pi deck at the four corners now gives:

| Corner | Step min (ps) | Step max (ps) | INL (ps) |
|---|---|---|---|
| typical | 2.37 | 3.79 | 3.10 |
| slow_hot | 2.64 | 3.71 | 2.86 |
| slow_cold | 2.51 | 3.57 | 2.54 |
| fast_cold | 1.91 | 4.93 | 4.74 |

from `signoff sim signoff/vistap.toml pi --corner <corner>`.

## Real latch loads

With the real latches in place of capacitors in the pi deck (see the note on operating points with latches), the largest step at fast_cold grew to 5.02 ps, between codes 5 and 6, against the 5 ps limit. The 400 kohm bleeds on the sign emitters were not the cause, because without them the same step was 5.06 ps (scratch runs of codes 0 to 17 at fast_cold, build/scratch/clock/). clkin now loads each output with 240 fF (cap_cmim 12.6 um square). The step went down to 4.59 ps, and the slow_hot data clock edge rose by only 0.2 ps. `signoff sim build/scratch/clock/clock.toml pi --corner <corner> --samples 0` (signoff/vistap.toml with the operating-point check as `post`) now gives:

| Corner | Step min (ps) | Step max (ps) | INL (ps) | Boundary move (ps) |
|---|---|---|---|---|
| typical | 2.53 | 3.59 | 2.73 | 5.56 |
| slow_hot | 2.57 | 3.78 | 2.90 | 4.68 |
| slow_cold | 2.64 | 3.57 | 2.28 | 4.90 |
| fast_cold | 1.99 | 4.59 | 4.31 | 3.24 |

Every code is monotonic, and the boundary move stays within two nominal steps (6.25 ps).

## The late step at a sign flip

The boundary move comes from the step 16 to 17, where ISGN rises as the first cell joins the I side. The switch on ISGN pulls BIP down in a few tens of ps, but BIN rises through its 20 kohm divider with a time constant of about 0.45 ns. Until BIN is up, neither sign transistor can carry the cell's current, and the cell discharges SI (about 240 fF, mostly the drains of the 16 I switches) from its idle level of 0.9 V to 0.5 V. The phase step then arrives about 1 ns late, with an overshoot of about one step while SI charges back to its working level. Its total, near 6 ps at typical and slow_cold, lands on one edge or is split between two, depending on where it falls against the clock. So the printed figure scatters by about 2 ps with small changes anywhere in the path. At slow_cold it was 2.96 ps with 200 kohm bleeds and 4.90 ps with 400 kohm, while the sum of the two largest neighbouring moves was 5.7 and 6.1 ps.

## Faster sign bases

The sign bases now hang from a common node through 5 kohm and swing by 0.35 V (see the note on the sign bases), and a 16 fF kick from ISGN and QSGN lifts the crossed base with the sign edge. The first cell after a sign change now reaches the clock in about 0.5 ns with an overshoot under 1 ps (scratch runs before the stand-in sinks were added), and the boundary move is 4.5 ps or less at every corner. Part of what remains comes from the deliberately late sign line, which lets the cell in with the old sign for a moment and first pulls the edge back by about 1 ps.

## Code line kick

The stepped deck sees every code change land at a different offset from the latch clock edge, which the old deck never did. A code line's 1.2 V edge couples through the gate-drain capacitance of its Q switch into SQ, and the Q sign transistor passes that charge straight on to the output. When the change fell 60 to 90 ps before a rising latch clock edge, that edge moved back by up to 2.7 ps and the next one forward by that much plus the step. With the 20 um cell switches the largest move at any step was 5.99 ps at typical and 6.52 ps at slow_cold, against 6.25 ps (scratch runs of the stepped deck with the new sign bases, build/scratch/pibench/v2_*.sp). The cell switches are now 10 um (and the VM replica 2 um), which halves the charge. The switch still needs little Vgs from a vdd gate, and the Q cells' leak into the I side at slow_hot stays near 2 uA in all. A series resistor of 2 or 4 kohm in each Q switch's gate was tried as well. It removed the kick in the fourth quadrant but moved it onto later edges in the first, with a largest move of 5.7 ps at typical.

## Stepped deck, four corners

`signoff sim signoff/vistap.toml pi --corner C --samples 0` with the stepped deck (see the note on the stepped interpolator bench), the new sign bases and 10 um cell switches gives:

| Corner | Step min (ps) | Step max (ps) | INL (ps) | Boundary move (ps) | Largest move (ps) | Data clock edge (ps) | Edge clock edge (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| typical | 2.50 | 3.59 | 1.79 | 3.95 | 4.16 | 16.7 | 16.4 | 2.9 |
| slow_hot | 2.62 | 3.86 | 1.92 | 4.07 | 4.07 | 21.8 | 21.6 | 2.7 |
| slow_cold | 2.57 | 3.57 | 1.80 | 4.50 | 4.50 | 18.3 | 17.8 | 3.2 |
| fast_cold | 1.98 | 4.54 | 3.83 | 3.01 | 5.37 | 12.9 | 12.9 | 3.2 |

Every code is monotonic, and the operating-point check passed at every corner. The CPU times are user time with five to seven other simulations sharing the machine's 8 cores. An earlier version of the deck, 0.8 ns shorter, took 2.4 to 3.1 minutes. The boundary move now covers all four quadrant boundaries. Its figures are not comparable with the table above, which took the two ISGN boundaries alone with the old deck. The same deck gave 6.25 ps at typical with the old interpolator, at the QSGN boundary.

The INL at fast_cold rose from 3.35 to 3.83 ps with the kick capacitors, because they also tie the crossed bases to a stiff line at the clock frequency. No row limits the INL, and the largest step there, 4.54 ps, stays under 5 ps.

## What is left

The fast_cold margins are the thinnest: 0.46 ps on the largest step and 0.88 ps on the largest move, which is a code line kick in the fourth quadrant. In the lane, the logic launches a code change at a fixed offset from the data clock, since CK312 comes from it. If that offset falls 60 to 90 ps before a rising data clock edge, every change of code carries the kick, so the logic's launch timing should keep clear of it.
