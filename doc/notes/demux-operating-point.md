# Demultiplexer deck operating point

The first demux decks found no operating point. Direct Newton, both gmin steppings, source stepping and ngspice's transient operating point all failed, with the OSDI resistors printing vmax warnings and some nodes ending at NaN. A single demux_cml cell, and even a single CML pair on an hv tail, showed the cause: every net starts at 0 V, so the first Newton step puts the 100 uA bench current into a diode-connected hv unit that does not conduct yet and VBN lands far off, after which the PSP models do not come back. With VBN from an ideal source, or with resistors in place of the pair, the same circuits converged directly.

A `.nodeset` of 0.9 V on VBN makes a cell converge directly. The whole chain still needs true gmin stepping, and two more settings keep that stepping reliable:

- Both dividers start from `.ic` with their outputs high. With CKD static at t = 0 their slaves hold, and a symmetric latch that holds has its balanced state as a solution. Without a start state the dividers of one run began to toggle only after 8.6 ns.
- vdd ramps from 0 V in 0.3 ns. With vdd on, the dynamic nodes of the TSPC stages made the operating point fail even with the VBN guess. From 0 V the CMOS also starts in a known state, with the ring at A = C = 0.

In scratch runs of the final deck the operating point converged by true gmin stepping at typical, slow_hot and fast_cold and directly at slow_cold, in 20 to 40 s. The lane bench needs the same guess on VBN.
