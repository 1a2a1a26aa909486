# Operating points with latches

A CML latch that holds, or whose clock sits balanced, has two stable states, and Newton's method can fail between them.

## What went wrong

The first pi deck loaded each clock driver with a real latch. Across the 64 codes, 5 or 6 operating points failed ("Transient op failed, timestep too small"), at codes that moved whenever the circuit changed. Without the two latches all 64 converged. Raising gmin or adding rshunt made it worse, and a nodeset on the latch outputs did not help. In the latch deck a nodeset on the held latch D, meant to pick its state, made the operating point fail where it had converged without it.

## Fix

The latch deck has no nodeset; its 16 mismatch samples and the four corners converge.

The pi deck first stood in for the latch clock pins with capacitors (11 fF a pin). It now carries the real loads, 11 latches on the data clock and 2 on the edge clock, wired as in the lane. Each latch's data is held at a fixed sign: the data and edge latches take a summer stand-in of +-50 mV a side through 150 ohm at vcc - 0.25 V, and the retiming latches and the three stand-ins for the fbmux and divider clock pairs take the outputs of the latches before them. A latch whose track pair is fully steered has one state even while its clock sits balanced, which it does at the operating point because the bench clocks start at zero. All 64 operating points of the deck and those of both boundary runs now converge at the four corners, each after dynamic gmin stepping, in `signoff sim build/scratch/clock/clock.toml pi --corner C --samples 0` (signoff/vistap.toml with the operating-point check as `post`, which passed at every corner).

The real loads cost CPU time: the deck took 10.6 to 11.5 CPU minutes at each corner, against 2.9 at typical with the capacitors. Nearly all of it went to the 64 transients of 1 ns at a 2 ps step, and the operating points took about 2 s each. The deck now steps the code in one transient from a single operating point at code 0 (see the note on the stepped interpolator bench), which converges under KLU at the four corners with the same fixed-sign latch data.

## What is left

The lane holds ten latches and the demultiplexer latches at its operating point with balanced data, so it may still meet the same failures.
