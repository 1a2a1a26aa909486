# Logic

The logic takes the lane's 64 decisions a CK312 cycle (32 data and 32 edge samples), completes
the last 1:2 into 64-bit data and edge words at 156.25 MHz, and drives every code the lane needs:
TCODE, the DT and IIR amplitudes, the IIR time constant and both interpolators. It is
synthesisable SystemVerilog in rtl/, one module a file, in a subset that Verilator, Icarus and
Yosys (read_slang) all read. The host sees it through the APB3 registers of the register map, and
the C code in sw/ brings the lane up through them.

| Module | Clock | Function |
|---|---|---|
| vistap_logic | both | top: resets, synchronisers, code registers to the lane |
| lane_order | CK312 | the lane's 64 outputs in time order, edge samples beside their transitions |
| apb_regs | PCLK | APB3 register block |
| clock_detect | both | CK312 present flag on PCLK |
| sync_bit, sync_handshake | both | two-flop synchroniser, request/acknowledge handshake for multi-bit fields |
| sequencer | both | clock check on PCLK; calibrate, lock, adapt and track on CK312 |
| termcal | CK312 | binary search of TCODE with the termination comparator |
| word | CK312 | last 1:2, 64-bit data and edge words with a 156.25 MHz enable |
| cdr, pi_lines | CK312 | bang-bang phase detector, loop filter, interpolator codes and lines |
| adapter | CK312 | edge-based adaptation of the DT amplitude, IIR amplitude and IIR time constant |
| tap_correction | CK312 | data-tap correction added to the adapted DT code |
| prbs7 | CK312 | PRBS7 checker with bit and error counters |

## Clocks and resets

The lane side runs on CK312 (312.5 MHz), which the lane's own divider makes from the 5 GHz
clocks. The register side runs on the host's PCLK (100 MHz in the bench) with its own reset
presetn. CK312 needs IREF, both 5 GHz clocks and the whole clock path, so it may be missing, and
nothing on the PCLK side ever waits for it.

Every field that crosses goes through a sync_handshake. Its source side captures the field,
toggles a request and captures again once the acknowledge has come back through two flops, so the
destination always ends with the latest value, a few cycles of either clock late. A register
write completes on the bus at once, and its value reaches the CK312 side as soon as CK312 runs. A
read of a CK312-side value (STATUS flags, codes, counters) returns the last copy that arrived,
which is the lane side's reset value until CK312 has run. Pulses such as CONTROL.start and
CONTROL.clear_counters cross as small counts, so none is lost while a handshake is busy.

presetn resets the CK312 side as well: it is synchronised into CK312 with asynchronous assertion
and synchronous release. CONTROL.lane_reset joins it for the lane side alone, while the
synchronisers and the clock detector keep running on presetn. clock_detect divides CK312 by 8,
synchronises that toggle into PCLK and sets STATUS.ck312_present while the toggle has changed
within the last 64 PCLK cycles.

## The sequence

CONTROL.start begins a run, and a start during a run restarts it. The C function
vistap_bringup() writes start and polls STATUS until track or an error.

| State | Step | Ends when | Time-out, error |
|---|---|---|---|
| 1 clock check | on PCLK: wait for STATUS.ck312_present | CK312 present | TIMEOUT_CLOCK PCLK cycles, error 1 |
| 2 calibrate | termination search | search done; at code 0 or 31 it is error 2 | TIMEOUT_CAL CK312 cycles, error 3 |
| 3 lock | CDR runs | CDR locked | TIMEOUT_LOCK, error 4 |
| 4 adapt | CDR and adaptation run | every rule settled | TIMEOUT_ADAPT, error 5 |
| 5 track | CDR runs, adaptation runs while CONTROL.track_adapt is 1 | | |
| 15 error | CDR and adaptation hold their codes | next start | |

The clock check runs on PCLK because CK312 may be absent. Once CK312 is present the PCLK side
hands a new run number to the CK312 side, which starts calibrate and clears the CDR, the
adaptation and the correction to their reset state. STATUS shows the CK312 side's state once that
side reports the same run number, so a stale state from an earlier run is never shown. If CK312
disappears at any step of a run, STATUS goes to error 1 at once. CONTROL.lane_reset returns the
sequence to idle.

