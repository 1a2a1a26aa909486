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
