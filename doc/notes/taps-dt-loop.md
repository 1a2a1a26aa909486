# DT loop with a marginal decision

The DT tap of each summer is switched by latch R of the other parity, so the loop from latch D's sampling edge through latch R to the other summer's output has one UI. The taps testbench drives the DT bases from a bench source and the latch testbench changes its input well before the sampling edge, so neither sees a latch that regenerates slowly from a small input. `benches/dt_loop.sp` measures that case.

## The testbench

The deck holds the dfe with latches D, R and E of both parities and the four edge retiming latches, the first divider and the first demultiplexer stage of both data streams, so every latch output and both clocks carry their lane loads. CKD and CKE come from the two clkdrv of the lane, driven at L1 from 200 ohm with 40 ps (20-80%) edges. The summer inputs come from 125 ohm a side with the CTLE's 10 fF route. DT code is 31, IIR code 0 and TAUCODE 0.

The input pattern is a run of ones, a 0 on the even bit two UI before the marked bit, then a level inm for the odd bit before it and the marked even bit itself. The odd decision before the mark stays 1, so the even summer's own DT tap does not move around the mark, and the odd summer's DT tap turns from the 0 to the marked 1. The control part trims inm by the secant rule until the even summer output is 5 mV (within 0.1 mV) at latch D even's sampling edge, the rising crossing of CKD at the latch pins. Latch D even must then decide 1 against the 0 it decided two UI before.

| Figure | Definition |
|---|---|
| dt_loop_delay_ps | from the sampling edge to the first time the odd summer's output has moved 90% of its DT step |
| dt_residual_pct | the odd summer output's distance from its settled value at latch D odd's sampling edge (the falling CKD crossing after the mark), as a share of the step |
| dt_step_mv | the step: from the mean over the 30 ps before the sampling edge to the mean from 40 to 90 ps after the next edge, while latch R even holds the decision |
| dt_sample_mv | the even summer output at the sampling edge, the input of the marginal decision |

If latch D even does not decide 1 on 5 mV, the deck prints no figure and exits non-zero, as it does when any other measurement fails. It writes opcheck.raw for the operating-point check.

## Results

`signoff sim signoff/vistap.toml dt_loop --corner C --samples 0`, with the latch of four track instances a side and its neutralisation capacitors (`clocks-latch-previous-decision.md`):

| Corner | dt_sample_mv | dt_step_mv | dt_loop_delay_ps | dt_residual_pct |
|---|---|---|---|---|
| typical | 5.00 | 164.5 | 51.5 | 0.20 |
| slow_hot | 5.00 | 167.7 | 77.7 | 1.93 |
| slow_cold | 5.00 | 159.8 | 55.7 | 0.39 |
| fast_cold | 5.00 | 160.2 | 37.9 | 0.32 |

Latch D even decides 1 on 5 mV at every corner, and the loop has 12 ps in hand at slow_hot. A run takes about 50 CPU s for each trim step and three or four steps a corner (9.5 CPU minutes for the four corners).

The first latch, of five track instances a side, gave the figures below, from `signoff sim build/scratch/dfe/vistap.toml dt_loop --corner C --samples 0` (a scratch copy of signoff/vistap.toml with the bench and the opcheck post script added) on the deck that still raised its target when the latch decided 0:

| Corner | dt_sample_mv | dt_step_mv | dt_loop_delay_ps | dt_residual_pct |
|---|---|---|---|---|
| typical | 5.14 | 167.7 | 67.6 | 5.5 |
| slow_hot | 7.46 | 169.2 | 93.5 | 8.7 |
| slow_cold | 5.37 | 162.7 | 68.3 | 6.2 |
| fast_cold | 5.10 | 163.8 | 41.7 | 3.8 |

## What went wrong at slow_hot

With 5.0 mV at its sampling edge, latch D even decided 0 at slow_hot. Latch D's output had only come back to about zero from the previous 0 by the end of its track phase, and the summer output moved by 2 to 3 mV with the other latches' clock edges in the 50 ps before the sampling edge. The latch testbench's hysteresis, 17 mV at slow_hot, is the same pull of the previous decision. With 7.5 mV it decided 1, and the loop took 93.5 ps, over the plan's 90 ps.

Most of that time was the latch: latch D even reached half its swing 70 ps after the edge and latch R even 90% of its swing after 88 ps, while the summer output follows latch R within about 10 ps (scratch waveforms of the same run). The DT input level shift of the summer (`taps-iir-pair-headroom.md`) costs 2.2 ps of it: 93.3 ps against 91.1 ps with the DT bases on the latch outputs, both at 7.5 mV (scratch runs of the deck at slow_hot). The loop therefore missed 90 ps at slow_hot without that change too.

Two things in the latch pulled the marginal decision back, and both also slowed the regeneration that followed, because it started from a smaller imbalance. Latch D's output relaxed from the previous decision with a time constant of about 35 ps at slow_hot, so about 4 mV of the old decision, referred to the input, was still there at the sampling edge. Then latch R opened on the same clock edge, and its output swing from the previous decision came back into latch D's output through latch R's track pair, toward the old decision. `clocks-latch-previous-decision.md` has the measurements and the attempts. The latch now has four track instances a side instead of five, and capacitors that neutralise its track pair's base-collector capacitance.

With the trim tolerance at 0.5 mV the slow_hot figure depended on where the trim stopped: 79.5 ps at 4.50 mV and 77.6 ps at 5.00 mV, from the same deck and latch. The tolerance is now 0.1 mV, which costs about one more transient a corner.

## What is left

Done: the 90 ps at every corner with a 5 mV decision against the previous opposite one. The summer's part of the loop is still its output time constant (147 ohm, set by the DT step) and the 2.2 ps of the level shift.
