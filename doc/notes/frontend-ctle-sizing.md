# CTLE gain and linear range

The CTLE is one npn13G2 pair with two 2 mA tails, 400 ohm and 200 fF between the emitters, and 250 ohm loads. At typical the frontend bench (`signoff sim signoff/vistap.toml frontend --corner typical`) gives +0.3 dB at 1 MHz and +8.6 dB at 5 GHz, so 8.3 dB of peaking at 5 GHz. A DC sweep of the CTLE with both summers as load puts the 1 dB compression point at 0.49 V differential. Two sizings before this one failed.

## Gain short at 5 GHz

The first sizing used 150 ohm between the emitters and 88 ohm loads, which should have given 0 dB at DC and about 8 dB at 5 GHz. With the summer stand-ins of two npn13G2 pairs on 1.7 mA tails as load it gave -3.2 dB at DC and only 4.0 dB of peaking at 5 GHz.

The cause is the HBT's own series resistance. A DC sweep of one npn13G2 (one emitter) with its base on an ideal source gives gm of only 0.32 Ic/Vt at 2 mA, that is about 40 ohm where 13 ohm was assumed. The degeneration capacitor cannot bypass that resistance. The ratio of high-frequency to DC gain is then roughly (R/2 + 40 ohm) / 40 ohm for an emitter resistor R, so 8 dB at 5 GHz needs R/2 to be several times 40 ohm rather than several times 13 ohm.

## Compression at 0.35 V

The second sizing (240 ohm and 440 fF between the emitters, 160 ohm loads) met the peaking but compressed by 1 dB at 0.345 V differential, in the same DC sweep with the inputs driven symmetrically about VTERM. The transmitter's 800 mVppd reaches the pads as nearly 0.4 V peak differential on long runs, where the channel loses little.

The fix was to raise the emitter resistor to 400 ohm and the loads to 250 ohm, which keeps the DC gain near 0 dB and moves the compression point to 0.49 V. The degeneration capacitor fell to 200 fF, so the zero sits at 2 GHz. A 13 ohm resistor shared by both loads sets the output common mode at vcc - 0.55 V.

## Remaining figures

With 0.72 Vppd differential at DC the pair's Vce stays at or under 1.57 V at fast_cold and its base-collector forward bias at or under 0.22 V at slow_cold. At 0.8 Vppd they reach 1.61 V and 0.26 V. The response peaks at 10.3 dB above DC near 11.7 GHz and is still 9.5 dB up at 20 GHz, because the load pole lies far above the band. These figures come from scratch runs at the four corners of the limits file and were not repeated in the frontend bench.
