# Capture margins at the end of the lane run

## What went wrong

In the CI run of 2026-12-20 the lane bench stopped at fast_cold after its whole transient with
"capture at 3.94286e-08 s has no data change after it". The run itself was good: measured again
from its waveforms, it had 0 errors in 320 bits.

## Cause

The first demultiplexer stage's margins take, for every CK2 edge after the settling time, the
stream's last change before it and its first change after it. A stream of 2.5 Gb/s PRBS data can
hold the same bit for several CK2 edges, and at fast_cold such a run outlasted the simulation, so
the last capture had no change after it and the measurement refused the run.

## Fix

Only the captures that lie between a stream's first and last change count, and the bench asks for
at least 40 of them in each stream; tests cover a run of equal bits at the end and a stream that
hardly changes.
