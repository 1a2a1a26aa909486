# CPU time of the lane bench

The plan gave the lane bench about 13 CPU minutes a corner for 400 UI and under 3 minutes of
characterisation. The first complete lane run took two to four times its 15 CPU minutes a
corner. The attempts below brought it to the budget in one CI run but not in the next.

## Where the time goes

A run of the whole lane deck at typical (44 ns, Gear integration, `.options acct`, scratch run of
the deck that the lane bench writes) gave:

| Figure | Value |
|---|---|
| CPU time, operating point and transient | 38.2 min |
| accepted time points | 15356 (2.87 ps on average) |
| Newton iterations in the transient | 58672 (3.8 a time point) |
| device evaluation (load) | 1320 s, 22.5 ms an iteration |
| matrix factor and solve (sparse) | 641 s, 10.9 ms an iteration |

The lane holds 1303 sg13_lv and 135 sg13_hv MOS (PSP, about 10 us an evaluation in a scratch
deck of 500 inverters), 631 npn13G2 (VBIC with self-heating, about 7 us) and 375 rppd (OSDI).
demux_cmos alone holds 992 of the MOS, so about 10 ms of every iteration. The step is set by the
5 GHz clocks and 100 ps data, whose edges are never far apart.

## Attempts

1. Gear integration in every lane-bench deck. With the trapezoidal rule the transient rang: over
   its first nanosecond it took 3845 Newton iterations for 415 time points against 1247 for 348
   with Gear. Over a whole run Gear is about 25% faster (0.71 against 0.93 CPU minutes a
   simulated nanosecond).
2. A shorter run. The transmitter starts 0.3 ns in (the channel's own 3.5 ns delay lets the
   clocks settle), the run stops at 37 ns, which still leaves eight whole words after the
   first at any CK312 phase, the pulse run stops at 7.5 ns, and the clock characterisation
   leaves out the edge clock driver and the edge latches. Characterisation fell from 8 to under
   4 CPU minutes.
3. KLU, first try. KLU halves the transient's factor and solve time, but ngspice 45 refuses a
   `.nodeset` on a node that only OSDI devices touch, and without those nodesets the lane's
   operating point failed under KLU. Skipping the operating point (`uic` from a guessed state)
   failed at the first step, because the npn13G2's internal nodes start at 0 V under its
   external base and emitter and its self-heating returns NaN.
4. KLU with `rshunt = 1e9` and a start from the deck's own supply ramp (see the note on the
   slow corners' operating point). Every node then has a diagonal, and the ramp's last point,
   internal nodes included, is the transient's initial state. KLU's "singular matrix" warning
   during gmin stepping is no longer taken for a failure when the operating point completes.
5. Breakpoint-free bench sources. The 5 GHz clocks and the transmitter are B-sources behind
   the same 50 ohm, so the step follows the circuit and not every corner of the waveforms.
6. A leaner CMOS demultiplexer: demux_cmos went from 62 to 30 MOS an instance (480 in the lane
   instead of 992).
7. The interpolator's sampling instants from one transient that steps the code through 0, 16,
   32 and 48, instead of four decks.

With all of these the lane bench took 13.2 CPU minutes at typical, 16.7 at slow_hot and 15.9 at
fast_cold, characterisation and its 1.5 us starts included (scratch runs of the lane bench,
2026-12-20, with seven other simulations sharing the eight cores). The transient of 40.2 ns is
about 10.5 of them at typical. In the CI runs of commits f7d7403 and 0676435 (four lanes and the
block benches sharing eight cores) the bench took 12.2 and 12.5 minutes at typical, 15.0 and
14.8 at slow_hot, 14.4 and 14.3 at slow_cold, and 14.9 and 14.4 at fast_cold, so in those two
runs the budget was met with little to spare at slow_hot. The next CI run, of commit 9fee720 on the same decks, took
12.9, 16.4, 15.3 and 16.6 minutes: the machine's speed moves the figure by about a tenth, so the
miss stays in `signoff/pending`. What is left: a
shorter run (one 32-bit word less still leaves 256 compared bits against the 254 required at
the phase of CK312 seen so far, but not at every phase), and fewer MOS in clkdiv_cmos (232).

## With the model and the logic

The characterisation moved to model/characterise.py and grew: the termination at every TCODE,
the calibration on the model, the sampling instants of all 64 codes for both latch clocks from
one stepped transient, and the taps at more codes. Two changes paid for that. The
characterisation's decks leave the HBT and resistor thermal nodes out of their initial state,
which took the first point of each out of gmin stepping (the tap deck's first point took 73 of
its 104 CPU s at slow_hot before), and the clock deck steps at 5 ps, the lane's own limit. The
lane deck is unchanged. In the CI run of commit ae7c05c the characterisation took 3.5 to 3.9
CPU minutes against its 4, training on the model a few seconds, and the whole bench 13.6, 15.8,
15.9 and 16.1 minutes at typical, slow_hot, slow_cold and fast_cold, with the model bench's
four runs and the circuit fault's four beside it on the eight cores. The lane deck's first point
at slow_hot also falls back to gmin stepping; leaving its thermal nodes out of its `.ic` as well
has not been tried.

## With the dfe extracted

Once the dfe is drawn, every deck that holds it simulates Magic's extraction: 506 MOS where the
schematic has 75 instances (Magic gives each finger of a multi-finger device, and every dummy, a
device of its own), 29 HBTs, 88 resistor pieces and 1655 coupling capacitors. At typical, with no
other load on the machine, the characterisation's decks took (analysis seconds, schematic against
extraction): taps start 38 against 183, taps 31 against 155, pulse start 14 against 63, pulse 37
against 109, and the lane deck 553 against 688. The characterisation went from 3.5 to 9.3 CPU
minutes and the lane bench from 13.6 to 22.0. The dfe deck alone took 0.8 s on the schematic and
9.2 s on the extraction, most of it in dynamic gmin stepping for the operating point: taking the
coupling capacitors out changed nothing in time, and dropping the dummies and merging the parallel
fingers saved 14%.

In the CI run of commit 70bdb48 (eight lane and model runs sharing the eight cores) the
characterisation took 11.4, 12.8, 12.4 and 11.9 CPU minutes at typical, slow_hot, slow_cold and
fast_cold, the model bench 11.6 to 13.2 and the lane bench 23.1, 27.1, 26.6 and 26.7, against the
plan's 4, 5 and 15. The benches simulate the netlist that signoff extracts, so the only savings
left are in the decks: fewer copies of the dfe in the characterisation's taps deck, or shorter
runs.

