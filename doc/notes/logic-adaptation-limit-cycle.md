# Adaptation stepping in a cycle at 105 C

The model bench trained from 48 starts at the four locked corners, whose one hot corner has slow
transistors, and there every start settled within 6.32 us. The specification's ranges also allow
fast or typical transistors at 105 C. Run there with the model bench (`signoff sim` with the
crossing as the row's corner and `at` keys, dfe extracted), the adapter of commit a3bf1c8 gave:

| Crossing | MOS, passives and HBT | vdd, vcc | temp | Worst of 48 starts | Shipped bring-ups failed |
|---|---|---|---|---|---|
| fast_hot_low | fast_cold's | 1.14, 2.375 V | 105 C | 21.23 us (cut off) | 11 |
| fast_hot | fast_cold's | 1.26, 2.625 V | 105 C | 8.06 us | 1 |
| typical_hot_high | typical | 1.26, 2.625 V | 105 C | 20.96 us | 2 |
| typical_hot_low | typical | 1.14, 2.375 V | 105 C | 18.81 us | 1 |
| typical_cold | typical | 1.2, 2.5 V | -40 C | 21.23 us (cut off) | 1 |

The same run at fast_cold's process with 1.14 V at -40 C settled within 6.73 us with no failed
bring-up. No other crossing was run on that adapter. The offsets of the failing seeds are ordinary
draws. The first three crossings are now own rows of the model bench
(`adaptation_settled_every_start_*` and `bringup_every_start_*`), and `make crossings` runs the
model bench at fourteen points (the note on crossed corners gives the figures).

## Cause

Traces of the codes (the logic bench's `+trace`) showed a limit cycle, not a slow climb. At
fast_hot_low, seed 7, rotation 0, from 2.9 us on the DT code stepped between 1 and 2, the IIR
amplitude between 19 and 20 and the time constant between 4 and 5, the same sequence about every
0.9 us, until the adapt time-out at 20.97 us. The three rules were never quiet together for eight
windows.

A rule steps back against its last step only for a sum past that step's own sum, which keeps a
code whose LSB spans several dead zones on one side of its balance (the DT code at fast
transistors spans about four). But every step of another rule cleared that memory, and early in
training the IIR amplitude or the time constant steps almost every other window. The DT rule's
hysteresis was thus nearly always wiped, and each DT step moved the IIR and time-constant
balances in turn, which wiped theirs.

## Fix

- Only a step of the time constant clears a memory, and only the IIR amplitude's: the case at
  slow_hot for which the clearing was added, where the time constant rose after the amplitude had
  stepped down, and the amplitude was left two codes low.
- Each of the DT rule's first two reversals doubles its dead zone until the next start. Even with
  its memory kept, the DT sums scatter from window to window, and at fast_hot_low, seed 10,
  rotation 10, with the IIR and time-constant codes standing still from 4.8 to 6.2 us, the DT
  code went 0, 1, 2, 1, and all three settled only at 8.98 us.

## Attempts

Each candidate ran on the logic bench (Verilator, one thread a run) with the model parameters
that the model bench wrote at seven points (the four corners, fast_hot_low, fast_hot and
typical_hot_high), at 16 rotations and seeds 1 to 12, as training with a 20 us adapt time-out and
as the shipped bring-up. The penalty is the model bench's, at rotation 11 and seed 1.

| Candidate | Worst settling | Shipped failures | Penalty at slow_hot, slow_cold |
|---|---|---|---|
| a3bf1c8, at the three crossings with seeds 1 to 6 | 21.23 us, cut off | 45 | 6.0, 4.9 % |
| memory cleared only by the rules that drive a rule (DT by IIR and TAU steps, IIR by TAU steps) | 20.97 us (fast_hot_low, seed 7) | 9 (seeds 7 to 12) | 6.0, 4.9 % |
| reversals double the dead zone of every rule | 6.63 us (seeds 1 to 6 at all seven, 7 to 12 at four) | 0 | 8.6, 9.2 % |
| memory cleared only for IIR by TAU | 8.98 us (fast_hot_low, seed 10) | 0 | 6.0, 2.7 % |
| that, and DT reversals double its dead zone (kept) | 6.42 us (fast_hot_low, seed 7) | 0 | 6.0, 2.7 % |

Doubling the amplitude rules' dead zones left the IIR amplitude a code or two short of its balance
at the slow corners, hence the higher penalty, so only the DT rule's dead zone grows. Trained over
seeds 1 to 24 at fast_hot_low and fast_hot (no shipped runs), the kept adapter settled within
7.14 us. At typical_hot_low, typical_cold and fast_cold with 1.14 V at -40 C, seeds 1 to 12
settled within 6.11 us, where a3bf1c8 left 21.23 us and 10 failed bring-ups.

## Result

In the CI run of commit 89dab16 the model bench's 48 starts settled within 4.78, 5.09, 5.50 and
5.09 us at typical, slow_hot, slow_cold and fast_cold, and within 5.40, 5.30 and 4.68 us at
fast_hot_low, fast_hot and typical_hot_high, with no failed bring-up. The adaptation penalty is
2.8, 6.0, 2.7 and 2.6 % at the corners, and no code moved on the clock pattern.
