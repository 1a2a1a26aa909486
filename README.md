# vistap

vistap is a 10 Gb/s NRZ receiver lane in IHP SG13G2. npn13G2 current-mode logic at 2.5 V carries
the data path and sg13_lv CMOS at 1.2 V serves bias, code switches and the slower demultiplexer,
from the pad to 64 CMOS outputs at 312.5 MHz (32 data and 32 edge samples a word). It crosses
16 dB of FR-4 and connector loss at 5 GHz with a CTLE and a half-rate DFE with one discrete-time
(DT) tap and one IIR tap whose amplitude and time constant are both set by codes. Edge samples for
a bang-bang CDR and edge-based adaptation come out beside the data.

This release runs the whole lane on transistors at all four corners of the specification with
the codes that its logic found on the real-number model, and carries PRBS7 without error at each
of them. The logic (SystemVerilog in `rtl/`), its C bring-up code (`sw/`) and the model
(`model/`) train the lane from reset: the logic calibrates the termination, locks the CDR and
adapts the DT and IIR taps on the model, whose parameters come from block simulations at the same
corner. The dfe block (both summers, their taps and the feedback multiplexer) is drawn in
`layout/`, and every bench that holds it simulates its extraction. Termination calibration on
transistors and the logic's OpenROAD flow come later; `signoff/pending` lists everything that is
not built or not met yet.

    make lane        # set up, build the logic bench, draw the dfe, then characterise, train and run the transistor lane at typical (about 23 CPU minutes)
    make test        # the tests of our own code, the RTL's lint and synthesis check, and the generated-file check

Both need the machine's tools: ngspice 45, Verilator, Icarus Verilog, Yosys, gcc, KLayout (its
Python module comes from PyPI, its antenna deck runs on the KLayout installed here), the IHP
SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command, which runs Magic and
netgen for the extraction. `signoff run signoff/vistap.toml` runs the benches that the rows use
at every corner and judges each row of the specification, and `signoff run signoff/dfe.toml`
checks the drawn block; the last line of each is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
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

 Q[63:0], CK312 ── lane_order ── logic (rtl/, APB registers on PCLK) ── 64-bit data and edge words at 156.25 MHz
                                └─ TCODE, DT, IIR and TAU codes, both interpolators' lines ── back to the lane
