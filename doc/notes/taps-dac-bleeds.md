# tap_dac nodes without a DC path

tap_dac switches binary-weighted lv cells onto the emitter of an npn13G2 cascode, whose collector is the tail of the DT pair or of iir_driver. At code 0 no cell is on, so the cascode emitter (cas) and the tail node above the cascode carry no current. The cells' own nodes lose their path with IREF absent, when VBL falls to 0 and both the cell source and its switch are off.

## What went wrong

A scratch operating point of the old tap_dac at code 0 under two HBTs at the L1 level (`build/scratch/dfe/float_base.sp`, typical) showed how little holds these nodes. 1 nA injected into each moved it by:

| Node | Old tap_dac | New tap_dac |
|---|---|---|
| cas, code 0 | 633 mV | 12 uV |
| tail (IOUT), code 0 | 3.2 V | 13 uV |
| cell node d0, bit off | 6 uV | 6 uV |
| cell node d0, bit off, IREF absent | not run | 0.33 mV |

The cell node of an off bit is held by its own cell source in triode while VBL is up, so only cas and the tail were floating with IREF present.

## Fix

- cas has a 1 to 3 uA bleed to VSS (an lv NMOS w=0.15u l=10u with its gate on VDD). It passes the cascode and the tap pair, so it holds the tail too, but the pair steers it and it shows at the summer output at code 0: dt_tap_zero and iir_tap_zero are 0.39 to 0.94 mVppd over the four corners against 2.4. A bleed fed from VDD into cas would have kept the zero rows at 0 but left the tail floating.
- Each cell node has about 1 uA from VDD through an lv PMOS (w=0.15u l=5u, gate on VSS). With the bit off it flows into the cell source, and with IREF absent it holds the node at VDD. With the bit on it comes off the bit's weight, so every code step stays within 2 uA of its 20 uA. A bleed to VSS would have added to every weight instead and taken three bleeds off the 15 to 16 step.

No lv device sees more than vdd with IREF absent (scratch operating points at typical and fast_cold, `build/scratch/dfe/ramp/ioff.py`).

## Price

Six MOS a DAC, 18 in the dfe, and about 17 uA from vdd. The taps rows on the dfe move by 1.2 to 1.7 mV of full scale (old against new cells in the same testbench at typical).
