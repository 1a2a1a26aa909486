# Front-end operating point

Without starting guesses, every operating point of the frontend bench needed gmin stepping. The first Newton step drove the npn13G2 self-heating node to NaN ("The temperature limiting function received NaN"), and the r3_cmc resistors printed several thousand vmax warnings during the stepping. The run still converged to the right answer.

Giving `.nodeset` values to VTERM, the pads, the bias lines and the CTLE outputs, scaled with `vcc`, makes the typical operating point converge directly with no warning. At slow_hot, slow_cold and fast_cold the bench still needs gmin stepping, and it converges. A scratch run at fast_cold showed that the stepping comes from the two summers together with the CTLE. Starting guesses on the summers' inner emitter and cascode nodes removed it, but the bench does not set them, because they belong to the summer.
