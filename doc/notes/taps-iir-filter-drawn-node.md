# The IIR filter node once drawn

The schematic of iir_filter set the shortest time constant with a 33 fF fixed cap (4.7 um
square) and the node's estimated parasitics: 0.6 UI at TAUCODE 0. Drawn, the filter node carries
11.75 fF of wiring, and at TAUCODE 0 the holds tie every switched plate to the node, so each
plate's Metal5 capacitance to substrate loads it too. A scratch bench of the filter alone behind
an ideal 378 ohm source (typical) gave 67.3 ps from the schematic and 87.7 ps from the extraction
at TAUCODE 0, and 546.5 against 562.0 ps at TAUCODE 7. Removing capacitor groups from the
extracted netlist split the 20 ps: the switch drains extract smaller than the schematic's
estimate (-4 ps), the plate nodes' wiring +13.8 ps at code 0 only, and the fp wiring +10.9 ps.
The row iir_tau_shortest holds 1.0 UI at every corner, and the schematic's 0.77 UI at the slow
corners would have become about 1.0 UI.

## Fix

The fixed cap is 3.5 um square (18 fF) in both the schematic and the layout, 15 fF less, which
brings TAUCODE 0 back to where the schematic had it. The longest code loses as much and gains the
fp wiring back, so it stays near 5.4 UI at typical.

## Results

The taps bench on the extracted dfe at typical (`signoff sim signoff/vistap.toml taps --corner
typical`) printed 0.627 UI at TAUCODE 0 and 5.36 UI at TAUCODE 7, against 0.650 and 5.40 UI on
the schematic with the old cap. The other corners are in the CI run named in the README.
