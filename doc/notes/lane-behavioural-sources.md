# Behavioural bench sources past their last knot

## What went wrong

After the bench's clocks, transmitter and stepped interpolator codes became B-sources (no
breakpoints, so the step follows the circuit), the slow_cold lane carried PRBS7 with 0 errors
but printed an eye of -18 mV. The clock characterisation had put the data interpolator's
code 48 at 142 ps, which is code 16's phase and not the 36 ps that the quadrant asks for, so the
code chosen from it (40) sampled about 50 ps from the pulse peak.

## Cause

A B-source's `pwl(time, ...)` does not hold its last level as a PWL voltage source does. It goes
on along its last segment. The stepped code lines ended on the 50 ps edge of the last change, so
during code 48 they ramped on at 24 V/ns and reached 44 V on the interpolator's code inputs by
the end of the deck. The transmitter's lines had the same fault but never showed it, because
their last edge lay after the end of every run.

## Fix

`behavioural_pwl` in channel/transmitter.py adds a knot one second after the last, at the last
level, and the stepped code lines use it. The tests hold that knot in both. Code 48 then came to
37.6 ps at typical, 49 to 50 ps after code 32, as the other quadrants are.
