# Stepped interpolator bench

The pi bench measures the data clock's phase at all 64 codes from one transient. The code steps through 0, 1, ..., 63 and on to 0 and 1 again, with the edge interpolator 16 codes ahead, both clock drivers and their 13 latches as loads. A code is held for 0.4 ns, and its phase is the last rising latch clock edge of that hold against the I clock pins, 220 to 420 ps after the change. The edge moves come from the same run, so the deck needs one operating point and about 38 ns of transient.

| Hold | Codes | Length (ns) | Reason |
|---|---|---|---|
| start | 0 | 1.0 | latch clock edges and swings are taken at 0.6 to 1.0 ns |
| regular | all others | 0.4 | a step settles to within 0.1 ps in 200 ps |
| idle | 16, 32, 48, 64 | 2.0 | the idle sign emitter charges through its sign transistor, whose current dies away over about 2 ns |
| sign change | 17, 33 | 1.6 | the first cell on a side whose sign changes with it |
| join | 1, 49, 65 | 1.2 | the first cell on an idle side pulls the sign emitter down to its working level first |

The deck stops when the last two edges of a long hold differ by more than 0.1 ps, so a circuit that settles more slowly than these holds shows up as a failed run rather than as wrong steps. With the sign bases of the earlier interpolator, codes 17 and 33 needed 2.8 ns. With the present ones they settled within 1.2 ns until the stand-in sinks (see the note on the sign bases) loaded the sink drains, after which the check stopped the typical run at code 33, whose last two edges still differed by 0.12 ps. They are now held 1.6 ns.

## What went wrong

The first pi deck ran 64 transients of 1 ns, each from its own operating point, and cost 10.0 CPU minutes at typical (`signoff sim signoff/vistap.toml pi --corner typical --samples 0`, 600.9 s) and 10.6 to 11.5 at the other corners.

Two faults of that deck showed up once the stepped run could be compared with it. The first is a start-up offset in the bench clocks. With 10 pF coupling capacitors, the capacitors' ripple left an offset that decayed with a 1 ns time constant, and the phases taken 0.7 ns after each operating point were off by -1.7 to +1.0 ps. The error followed the sign state of each quadrant, because an offset on a clock moves the straight and the crossed pair in opposite directions. It inflated the INL from 1.66 to 2.73 ps. The bench now couples its clocks with 1 nF, which leaves under 0.05 ps, and writes them as B-sources without breakpoints.

The second is the edge move, which the old deck took only across the two ISGN boundaries with code changes that landed 35 and 135 ps before the latch clock edge. In the stepped run the QSGN boundary at 33 gave 6.40 ps at typical with the earlier interpolator, over the 6.25 ps limit, and a code change 60 to 90 ps before an edge kicked it back by up to 2.7 ps (see the notes on the sign bases and on interpolator linearity). The deck now takes the boundary move at all four boundaries and prints the largest move at any step as `pi_edge_move_ps`.

Stepped runs with shorter holds missed the late steps: code 1 read 2.4 ps low after 0.4 ns, and codes 17 and 33 had not moved at all after 0.8 ns. The longer holds in the table above came from those runs.

## Agreement with the per-code deck

At typical, with the earlier interpolator, against the per-code method (64 operating points and 1 ns transients):

| Figure | Per-code, 10 pF | Per-code, 1 nF | Stepped, 1 nF |
|---|---|---|---|
| delay at code 0 (ps) | 87.67 | 86.78 | 86.83 |
| step min (ps) | 2.53 | 2.43 | 2.56 |
| step max (ps) | 3.59 | 3.65 | 3.56 |
| INL (ps) | 2.73 | 1.66 | 1.52 |
| data clock edge (ps) | 16.88 | 16.86 | 16.88 |
| edge clock edge (ps) | 16.40 | 16.41 | 16.43 |
| CPU (min) | 10.0 | 10.4 | 2.9 |

The per-code columns come from the old deck (`signoff sim signoff/vistap.toml pi --corner typical --samples 0`) and from a scratch copy with 1 nF (build/scratch/pibench/ref1n_typ.sp), the stepped column from a scratch copy of the new deck with codes 17 and 33 held 2.8 ns and codes 1, 16, 32, 48, 49, 64 and 65 held 1.6 ns (build/scratch/pibench/n2_typ.sp).

All three runs used the same clkin, clkdrv and latch files. The committed deck, with codes 17 and 33 held 2.8 ns and 1, 49 and 65 held 1.6 ns, gave steps of 2.59 to 3.57 ps, an INL of 1.54 ps and a boundary move of 6.25 ps on the old interpolator, after clkdrv and latch had changed (build/scratch/pibench/cmp_typical.sp, 2.2 CPU minutes).

The stepped phases lie within -0.46 to +0.24 ps of the per-code ones, and the steps within 0.1 ps except around the sign changes, where they differ by up to 0.36 ps. The difference follows each quadrant, rising after a sign change and falling over the quadrant. It comes from self-heating. An npn13G2 has a thermal time constant near 5 ns (rth times cth in the kit's model), so the sweep's temperatures lag the code by about a dozen codes, while the per-code deck starts each code from its own thermal operating point.

## CPU time

KLU gives the default solver's phases to 1e-3 ps and saves a quarter of the time. The B-source clocks save another fifth. A maximum step of 4 ps instead of 2 ps moved the phase by 0.36 ps, and Gear integration moved the latch clock edges by 0.2 to 0.3 ps without saving time, so the deck keeps the trapezoidal rule at 2 ps. The corners' CPU times are in the note on interpolator linearity.

## Settling check at fast_cold

After the sign pairs got their bleeds, the deck stopped at fast_cold with "code 48 has not
settled": its last two edges were 199.75 ps apart against the 0.1 ps that the check allows, the
same with the idle hold at 2 ns and at 3.2 ns. A copy of the deck that saved every node showed
code 48 settled to 199.994 ps a period, and only the last edge moved, by 0.1 ps, because at
fast_cold the change to code 49 reaches the latch clock within the window that the comment gave
it. The check now takes the two edges before the last, which no later change reaches (scratch
copy of the fast_cold deck, build/scratch, 2026-12-20). The phases themselves still come from
the last edge.
