# Level shifter before the CMOS demultiplexer

The first cml2cmos divided the L1 input down to 0.6 V with rppd alone. The divider ratio of 0.27 left the mirror comparator 47 mV peak to peak a side, its output moved at about 1.5 V/ns, and a 1.25 Gb/s bit took about 250 ps through the block with 200 ps edges at the output. Emitter followers ahead of the divider, as first planned, would have kept more swing, but the clock's instance takes CKL, and two Vbe drops below CKL leave about 0.4 V at vcc = 2.375 V and -40 C by hand estimate, below the lv NMOS threshold there.

The divider now hangs directly on the demux_cml output, whose load resistor acts as the source, and an 18 fF cap_cmim across each upper leg passes edges at about 0.8 of their swing while the resistors set the level. The dividers draw 50 uA a side through the demux_cml load, which lowers the second stage's output common mode by 0.12 V. Those outputs drive only cml2cmos.

That version divided to 0.6 V, and in the demux deck at slow_cold the clock's instance never switched: its output stayed below 0.13 V, the CMOS demultiplexer stopped and 312 of 640 bits were wrong. At -40 C on slow MOS the input pair was barely on at 0.6 V and the comparator's node swung only from 0.30 to 0.83 V. Dividing to 0.75 V, with the input pair and mirror halved in width to hold the current, gave full output swing in a scratch bench of the block at all four corners, with 165 to 360 ps of delay and 43 to 113 uA from vdd an instance (81 uA at typical).
