# Overshoot on the dynamic nodes of the CMOS demultiplexer

## What went wrong

demux_cmos and clkdiv_cmos are built from true single-phase-clock flip-flops and one latch of the same kind. In a full-lane transient at typical, lv devices in both cells saw more than the 1.32 V that the project allows. The worst was 1.480 V on xm26 (d-g) of demux_cmos, and clkdiv_cmos reached 1.397 V on xmc5. The same figure, 1.480 V on `xm03.xm26` d-g, comes out of a copy of the demux bench at typical with every node of the CMOS cells saved, and that run has 0 errors. The fix is not done yet, and both circuit files are still as they were.

## Cause

Every stage has nodes that float for part of the cycle: the output of each flip-flop while its clock is low, the precharged node while the clock is high and the first stage has turned off, and the internal nodes of every two-transistor stack. Each of them has only about 2 fF of its own devices, and an edge that arrives while the node floats couples into it through the overlap and channel charge of the neighbouring gates. Both clock edges and data edges do this. Here is one case from the run below. D falls while PH0 is high and m0x floats at 0, so D's edge pulls m0x to -0.14 V and PH0's falling edge takes it on to -0.21 V. The floating output s0 then sits at -0.10 V until PH0 rises again.

In that run the nodes went this far past the rails (worst over the 16 instances, mV above vdd and below ground):

| Node | Above vdd | Below ground |
|---|---|---|
| s0, s1, s2 | 190 to 230 | 150 to 220 |
| m0y, m1y | 123 | 234 |
| m2x | 215 | 161 |
| m0c, m1c (stack) | | 395 |
| mq0a to mq3a (stack) | 220 to 230 | |
| max, mcx in clkdiv_cmos | 72 to 82 | 180 to 189 |

At fast_cold (vdd 1.26 V) the budget is 60 mV for the sum of the excursions on a device's two terminals. Because several terminal pairs join a node that goes above vdd to one that goes below ground, each node must stay within about 25 mV.

## Attempted fix

We tried 20 fF of cparasitic on every dynamic node (stack nodes included), 15 fF on db and no change to the MOS count. For the voltage check we used a small deck with clkdiv_cmos fed by an ideal 1.25 GHz clock (40 ps edges), all 16 demux_cmos instances driven by ideal random data (14 ns, checked after 1 ns):

| Case | typical | fast_cold | slow_cold |
|---|---|---|---|
| original cells | 1.494 V (xm26 d-g) | | |
| 20 fF everywhere | 1.243 V | 1.307 V | 1.185 V |

With the caps, every node of demux_cmos stays within about 30 mV of the rails. What is left comes from static nodes: the phase lines overshoot by 25 mV and db by 20 mV. That part works. The function does not.

The demux bench tells a different story:

| Case (demux bench, typical) | Errors of 448 | Highest lv voltage | Output change after CK312 falls |
|---|---|---|---|
| original cells | 0 | 1.480 V | 55 to 104 ps |
| 20 fF on demux_cmos and clkdiv_cmos | 168 | 1.243 V | 50 to 355 ps |
| 20 fF on demux_cmos, 5 fF on clkdiv_cmos stacks | 93 | 1.282 V (xclk.xma5) | 50 to 352 ps |
| 20 fF on demux_cmos, 10 fF on clkdiv_cmos stacks | 95 | 1.259 V (xclk.xma8) | 50 to 360 ps |

With 20 fF on its nodes, clkdiv_cmos stops dividing. At 1.25 GHz its stages have only 400 ps per half period, and a and c stall between the rails. With less capacitance in the divider, the demultiplexer still makes errors, so 20 fF on every node of demux_cmos also breaks the flip-flops. The outputs now change up to 360 ps after CK312 falls, where they took 104 ps before. The likely cause is that the precharged node no longer evaluates ahead of the output stage. In the small deck at fast_cold, clkdiv_cmos still reaches 1.346 V with 5 fF and 1.326 V with 10 fF. Its outputs a and c go 65 mV past the rails, kicked by the gates of the phase drivers.

## Next steps

- Size the capacitance per node instead of using 20 fF everywhere. The precharged nodes (m0y, mq0y and the rest) must stay fast enough to evaluate before the output stage, and the stack nodes and the outputs s0 to s2 can take more.
- Swap the stacks so that the clocked device sits at the rail and not next to the node that floats.
- In clkdiv_cmos, which is placed only once, the MOS count hardly matters. Its two flip-flops can become static, or a and c can drive the phase drivers through a buffer.
- After every change, check the errors in the demux bench at typical and at fast_cold.
