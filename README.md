# vistap

vistap is a 10 Gb/s NRZ receiver lane in IHP SG13G2. npn13G2 current-mode logic at 2.5 V carries
the data path and sg13_lv CMOS at 1.2 V serves bias, code switches and the slower demultiplexer,
from the pad to 64 CMOS outputs at 312.5 MHz (32 data and 32 edge samples a word). It crosses
16 dB of FR-4 and connector loss at 5 GHz with a CTLE and a half-rate DFE with one discrete-time
(DT) tap and one IIR tap whose amplitude and time constant are both set by codes. Edge samples for
a bang-bang CDR and edge-based adaptation come out beside the data.

This release is the first cut of the whole lane on transistors at the typical corner. The logic,
the real-number model, termination calibration and the layout come later; `signoff/pending` lists
everything that is not built or not met yet.

    make lane        # set up (Python venv), then the whole transistor lane at the typical corner (about 35 CPU minutes)
    make test        # the measurement code's tests and the generated-file check

Both need the machine's tools: ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`,
the project's sign-off command. `signoff run signoff/vistap.toml` runs the benches that the rows
use at every corner and judges each row of the specification; its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
`bash .ci/run` is what CI runs on a clean clone.

## Block diagram

```
 bench TX ── channel ── RXP/RXN ── pad_esd ── term (TCODE, VTERM from bias)
                                       │
                                     ctle
                          ┌────────────┴────────────┐
                     summer even                summer odd      each: main pair, DT pair on
                          │                          │          tap_dac, degenerated IIR pair
              ┌───────────┼──────┐        ┌──────────┼──────┐
          latch D even  latch E even   latch D odd  latch E odd
              │              │            │              │
          latch R even   2 retiming   latch R odd    2 retiming
                DT to summer odd            DT to summer even

 latch D even, latch D odd ── fbmux (on CKD) ── iir_driver (tap_dac) ── iir_filter (TAUCODE) ── IIR to both summers

 CKI/CKQ 5 GHz ── clkin ── pi data ── clkdrv ── CKD (data latches, R, retiming, fbmux, div2_cml)
                         └─ pi edge ── clkdrv ── CKE (edge latches)
 CKD ── div2_cml ── CK2 2.5 GHz ── div2_cml ── CK4 1.25 GHz

 4 streams (data even, data odd, edge even, edge odd) ── demux_cml 1:2 on CK2, then 1:2 on CK4
   ── 16 × cml2cmos ── 16 × demux_cmos 1:4 ── Q[63:0]
 CK4 ── cml2cmos ── clkdiv_cmos ── PH0..PH3, CK312
```

Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file, with the reason
for each size beside its devices; `circuits/lane.sp` holds instances only. `circuits/README.md`
gives the supplies, bias lines, signal levels and timing plan.

## Results

All figures come from the schematic (no layout exists yet) at the typical corner unless a row
says otherwise. They were printed by the CI run of 2026-12-20 (`bash .ci/run` on a clean clone of
commit b5a3450, whose `signoff run signoff/vistap.toml` ended SIGNOFF OPEN after 48.7 minutes), in
the bench named in each row.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| PRBS7 errors at 10 Gb/s, pads to the 64 outputs | 0 in 288 bits | 0 in at least 254 | lane |
| eye height at the data latch inputs | 153.6 mVppd | at least 50 | lane |
| energy, every supply and clock buffer | 11.37 pJ/bit (44.5 mA from vcc, 2.05 mA from vdd) | at most 14 | lane |
| edge samples against their equal neighbours | 0 wrong of 157 | | lane |
| pulse at the latch D input: main, first post-cursor, pre-cursor | 195.7, 36.8, 10.6 mV | | lane (characterisation) |
| codes from the temporary rule: DT, IIR, TAU, PI data | 4, 17, 6, 53 | | lane |
| first demultiplexer stage, worst setup and hold | 62.6 ps, 34.4 ps | | lane |
| latch clock 20-80% edges, CKD and CKE | 18.7 ps, 18.4 ps | under 25 ps | lane |
| 64 outputs change after CK312 falls | 55 to 104 ps | | lane |
| highest voltage on an sg13_lv device, running | 1.48 V (demux_cmos) | 1.32 V, missed | lane |
| the same with vcc and vdd on and IREF absent | 1.20 V | 1.32 V | lane |
| CPU time of the lane bench at one corner | 32.4 min | 15 min, missed | lane |
| DT tap at code 31, zero, smallest step | 174.9, 0.0002, 5.59 mVppd | 150 to 200, at most 2.4, at least 0.5 | taps |
| IIR tap at code 31, zero, smallest step | 175.2, 0.0002, 5.45 mVppd | 150 to 200, at most 2.4, at least 0.5 | taps |
| IIR time constant, shortest and longest code | 0.61 UI, 5.33 UI | at most 1.0, at least 4.0 | taps |
| IIR tail at 2, 3, 4 UI, transistors and linear filter | 13.5/13.9, 11.2/11.6, 9.3/9.6 % | | taps |
| channel loss at 5 GHz | 16.46 dB | 16 to 17 | channel |
| channel pulse against the inverse FFT of S21 | 0.0072 % | at most 5 | channel |