```

Q[16s + 4c + k] is output k of the demux_cmos on CML channel c of stream s (data even, data odd,
edge even, edge odd in that order), and carries sample 4k + (0, 2, 1, 3)[c] of the stream's 16 in a
capture. One capture holds data bits n to n + 31, the odd stream's first, and the edge samples
after bits n - 1 to n + 30. Q[k] joins the logic's q[k], and lane_order, the logic's first
module, puts them in time order (the table in doc/logic.md, "Capture of the lane's outputs").

Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file, with the reason
for each size beside its devices; `circuits/lane.sp` holds instances only. `circuits/README.md`
gives the supplies, bias lines, signal levels and timing plan.

## Results

The lane's figures come from the transistor lane with the dfe block extracted from its layout and
every other block from its schematic, and the training figures from the real-number model with
parameters characterised on the same netlists at the same corner. All were printed by the CI run
of 2026-12-22 (`bash .ci/run` on a clean clone of commit 89dab16 with an empty HOME, 42.3 minutes
and 218.8 CPU minutes on 8 cores with nothing else running), in the bench named in each table.
Its `signoff run signoff/dfe.toml` ended SIGNOFF PASS. Its `signoff run signoff/vistap.toml`
passed 47 of its 59 items, caught all three of its faults and ended SIGNOFF OPEN, with everything
that failed listed in `signoff/pending`. CI aims at 30 minutes, and every bench that holds the
dfe simulates its extraction. 26 of the specification's 38 binding rows are met, every one of
the project's own rows, and the drawn block's own row.

The lane, pads to the 64 outputs, at each corner with the codes that the logic found on the model
(lane bench, schematic with the dfe extracted from its layout; the model's figures in it are the
model's, and the logic's come from the RTL in Icarus on the lane's recorded outputs):

| Figure | typical | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| PRBS7 errors at 10 Gb/s, in bits compared | 0, 288 | 0, 288 | 0, 288 | 0, 288 | 0 in at least 254 |
| the logic's PRBS7 checker on the 64 outputs: errors, in bits checked | 0, 192 | 0, 192 | 0, 192 | 0, 192 | 0 in at least 128 |
| the logic's phase detector: early and late votes, captures unlike the lane's reading | 146, 0, 0 | 146, 0, 0 | 146, 0, 0 | 146, 0, 0 | 0 unlike |
| eye height at the data latch inputs | 167.4 mVppd | 153.4 | 182.6 | 174.5 | at least 50 |
| model eye height, same bits and codes | 165.5 mVppd | 151.9 | 178.0 | 173.4 |  |
| model eye against the lane's | 1.15 % | 0.92 | 2.53 | 0.62 | at most 20 |
| edge decisions unlike the model's: at crossings, between equal bits, of compared | 79, 0, 316 | 78, 0, 316 | 78, 0, 316 | 83, 0, 316 |  |
| energy, every supply and clock buffer | 12.90 pJ/bit | 11.70 | 11.43 | 14.37 | at most 14 at typical |
| vcc and vdd current | 50.6, 2.1 mA | 48.4, 1.7 | 47.3, 1.5 | 53.3, 2.9 |  |
| edge samples against their equal neighbours, wrong of checked | 0, 162 | 0, 162 | 0, 162 | 0, 162 |  |
| pulse at the latch D input: main, first post-cursor | 188.0, 36.7 mV | 179.3, 34.3 | 202.8, 37.8 | 198.4, 43.7 |  |
| codes found by the logic: TCODE, DT, IIR, TAU, PI data | 16, 5, 15, 5, 59 | 25, 5, 11, 7, 56 | 24, 7, 12, 7, 58 | 9, 5, 21, 6, 62 |  |
| k of the data-tap correction, in 1/32 | 7 | 11 | 12 | 5 |  |
| first CML demultiplexer stage, worst setup and hold | 61.4, 34.7 ps | 73.5, 19.8 | 68.4, 26.7 | 50.1, 47.0 | 20 ps in the plan |
| second stage, worst setup and hold | 219.3, 179.2 ps | 226.0, 171.6 | 219.7, 178.0 | 214.4, 184.6 | 20 ps in the plan |
| 20-80% edges of CKD, CKE, CK2, CK4 | 19.5, 19.3, 19.8, 18.7 ps | 23.9, 24.2, 24.4, 24.8 | 20.6, 20.7, 19.6, 19.5 | 16.1, 16.2, 16.5, 15.6 | 25 ps in the plan |
| 64 outputs change after CK312 falls | 234, 325 ps | 316, 389 | 316, 379 | 159, 343 |  |
| a capture's last bit, latch decision to the CK312 edge that takes it | 2079 ps | 2354 | 2381 | 1890 |  |
| highest voltage on an sg13_lv device, running | 1.251 V | 1.198 | 1.225 | 1.311 | at most 1.32 |
| CPU time: characterisation, whole lane bench | 6.8, 15.6 min | 8.4, 20.7 | 7.3, 17.4 | 7.2, 17.8 | 4 and 15 in the plan |

A PI code is a sampling phase only against the bench's phase between clocks and data, which
"Lane bench" below gives, so the PI codes in this table hold for that phase alone.

Training on the model at each corner (model bench; figures of the model, from reset, with its
parameters characterised on the extracted dfe):

| Figure | typical | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| settling from reset | 3.04 us | 3.76 | 4.07 | 4.37 | at most 10 |
| settling from reset, worst of 48 starts (16 divider start states, seeds 1 to 3), and its start | 4.78 us (rotation 13, seed 3) | 5.09 (14, 2) | 5.50 (14, 3) | 5.09 (8, 1) | at most 10 (own row) |
| shipped bring-ups of those 48 that end without track | 0 | 0 | 0 | 0 | 0 (own row) |
| CDR lock from reset | 1.09 us | 1.09 | 1.09 | 0.89 | 3 in the plan |
| adapted code moves on a 1010 clock pattern | 0 | 0 | 0 | 0 | 0 |
| jitter tolerance at 10 MHz, estimate at 1e-12 | 0.5 UIpp | 0.5 | 0.5 | 0.6 | at least 0.4 (stretch) |
| adaptation penalty | 2.8 % | 6.0 | 2.7 | 2.6 | 10 in the plan |
| codes: TCODE, DT applied, DT adapted, IIR, TAU, PI data | 16, 5, 2, 15, 5, 59 | 25, 5, 1, 11, 7, 56 | 24, 7, 2, 12, 7, 58 | 9, 5, 2, 21, 6, 62 |  |
| CPU time of the model bench | 7.4 min | 9.1 | 8.1 | 8.0 | 5 in the plan |

At the three crossings that own rows hold, the worst settling of the 48 starts is 5.40 us at
fast_hot_low, 5.30 us at fast_hot and 4.68 us at typical_hot_high, and every shipped bring-up
reaches track (the same CI run, and `make crossings` on commit 91c0e1e). The model bench took 11.5,
9.1 and 8.9 CPU minutes there.

The jitter tolerance is an estimate at a BER of 1e-12 from the worst sampling margin over ten
10 MHz periods, with 1 ps of random jitter and 1 mV of latch noise, both assumed, as Gaussian
tails; it gates nothing. The logic bench (eight cases, no corners) reported 0 failures, and the
reset bench 0 unknown bits of 231 checked. The model hands the logic its decisions in the lane's
own output order with its word boundary at rotation 11, which puts a capture's last bit 2131 ps
before the logic's clock edge at typical, near the lane's 2079; the first rows and the codes are
of that start. Over the 48 starts the settled codes spread (IIR 13 to 18 at typical, 20 to 23 at
fast_cold), because the IIR amplitude and its time constant trade against each other, and the
median settling is 3.15 us at typical and 3.86 to 4.17 us at the other corners.

Edge decisions of the lane and the model disagree only at crossings. With the codes found on the
model, every edge sample of the transistor lane at a crossing votes early at every corner (146 of
146 in the logic, and the same in the lane bench's own reading), where the model's split about
evenly, so the lane's data clock sits earlier against its crossings than the model's. The lane
bench runs the lane at fixed codes, and its CDR would step that phase later. Between two equal
bits the lane and the model agree everywhere. The energy row holds at typical only, and
fast_cold's 14.37 pJ/bit is printed for information.

The block benches at the same corners (same CI run; taps, dt_loop and power_up on the extracted
dfe, the others on schematics; worst over the four unless a corner is named):

| Figure | Value | Limit | Bench |
|---|---|---|---|
| DT tap at code 31, zero, smallest step | 155.5 to 162.8, at most 0.88, at least 4.58 mVppd | 150 to 200, at most 2.4, at least 0.5 | taps |
| IIR tap at code 31, zero, smallest step | 154.5 to 165.6, at most 0.94, at least 4.67 mVppd | 150 to 200, at most 2.4, at least 0.5 | taps |
| smallest steps over ten mismatch samples at typical, DT and IIR | 4.50, 4.39 mVppd | at least 0.5 | taps |
| IIR time constant, shortest and longest code | 0.52 to 0.74 UI, 4.38 to 6.48 UI | at most 1.0, at least 4.0 | taps |
| DT loop delay with 5 mV at the sample | 56.4, 87.5, 61.3, 41.8 ps (typical, slow_hot, slow_cold, fast_cold) | at most 90 | dt_loop |
| latch offset, 3 sigma over 16 mismatch samples at typical | 6.53 mV | at most 10 | latch |
| interpolator steps, smallest and largest | 1.86 ps and 5.00 ps (fast_cold) | 1.5 to 5 | pi |
| largest edge move across a quadrant | 5.75 ps (fast_cold) | at most 6.25 | pi |
| interpolator INL | 1.84 to 2.27 ps, 4.38 ps at fast_cold | | pi |
| latch clock edges, data and edge clocks | 21.5, 21.3 ps (slow_hot) | at most 25 | pi |
| highest lv voltage during power-up, and with IREF absent | 1.274 V, 1.260 V (fast_cold) | at most 1.32 | power_up |
| channel loss at 5 GHz | 16.46 dB | 16 to 17 | channel |
| channel pulse against the inverse FFT of S21 | 0.0072 % | at most 5 | channel |

The drawn dfe moved the DT loop by 5 to 10 ps (51.0, 77.9, 55.9 and 37.9 ps on the schematic),
and slow_hot keeps 2.5 ps of its 90 (doc/design_review.rst, L5). Simulating the extraction (506
MOS where the schematic has 75 instances, and 1655 coupling capacitors) took the characterisation
from 3.5 to 3.9 CPU minutes to 6.8 to 8.4 in this run, and the lane bench from 13.6 to 16.1 to
15.6 to 20.7, against the plan's 4 and 15; both stand in `signoff/pending`, and
doc/notes/lane-cpu-time.md has the measurements. The largest interpolator step at fast_cold sits on its limit (5.00 ps,
met). The slow_hot hold margin of the first demultiplexer stage is 0.2 ps under the plan's 20 ps,
and the miss stands in `signoff/pending`. The zero-code tap rows print a few tenths of a
millivolt, which the taps bench declares as printed so that signoff does not take them for a
wrong unit.

The eye at the typical corner is in `doc/plots/eye_typical.png` (drawn by benches/plot_eye.py, as
`make eye-plot` does, from the typical lane run of the CI run of 89dab16), the channel's loss and pulse
in `doc/plots/channel_loss.png`, and the dfe's layout in `doc/plots/dfe_layout.png`. The training
trace in `doc/plots/training_typical.png` and the model's bathtub in
`doc/plots/bathtub_typical.png` come from the committed typical parameters
(`tests/cases/model/typical.params`), which were characterised on the schematic before the dfe was
drawn; each plot names the command that made it.

## The drawn dfe block

![dfe layout](doc/plots/dfe_layout.png)

The dfe block (both summers, their DT tap_dac, fbmux, the IIR driver with its tap_dac and the IIR
filter) is the one drawn block; doc/dfe.md describes its floorplan, matching and wire loads.
`make layout` writes `build/layout/dfe.gds` from `layout/dfe.py`, which places and wires the
kit's PCells and the kit's npn13G2 cell by hand. `signoff run signoff/dfe.toml` runs the kit's
DRC deck on it, Magic's extraction and netgen's match against `circuits/dfe.sp`, and the dfe bench
on the extraction at every corner. signoff leaves antennas out, so `make layout-antenna` runs the
kit's antenna deck in CI, and `make layout-plot` draws the plot above. In `signoff/vistap.toml`
the dfe has its layout key, so the taps, dt_loop and power_up decks and the characterisation,
model and lane benches simulate its extraction, with every other block from its schematic.

In the CI run of commit 89dab16 the block (218 x 169 um) passed DRC, matched LVS and printed the
DT tap at code 31 at 160.8, 162.8, 155.5 and 157.0 mVppd at typical, slow_hot, slow_cold and
fast_cold (`dfe_dt_tap_full_scale`, 150 to 200), and the layout fault failed LVS:
`signoff run signoff/dfe.toml` ended SIGNOFF PASS.

## Lane bench

`benches/lane.py` is the `lane` command bench. At its corner it builds every deck from
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` with the corner's vdd and vcc, characterises the blocks
(model/characterise.py), trains the logic on the model from reset, and then runs the corner's
whole transistor deck with the codes that the logic found: the bench transmitter sends 420 PRBS7
bits through the channel into the pads, the 5 GHz I and Q clocks come from 50 ohm per side with
30 ps edges through 10 pF, and IREF from a current source with 10 Mohm beside it. The clocks are
0.15 V a side open circuit (about 300 mVppd at the pins), with CKIP rising through zero at k x 200
ps and Q 50 ps after I, and the transmitter's bit k starts at 0.3 ns + k UI. It aligns the
64 outputs with the bits sent and prints `errors`, `bits`, `eye_height_mv`, `energy_pj_per_bit`
(vcc, vdd and IREF supplies, every clock buffer inside the lane), the highest voltage across any
sg13_lv device, the capture margins of both CML demultiplexer stages, the edges of CKD, CKE, CK2
and CK4, the output change times against CK312, the time from the decision of a capture's last bit
to the CK312 edge that takes it (`output_latency_ps`) and its own CPU time. Each group of edge
outputs is placed by the edge latch's input at its clock edges: wherever that input stands 50 mV or
more from zero, the output must equal its sign. The recorded outputs then go, Q[k] on q[k], into
the logic in Icarus (benches/join.py), which prints its PRBS7 checker's bits and errors and its
phase detector's votes on every capture against the bench's own reading (`logic_bits_checked`,
`logic_bit_errors`, `logic_votes_unlike`), and the bench writes the outputs and the edge latch
inputs to `lane_outputs.txt` in its run folder. The model then runs on the lane's own bits with
the same codes, and the bench prints the model's eye against the lane's (`model_eye_error_pct`)
and compares every edge decision of the two. It prints the TCODE and the
codes it ran at. It exits non-zero when a simulation fails, an operating point fails its check
or a figure cannot be measured.

