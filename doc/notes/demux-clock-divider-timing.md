# Timing of the clock divider at the slow corners

## What went wrong

clkdiv_cmos makes four 400 ps windows from the 1.25 GHz clock. A twisted ring of static latches holds the state, and window k passes the clock only while the state is k, so the state must settle in the 400 ps between one window closing and the next opening. Once its nodes carried the loads that keep them within the rails at fast_cold (see the note on inverter overshoot), the divider failed at slow_hot in the scratch chain deck, in three ways (runs under build/scratch/cmos/it/):

| Run | Divider | slow_hot result |
|---|---|---|
| a4, a5 | ring outputs gate a tree of switches that passes the clock | ring outputs settle 500 ps after the clock edge; no windows at all |
| b4 | next state decoded from the masters, partly through their feedback inverters, then held in a latch per window | decoder output too late for its latch; 26 errors |
| b14 | masters in both senses, windows on the same clock phase as the latches | 0 errors, but the held state settles only 9 ps before the window opens |

The same runs at fast_cold met the lv rule, so the loads could not simply come off.

## Cause

Each stage that has to swing 20 fF per um of NMOS width to keep fast_cold edges near 45 ps takes about 100 ps at slow_hot. A latch is a switch and two inverters, and the old path from the clock edge through the ring, the decoder and a buffer to the window switch was five to six such stages in a 400 ps half period. The window itself is only about 375 ps wide at slow_hot, because the clock's rising and falling edges pass the inverters at different speeds.

## Fix

- The masters of the ring come in both senses, so the decoder works on latch outputs one inverter after the switch. The decoded next state has the whole high half of ck1 to settle, and a select latch per window holds it from the low half on.
- The windows pass ckw, a copy of the clock two inverters later than ck1. The select latches change right after ck1 falls, so they settle before the next window opens and change after the last one has closed.

In the scratch chain deck with the final cells, the select latches settle at least 153 ps before a window opens and change at least 45 ps after one closes, over the four corners (153 ps at slow_cold, 45 ps at fast_cold). The demux bench has no errors at any corner. The two extra stages move the samples later at the slow corners: in the scratch deck D is sampled 245 ps after it changes at fast_cold, 370 ps at typical and 480 to 500 ps at slow_cold and slow_hot, which leaves 230 to 260 ps before its next change there.
