# Latch clock edges

The data clock driver carries 11 latch clock pairs and 300 um of route, about 170 fF a side, and its 20-80% edges must stay under 25 ps at every corner. It gets its input from the interpolator, whose edges are 40 to 50 ps because it must round its clocks for even phase steps.

## What went wrong

A single CML stage with followers, 3.0 mA in all, gave 20 to 22 ps with the 30 ps edges of a bench source but 24 to 28 ps behind the real interpolator, and 27.6 ps at slow_hot (pi deck, data clock at code 0). One stage gains only three from a 45 ps input at 105 C, and the followers added 6 ps of slewing into the load. Moving current between the stage and the followers changed little. Followers whose tails were cross-coupled or capacitively boosted were slower still, because the coupling loaded the stage before them.

## Fix

The driver now has three gain stages and the followers, with the latch clock swing lowered to 0.155 V a side (the level table asks for at least 0.15 V). The data driver runs 0.4 mA in each stage and 0.9 mA in each follower (3.0 mA), the edge driver 0.2 mA and 0.3 mA (1.2 mA). At typical the operating point draws 3.3 and 1.33 mA, because the hv tails carry about 10% more than their unit current with 1.5 V on the drain. The pi deck gives:

| Corner | Data clock edge (ps) | Edge clock edge (ps) |
|---|---|---|
| typical | 18.2 | 16.6 |
| slow_hot | 23.5 | 21.5 |
| slow_cold | 20.9 | 18.6 |
| fast_cold | 14.3 | 13.5 |

from `signoff sim signoff/vistap.toml pi --corner <corner>`, differential 20-80% at code 0 with capacitors for the latch clock pins (11 fF a pin). The slow_hot margin is 1.5 ps.

## Real latch loads

The pi deck now loads the drivers with the real latches (11 on the data clock, 2 on the edge clock) instead of 11 fF capacitors, and clkin rounds its outputs with 240 fF instead of 200 fF. The real clock pins load the drivers less than the capacitors did, and the edges are faster at every corner:

| Corner | Data clock edge (ps) | Edge clock edge (ps) | Data clock swing (mVppd) |
|---|---|---|---|
| typical | 16.9 | 16.4 | 304 |
| slow_hot | 21.9 | 21.7 | 315 |
| slow_cold | 18.4 | 17.9 | 325 |
| fast_cold | 13.1 | 12.9 | 294 |

from `signoff sim build/scratch/clock/clock.toml pi --corner <corner> --samples 0` (signoff/vistap.toml with the operating-point check as `post`), differential 20-80% at code 0. The slow_hot margin is now 3.1 ps.

