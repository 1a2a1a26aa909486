# The lane's outputs in another order than the logic's

The transistor lane decided every bit right, but its 64 outputs never carried the word that the
logic reads. Output Q[16s + 4c + k] holds stream s, CML channel c and demux_cmos output k, in the
order of the demultiplexer tree, while word, prbs7, cdr and adapter took q[31:0] as 32
consecutive bits with the earliest in bit 0 and q[32 + j] as the edge sample after q[j]. Nothing
mapped one onto the other. The lane bench put the outputs back in order in Python, and the lane
model handed the logic words that were already in time order, so no bench joined the lane's
real outputs to the RTL.

The join bench (benches/join.py) now feeds the lane's recorded outputs, Q[k] on q[k], into
vistap_logic in Icarus at every corner of the lane bench. On the outputs of the lane at typical
(`make lane` on commit 36382e9, 10 captures) the shipped logic never locked its PRBS7 checker
and its phase detector voted otherwise than the lane on all 9 compared captures. The logic bench,
with the model giving the lane's own order, failed 4 of its 8 cases.

## The edge samples

The lane bench had placed each group of edge outputs by trying shifts of a few bits against its
data columns and keeping the first with no error between equal bits. Between equal bits a shift
of one bit cannot be told from the right one when every edge sample at a crossing votes the same
way, and at typical they all voted early, so the bench had taken -3 for the even edges and -1 for
the odd ones, both one bit off. Its edge comparison with the model and any vote count built on it
were wrong by one bit. The bench now places each group by the latch inputs: at every edge clock
edge where the edge latch's input stands 50 mV or more from zero, the output must equal its sign.
At typical exactly one shift of each group does (even -2, all 76 such samples; odd 0, all 72).
Every other even shift misses 34 to 41 of about 75, and an odd shift meets no sample of that
latch. The inputs fall in two groups, at least 80 mV from zero between equal
bits and under 20 mV at crossings, where the latch's decision follows the sign at the clock edge
only about half the time, so crossings place nothing.

The order this gives follows from the retiming latches. The first demultiplexer stage captures
about 75 ps after CKD rises. Latch R of the even data and the odd edge's second retiming latch,
both open while CKD is high, have taken their new values by then, while latch R of the odd data
and the even edge's second latch still hold theirs. So a capture holds data bits n to n + 31, the
odd stream's first, and the edge samples after bits n - 1 to n + 30.

## Fix

rtl/lane_order.sv is the first module behind q. It puts the outputs in time order and holds the
capture's last data bit for the next cycle, so word, cdr and adapter read 32 consecutive bits and
each edge sample beside its own transition. The dividers' start state only moves the word
boundary by whole stream samples, and a test runs the join bench on the clock-level model of the
tree at all 16 start states. lane_model.sv hands the logic the lane's own order, the one-bit edge
lag and a word boundary (rotation 11) that puts the decision of a capture's last bit 2131 ps
before the logic's clock edge, where the lane at typical printed 2079 ps.

On the same recorded outputs the mended logic locked and counted 0 errors in 192 bits, and its
146 votes (all early) equalled the lane bench's on every capture. The logic bench passed all 8
cases.

## Start states in the logic bench

The dividers' start state sets the word boundary, which the model takes as +rotation. On the
typical parameters (tests/cases/model/typical.params) and commit d76a6b4, the bringup case
reached track at every rotation from 0 to 15, between 4.32 and 8.87 us after reset, with 0 PRBS
errors. The train case with TIMEOUT_ADAPT at 20 us (`vistap_bench +case=train +rotation=N
+timeout_adapt=6250 +k=6`) settled between 4.37 and 5.40 us at 15 rotations and at 9.49 us at
rotation 15, inside the specification's 10 us with 0.5 us to spare. The model bench trains at
rotation 11 alone, so its settling time holds for that word boundary.
