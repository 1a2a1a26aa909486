# Charge sharing in the CMOS demultiplexer

## What went wrong

The first lean demux_cmos had 22 transistors. Bits 0 to 2 were held on a 15 fF cap_cmim behind a switch, and the output window moved each sample into its output latch by charge sharing, with no inverter between the two nodes. cml2cmos was turned round to give the inverted data, so that all four outputs came out true.

In the scratch chain deck (clkdiv_cmos behind a cml2cmos clock converter and 16 demux_cmos behind their own converters, random data, 14 ns) the cell made no errors at typical and fast_cold. At slow_hot it made 6 errors in 2 words:

| Node (xm0, slow_hot) | Low | High | Should reach |
|---|---|---|---|
| sample s0 | 0.003 V | 0.892 V | 1.14 V |
| output latch node o0 | 0.011 V | 0.743 V | 1.14 V |
| output Q0 | 0.578 V | 1.150 V | 0 V |

## Cause

Two losses add up. The 15 fF sample does not charge through its switch within the 400 ps window at slow_hot, and charge sharing then gives the output latch node only 85% of what the sample holds (15 fF against about 2.5 fF of switch, junction and inverter gate). The output inverter, at 0.74 V on its input with vdd at 1.14 V, no longer pulls Q low.

## Fix

Each sample now drives its output switch through an inverter, so the output latch takes full levels whatever the sample holds. That costs the three inverters, and a fourth one in front of the bit 3 output latch keeps the four outputs of the same polarity; cml2cmos keeps its original sense. The sample capacitors came down to 6 fF. demux_cmos now holds 30 transistors. The note on the dynamic-node overshoot has the design and its figures.

The samples still do not reach the rails at the slow corners. In the scratch chain deck with the final cells they hold at least 72% of vdd for a one and at most 18% for a zero at slow_hot (70% and 19% at slow_cold), against 99.7% and 0% at fast_cold. The inverters behind them switch near half of vdd, so this costs margin and no errors.
