# Operating point of the whole lane

## What went wrong

From 0 V on every net, the first Newton steps of the lane's operating point put HBT bases far
above their collectors and emitters. The npn13G2 self-heating equations then return NaN
("The temperature limiting function received NaN"), and only gmin stepping finds the answer.

The first fix was a set of `.nodeset` guesses written by the lane bench: every CML load node
0.15 V under VCC, every latch and divider in a decided state, the bias lines at their nominal
values and emitters one Vbe under their bases. Every block's own operating point then converged
directly, but the whole lane's did not. In one run (PI code 26) it passed through dynamic gmin
stepping in about 5 CPU minutes; in the next (PI code 27, one interpolator cell more) dynamic
gmin stepping failed and true gmin stepping had not converged after 17 CPU minutes.

## Cause

The guesses do not match the lane's real state closely enough, and two parts of the lane have no
well-posed operating point. The TSPC stages of the CMOS demultiplexer have floating dynamic nodes.
The clocks reach the lane through the bench's coupling capacitors, so at the operating point they
are balanced, and a divider with a balanced clock has only its balanced state as a DC solution, so
the decided state that the guesses asked for does not exist there.

## Fix

- The lane's own decks (the run and the one with IREF absent) start from 0 V with no guesses.
  The characterisation decks, which hold parts of the lane, keep them and converge directly.
- `.options rshunt=1e9` in every lane-bench deck gives each floating node a defined level
  (1 Gohm, about 2 us on a few fF, far longer than any dynamic node holds its charge).
- The dividers start by themselves (see the note on the divider start).

With these the lane's operating point converges by dynamic gmin stepping in about a minute of CPU
at typical (scratch run of the lane bench's deck, 2026-12-20).

## Solver

KLU is about twice as fast as the default solver in the lane's transient, but ngspice 45 refuses a
`.nodeset` on a node that only OSDI devices touch (rppd, PSP MOS: "KLU mode cannot create a new
element"), and without guesses its gmin and source stepping failed on the lane. The lane runs on
the default sparse solver.
