# Lane operating point at the slow corners

## What went wrong

In the CI run of 2026-12-20 (`bash .ci/run` on a clean clone) the lane bench failed at both slow
corners before its transient:

- slow_hot: the clock-path characterisation deck at PI code 0 ("Transient op failed, timestep
  too small"), with the starting guesses that every characterisation deck then used;
- slow_cold: the whole lane's operating point, from 0 V with no guesses. Dynamic and true gmin
  stepping and source stepping failed, and ngspice's transient operating point stopped at
  "trouble with xlane.xctle.xqp", the CTLE's input transistor.

Scratch runs of the same decks showed that the slow_hot clock deck converges from 0 V with no
guesses (true gmin stepping, 25 s), and that the whole lane at slow_hot fails from 0 V the same
way as at slow_cold (about 4 CPU minutes), while with the guesses both slow corners were still
in true gmin stepping after several minutes when the runs were stopped.

## Fix so far

A characterisation deck whose operating point fails with the guesses now runs once more without
them. The whole lane's operating point at the slow corners is still open: the rows of the lane at
slow_hot and slow_cold stand in `signoff/pending`. The cause has not been found; the CTLE input
pair is where ngspice's last attempt stopped, not a proven cause.
