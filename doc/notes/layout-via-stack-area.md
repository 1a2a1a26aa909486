# Via stacks under the metal area rules

The first drawings of summer, tap_dac and iir_filter failed DRC on M1.d (Metal1 area at least
0.09 um2) and M2.d to M4.d (0.144 um2) wherever a via stack stood alone. The kit's via_stack
PCell draws pads of 0.29 x 0.2 um on the metals between its bottom and top layer (0.058 um2), and
a Metal1 pad on a MOS PCell's 0.16 um wide source or drain head is smaller still. A pad of
0.29 x 0.31 um (0.0899 um2) also fails M1.d.

## Fix

Every via stack that passes through a metal without a wire on it gets a pad of the minimum area
there: 0.4 x 0.4 um on Metal2 to Metal4 and at least 0.3 x 0.32 um on Metal1. The sub-blocks each
draw it in their own `stack` or `via` helper, and the dfe level's `stack` in `layout/dfe.py` adds
0.8 um pads on every metal between the two it joins. A two-column stack from Metal1 leaves a
0.14 um2 Metal2 island, so stacks that stand alone are 2 x 2 or 3 x 1.
