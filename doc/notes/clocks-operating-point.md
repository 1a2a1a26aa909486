# Operating points with latches

A CML latch that holds, or whose clock sits balanced, has two stable states, and Newton's method can fail between them.

## What went wrong

The first pi deck loaded each clock driver with a real latch. Across the 64 codes, 5 or 6 operating points failed ("Transient op failed, timestep too small"), at codes that moved whenever the circuit changed. Without the two latches all 64 converged. Raising gmin or adding rshunt made it worse, and a nodeset on the latch outputs did not help. In the latch deck a nodeset on the held latch D, meant to pick its state, made the operating point fail where it had converged without it.

## Fix

The pi deck stands in for the latch clock pins with capacitors, 11 fF a pin, from the charge that one latch clock pin takes over an edge (9 fF). The latch deck has no nodeset; its 16 mismatch samples and the four corners converge.

The lane will hold ten latches and the demultiplexer latches at its operating point, so it may meet the same failures.
