# Taps testbench operating points

The first taps testbench swept every code with a `.control` loop of `op` commands, 128 in all. Each `op` starts from 0 V on every net, and there the first Newton step drives the npn13G2 self-heating nodes to NaN ("The temperature limiting function received NaN"). Every operating point then went through gmin stepping at about 0.45 s each, which made about 60 s of DC work a run.

Starting guesses (`.nodeset`) on the bias lines and on the fbmux, iir_driver and summer outputs made the typical operating point converge directly. At slow_hot, slow_cold and fast_cold they did not. In scratch runs at fast_cold and slow_hot, switching off self-heating in every HBT removed the NaN but not the gmin stepping, and neither ideal resistors in place of rppd, more iterations (`itl1`, `itl2`) nor KLU removed it. With the second summer taken out, the fast_cold operating point converged directly. Giving the second summer its own input or DT sources did not help, so we did not find a single device or net behind it.

## Fix

The testbench now takes its DC figures from `dc` sweeps of the code with the tap data held, one sweep for data 0 and one for data 1, so most points start from the previous one. At slow_hot each of the four sweeps still needs gmin stepping at two or three of its 32 points, and the typical corner at four points in the whole run. A nested sweep (data inside code) and a single sweep that alternated data and code steps both went back to gmin stepping at most steps. A whole run now takes 10 s at typical and 15 s at slow_hot on one thread.

## What is left

The lane will meet the same first Newton step. The starting guesses that helped here are the CML outputs of fbmux and iir_driver at vcc - 0.1 V and the summer outputs at vcc - 0.2 V.
