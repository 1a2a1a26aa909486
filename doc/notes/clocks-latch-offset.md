# Latch offset and parallel instances

The data latch has to hold its input offset within 10 mV at three sigma (the specification's latch_offset row, 16 mismatch samples at the typical corner). Our first latch had one npn13G2 a side in the track pair and in the hold pair, seven devices in all, and it missed the row by a wide margin.

## What went wrong

The kit's statistical npn13G2 model draws one area factor per instance, with a sigma of 10%, and applies it whatever Nx or m the instance has. Two single transistors therefore differ by 3.7 mV in Vbe at one sigma, and a larger Nx does not help. The hold pair adds to this, because it compares its own Vbe difference against an output that the track pair has built up for only 100 ps. The row's run gave:

| Latch | Instances a side (track, hold) | Offset sigma | Mean + 3 sigma | Clock-to-Q |
|---|---|---|---|---|
| first cut | 1, 1 | 6.0 mV | 19.0 mV | 12.5 to 17.4 ps |
| kept until the DT loop fix | 5, 2 | 2.0 mV | 7.1 mV | 25.6 to 29.1 ps |
| now | 4, 2, with 7.6 fF neutralisation | 2.1 mV | 6.5 mV | 24.6 to 28.8 ps |

All lines come from `signoff sim signoff/vistap.toml latch --corner typical` (16 samples), each on the circuit of its time. Runs with 2+2, 4+2, 5+3 and 6+2 instances, each also repeated with `--seed 1`, showed that the hold pair matters nearly as much as the track pair and that 5+2 was the cheapest choice with margin.

## Fix and its price

The track pair is five instances a side and the hold pair two, all Nx=1 and all at the same 0.8 mA tail. Each latch has 17 devices instead of 8, and the summer sees five bases a side on each latch input. Clock-to-Q with a 50 mV input rose from 14 to 27 ps at typical. The path that the DT loop needs, from the sampling edge to the latch R output, is 15 ps at typical and 20 ps at slow_hot, inside the 35 ps that the loop budget gives both latches.

The deck also prints the hysteresis between the up and down ramps, which is the pull of the previous decisions on the next one: 12 mV at typical and 17 mV at slow_hot. It grows with the number of instances (6 mV with one a side) and comes mainly from the hold pair and from the kickback of latch R at the sampling edge. It cancels in the offset figure but acts on the eye like a small tap on the latch's own previous decision.

## Four track instances

Five track instances a side loaded latch D's outputs and those of the latch before it enough that latch D could not decide 5 mV against its previous decision at slow_hot (`clocks-latch-previous-decision.md`). The track pair is now four instances a side, with capacitors that neutralise its base-collector capacitance. The offset row gives 6.5 mV at 3 sigma, and the hysteresis is 3.8 mV at typical and 7.8 mV at slow_hot.
