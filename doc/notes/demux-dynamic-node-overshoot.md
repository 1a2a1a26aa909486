# Overshoot on the dynamic nodes of the CMOS demultiplexer

## What went wrong

demux_cmos and clkdiv_cmos were built from true single-phase-clock flip-flops and one latch of the same kind. In a full-lane transient at typical, lv devices in both cells saw more than the 1.32 V that the project allows: 1.480 V on xm26 (d-g) of demux_cmos and 1.397 V on xmc5 of clkdiv_cmos. A copy of the demux bench at typical with every node of the CMOS cells saved gave the same 1.480 V, with no errors. At fast_cold the lane reached 1.56 V.

## Cause

Every stage had nodes that float for part of the cycle: the output of each flip-flop while its clock is low, the precharged node while the clock is high, and the internal nodes of every two-transistor stack. Each of them had about 2 fF of its own, and an edge that arrives while the node floats couples into it through the overlap and channel charge of the neighbouring gates. Both clock and data edges did this. For example, D falls while PH0 is high and m0x floats at 0, so D's edge pulls m0x to -0.14 V and PH0's falling edge takes it on to -0.21 V.

| Node (worst of 16, typical) | Above vdd | Below ground |
|---|---|---|
| s0, s1, s2 | 190 to 230 mV | 150 to 220 mV |
| m0y, m1y | 123 mV | 234 mV |
| m2x | 215 mV | 161 mV |
| m0c, m1c (stack) | | 395 mV |
| mq0a to mq3a (stack) | 220 to 230 mV | |
| max, mcx in clkdiv_cmos | 72 to 82 mV | 180 to 189 mV |

A first attempt put 20 fF of cparasitic on every dynamic node. It kept the nodes within 30 mV of the rails, but clkdiv_cmos stopped dividing and the demultiplexer made 93 to 168 errors in the demux bench at typical, because the precharged nodes no longer evaluated ahead of the output stages.

## The new design

### demux_cmos

The cell is built of switches into capacitors, with no stacked transistors and nothing that precharges. clkdiv_cmos gives it four windows, each a complementary pair that is open for 400 ps (PHkP high, PHkN low), one 1.25 GHz period after the other.

| Stage | Devices | Holds |
|---|---|---|
| sample k (k = 0 to 2) | switch 0.3/0.3 um into 6 fF cap_cmim, inverter | bit k, taken as PHk closes |
| bit 3 | inverter on D with 5 fF | D inverted |
| output latch k (k = 0 to 3) | smallest switch on PH3, inverter 0.4/0.8 um | bit k from the PH3 window to the next |

The PH3 window moves bits 0 to 2 into the output latches and takes bit 3 from D directly, so the outputs change as PH3 opens, which is as CK312 falls, and bit 3 is taken as PH3 closes. A held node is separated from D, or from a sample that is changing, by a switch that is off, so data edges no longer reach it; what is left is the charge of its own switch as the window closes, which the capacitor keeps to about 25 mV at fast_cold. The cell holds 30 transistors and four cap_cmim, against 62 transistors before, and 7 floating nodes against about 20.

The inverters between the samples and the output latches are what full levels on the output latches cost. A 22-transistor cell without them, which moved the samples into the output latches by charge sharing, failed at slow_hot (see the note on charge sharing).

### clkdiv_cmos

The divider is static throughout: a twisted ring of switch-and-inverter latches, a decoder of the next state, a latch per window that holds it, and a switch per window that passes the window clock ckw while that latch holds. Windows open and close with CK alone, and the ring changes only while every window is closed. Its 232 transistors and 26 cap_cmim are placed once. Two things set the sizes, and each has its own note:

- Driven nodes overshoot the rails through their input's gate-drain overlap, by 60 to 160 mV at fast_cold with ordinary fan-outs. Small cap_cmim loads hold the internal edges near 45 ps at fast_cold, and a cross-coupled pair holds the two latch clocks within 10 ps of each other.
- Those loads slow every stage at the slow corners, so the next state is decoded one stage after the masters and the windows run on a copy of the clock two stages later than the latches.

