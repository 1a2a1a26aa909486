# IIR pair headroom

In the plan the summer's IIR pair takes the filter output through an emitter follower. The filter node sits within 0.24 V of VCC, the follower puts the pair's bases one Vbe lower and the pair's emitters sit one Vbe below that, while its collectors are on the summer output near vcc - 0.21 V. The pair's Vce is then two Vbe plus the filter drop less 0.21 V, about 1.8 V at 27 C and close to 2 V at -40 C, whatever vcc is. That is above the 1.6 V that the budget allows, so this was fixed before the first simulation.

## Fix

Each side of the IIR pair now feeds the load through a cascode npn13G2. The cascode's emitter sits one Vbe below its base, which leaves the IIR pair at most 0.7 to 0.9 V and the cascode 0.9 to 1.0 V over the corners. The cost is two HBTs a summer. The cascodes also keep the pair's collector capacitance off the summer output.

## Base-collector forward bias

With the cascode bases on VCC, and the DT pair's bases driven straight from latch R (whose high level is VCC), both junctions were forward biased by the summer output's drop below VCC. That drop reaches about 0.4 V when the input, the DT tap and the IIR tap all pull the same side down, against the budget's 0.3 V at vcc = 2.375 V and -40 C.

The drop itself cannot come down. It is 147 ohm times most of the summer's 3 mA, and the 147 ohm is set by the DT step (one 20 uA unit a step, 5.6 mVppd). We lowered the bases instead:

- Each DT input passes a 6.2 kohm and 93.8 kohm rppd divider to VSS inside the summer, with 100 fF across the upper resistor. The bases sit about 6% below the latch R output (0.13 to 0.16 V over the corners) and the capacitor passes the edges.
- The cascode bases sit on a line made by the same divider from VCC, decoupled by 216 fF to VCC (0.16 to 0.18 V below VCC with the cascodes' base current).

A first version set both shifts with a resistor over a 25 uA hv mirror. The mirror of a w=5u l=1u device against the w=10u l=0.5u unit moved from 18 to 27 uA over the corners, and at slow_hot the shift grew to about 0.25 V, which moved the forward bias onto the IIR pair (0.354 V). A ratio of rppd follows the need: the IIR pair's forward bias is the shift plus a Vbe difference, and the cascode's is the output drop less the shift, so the shift has to stay between about 0.12 and 0.18 V.

The check is a scratch DC run (`build/scratch/dfe/fwd.py CORNER`) of the dfe with latches D and E on both summer outputs and L1 stand-ins through 300 ohm for the latch outputs, at 32 states: DT data 0 and 1, fbmux data 0 and 1, 0.1 V a side of input either way, input common mode vcc - 0.3 and vcc - 0.6 V, and both codes at 31 or both at 0. The same script on the earlier circuits gives the "before" column.

| Corner | Worst Vbc before | Worst Vbc after (device) | Worst Vce after (device) |
|---|---|---|---|
| typical | 0.400 V | 0.242 V (IIR pair) | 1.434 V (main pair) |
| slow_hot | 0.408 V | 0.270 V (IIR pair) | 1.363 V (main pair) |
| slow_cold | 0.407 V | 0.250 V (IIR cascode) | 1.499 V (main pair) |
| fast_cold | 0.395 V | 0.227 V (IIR cascode) | 1.494 V (main pair) |

The DT pair itself is at 0.22 to 0.25 V, and Vce is unchanged by the fix (the worst is the main pair at the lower input common mode).

## Price

The four dividers on the DT inputs draw about 98 uA from the latch R outputs, and the two cascode lines 50 uA from VCC, 0.15 mA in all (0.04 pJ/bit). In `benches/dt_loop.sp` with a marginal decision, the level shift adds 2.2 ps to the loop delay at slow_hot (93.3 against 91.1 ps with the bases on the latch outputs, both at 7.5 mV) and 0.1 ps at slow_cold. A 50 fF or a 200 fF capacitor in place of the 100 fF was slower, 94.2 and 94.5 ps.

## What is left

Nothing for the forward bias. The DT loop at slow_hot misses its 90 ps with or without the level shift; `taps-dt-loop.md` has it.
