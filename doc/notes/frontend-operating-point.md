# Front-end operating point

Without starting guesses, every operating point of the frontend bench needed gmin stepping. The first Newton step drove the npn13G2 self-heating node to NaN ("The temperature limiting function received NaN"), and the r3_cmc resistors printed several thousand vmax warnings during the stepping. The run still converged to the right answer.

Giving `.nodeset` values to VTERM, the pads, the bias lines and the CTLE outputs, scaled with `vcc`, makes the typical operating point converge directly with no warning. At slow_hot, slow_cold and fast_cold the bench still needs gmin stepping, and it converges. A scratch run at fast_cold showed that the stepping comes from the two summers together with the CTLE. Starting guesses on the summers' inner emitter and cascode nodes removed it, but the bench does not set them, because they belong to the summer.

## A wrong answer that the operating-point check caught

When the reference bias block for the operating-point check was added to the frontend deck, the
operating point at slow_cold came out with VTERM at 0.19 V and the CTLE off (its outputs at vcc),
after gmin stepping; the deck then printed `vterm_v = 0.19` and went on as if nothing were wrong
(`signoff sim signoff/vistap.toml frontend --corner slow_cold`, with the check as its `post`). The
new block's own nodes had no starting guess, so the stepping took another path and landed on a
second solution. The check stopped the run ("vterm at 0.193 V, -88.5% from the bias block's
1.672 V"). Starting guesses on the reference block's lines, like those on the bias block, bring
the deck back to VTERM 1.66 V at slow_cold and slow_hot. The reference block has supplies of its
own, so the deck's supply currents do not include it.