Every deck of the bench runs under KLU with Gear integration and `rshunt = 1e9`. The clocks and
the transmitter are behavioural sources behind their 50 ohm, so the simulator's step follows the
circuit and not every corner of the waveforms.

Every deck starts from its own supply ramp, because the lane has no well-posed operating point
from 0 V. A start run of the same deck ramps every DC source from 0 V in 5 ns with `uic`, with
the clocks quiet, no transmitter, 0.2 mA across the CTLE outputs to decide every latch, and
0.5 mA across each interpolator's outputs to keep the dividers from ringing. It runs 1.5 us in
steps of at most 1 ns, until VBN has settled, and its last point becomes the deck's `.ic`. A
start that fails runs once more with self-heating off. The deck's first point is then checked:
VBN, VBL, VCAS and VTERM within 5% of a reference bias block on supplies of its own, and every
HBT collector within its rails. doc/notes/lane-slow-corner-operating-point.md tells how this
start came about.

## Training on the model

The lane's codes come from the logic, trained on the real-number model at the same corner. The
characterisation (model/characterise.py, at most 4 CPU minutes a corner in the plan) measures the
blocks on the schematic and writes the model's parameters into its run folder:

1. Termination: a DC run of the term block at every TCODE, then termination calibration on the
   model, with the logic's own binary search in the Verilator bench against the model's
   comparator.
