# Channel loss fit without the bulk delay

Fitting the skin and dielectric branches to the line's own R(f) and G(f) gave a ladder whose loss had the wrong slope. Scaled to be right at 5 GHz, the 16.5 in segment's attenuation was 0.3 dB too high at 1 GHz and 3 dB too high at 15 GHz. On a real line the series and shunt losses add because its reactances are far larger than R and G. In the ladder they are not, so its attenuation is that of acosh(1 + ZY/2) per section, not R/2Z0 + GZ0/2.

`channel/make_channel.py` now scales R and G frequency by frequency until one section's acosh(1 + ZY/2) has the line's attenuation, and then until the whole ladder's |S21| has, up to 15 GHz. The channel's loss is within 0.05 dB of the reference line's at 5 GHz (`.venv/bin/python channel/make_channel.py`).
