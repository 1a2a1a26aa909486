# The dfe level

circuits/dfe.sp is the level that will be drawn: both summers, the DT DACs, fbmux, iir_driver with its DAC, iir_filter, and the estimated wire loads of the nets between them. Its children hold no wire load of their own, so the drawn block's schematic holds nothing that its layout lacks. The nets from its pins to the latches carry their loads in lane.sp and in each testbench.

## Ports

| Port | Lane net | Use |
|---|---|---|
| INP, INN | ctp, ctn | CTLE output into both summers |
| DEP, DEN, DOP, DON | dep, den, dop, don | latch D even and odd, into fbmux |
| REP, REN | rep, ren | latch R even, DT input of the odd summer |
| ROP, RON | rop, ron | latch R odd, DT input of the even summer |
| CKP, CKN | ckdp, ckdn | data clock, fbmux select |
| SEP, SEN, SOP, SON | sep, sen, sop, son | even and odd summer outputs |
| DTC0 to DTC4, IIRC0 to IIRC4, TAUC0 to TAUC2 | same names | codes, LSB first |
| VBN, VBL, VCAS | vbn, vbl, vcas | bias lines |
| VCC, VDD, VSS | | supplies |

## Wire loads

| Net | Load | Assumed route | Where |
|---|---|---|---|
| DAC outputs to the tap pairs and the driver tail | 6 fF each | 30 um | dfe.sp |
| fbmux to iir_driver | 10 fF a side | 50 um | dfe.sp |
| iir_driver to iir_filter | 4 fF a side | 20 um | dfe.sp, new |
| iir_filter to the IIR pairs of both summers | 30 fF a side | 150 um | dfe.sp |
| summer outputs to latches D and E | 12 fF a side | 60 um | lane.sp and the testbenches |

The 8 fF that tap_dac carried on its cascode emitter, inside the cell, has no net at the dfe level and was dropped. That node only carries the static code current.

## Full scale on the real bias block

On the dfe, the taps testbench takes its bias lines from the bias block instead of a stand-in, as its operating-point check needs. The bias block's VBL is 8 mV below the stand-in's at typical (0.487 against 0.495 V), which lowers every DAC unit, and dt_full_scale_mv fell from 174.9 to 162.4 mV at typical and to 157.4 mV at slow_cold. The old circuits in the new testbench give 163.6 mV at typical, so the circuit changes account for 1.2 mV of it. Every full-scale row is met at all four corners, but across the ten mismatch samples at typical the IIR full scale spans 148.7 to 174.8 mV and the DT full scale 153.5 to 171.5 mV. The full-scale rows have no mismatch samples.