2. Pulse: two copies of the front end (pads to summers, latches D and E as loads, taps at code 0)
   at the calibrated TCODE receive the same PRBS7 but for one flipped bit; the difference of their
   summer outputs is the bit's pulse at the latch D input, kept on a 1 ps grid.
3. Sampling instants: one transient of the clock path with all its latch loads steps both
   interpolators through all 64 codes and gives the rising and falling instants of CKD and CKE at
   the latch clock pins, absolute in the bench's time base.
4. Taps: copies of the dfe block with bench sources in place of the latches give the DT tap's
   response at several codes and the IIR tap's at every TAUCODE and several codes.
5. The latch offset (6.53 mV at 3 sigma, from the latch bench) and the latch noise and random
   jitter, which ngspice's silent devices cannot give and which are assumed (1 mV and 1 ps).
6. The data-tap correction factor k, solved from the pulse and the tap responses
   (doc/notes/model-correction-factor.md).

The model (model/lane_model.sv) works one UI at a time: the latch input at each sampling instant
is the sum of the pulse over past bits less the DT and IIR taps' responses over past decisions,
with the half-rate structure of the lane, the PI table of the code present, and the latches'
offsets. The logic runs on it in the Verilator bench (build/logic/vistap_bench) under the C
bring-up code from the release of reset to track, and the codes it holds then are the lane's.

