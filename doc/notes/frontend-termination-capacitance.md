# Termination capacitance over its share

The termination loads each pad with about 49 fF at 5 GHz. The pad budget in the architecture (Budgets) gives termination and switches 30 fF of the 200 fF at each pad, so the termination is 19 fF over its share. The figure comes from an AC run of `term` alone at code 16 and the typical corner, with RXN and VTERM held by ideal sources, reading the imaginary part of the RXP admittance at 5 GHz.

## Cause

The trim switches dominate. An off sg13_hv_pmos switch shows about 0.32 fF per um of width at its drain, of which 0.13 fF is the junction to the n-well at VCC and the rest overlap and fringe. The leg resistance in front of the switch does not isolate it at 5 GHz, because even the 16-unit LSB leg only reaches an omega-RC of about 0.1. An on switch hides most of its capacitance behind its own channel resistance, but not all of it once the switch is a large part of its leg. The same AC run gave 19 fF with the switches shrunk to 0.3 um fingers, 40 fF at code 31 (all on), 49 fF at code 16 and 55 fF at code 0 (all off). The unit resistors account for most of the 19 fF.

## Fix

We moved more of each trim leg into its switch, which makes the switches narrower for the same trim range. The first cut had three 183 ohm units in the fixed leg and a 95 ohm, 115 um switch in the 278 ohm MSB leg, and measured 56 fF. With two 122 ohm units in the fixed leg the MSB switch grows to 156 ohm and shrinks to 70 um, which measured 49 fF. The switch resistance rises by about half at slow_hot, so giving it a still larger share of each leg would cost trim range at that corner, where the margin is smallest.

## What is left

The pad and ESD network measure 108 fF against the 150 fF shared by pad, ESD and wiring, and the CTLE input measures 7 fF against 20 fF, so a pad carries about 164 fF in all. The frontend bench (`signoff sim signoff/vistap.toml frontend --corner typical`) gives a return loss of -17.5 dB at code 16. Scratch runs of the same bench with the code forced to the one that lands nearest 50 ohm gave -16.9 dB at slow_hot (code 26), -17.4 dB at slow_cold (code 25) and -18.1 dB at fast_cold (code 9). Code 0 is the worst case, at -14.7 dB at typical, and no corner calibrates to it.
