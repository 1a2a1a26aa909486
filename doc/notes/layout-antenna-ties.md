# Antenna protection of the code lines

The kit's antenna deck (`make layout-antenna`) found 52 violations of Ant.b on the first
assembly of the dfe: each DT and IIR code line reaches two 1 x 0.13 um switch gates (bit 0) or a
few more, over Metal4 drops of about 68 um and a Metal5 bus across the block, up to 1372 times
the gate area against 200. signoff does not run antenna rules on a drawn block.

## What went wrong on the way

The first fix put a kit dantenna (0.78 um square) under each tap_dac's code pins, with the
diodes in circuits/dfe.sp. DRC, LVS and the antenna deck passed, and so did the taps, dt_loop and
dfe decks. In the CI run of commit 02cb8b4 the start run of the characterisation's taps deck
(every source ramped from 0 V with `uic`, Gear, KLU) did not finish at typical and slow_hot:
it ran 32 CPU minutes, against 2 to 4 minutes at the cold corners, and the model bench hit its
30-minute limit. The same deck with the 15 diodes taken out of the extraction finished in
131 s at typical. The kit's diode model has a corner diode with no capacitance behind 121 kohm
and 0.7 us of transit time, which is the likely cause; it was not pursued further.

## Fix

Each protection diode is the drain of an off sg13_lv NMOS (w=1u l=0.13u), its gate and source
on a ptap1 beside it. The antenna deck counts any contacted diffusion of more than 0.16 um2 on the
net as a diode, and the drain's 0.34 um2 qualifies. The same start run with these devices in the
extraction finished in 118 s at typical. DRC, LVS and the antenna deck pass.