The `model` command bench (benches/model.py) runs the same characterisation and training and
prints the settling time, the code moves on a 1010 clock pattern, the adaptation penalty and a
jitter tolerance estimate at 10 MHz, all figures of the model. It then trains from reset 48 more
times, at each of the 16 word boundaries that the dividers' start states give (the model's
+rotation) with the latch offsets drawn by seeds 1 to 3, and prints the worst settling. Each of
those starts runs once more as shipped, with every register at its reset value, and the bench
counts the bring-ups that end without reaching track. Own rows hold the same two figures at three
crossings of the specification's ranges at 105 C, which the four corners leave out: fast_hot_low
(fast_cold's transistors, passives and HBT at vdd 1.14 V and vcc 2.375 V), fast_hot (the same at
1.26 V and 2.625 V) and typical_hot_high (typical at 1.26 V and 2.625 V). `make crossings` runs
the model bench at fourteen points outside CI (about 120 CPU minutes) and writes doc/crossings.md.

## Logic

The logic in `rtl/` takes the lane's 64 outputs on CK312, forms the 64-bit data and edge words at
156.25 MHz, and drives every code of the lane: TCODE, the DT and IIR amplitudes, the IIR time
constant and both interpolators' thermometer lines. Its register side runs on the host's APB
clock with its own reset and reaches CK312 through handshake synchronisers, so a missing lane
clock never hangs the bus. A sequencer steps through clock check, calibration, lock, adaptation
and track, each with a time-out and a status code. doc/logic.md describes it, doc/registers.md
holds the register map, and `sw/vistap.h` and `sw/vistap_bringup.c` are the C bring-up code. A
test holds the register table, the C header and the RTL's address decode to one another, and
another reads the RTL in Verilator (lint), Icarus and Yosys (synthesis without latches).

