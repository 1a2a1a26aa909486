# Channel ladder mismatched without its delay

The first loss ladder used L sections (series group, then shunt group) with no inductance or capacitance of its own. Its |S22| was -11 dB at 5 GHz, seen from the T line behind it. With the line's L and C gone, the dielectric branches' capacitance has nothing to balance it, so the ladder looked like about 33 ohm at 5 GHz, and in the channel's pulse response its reflection with the connector reached 2% of the peak.

The ladder is now a pi ladder (half shunt groups at both ends), and `channel/make_channel.py` gives it the series inductance per metre, from 0 to 39 nH/m, that has the lowest |S11| from 0.5 to 10 GHz. The worst |S11| and |S22| of the channel are now -16 dB, and that reflection is 0.5% of the peak (`.venv/bin/python channel/make_channel.py`). The rest can't be removed without putting the delay back, because the skin and dielectric losses have different slopes.