| latch offset, 3 sigma over 16 mismatch samples | 7.14 mV | at most 10 | latch |

The lane at the other corners, from the same CI run:

| Corner | Result |
|---|---|
| fast_cold | 0 errors in 320 bits, eye 161.8 mVppd, 12.56 pJ/bit, worst first-stage setup and hold 48.4 and 50.2 ps, latch clock edges 15.4 ps, outputs change 41 to 74 ps after CK312 falls, sg13_lv devices up to 1.56 V running and 1.26 V with IREF absent, 48.2 CPU minutes |
| slow_hot | not run: the clock-path characterisation failed its operating point (in the final CI run at PI code 16, with and without starting guesses); from 0 V the whole lane's operating point fails at this corner in scratch runs too |
| slow_cold | not run: the whole lane's operating point failed (dynamic and true gmin stepping, source stepping and ngspice's transient operating point) |

The taps rows hold at every corner. Their worst figures over the corners are a DT full scale of
165.0 mVppd, an IIR full scale of 183.2 mVppd, smallest steps of 5.28 (DT) and 5.42 mVppd (IIR),
and an IIR time constant from 0.75 to 4.36 UI; over the ten mismatch samples the smallest steps
are 4.34 and 3.62 mVppd. The zero-code rows print a few microvolts,
which the taps bench declares as printed so that signoff does not take them for a wrong unit.

The eye at the typical corner is in `doc/plots/eye_typical.png` (lane bench at typical,
2026-12-20, a 37 ns run of the same circuit) and the channel's loss and pulse in
`doc/plots/channel_loss.png`.

## Lane bench

`benches/lane.py` is the `lane` command bench. At its corner it builds every deck from
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` with the corner's vdd and vcc, characterises the front
end and the clock path, picks the codes, and then runs the corner's whole transistor deck: the
bench transmitter sends 420 PRBS7 bits through the channel into the pads, the 5 GHz I and Q clocks
come from 50 ohm per side with 30 ps edges through 10 pF, and IREF from a current source with
10 Mohm beside it. It aligns the 64 outputs with the bits sent and prints `errors`, `bits`,
`eye_height_mv`, `energy_pj_per_bit` (vcc, vdd and IREF supplies, every clock buffer inside the
lane), the highest voltage across any sg13_lv device with the lane running and with IREF absent,
the capture margins of the first demultiplexer stage, the latch clock edges, the output change
times against CK312 and its own CPU time. It exits non-zero when a simulation fails or a figure
cannot be measured.

### Temporary code rule

Until the logic and the model exist, the lane's codes come from this rule, applied to a
characterisation at the same corner. It is temporary and goes when the logic finds the codes.

1. Pulse: two copies of the front end (pads to summers, latches D and E as loads, taps at code 0)
   receive the same PRBS7 but for one flipped bit; the difference of their summer outputs is the
   bit's pulse at the latch D input.
2. PI code: the data clock path (clkin, pi, clkdrv and all its latch loads) runs at codes 0, 16,
   32 and 48; the CKD rising instant is interpolated linearly within each quadrant, and the code
   whose instant lies nearest the pulse peak (modulo one UI) is taken. The edge code is 16 above.
3. Taps: copies of the summers and taps with bench sources in place of the latches give the DT
   tap's response at code 31 and the IIR tap's at code 31 for each of the 8 time-constant codes.
   The IIR time constant and amplitude are the least-squares fit of post-cursors 2 to 8; the DT
   code is what is left of the first post-cursor over the DT tap's step. TCODE is fixed at 16.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | the blocks, one subcircuit a file, and the lane top |
| channel/ | the channel generator (`make_channel.py`, which writes `channel.sp`) and the bench transmitter |
| benches/ | ngspice decks of the block benches, the `channel` and `lane` command benches, and `measure/`, the measurement code |
| signoff/ | `vistap.toml`, the locked limits and `pending` |
| tests/ | tests of the measurement code and the benches' failure paths; `tests/cases/` holds inputs written here |
| doc/ | `design_review.rst`, the channel's and the logic's descriptions, `notes/` (one note for each design failure met, with cause and fix), `plots/` |

`make plots` remakes the channel plot; `benches/plot_eye.py RUN_FOLDER` draws the eye plot from a
lane run's folder.