| Command bench | Runs | Prints, and the rows it holds |
|---|---|---|
| logic | the RTL, the C code and the model in Verilator, eight cases (no corners) | `failures`, `cases` (`logic_bench_failures`, `logic_bench_cases`) |
| reset | the RTL in Icarus through both resets (no corners) | `unknown_bits`, `checked_bits` (`reset_unknown_outputs`, `reset_outputs_checked`) |
| model | characterisation, then the logic and the model from reset, at every corner and at three crossings, and from each of the dividers' 16 start states with three latch offset samples | `settle_us`, `clock_pattern_moves`, `jtol_10mhz_uipp`, `adaptation_penalty_pct`, `start_settle_worst_us`, `start_bringup_failures` (`adaptation_settled`, `clock_pattern_frozen`, `jitter_tolerance`, `adaptation_settled_every_start` and `bringup_every_start`, and the same with `_fast_hot_low`, `_fast_hot` and `_typical_hot_high` at those crossings) |
| lane | as model, then the transistor lane with the codes found, and its outputs through the logic, at every corner | as described above (`prbs_*`, `eye_height`, `energy`, `model_eye_agreement`, `lane_lv_max`, `lane_logic_*`) |

`make budget` prints the link budget from the typical model parameters (model/link_budget.py:
loss, cursors, noise, jitter and energy tables; it writes the channel as a Touchstone file under
build/ and reads it back through scikit-rf). `make training-plot` and `make bathtub-plot` draw
the training trace and the bathtub in `doc/plots/`.

## Block benches

Each block bench is a plain ngspice deck in `benches/`, run by `signoff` at every corner. Every
deck writes its operating point, and `benches/opcheck.py` fails it on a bias line more than 5%
from the deck's reference bias block or an HBT collector outside its rails.

