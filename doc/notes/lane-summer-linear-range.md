# Summer linear range against the CTLE's swing

## What went wrong

The CTLE was first sized for about 0 dB at DC (250 ohm loads). In the first pulse runs of the
lane bench (two front-end copies, one flipped bit) the summer's main pair limited: on long runs
of equal bits the CTLE's output went past the main pair's linear range, so the pulse measured at
the latch D input depended on the pattern around the flipped bit and the post-cursors did not
follow the channel's. The figures of those first runs were not kept.

## Cause

The gain was placed in the wrong stage. A linear DFE needs the summer to add the taps to a
signal that it passes linearly; the CTLE's full DC swing must therefore fit in the summer's
linear range, and the summer's own gain matters less than its range.

## Fix

- CTLE loads 125 ohm a side with a shared 75 ohm to VCC: about -6 dB at DC, the peaking kept
  (the emitter network is unchanged), output common mode near vcc - 0.55 V.
- Summer main pair on a 1.4 mA tail with 2 x 100 ohm emitter degeneration: gain about 1 and
  linear to about +-0.2 V, which the CTLE reaches on long runs.

The lane bench's pulse run now gives a main cursor of 196 mV, a first post-cursor of 37 mV and a
pre-cursor of 11 mV at the latch D input at typical (the lane bench's characterisation in
`signoff sim signoff/vistap.toml lane --corner typical`, 2026-12-20).
