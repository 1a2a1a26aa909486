# Channel ladder cut off by its own reactances

Searching both a series L and a shunt C per metre for the lowest |S11| picked ever larger values as the section count grew (23 nH/m and 6.5 pF/m at 12 sections), because a ladder that carries more delay looks more like a line. With the dielectric branches' capacitance, those reactances set a section cutoff near 18 GHz, and the 16.5 in ladder then lost 28 dB at 10 GHz where the line loses 23 dB.

`channel/make_channel.py` now searches the series L alone and gives the ladder no shunt capacitor of its own, so the only capacitance is in the dielectric branches. The long segment settles at 9 nH/m, and its loss stays within 0.25 dB of the line's up to 15 GHz.