| Bench | Circuit | Prints, and the rows it holds |
|---|---|---|
| frontend | pads, termination, bias, CTLE | bias lines, termination before calibration, return loss, CTLE gain and peaking, the same with IREF absent |
| taps | the extracted dfe block with the latches as loads | DT and IIR full scale, zero and smallest step (with mismatch), IIR time constants and tail (specification rows) |
| dfe | the extracted dfe block alone with its bias and the latches as loads, DT code 31 (configuration `signoff/dfe.toml`) | DT full scale of each summer (`dfe_dt_tap_full_scale`) |
| dt_loop | the extracted dfe with latches D, R and E of both parities and the clock drivers, 5 mV at the sample | DT loop delay (`dt_loop_delay`, at most 90 ps) and residual |
| latch | one latch with its loads, mismatch samples | offset (`latch_offset`), hysteresis, clock to Q |
| pi | clkin, both interpolators and clock drivers with every latch load, one transient over all 64 codes | monotonicity, smallest and largest step, edge move across a quadrant, latch clock edges (own rows) |
| power_up | every block with lv devices beside vcc nets | highest lv voltage with vcc ramped in 10 us with vdd on and the reverse, and with IREF absent (`power_up_lv_max`, `lv_max_iref_off`) |
| demux | the dividers, the CML and CMOS demultiplexers of all four streams | errors, capture margins of every stage, CK2 and CK4 edges, output timing against CK312 |

## Faults

A `[[fault]]` entry is a patch that `signoff` applies to a copy of the project, and the row it
names must then fail.

| Fault | Slip | Check that must fail |
|---|---|---|
| iir_switch_lv | the IIR filter's plate switches drawn as sg13_lv NMOS, in the schematic and the layout, whose gates then swing to vcc | `power_up_lv_max` |
| dt_tap_polarity | the DT feedback of both summers wired with its polarity reversed, in the dfe schematic and its layout; the characterisation carries it into the model, where adaptation runs DT to its end and cannot settle | `adaptation_settled` |
| adapter_sign | the adapter's sign reversed, so every rule steps away from its balance | `logic_bench_failures` |
| iir_wire_via (signoff/dfe.toml) | the via stacks where the IIR wires come down onto the summers' IIR entries left out of the layout | LVS of the dfe |

The two circuit faults inside the dfe patch its layout script too, because every bench simulates
the extraction (doc/notes/layout-faults-through-the-layout.md).

## Crossed corners

Besides the four corners, each block's shortest bench ran once at the crossings that the
specification's ranges allow (slow and cold at high supply, fast and hot at low supply, and
passives against transistors). Everything held but the tap full scale, which falls to 141.6 to
147.7 mVppd where the resistors are fast; doc/notes/crossed-corners.md has the runs, and the miss
stands in `signoff/pending`. The model bench ran at fourteen points, each process at -40 and
105 C with both supplies low and both high, and typical at both temperatures with nominal
supplies (`make crossings`, doc/crossings.md). Every one of the 48 starts settled within 5.60 us
at each point, and every shipped bring-up reached track.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | the blocks, one subcircuit a file, and the lane top |
| layout/ | the dfe layout: `dfe.py` places and wires the sub-blocks drawn by `summer.py`, `tap_dac.py`, `fbmux.py`, `iir_driver.py` and `iir_filter.py` on the kit's PCells (`kit.py`), the layout plot and the wire-load table |
| channel/ | the channel generator (`make_channel.py`, which writes `channel.sp`) and the bench transmitter |
| benches/ | ngspice decks of the block benches, the command benches (`channel`, `lane`, `model`, `logic`, `reset`), the logic bench's top and C++ main, and `measure/`, the measurement code |
| model/ | the real-number model, the characterisation, the link budget and the model's plots |
| rtl/ | the logic, one module a file |
| sw/ | the C bring-up code and its header |
| signoff/ | `vistap.toml`, `dfe.toml`, the locked limits and `pending` |
| tests/ | tests of our own code and the benches' failure paths; `tests/cases/` holds inputs written here (among them the typical model parameters, written by the model bench, and the transistor lane's outputs at typical, written by the lane bench) and `tests/faults/` the planted faults |
| doc/ | `design_review.rst`, the channel's, the dfe's and the logic's descriptions, the register map, `notes/` (one note for each design failure met, with cause and fix), `plots/` |

`make plots` remakes the channel plot; `benches/plot_eye.py RUN_FOLDER` draws the eye plot from a
lane run's folder.
