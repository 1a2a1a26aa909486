# Measuring the termination with the real VTERM

The frontend bench measures each side of the termination by driving 100 uA from RXN into RXP and taking the change in RXP - VTERM and VTERM - RXN. At typical this reads 49.98 ohm and 50.00 ohm.

A first version of the bench injected 100 uA into RXP alone and read about 49.5 ohm, 1% below a DC sweep of the termination with VTERM from an ideal source. The injected current flowed on through the bias block's VTERM source (then about 1.2 kohm), which raised VTERM by about 0.12 V. The trim switches take their gate drive from VTERM, so their resistance fell and the reading with it. Driving both sides at once leaves VTERM where it is. A calibration replica or test mode that pushes current through the centre tap has the same hazard.
