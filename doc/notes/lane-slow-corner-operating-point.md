# Lane operating point at the slow corners

## What went wrong

In the CI run of 2026-12-20 on the first lane the lane bench failed at both slow corners before
its transient:

- slow_hot: the clock-path characterisation deck at PI code 16 ("Transient op failed, timestep
  too small"), with and without the starting guesses that every characterisation deck then used;
- slow_cold: the whole lane's operating point, from 0 V with no guesses. Dynamic and true gmin
  stepping and source stepping failed, and ngspice's transient operating point stopped at
  "trouble with xlane.xctle.xqp", the CTLE's input transistor.

A retry without guesses and `optran 0 0 0 5p 3n 0` were tried then and are not fixes (the
transient operating point ended before the bias lines had settled).

## Cause

The problem is numerical, not headroom. From 0 V, Newton's first steps put HBT bases far above
their collectors, the self-heating node gets NaN, and the stepping methods wander: the lane has
nodes that only rshunt holds (idle interpolator sides, off DAC cells, dynamic CMOS nodes) and
latches and dividers that are bistable under the balanced clocks of an operating point. Guesses
of decided states did not help, because with balanced clocks a latch's decided state is only one
of its DC answers, and the guesses left the devices' internal nodes at 0 V anyway.

## Fix

The circuits first lost their ill-posed nodes: idle interpolator sides and off DAC cells keep a
DC path through bleeds of 1 to 3 uA (doc/notes/clocks-interpolator-idle-bleed.md,
doc/notes/taps-dac-bleeds.md). The CMOS demultiplexer's storage nodes stay dynamic, as the plan
allows.

Every deck of the lane bench then starts from its own supply ramp. A start run of the same deck
ramps every DC source (supplies, IREF, codes, held bench levels) from 0 V in 5 ns with `uic`,
holds clocks and pattern sources at their first value, leaves out the transmitter, and runs to
1.5 us, when VBN (10 kohm into 22 pF) has settled. Only its last points are saved. Its last point
becomes the `.ic` of the deck's transient (or the `.nodeset` of an operating point). Under KLU,
`rshunt = 1e9` gives every node a diagonal, so the initial conditions are taken on nodes that only
OSDI devices touch. From 0 V all nodes and devices, internal ones included, are consistent, so the
ramp is the continuation that the plan asks for. The transmitter's coupling capacitors are not in
the start and take their operating point in the deck's own first solution.

Three things had to be added before the start ran at every corner:

- Metastable latches. With balanced summers every latch sat metastable until the rising bias
  tipped it, at a random moment and with full regeneration inside one step, and the start ended
  on "The temperature limiting function received NaN" (an edge clock driver follower at
  slow_cold, 197 ns in). A current of 0.2 mA across the CTLE outputs during the start decides
  every data and edge latch. It is released 10 ps into the run.
- Sign pairs of the interpolators. With a sign set, the sign pairs stopped several starts on a
  NaN temperature while VBL rose. The start holds both interpolators at codes with no sign set
  (data 0, edge 16), and the run steps them to their own codes within a nanosecond.
- Self-heating in the clock path. The NaN came back in clock-path HBTs (clkdrv followers and
  interpolator sign pairs). Self-heating is off (`selft=0`) in pi and clkdrv, whose only effect
  is on the clock's delay, which the interpolator code takes up. The data path keeps it.
- Divider oscillation. The fast_cold start still failed, at 242 ns with 5 ns steps and at 396 ns
  with 1 ns steps, and at typical a start failed at 530 ns, each time with "Timestep too small".
  The same point failed without KLU, with 1 ns steps, with backward Euler and with a tighter
  reltol. Resumed from its state at 529 ns with 1 ps steps, the deck showed why: under the
  start's balanced clocks each CML divider is a two-latch ring, and once VBN is nearly up it
  oscillates near 9 GHz (CK2 toggled every 108 ps), which no start step follows. The start now
  holds the latch clocks decided with 0.5 mA across each interpolator's outputs (200 mV
  differential on their 200 ohm loads), released 10 ps into the run; 1 mA lifted a load 51 mV
  above vcc at slow_cold, which the operating-point check rejects. Holding the clocks at the
  pins instead (2 mA
  across each pair) failed at three corners, because the pins' common mode charges through the
  bench's coupling capacitors for most of the start.
- Step. With the clocks held, starts with 5 ns steps still failed at typical and slow_hot near
  170 to 200 ns, at a moment that moved with the saved window, so the failure follows the step
  sequence rather than the circuit. With 1 ns steps the start completed at all four corners,
  in 48 to 72 CPU s.
- Fallback. A start that fails all the same is run once more with self-heating off in every HBT.
  Its thermal nodes then take no initial state, so the deck's first solution heats every device
  at the start's voltages. The bench's run folder shows which form ran (`*_start.log` and
  `*_start_cold.log`).

Every deck then checks its operating point (the bias lines against a reference bias block
within 5%, every HBT collector within its rails), so a stepped answer that is not physical stops
the bench. The lane bench started and ran to its figures at all four corners in the scratch runs
of 2026-12-20 (build/scratch, not kept), and the CI run named in the README is the record.