CK312 is the ring's c, latched while ck1 is high, so it falls as the PH3 window opens.

### cml2cmos

Its output stage is now driven by the smallest inverter (0.15/0.3 um), which slows the edges on its gates and brings OUT from 40 to 28 mV over vdd at fast_cold. Everything else is as before.

### Order of the bits

Output k still holds the bit of the k-th of four consecutive samples, and the ring still has the four states of the old one, so benches/measure/demux_map.py and its test are unchanged. The demux bench finds the same word offsets as before at every corner (14, 13, 14 and 13).

## Results

The demux bench (`signoff sim signoff/vistap.toml demux --corner C --samples 0`, run with `--out build/scratch/cmos/bench/C`) with the new cells:

| Corner | Errors of 448 | Outputs change after CK312 falls | Setup to CK312 rising | Hold after it | demux_vdd_ma |
|---|---|---|---|---|---|
| typical | 0 | 235 to 321 ps | 1242 ps | 1869 ps | 1.981 |
| fast_cold | 0 | 159 to 338 ps | 1238 ps | 1782 ps | 2.696 |
| slow_hot | 0 | 337 to 412 ps | 1135 ps | 1989 ps | 1.564 |
| slow_cold | 0 | 328 to 407 ps | 1136 ps | 1985 ps | 1.347 |

Before the change the bench at typical gave 0 errors, outputs 55 to 104 ps after CK312 fell, 1555 ps of setup, 1595 ps of hold and 1.890 mA. The outputs now change later, because they follow the PH3 window through a switch and an inverter and Q3 follows D while the window is open.

The deck saves only the nets it measures and prints no lv figure, so the highest lv voltage comes from a copy of each run above with every node saved (build/scratch/cmos/gen/lvcopy.py and lvbench.py, under build/scratch/cmos/lv/):

| Corner | Highest lv voltage | Device | clkdiv_cmos | demux_cmos | cml2cmos |
|---|---|---|---|---|---|
| typical | 1.252 V | xm10.xt3n (d-s) | 1.248 V | 1.252 V | 1.226 V |
| fast_cold | 1.313 V | xclk.xsp2an (d-g) | 1.313 V | 1.313 V | 1.285 V |
| slow_hot | 1.192 V | xclk.xck2n (d-s) | 1.192 V | 1.184 V | 1.166 V |
| slow_cold | 1.223 V | xclk.xsn3qn (d-s) | 1.223 V | 1.195 V | 1.177 V |

The scratch chain deck (build/scratch/cmos/gen/chain_gen.py: clkdiv_cmos behind a cml2cmos clock converter, 16 demux_cmos behind their own converters, random data, 14 ns) splits vdd's current between the blocks at typical:

| Block | Before | After |
|---|---|---|
| 17 cml2cmos | 1.073 mA | 1.098 mA |
| clkdiv_cmos | 0.441 mA | 0.678 mA |
| 16 demux_cmos | 0.426 mA | 0.247 mA |
| all | 1.941 mA | 2.023 mA |

The divider's loads and eight window lines cost more than the leaner cells save, 0.08 mA in all, which is 0.01 pJ/bit.

## What is left

- The rule holds at fast_cold with about 7 mV to spare. Many nodes sit 25 to 40 mV past a rail, and a device between two of them reaches 1.31 V; the note on inverter overshoot explains why more margin would need slower edges everywhere.
- At the slow corners the samples reach only 70 to 72% of vdd for a one (18 to 19% for a zero) before their window closes, because a 400 ps window is short for a 6 fF sample behind 0.3 um switches there. No run made an error, but that margin is thin.
- With vdd on from the start, the scratch chain deck's operating point converges by dynamic gmin stepping at typical, fast_cold and slow_hot and fails at slow_cold, where the old cells reached it through ngspice's transient operating point. With `.options rshunt=1e9` it converges at slow_cold as well. The lane bench has not been run with the new cells.
