# VTERM source

VTERM is a divider of two rppd resistors at 0.704 of VCC, drawing 0.45 mA, with 10 pF of cap_cmim. Its 1.15 kohm source carries about 9 uA of CTLE base current, so it reads 1.750 V at typical. The first cut failed the termination trim range at slow_hot.

## Failure

The first cut sank 0.5 mA from five hv tail units on VBN through a 1.33 kohm rppd below VCC. The drop then followed the rppd sheet and the sink's output conductance, and the frontend bench at the corners of the limits file read vcc - 0.82 V at slow_hot and vcc - 0.71 V at fast_cold. A lower VTERM takes gate drive from the trim switches, whose gates swing to 0 V. At slow_hot code 31 reached only 49.2 ohm, 1.7% short of the target, so a calibration with any replica mismatch would end at the top code and report failure.

## Fix

The divider's ratio does not depend on the sheet, and both resistors are wide enough that their heads change the ratio by well under 1 mV. It now reads vcc - 0.73 V at slow_hot, vcc - 0.71 V at slow_cold and vcc - 0.78 V at fast_cold (frontend bench, `signoff sim signoff/vistap.toml frontend --corner NAME`). At slow_hot 50 ohm is then reached at code 26 and code 31 gives 47.9 ohm, from a DC sweep of the termination over all 32 codes with VTERM held at the value the bench reads.

The divider also removes one MOS from the bias block. With IREF absent, VTERM now stays at 0.7 of VCC instead of rising to VCC. The CTLE tails are then off, so nothing draws current through the termination.
