# Supply nets named like a parameter

## What went wrong

The first lane runs showed the interpolators dead: CKD and CKE stood still although every block
toggled in its own bench. VBL, the bias line of the interpolators' sg13_lv current cells, sat at
0 V in the lane deck while the bias block's own deck put it near 0.49 V.

## Cause

The header that signoff writes defines `.param vdd=...` and `.param vcc=...`, and the lane top
took its supplies on nets named VCC and VDD. In an instance line of about ninety nodes or more,
as the lane's own line is, ngspice 45 reads a node token that equals a parameter's name as the
parameter, so the net became the expression `{vdd}` and left the bias block's lv mirror without
its supply. Shorter instance lines, as in every block bench, are not affected.

## Fix

The lane bench names the top-level supply nets `vccpin` and `vddpin`; the lane subcircuit keeps
its port names. A parameter name is never used as a top-level net name in the benches.
