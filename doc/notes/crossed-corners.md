# Crossed corners

The locked corners move process, supply, temperature and the passives together. The
specification's ranges also allow the crossings below, so each block's shortest bench was run once
at each of them, outside CI, with `signoff sim` on a copy of `signoff/vistap.toml` that adds the
four corners (scratch runs of 2026-12-20, no mismatch samples).

| Corner | MOS | vdd | temp | rppd, cap_cmim | npn13G2 | vcc |
|---|---|---|---|---|---|---|
| slow_cold_high | ss | 1.26 V | -40 C | wcs | wcs | 2.625 V |
| fast_hot_low | ff | 1.14 V | 105 C | bcs | bcs | 2.375 V |
| slow_passives_fast_hbt | tt | 1.2 V | 27 C | wcs | bcs | 2.5 V |
| fast_passives_slow_hbt | tt | 1.2 V | 27 C | bcs | wcs | 2.5 V |

## Results

Every deck's operating point passed its check (bias lines against the reference, every HBT
collector within its rails), and every row of the seven benches was met but three.

| Bench | Worst figure over the four crossings | Row |
|---|---|---|
| latch | clock to Q 27.9 ps, hysteresis 2.3 to 12.3 mV | no row without mismatch samples |
| pi | steps 2.35 to 3.73 ps, edge move 4.68 ps, latch clock edges 18.0 ps | all met |
| taps | DT full scale 147.6 to 176.9 mVppd, IIR full scale 141.6 to 183.5 mVppd | **three missed**, see below |
| taps | zero codes under 0.83 mVppd, smallest steps at least 4.18 mVppd, time constants 0.56 to 6.38 UI | met |
| dt_loop | loop delay 48.5 to 56.0 ps | met |
| frontend | return loss -16.8 dB, CTLE peaking 7.3 to 10.0 dB, lv devices up to 0.72 V | no row |
| power_up | lv devices up to 1.263 V (slow_cold_high), 1.26 V with IREF absent | met |
| demux | 0 errors in 448 bits, first-stage margins at least 29.1 ps, CK2 and CK4 edges up to 18.3 ps | met |

## What failed

The tap full scale falls under its 150 mVppd floor where the resistors are fast: the IIR tap at
fast_hot_low (147.7 mVppd), and both taps at fast_passives_slow_hbt (DT 147.6, IIR 141.6 mVppd).
The tap currents are mirrored from IREF, which does not follow the kit's resistors, while the
summer's load is rppd, so the full scale follows the resistor corner (183.5 mVppd with wcs
resistors). Centring the range would leave at most a millivolt at either end. The mend is a tap
reference current set by a voltage across an rppd replica, which comes with the bandgap of the
calibration block. Until then the miss stands in `signoff/pending`.

## The model at the crossings

The model bench (characterisation with the dfe extracted, training from reset, and the 48 starts
of 16 rotations and seeds 1 to 3, each also brought up as shipped) ran at fourteen points: each
of typical, slow and fast transistors (with the passives and HBT of typical, slow_hot and
fast_cold) at -40 and 105 C with both supplies low (1.14 and 2.375 V) and both high (1.26 and
2.625 V), and typical at -40 and 105 C with nominal supplies. Three of the points are locked
corners. The run of `make crossings` on commit 91c0e1e (doc/crossings.md has every figure) gave:

| Figure | Worst over the fourteen points | Where |
|---|---|---|
| settling, worst of the 48 starts | 5.60 us | typical, -40 C, nominal supplies |
| shipped bring-ups that ended without track | 0 of 672 | |
| settling at rotation 11, seed 1 | 4.68 us | slow, -40 C, high supplies |
| adaptation penalty | 6.4 % | typical, 105 C, nominal supplies |
| adapted code moves on a 1010 pattern | 0 | |

Three of these points are also own rows of the model bench in CI (fast_hot_low, fast_hot and
typical_hot_high). Before the adapter's mend the same bench ran at nine of the points (the three
corners, the three crossings of the rows, typical at 105 C with low supplies and at -40 C with
nominal ones, and fast at -40 C with low supplies) and failed at five of them, with settling up to
21.23 us and up to 11 shipped bring-ups in the adapt time-out (note on adaptation stepping in a
cycle at 105 C).

## Not run

The model was not run with a low vdd beside a high vcc, or the reverse, nor at 27 C away from the
typical corner. The lane itself was not run at the crossings. A DC sweep of the dfe's HBT forward bias over 32
overdriven states (the one behind doc/notes/taps-iir-pair-headroom.md) was started at
slow_cold_high, but several of its states did not converge, so it gave no figure.
