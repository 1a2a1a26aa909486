# IIR pair headroom

In the plan the summer's IIR pair takes the filter output through an emitter follower. The filter node sits within 0.24 V of VCC, the follower puts the pair's bases one Vbe lower and the pair's emitters sit one Vbe below that, while its collectors are on the summer output near vcc - 0.21 V. The pair's Vce is then two Vbe plus the filter drop less 0.21 V, about 1.8 V at 27 C and close to 2 V at -40 C, whatever vcc is. That is above the 1.6 V that the budget allows, so this was fixed before the first simulation.

## Fix

Each side of the IIR pair now feeds the load through a cascode npn13G2 whose base is on VCC. The cascode's emitter sits one Vbe below VCC, which leaves the IIR pair about 1.0 V and the cascode 0.6 to 0.8 V. The cost is two HBTs a summer. The cascodes also keep the pair's collector capacitance off the summer output.

We checked the result with DC operating points at 16 states: tap data 0 and 1, fbmux data 0 and 1, 0.1 V per side of input either way, and input common mode at vcc - 0.3 V and vcc - 0.6 V, all with both codes at 31. These were scratch runs of the taps testbench netlist at the four corners of the limits file, not part of the bench. The highest Vce of any HBT in the summer, tap_dac, fbmux, iir_driver and iir_filter was 1.44 V (slow_cold, a main pair device), and the highest voltage across any sg13_lv device was VDD itself, at a code switch's gate. With IREF absent at vcc = 2.625 V the cascode emitter inside tap_dac floats to 0.80 V.

## What is left

The DT pair's bases go up to VCC (an L1 high) while its collectors are on the summer output, so its base-collector junction is forward biased by the output's common-mode drop (0.21 V at DT code 31) plus half the differential output. The IIR cascodes see the same. That is 0.33 V at 0.25 V differential, and the overdriven DC states above reached 0.39 V at typical and 0.40 V at slow_cold, over the 0.3 V of the budget. The drop is 147 ohm times half of the summer's 2.9 mA, and the 147 ohm is set by the DT step (one 20 uA unit a step, 5.6 mVppd), so a lower drop needs less summer current or a lower L1 high level. Neither was changed.
