# Floating pair emitters in the interpolator

Each interpolator has four clock pairs, and the sign pairs feed current to only two of them. The emitters of the two unused pairs had no DC path at all.

## What went wrong

An unused pair's emitter floated up towards its bases, to 2.44 V at fast_cold. When its sign changed, the sign transistor turned on under a collector at that level while the cells had already pulled its emitter down, and it saw 1.88 V from collector to emitter for most of a nanosecond, beyond the 1.6 V that the kit allows. This came from a run of the pi deck's netlist at fast_cold with the code stepping 47, 48, 49 and every node saved.

## Fix

A 100 kohm rppd from each pair emitter to ground holds it near its working level (15 uA). The straight and the crossed pair of one clock carry equal bleeds, so their output currents cancel. The highest collector to emitter voltage in clkin, pi and clkdrv is now 1.36 V at fast_cold, in the clkin pairs.