Adapt ends only on STATUS.settled. A frozen adapter (windows that do not qualify, as on a clock
pattern) is not settled, so training on a clock pattern ends in the adapt time-out with the
adapted codes where they were. This is what the logic bench's clock_pattern_train case checks.

## Termination calibration

termcal searches TCODE from the top bit down. A higher code switches more legs in and lowers the
resistance, so a comparator answer of 1 (replica above target) keeps the trial bit. Each step
applies the trial code, waits two cycles for the legs to settle, pulses cal_strobe for one
cycle and reads cal_compare six cycles later, two cycles after the comparator's answer is
valid. The five steps take 50 CK312 cycles. The search ends one LSB below the code whose
resistance first falls under the target. A result of 0 or 31 means the target lies outside the
range, and the sequence stops with error 2. OVERRIDE.tcode replaces the result at the lane.

## Clock recovery

The phase detector takes every transition among the 32 bits of a cycle, together with the edge
sample between its two bits: an edge sample equal to the earlier bit votes early, equal to the
later bit votes late. The vote sum feeds a proportional path and an integrator (CDR_GAIN gives both
as left shifts), and their sum accumulates as phase. Each whole code of phase steps the data
interpolator by one code, so the code moves at most one code a cycle, and the edge code follows at
data code plus 16 (half a UI). pi_lines turns a code into the interpolator's thermometer lines,
in which one step changes exactly one line. The loop counts as locked once the code has wandered
by no more than a few codes over two windows of 64 cycles.

The reset gains are 2 for both shifts. With a proportional shift of 4 the code dithered over
seven codes (about 22 ps) on the typical model, which spread the edge samples so far that the IIR
rule could not find its balance. A shift of 2 keeps the code within four codes, locks as fast,
and leaves a larger margin under 10 MHz jitter (note "Adaptation and the edge samples").

## Adaptation and the data-tap correction

Edge-based rules cancel ISI at the edge sample, half a UI after the data sample. On every
transition the adapter compares the edge sample with an earlier decision: d[n-2] for the DT
amplitude, d[n-3] for the IIR amplitude and d[n-7] for the IIR time constant. Agreement means
the feedback from that decision is too weak. The signs are summed over a window of
2^ADAPT.window_log2 CK312 cycles. A window commits a code step only when its sum is past its
dead zone and only once the next window has also qualified, which means that both windows held
at least ADAPT.min_transitions transitions of each class and that no alternating run of 16 bits
or more reached the adapter's input during them. A window in which a clock pattern or a long
run begins is therefore never committed, even when the clock pattern starts late in the window.
Two windows in a row that do not qualify set STATUS.frozen. A rule has settled after
ADAPT.settle_windows qualified windows without a step, and STATUS.settled needs all three.

One DT step moves the edge sample by about a third of its spread, one IIR or time-constant step
by far less, so the DT rule takes ADAPT.dead_zone as its dead zone and the other two take half of
it. A step back against a rule's last step needs twice its dead zone and a sum larger than the
one that made the last single step. A rule whose balance lies between two codes therefore
settles on the nearer one instead of dithering, even where one LSB moves the sum by more than
four dead zones, as the DT code does at fast_cold. A step of the time constant reshapes the tail
and moves the IIR amplitude's balance, so it clears the IIR rule's memory of its last step. No
other step clears a memory, because then every step of one rule lets the others step straight
back across their balance, and the three rules can keep stepping in a cycle. Far from its
balance (a sum past four dead zones) an amplitude rule steps two codes at a time, but a step back
is always a single code, because two-code steps back and forth can straddle the balance for ever.

Where one DT code spans several dead zones (fast transistors, and typical ones at 105 C), the
scatter of the DT window sums can still carry the code back and forth across its balance for
many windows. Each of the DT rule's first two reversals, a step against its own step before
whatever the other rules did in between, therefore doubles its dead zone, to at most four times
ADAPT.dead_zone. The raised dead zone holds until the next start, so in track the DT rule moves
only for a larger change than in adapt.

