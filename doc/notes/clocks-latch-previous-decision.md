# Latch pull toward its previous decision

The latch is a CML latch at 0.8 mA with 300 ohm loads. Its track pair is four Nx=1 instances a side, its hold pair two, and a 7.6 fF cap_cmim runs from each input to the output on its own side. The same subcircuit serves as latch D, R and E and as the edge retiming latches, ten times in the lane.

## What went wrong

Latch D has to decide a 5 mV input against the opposite decision it took two UI before (the dt_loop bench, `taps-dt-loop.md`). At slow_hot the latch of five track instances a side decided 0 on 5 mV, and the latch bench printed 17.3 mV of hysteresis. With 7.5 mV it decided right, but the DT loop took 93.5 ps against 90.

## Cause

Two effects pull a marginal decision back toward the previous one. Both also slow the regeneration that follows, because it starts from a smaller imbalance.

The first is the track phase's memory. The output relaxes from the previous decision with the load resistor and everything on the output: the latch's own collectors and hold pair, latch R's input, the fbmux input and the route. At slow_hot the track-mode pole of latch D was 34.8 ps with latch R and the fbmux on its outputs (both fbmux input pairs, twice the lane's load), 26.4 ps without latch R and 18.3 ps without either (AC runs, `build/scratch/latch/ac.py`). The output difference left at the end of the track phase, referred to the input, comes to about 2 Vt exp(-T/tau). In a scratch deck of latch D between a summer stand-in and its lane loads (`build/scratch/latch/marg.py`, slow_hot), latch D's output at the sampling edge was 3.1 x (vin - 4.4 mV) after a 0 and 3.0 x (vin + 6.7 mV) after a 1.

The second is latch R's kick. Latch R opens on the edge at which latch D starts to hold, and its output swings from the previous decision toward latch D's new one. That swing comes back into latch D's output through latch R's track pair base-collector capacitance (about 1.9 fF for each Nx=1 instance at zero bias: cbco, cjc and cjep of the model), toward the old decision, while latch D is still only a few mV from balance. Latch D's regeneration time constant in hold at slow_hot was 21.5 ps with latch R tracking on its outputs and 12.6 ps without it (`build/scratch/latch/regen.py`). At 0.2 ps per fF of output load (measured by lengthening the route), latch R adds about 45 fF: its track pair's base-emitter capacitance and its base-collector capacitance multiplied by its gain.

## Attempts

Each attempt was a scratch variant of the latch in `build/scratch/latch/mc.toml`, a copy of signoff/vistap.toml that points the latch cell and the two bench decks at a variant folder. The offset is the latch_offset row (`signoff sim build/scratch/latch/mc.toml latch --corner typical -D variant=V`, 16 samples), the loop `signoff sim build/scratch/latch/mc.toml dt_loop --corner slow_hot --samples 0 -D variant=V`, and the hysteresis the latch bench at typical and slow_hot with `--samples 0`.

| Track, hold instances a side | Neutralisation | Offset, 3 sigma (mV) | DT loop at slow_hot (ps) | Hysteresis, typical and slow_hot (mV) |
|---|---|---|---|---|
| 5, 2 (first latch) | none | 5.67 (6.42 in signoff/vistap.toml) | decides 0 on 5 mV | 11.8, 17.3 |
| 4, 2 | none | 7.42 | 93.4 | 9.8, 14.8 |
| 3, 2 | none | 8.83 | 73.9 | |
| 4, 2 | 6.3 fF | | 78.2 | 4.8, 8.3 |
| 4, 2 (kept) | 7.6 fF | 7.09, and 6.30 with `--seed 1` | 77.6 | 3.8, 7.8 |

Three track instances a side are fast enough without neutralisation, but their 8.8 mV leaves little of the 10 mV offset limit to a 16-sample estimate. The scratch deck of latch D (its loop figure runs 4 to 11 ps longer than dt_loop's) also showed what did not help enough:

| Change at slow_hot | Loop in the scratch deck (ps) |
|---|---|
| 5, 2 with 6.3, 7.6 and 8.8 fF | 101.0, 98.3, 98.1 |
| 4, 1 against 4, 2 | 104.6 against 103.2 |
| 3, 1 against 3, 2 | 83.1 against 85.0 |
| 250 ohm loads (0.19 V swing), 4, 2 and 3, 2 | 97.6 and 84.5, against 103.2 and 85.0 |

With five instances the track phase's memory alone is too large, so the neutralisation does not rescue it. One hold instance a side saves little. A lower swing shortens the track pole, but the memory referred to the input still goes as 2 Vt exp(-T/tau), and the regeneration loses loop gain, so it gains only a few ps.

## Fix

The track pair has four instances a side, and each input has a 7.6 fF cap_cmim (2.2 by 2.2 um) to its own side's output. That matches the base-collector capacitance from the same input to the opposite output through its four track instances. It cancels the kick when the latch opens and also halves the Miller load that the latch puts on the summer while it tracks. The current, the clock pair and the tail are unchanged.

| Corner | Hysteresis before (mV) | Hysteresis after (mV) | Clock-to-Q before (ps) | Clock-to-Q after (ps) | Sample to latch R before (ps) | Sample to latch R after (ps) |
|---|---|---|---|---|---|---|
| typical | 11.8 | 3.8 | 26.8 | 26.4 | 15.0 | 14.7 |
| slow_hot | 17.3 | 7.8 | 36.8 | 36.4 | 20.0 | 19.3 |
| slow_cold | 11.8 | 4.8 | 28.3 | 28.0 | 17.2 | 16.8 |
| fast_cold | 7.8 | 1.8 | 19.2 | 18.9 | 11.4 | 11.3 |

from `signoff sim signoff/vistap.toml latch --corner C --samples 0`. The latch_offset row (`signoff sim signoff/vistap.toml latch --corner typical`, 16 samples) gives 6.54 mV at 3 sigma, with a sigma of 2.08 mV, against 6.42 mV before.

## Price

| Figure | Before | After |
|---|---|---|
| devices | 16 npn13G2, 1 hv NMOS | 14 npn13G2, 1 hv NMOS, 2 cap_cmim |
| vcc current, typical and slow_hot | 0.771, 0.754 mA | 0.771, 0.754 mA |
| clock pin at slow_hot, tracking, at the crossing, holding | 1.63, 4.54, 4.40 fF | 1.64, 4.55, 4.50 fF |
| data input at typical, tracking and holding | 28.3, 11.3 fF | 14.2, 13.0 fF |
| data clock 20-80% at slow_hot, 11 latches on the driver | 20.5 ps | 20.5 ps |

The pin capacitances are per pin under a differential 5 GHz drive (`build/scratch/latch/ckpin.py` and `cin.py`), and the clock edges come from the data clkdrv driving eleven real latches from the bench's 40 ps clock (`build/scratch/latch/edges.py`). The capacitors' plate parasitics are not in the kit's cap_cmim model and come in with extraction.
