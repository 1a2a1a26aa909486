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
them. In the next CI run that let the slow_hot clock deck at PI code 0 through, but the deck at
code 16 failed both ways, so the lane bench still stops at slow_hot before its transient.

A transient operating point with short steps (`optran 0 0 0 5p 3n 0`) converged at all four
corners in about a minute in scratch runs, but it is not a DC solution: after 3 ns the bias lines
(VBL charges 2 pF from 20 uA) had not settled and the clocks did not toggle. With 1 ns steps to
200 ns it failed at typical and slow_cold ("Transient op failed, timestep too small").

The operating points at the slow corners are still open: the rows of the lane at slow_hot and
slow_cold stand in `signoff/pending`. The cause has not been found; the CTLE input pair is where
ngspice's last attempt stopped at slow_cold, not a proven cause.
