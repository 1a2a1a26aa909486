# IIR tail against the linear filter

The taps testbench drives an isolated 1 through fbmux, iir_driver and iir_filter at IIR code 31 and TAUCODE 7, and compares the summer output at 2, 3 and 4 UI after the fbmux output rises with an ideal single-pole filter. The reference has the measured time constant and is driven by a pulse as wide as the fbmux output pulse (0.98 UI). Both are given as a share of the settled IIR step.

In a scratch run of an early version of the testbench, with 0.5 mA in each tail of the summer's IIR pair, the transistors gave 13.7, 11.3 and 9.2% where the linear filter gave 14.5, 11.9 and 9.7%, that is 5% low. The same setup at IIR code 8 was only 1% low, so most of the gap grows with the filter swing. A DC sweep of the summer with ideal sources on its IIR inputs put the pair's incremental gain at the ends of the +-0.24 V swing 6% below its mean gain, from the re of the HBTs with 0.3 mA of each 0.5 mA tail steered.

## Fix

The IIR pair's tails went up to 0.6 mA a side, and the main pair's tail down from 1.2 to 1.1 mA to hold the summer near 2.9 mA. The same DC sweep now puts the gain at the ends 3% below the mean. `signoff sim signoff/vistap.toml taps --corner typical` gives 13.37, 11.10 and 9.22% against 13.88, 11.52 and 9.56% from the linear filter, 3.6% low, and the slow_hot, slow_cold and fast_cold corners of the same command are 3.8 to 4.3% low.

## What is left

At the emitter-follower output the tail is already 2% below a linear filter with that node's own time constant (13.52 against 13.80% at 2 UI), at code 8 as at code 31. That part comes before the pair, because the filter sees a current pulse shaped by the fbmux output and the driver's collector rather than an ideal 1 UI rectangle. At code 31 the pair's compression also shortens the time constant measured at the summer output from 5.40 to 5.34 UI, and that accounts for the rest. These figures come from scratch transients of the taps testbench with a 2 ps step, not from the bench itself. The model should take the IIR tap's step responses from the transistors, as the characterisation plans, rather than the linear formula.
