# Capture instants of the demultiplexer

## First stage

The first div2_cml had 0.3 mA latches and one buffer stage. Its CK2 edges came 36 ps after CKD rose, so the first stage captured while the even edge stream was still changing (4 ps of hold), the case of finding 6 of the design review. The divider latches now run at 0.1 mA and a 0.1 mA buffer stage comes before the main one. The edges now come 77 ps after CKD rises, and the worst first-stage margins in the demux deck at typical are 37 ps setup (even edge, changing 40 ps after CKD) and 43 ps hold (odd edge, changing 120 ps after CKD).

The slower stages cost edge rate. The first-stage latch clocks have 32 ps differential 20-80% edges at typical, against the 25 ps that the plan budgets for latch clocks. In scratch runs of the CML part, a 0.8 V rppd drop between each follower and its hv sink, which hides the sink's 45 fF of drain capacitance, took 31.8 ps to 30.1 ps at equal currents, and the edge reached 25.6 ps only with 3.8 mA in the first divider (followers at 1.4 mA), where both dividers share 4.0 mA. The dividers now take 2.7 and 1.3 mA.

## Corners

Scratch runs of the deck (30 ns, the kit's corner sections and the corner supplies and temperatures) put the CK2 edges 57 ps after CKD rises at fast_cold, 77 ps at typical, 85 ps at slow_cold and 100 ps at slow_hot. Against the bench's fixed stream timing the worst first-stage margins are then 16.5 ps of setup for the even edge stream at fast_cold and 19.8 ps of hold for the odd edge stream at slow_hot. In the lane the streams come from latches that slow down at the same corners, which should move their changes the same way; the lane bench will show by how much. The first-stage clock edges are 25.5, 31.8, 33.3 and 41.2 ps in the same order.

## CMOS stage

The clock's cml2cmos first rose when CK4 fell, and 2.4 um phase drivers took 140 ps a stage into the 200 fF of each phase line. The CMOS samples then fell 610 ps after the data changed, leaving 85 ps of hold, and a slower corner would have taken the rest. The phase drivers are now 8 um (16 um for PH3) with 50 to 65 ps edges, and the CMOS clock rises with CK4, so in a scratch run of the demux deck at typical the data is sampled about 235 ps after it changes and 490 ps before its next change. The delay of clkdiv_cmos now adds to setup, so slow corners move the samples towards the middle of the bit: setup and hold are 165 and 568 ps at fast_cold, 366 and 335 ps at slow_cold and 337 and 367 ps at slow_hot in the same scratch runs.
