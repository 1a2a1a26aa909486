# Divider start-up in the lane

## What went wrong

With the lane's operating point taken from 0 V, the first div2_cml stayed in its balanced state:
CK2 was 0.0 V differential at the operating point and still 0.0 V 0.2 ns into the transient, with
CKD running (scratch run of the lane deck at typical). The demultiplexer deck had avoided this with
`.ic` lines that start both dividers decided; an earlier demux run without them began to toggle
only after 8.6 ns.

## Cause

A perfectly symmetric CML divider keeps its balanced state under a differential clock, because
nothing in the simulation breaks the symmetry. On silicon, mismatch and noise do. At the
operating point the clock is balanced too (the bench couples it through capacitors), and then
the balanced state is the divider's only DC solution, so no starting guess can pick a decided one.

## Fix

The master latch's load on the MP side is 2% longer than on the MN side. The imbalance is an
offset of about 2.5 mV against the 0.24 V swing, which moves the divided clock's edges by well
under a picosecond, and the divider leaves the balanced state at once: CK2 rose first 0.77 ns into
the lane's transient, with CKD itself settled from about 0.5 ns (scratch run, 2 ns, typical).
