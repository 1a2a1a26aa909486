# Adaptation settling over the dividers' start states

The model bench trained at one word boundary (rotation 11) and one set of latch offsets (seed 1),
and there it settled in 5 to 6 us at every corner. A die can start its dividers in any of 16
states and has its own offsets. Over the 16 rotations and seeds 1 to 3, the logic of commit
5bddeeb settled in up to 17.38 us at typical and 15.23 us at fast_cold, and at slow_cold most
seed 3 starts never settled within 20 us. At fast_cold 5 of the 48 shipped bring-ups (registers
at their reset values) ended in the adapt time-out, so the lane never reached track. The model
bench now runs all 48 starts at every corner (rows `adaptation_settled_every_start` and
`bringup_every_start`).

## Causes

Traces of the window sums at the worst starts showed three faults, the second and third only once
the first was mended. A fourth came with the mends.

1. The time constant was read at d[n-5]. There the characterised IIR response at a fixed code
   hardly depends on TAUCODE (0.02 mV from TAUCODE 3 to 7 on the typical parameters), so its
   rule wandered. Its steps moved the response at d[n-2] far more (3.8 mV from TAUCODE 3 to 7),
   and the DT and IIR rules followed them. At typical, seed 2, rotation 11, the time constant
   went from 3 to 7 and back three times before all three rules were quiet together (17.38 us).
2. At fast_cold one DT step moves the window sum by about 265 while the dead zone is 64. With
   the balance between codes 1 and 2 the sums at the two codes were +140 and -125, both past the
   doubled dead zone of a step back, so DT dithered for ever (seed 3, rotation 5).
3. At slow_hot, seed 3, rotation 7, DT stepped two codes at a time between 0 and 2 across its
   balance at 1, because each sum was past four dead zones.
4. With the IIR amplitude starting at code 12, at slow_hot it first stepped down to 9 while the
   time constant was still short, and then the time constant rose to 7. The IIR sums at code 9
   stood at 51 to 60, past the dead zone of 32 but not past the 64 that a step back needs, so
   the amplitude stayed two codes low. The adaptation penalty at slow_hot rose from 6.0% to
   10.7%, over the plan's 10%.

## Fix

- The time constant is read at d[n-7], where the response rises from 1.6 to 2.2 mV between
  TAUCODE 3 and 7 at typical (1.5 to 2.7 mV at fast_cold, IIR code 23). We first tried d[n-8].
  It worked at fast_cold but ran the time constant to code 0 at typical, seed 4. The reason is
  that on PRBS7 every transition has d[n-8] equal to the inverse of d[n-6], so that rule read
  another residual. On transitions d[n-7] is uncorrelated with each of d[n-2] to d[n-12].
- The time constant's dead zone is halved like the IIR amplitude's, instead of quartered, now
  that its steps move its own residual.
- A step back needs a sum larger than the one that made the last single step, so a rule settles
  on the nearer of the two codes around its balance. A step back is always a single code. A step
  of another rule clears a rule's memory of its last step, so a code that was left on one side of
  a moved balance steps back past the plain dead zone (slow_hot penalty 6.0% again). This
  clearing later let the rules step in a cycle at 105 C, and now only a time-constant step
  clears the IIR rule's memory (note on adaptation stepping in a cycle at 105 C).
- The IIR amplitude starts at code 12 instead of 0. The slow corners settle at 9 to 15 and
  fast_cold at 19 to 23 (seeds 1 to 6), so the climb from reset is shorter. Before the fourth
  mend, over typical, slow_hot and fast_cold with seeds 1 to 6, the worst settling was 7.14 us
  with a reset at 0, 6.22 us at 16 and 5.50 us at 12.
- TIMEOUT_ADAPT resets to 3125 cycles (10 us) instead of 2500. Adapt begins about 1 us after
  reset, so the shipped bring-up never gives up on a settling that the specification allows.

## Runs

The sweeps ran the logic bench with the parameters that `make model` wrote at each corner (the
characterisation does not depend on the logic); the first sweeps at typical used the committed
test case `tests/cases/model/typical.params` instead. With all four mends, the 48 starts of the
bench settle within 5.19 us (typical), 5.81 (slow_hot), 5.71 (slow_cold) and 6.32 (fast_cold), and
every shipped bring-up reaches track; the model bench of the CI run of 49c1b23, on parameters
characterised with the dfe extracted, printed the same figures. Seeds 4 to 8, which the bench does not run, settle within 7.65 us
(fast_cold, seed 7, rotation 14) with no failed bring-up. At rotation 11 and seed 1 the
adaptation penalty, computed as the model bench does, is 2.80% (typical), 6.02% (slow_hot), 4.93%
(slow_cold) and 2.95% (fast_cold). The settled codes still spread over the starts (at typical,
seeds 1 to 6, IIR 13 to 18 and TAUCODE 4 to 7), because the amplitude and the time constant trade
against each other along a shallow valley.
