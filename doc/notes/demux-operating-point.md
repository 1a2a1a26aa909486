# Demultiplexer deck operating point

The first demux decks found no operating point. Direct Newton, both gmin steppings, source stepping and ngspice's transient operating point all failed, with the OSDI resistors printing vmax warnings and some nodes ending at NaN. A single demux_cml cell, and even a single CML pair on an hv tail, showed the cause: every net starts at 0 V, so the first Newton step puts the 100 uA bench current into a diode-connected hv unit that does not conduct yet and VBN lands far off, after which the PSP models do not come back. With VBN from an ideal source, or with resistors in place of the pair, the same circuits converged directly.

A `.nodeset` of 0.9 V on VBN makes a cell converge directly. The whole chain still needs true gmin stepping, and two more settings keep that stepping reliable:

- Both dividers started from `.ic` with their outputs high. With CKD static at t = 0 their slaves hold, and a symmetric latch that holds has its balanced state as a solution. Without a start state the dividers of one run began to toggle only after 8.6 ns. The master's loads now differ by 2% (note on the divider start in the lane), and the `.ic` is gone, see below.
- vdd ramps from 0 V in 0.3 ns. With vdd on, the dynamic nodes of the TSPC stages made the operating point fail even with the VBN guess. From 0 V the CMOS also starts in a known state, with the ring at A = C = 0.

In scratch runs of the final deck the operating point converged by true gmin stepping at typical, slow_hot and fast_cold and directly at slow_cold, in 20 to 40 s. The lane bench needs the same guess on VBN.

## With the larger dividers

The dividers that drive 25 ps clock edges (note on the demultiplexer clock edges) have about twice the devices of the first ones, and a kicked pull-down with its own bias on each clock line. With them the deck failed in two ways:

- With the dividers' outputs forced by `.ic`, the transient's operating point of one version of the dividers failed at slow_hot ("timestep too small", trouble with xdiv1.xqm1), while the plain `op` of the operating-point check converged. Without the `.ic`, or with the same values as `.nodeset`, the final version converged at slow_hot and gave the same figures both ways, so the `.ic` was dropped.
- At typical the plain `op` failed after dynamic and true gmin stepping and source stepping, with every node at NaN, in 8 CPU minutes. Nodesets on the pull-downs' bias nodes did not help, nor did 200 gmin and source steps. The same CML chain without the CMOS cells converged by true gmin stepping in 8 s, and without the kicked pull-downs the whole deck converged by source stepping. With vdd at 0 V for the operating point, the CMOS sample and latch nodes have no DC path, and `.options rshunt=1e9` gives them one: the deck then converged by true gmin stepping, to the same clock levels as the CML chain alone within 0.1 mV.

The deck now sets `rshunt=1e9`, within the 1 Gohm floor of the plan. Runs: scratch copies of the deck's operating point at typical under build/scratch/cmlclk/optest/.
