# Adaptation and the edge samples

The adapter trains DT, the IIR amplitude and the IIR time constant from the signs of the edge samples. Run on the real-number model with parameters characterised from the schematic, the first version failed in four ways. None of them showed in the reviews' hand arithmetic, because each depends on how far the edge samples spread against the residual ISI that a rule must see. The figures below come from the logic bench, from `vistap_bench +case=train` and `+case=tail_change` with a trace of every window's sums, and from `+case=fixed` dumps at fixed codes and phase, in which we took the residual at each lag as the mean edge latch input times the sign of d[n-k] over the transitions.

## The correction blinds the edge samples

In the logic bench's tail_change case the post-cursors from the second on were halved after the logic had settled, and neither the IIR amplitude nor the time constant moved within 30 us. The correction was the cause. It adds round(k * iir / 32) DT codes for the data sample, and the DT tap then overcancels d[n-2] at the edge by 9.4 mV at typical (k = 11, IIR 12). The edge samples then follow d[n-2] almost alone: over a window the DT sum sat at -480 of about 512 transitions. With the correction applied the IIR sum read 30 to 80 before the change and -5 to 15 after it, always inside the dead zone, where a window without the correction read about -120 after it. The restart rule could never fire.

We now lift the correction in track for a check of three windows after every 32 windows with it. The first window lets the tap and the pipeline settle (windows that saw the correction, and the eight cycles after it, never count), and the next two give one decision. The IIR now moves 0.9 us after the change, with the time constant and DT following and all three settled again 2.7 us later. The bench's check of the applied DT code while the correction is off compared it with the adapted code of three cycles before, where the two registers give two. It had never run before and now compares with the right cycle.

## The time constant ran to its end

TAUCODE reached 7 within 2 us of adapt at typical and stayed there, although the characterisation fits 6. The rule's sign and its choice of d[n-5] are right, but at a fixed IIR code the time constant hardly moves the far tail at the edge. In fixed runs at IIR 16 the d[n-5] residual was 0.45, 0.28, 0.26, 0.31 and 0.39 mV for TAUCODE 3 to 7, flat and not even monotonic. While the IIR amplitude climbs, every lag is undercancelled, d[n-5] agrees on most transitions and the time constant runs to 7. Taken at the IIR code that balances d[n-3], the d[n-5] residual goes through zero between TAUCODE 6 (0.0 mV) and 7 (-0.15 mV), so the edge samples ask for 6 to 7 once the amplitude is right.

The time-constant rule now steps only on windows in which the IIR sum lies inside its dead zone. It ends at 5 to 7 on the four parameter files, and at the balancing IIR code the eye differs by about 1 mV between TAUCODE 6 and 7.

## Dead zones against the spread

With the IIR amplitude still ten codes short of its balance, its window sum was about 50, under the common dead zone of 64, and the rule settled at IIR 9 to 12 where its balance is near 18. The CDR spread the edge samples: with the proportional shift at 4 its code dithered over seven codes (about 22 ps), and the sums in the loop were about a third of those at a fixed phase. With the shift at 2 the code stays within four codes. A jitter run at 10 MHz on the typical model gave a worst margin of 19.7 sigma at 0.4 UIpp with the shift at 2 against 13.7 with 4 (0 PRBS errors each).

One DT step then moves the DT sum by 130 to 150, while one IIR step moves the IIR sum by under 10, so a single dead zone cannot serve both. DT keeps ADAPT.dead_zone (64), the IIR rule takes half and the time constant a quarter. Between two codes a bang-bang rule dithers when one LSB is wider than twice its dead zone, which DT did between codes 0 and 1 at slow_hot (sums of +60 to +95 and -35 to -70), so a step back against the last step now needs twice the dead zone. Far from its balance (past four dead zones) an amplitude rule takes two codes a step, which keeps the IIR's climb to 24 at fast_cold inside the settling budget.

## A clock pattern that starts late in a window

A window needs ADAPT.min_transitions transitions of each class to qualify. A window in which 1010 starts late still meets that on its PRBS part, so the window before it could commit one step after the first 1010 bit. A 32-bit PRBS7 word never alternates for more than 8 bits, and random data rarely does for 16, so any alternating run of 16 bits or more at the adapter's input now spoils its window. The detector looks at the input word directly, so the word that arrives with a window's last cycle counts too. A clock pattern that starts in the last 15 bits before a window ends can still pass, but in track such a window decides only during a check.

## Results

Reset values CDR_GAIN 0x202 and ADAPT 0x08402005, on the second characterisation's parameter files (typical is the one in tests/cases/model). Train and clock_pattern runs with K at its default of 11, and the penalty from fixed runs at the trained codes and phase over DT 0 to 31 (2048 UI, eye from UI 200, as the model bench takes it):

| Parameters | lock (us) | settled (us) | DT adapted / applied | IIR | TAUCODE (fit) | PRBS errors | moves on 1010 | penalty, k = 11 | best k | penalty, best k |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 1.07 | 4.55 | 1 / 6 | 15 | 5 (5) | 0 | 0 | 0.8% | 8.5 | 0.0% |
| slow_hot | 1.07 | 5.16 | 1 / 5 | 11 | 7 (7) | 0 | 0 | 3.1% | 14.5 | 0.0% |
| slow_cold | 1.07 | 5.27 | 1 / 5 | 12 | 7 (7) | 0 | 0 | 5.3% | 16.0 | 0.0% |
| fast_cold | 0.86 | 5.57 | 2 / 9 | 19 | 6 (5) | 0 | 0 | 9.6% | 5.1 | 0.0% |

The switch to 1010 was tried at eight instants from 0 to 4.5 us after the case's own instant at every file (so some fall in a check), with 0 moves each time, and at 40 more instants on the first characterisation's typical and fast_cold files. With k = 0 the penalty is 10.8, 15.8, 16.1 and 8.5%. The best k spreads from 5 to 16 over the corners, so no single k fits all four: k = 10 keeps the worst at 7.1%, and k = 11 at 9.6% (fast_cold). The first characterisation's files gave settling in 4.7 to 5.6 us and penalties of 0 to 8.7% at k = 11.
