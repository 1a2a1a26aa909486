# Taps testbench operating points

The first taps testbench swept every code with a `.control` loop of `op` commands, 128 in all. Each `op` starts from 0 V on every net, and there the first Newton step drives the npn13G2 self-heating nodes to NaN ("The temperature limiting function received NaN"). Every operating point then went through gmin stepping at about 0.45 s each, which made about 60 s of DC work a run.

Starting guesses (`.nodeset`) on the bias lines and on the fbmux, iir_driver and summer outputs made the typical operating point converge directly. At slow_hot, slow_cold and fast_cold they did not. In scratch runs at fast_cold and slow_hot, switching off self-heating in every HBT removed the NaN but not the gmin stepping, and neither ideal resistors in place of rppd, more iterations (`itl1`, `itl2`) nor KLU removed it. With the second summer taken out, the fast_cold operating point converged directly. Giving the second summer its own input or DT sources did not help, so we did not find a single device or net behind it.

## Fix

The testbench now takes its DC figures from `dc` sweeps of the code with the tap data held, one sweep for data 0 and one for data 1, so most points start from the previous one. At slow_hot each of the four sweeps still needs gmin stepping at two or three of its 32 points, and the typical corner at four points in the whole run. A nested sweep (data inside code) and a single sweep that alternated data and code steps both went back to gmin stepping at most steps. A whole run now takes 10 s at typical and 15 s at slow_hot on one thread.

## On the dfe block

When the testbench moved onto the dfe block, with the real bias block, latches D and E on both summers and the clock behind 50 ohm, the same sweeps fell back to source stepping at fast_cold, at the first point of each sweep and at the 15 to 16 code step. The old circuits in the new testbench did the same, so the testbench rather than the circuit changes tipped it. Source stepping inside a `dc` sweep once returned a state in which the fbmux select and data sources were at other values than their DC ones: the IIR sweep with data 0 gave the output of data 1 at code 16, and `iir_min_step_mv` came out at -81.7 mV (`signoff sim signoff/vistap.toml taps --corner fast_cold --samples 0`, an intermediate version of the deck). After that, the transient's own operating point failed at typical ("Transient op failed, timestep too small").

Three changes together made every operating point of the run converge in dynamic gmin stepping at most, at all four corners:

- One `dc` sweep per tap. A sweep value u takes the code from 0 to 31 with the data at 0 (u = 0 to 31), turns the data from 0 to 1 (u = 31.5 to 32.5), and takes the code back down (code = 64 - u), in steps of 0.1. Between integer codes the bits move as linear ramps, so no point is more than a small step from its neighbour, and the figures are read at the integer codes.
- `.options rshunt=1e9`, which the lane also uses.
- Starting guesses on every net next to an HBT emitter: the summers' main and IIR pair emitters, the cascode base line and DT bases, the filter and its followers, the DAC outputs, fbmux and the latches' emitter nodes, each as an offset from vcc or the input common mode.

A run now takes about 35 CPU s a corner.

## What is left

The lane will meet the same first Newton step. The starting guesses that helped here are the CML outputs of fbmux and iir_driver at vcc - 0.1 V, the summer outputs at vcc - 0.2 V, and the emitter nodes listed above. Not done: no run has shown whether source stepping in the lane's own operating points can land on such a state.