The IIR amplitude resets to code 12, among the codes at which the slow corners settle (9 to 15
over the 16 start states and six offset samples), so that no corner climbs far from reset, and
the time constant resets to TAUCODE 3.

The time constant is read at d[n-7], 6.5 UI after its decision, where the IIR response at a
fixed code grows with TAUCODE: on the typical model parameters committed as a test case, at IIR
code 17, it rises from 1.6 to 2.2 mV between TAUCODE 3 and 7. At d[n-5] the response is not even
monotonic in TAUCODE, and it moves by 0.02 mV from TAUCODE 3 to 7, too little for a rule to find
its balance. d[n-8] cannot serve on
PRBS7 either. Since d[n] = d[n-6] xor d[n-7], every PRBS7 transition has d[n-8] equal to the
inverse of d[n-6], so a rule at d[n-8] reads the residual of d[n-6]. An IIR amplitude short of
its balance shows at d[n-7] too, so the time constant steps only on windows in which the IIR sum
lies inside its own dead zone, and it follows the shape of the tail rather than its size.

The DT rule settles where the edge sample is clean, 1.5 UI after decision n-2, but the data
sample 1 UI after it needs more DT, because the pulse falls faster between those two instants
than the IIR tap's response does. The DT code applied is therefore the adapted code plus
round(k * iir / 32), clipped to 31, with k in the K register. For example, k = 11 and an IIR
code of 17 add 6 DT codes. K resets to 11 and vistap_bringup() leaves it there. A host may write
another value with vistap_set_k() before the start, and the model bench writes the k that the
characterisation finds at its corner (5 to 12 in the README's lane table), which solves the edge
rules for the codes they settle at and takes the DT code that the data sample needs there. The
three rules run together, and the correction is applied only
after all three have settled. Whenever the IIR amplitude or its time constant has to move again
(in adapt, or in gated adaptation during track), the correction is removed and the DT rule
restarts. It returns only when all three have settled again.

The correction pushes the DT tap past the edge sample's balance by several millivolts, and the
edge samples then follow d[n-2] alone, so no rule can see the tail while it is applied. In track
the adapter therefore lifts the correction for a short check after every 32 windows with it:
one window for the tap to settle and two for a decision, about 0.3 us in 3.6 us. Windows during
which the correction reached the lane, and the eight cycles after, never count. If the check
finds the IIR amplitude or the time constant past its dead zone, the rule steps, the DT rule
restarts and the correction stays off until all three have settled again. The data eye during
a check is the uncorrected one.

OVERRIDE.dt, iir and tau replace the codes at the lane. An overridden DT code is applied without
correction. OVERRIDE.pi holds the CDR and walks the data code to OVERRIDE_PI one code a cycle.

## PRBS7

The checker runs on the 64-bit data words. It predicts each bit from the seven received before
it (x^7 + x^6 + 1) until a whole word agrees, then runs its own generator and counts every bit
that differs, once, in PRBS_ERRORS, beside the bits checked in PRBS_BITS. A word with more than 16
errors drops the lock, and the checker synchronises again. CONTROL.clear_counters clears both
counters. The checker runs whenever the lane side is out of reset, whatever the sequence's state.

## Capture of the lane's outputs

The 64 outputs of demux_cmos change on the falling edge of CK312 and the logic reads them on the
rising edge, half a period later. The logic's input constraints take the minimum and maximum
output delays after the falling edge that the lane bench prints at each corner
(`out_change_after_ck312_fall_min_ps` and `..._max_ps`).

The outputs come in the order of the demultiplexer tree, not in time order. Q[16s + 4c + k] is
output k of the demux_cmos on CML channel c of stream s, and carries sample p = 4k + (0, 2, 1,
3)[c] of the 16 that the stream holds in one capture. A capture holds 32 consecutive data bits n
to n + 31, the odd stream's first, and the edge samples after bits n - 1 to n + 30, because an
even edge reaches the first demultiplexer stage one capture after its bit
(doc/notes/lane-output-order.md). lane_order, the first module behind q, puts them in time order
and holds the capture's last bit for the next cycle. word, cdr and adapter read its output `ordered`, in
which bits 0 to 31 are 32 consecutive data bits with the earliest in bit 0 and bit 32 + j is the
edge sample between bit j and the next:

| Outputs | Stream | Holds | In `ordered` |
|---|---|---|---|
| Q0 to Q15 | data even | bit n + 2p + 1 | bit 2p + 2; Q15 (p = 15) as bit 0 of the next cycle |
| Q16 to Q31 | data odd | bit n + 2p | bit 2p + 1 |
| Q32 to Q47 | edge even | the sample after bit n + 2p - 1 | bit 32 + 2p |
| Q48 to Q63 | edge odd | the sample after bit n + 2p | bit 32 + 2p + 1 |

For example Q16 carries bit n, Q0 bit n + 1 and Q24 bit n + 2, and Q32 the edge sample between
bits n - 1 and n. The dividers' start state moves n by whole stream samples only, which the
checker and the loops do not see.

## Benches

The logic bench (benches/logic.py) builds build/logic/vistap_bench with Verilator from the RTL,
the lane model, a bench top and the C code (`make logic-bench`). The model hands the logic its
decisions in the lane's own output order, with the edge samples one bit behind and its word
boundary at +rotation stream samples (11 by default, near the latency of the transistor lane at
typical). Its C++ main owns time: it
toggles PCLK at 100 MHz and CK312 at 312.5 MHz, or leaves CK312 stopped, and turns every register
call of the C code into an APB transfer. Each run is one case, `vistap_bench +case=NAME
+params=FILE` with the model's plusargs, and prints `case NAME: pass` or `case NAME: fail:` with
its reasons. The bench prints `cases` and `failures`, and a case that does not run to a verdict
counts as failed and fails the bench.

| Case | Model plusargs | Checks |
|---|---|---|
| bringup | | track on PRBS7, then 0 PRBS errors from lock to 4 us after track, TCODE inside its range |
| cal_fail | +cal_target_ohm=80 | bring-up ends with error 2 in state 15, search at a code end |
| ck312_missing | CK312 stopped | every register answers without pslverr, ck312_present is 0, error 1 after TIMEOUT_CLOCK, a K written without CK312 arrives once it runs |
| clock_pattern_train | +pattern=clock | adapt time-out (error 5), STATUS frozen and not settled, ADAPT_MOVES 0, no code moved |
| timeouts | | clock (CK312 stopped, TIMEOUT_CLOCK 300), calibrate, lock and adapt (short time-outs) each end in their own error, then a normal bring-up |
| prbs_errors | +error_every=64 +error_start_ui=200000 | one error a word counted exactly over 4 us, checker stays locked, registers agree |
| registers | | reset value of every register, three patterns through every RW field, RO fields unchanged by writes, W1P fields read 0, unmapped and unaligned addresses give pslverr |
| tail_change | +tail_scale=0.5 +tail_change_ui=150000 | after the channel's tail changes, the IIR amplitude or time constant moves, the correction is removed, the DT rule restarts, and all three settle again with the correction back |

The model and lane benches call five more cases: calibrate, train, clock_pattern, jtol and fixed.
They print figures (`name = value`) for their callers to judge. +cdr_gain=N, +adapt=N and
+timeout_adapt=N write CDR_GAIN, ADAPT and TIMEOUT_ADAPT before the bring-up of train,
clock_pattern, jtol and tail_change, and +switch_ns=N delays the switch to 1010 of clock_pattern
by N ns. The model bench trains with TIMEOUT_ADAPT at 20 us, so that a slow settling is measured
rather than cut off by the sequencer's own 10 us.

The lane bench joins the transistor lane to the logic as well: benches/join.py feeds the lane's
recorded outputs, Q[k] on q[k], into vistap_logic in Icarus and prints the PRBS7 checker's bits and
errors and the phase detector's early and late votes on every capture, beside the votes that the
lane bench reads from the same outputs (rows `lane_logic_prbs_bits`, `lane_logic_prbs_errors` and
`lane_logic_votes`).

The reset bench (benches/reset.py) runs vistap_logic in Icarus through presetn with both clocks
running, reads every register, and then holds and releases the lane side with
CONTROL.lane_reset. At 29 check points it checks all 231 output bits for x or z, prdata in the
access phase of each read included.
