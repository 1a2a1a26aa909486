# Capture instants of the demultiplexer

## First stage

The first demultiplexer stage captures on both edges of CK2. In the demux bench the streams change 20 and 40 ps after CKD rises (even data, even edge) and 120 and 140 ps after (odd edge, odd data), so 20 ps of setup and hold need every CK2 crossing between 60 and 100 ps after the CKD crossing before it, at every corner. The end of that window is 1.67 times its start, so the first divider's delay may grow by no more than that from fast_cold to slow_hot.

The first div2_cml made its 77 ps (typical) with 0.1 mA latches and a 0.1 mA stage. Such CML stages spread from 0.74 to 1.31 of typical between fast_cold and slow_hot: in scratch runs of the deck the edges came 57 ps after CKD rose at fast_cold, 77 ps at typical, 85 ps at slow_cold and 100 ps at slow_hot, which left 16.5 ps of setup for the even edge stream at fast_cold and 19.8 ps of hold for the odd edge stream at slow_hot.

An rppd into a cap_cmim spreads less, because both vary by 10% and neither with the bias of a junction. In a scratch chain of an earlier version of the new divider, with two gain stages, at fast_cold and slow_hot (build/scratch/cmlclk, 2 ps steps), the RC section's delay grew by a factor of 1.51 from fast_cold to slow_hot, the slave latch's by 1.71, and each gain stage's by 1.7 to 1.8. The first divider now takes about half of its delay from a 1.2 kohm and 35 fF section between its slave and three gain stages, which restore the edge, and the rest from fast stages. Its crossings come 62 ps after CKD rises at fast_cold and 97 ps at slow_hot, a factor of 1.57.

The second divider has no delay section to speak of (400 ohm and 2 fF, the smallest parts), because the second stage has more than 160 ps of margin on either side.

## CMOS stage

demux_cmos takes each bit on a capacitor as the window PHk of clkdiv_cmos closes, so the bench counts a capture where PHkP falls through PHkN and measures each cml2cmos output against it. A window closes every 800 ps, once a bit.

## Results

From `signoff sim build/scratch/cmlclk/vistap.toml demux --corner C --samples 0` (the project configuration with the operating-point check added to the demux bench; 5 ps steps), with the streams and CMOS cells of the bench at the time. Margins are the smallest over the run, in ps; the CK2 delay is from the CKD crossing.

| Corner | CK2 delay | First stage setup, hold | Second stage setup, hold | CMOS setup, hold | Errors |
|---|---|---|---|---|---|
| typical | 77.6 to 77.9 | 37.4, 42.3 | 217.2, 180.1 | 386.4, 387.0 | 0 |
| slow_hot | 96.9 to 97.5 | 56.4, 22.8 | 224.2, 172.5 | 579.1, 164.0 | 0 |
| slow_cold | 86.4 to 86.9 | 45.9, 33.4 | 217.7, 178.7 | 574.5, 171.2 | 0 |
| fast_cold | 61.6 to 61.8 | 21.6, 58.3 | 212.2, 185.5 | 251.1, 516.3 | 0 |

The first stage keeps at least 20 ps at every corner, but only by 1.6 ps at fast_cold and 2.8 ps at slow_hot, so the delay section has little room to move either way. In the lane the streams come from latches that slow down at the same corners, which moves their changes the same way as CK2.

## What is left

- The divider takes its timing from CKD alone. Clocking the first divider from CKE, a quarter period later, would need no delay section (about 1.5 mA of gain stages) and would spread the capture less than half as much. It changes the architecture and the load on the edge clock driver, and is not done.
- The lane bench has not been run with these dividers.
