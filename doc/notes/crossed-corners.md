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

## Not run

The lane itself was not run at the crossings. A DC sweep of the dfe's HBT forward bias over 32
overdriven states (the one behind doc/notes/taps-iir-pair-headroom.md) was started at
slow_cold_high, but several of its states did not converge, so it gave no figure.
