# Logic (to be built)

The logic is synthesisable SystemVerilog on the 312.5 MHz clock CK312 from demux_cmos, with its
register side on the host's APB clock. It is not built yet; this page holds the rules that it must
follow, as the design review left them.

## Capture of the lane's outputs

The 64 outputs of demux_cmos change on the falling edge of CK312 and the logic reads them on the
rising edge, half a period later. The logic's input constraints take the minimum and maximum
output delays after the falling edge that the lane bench prints at each corner
(`out_change_after_ck312_fall_min_ps` and `..._max_ps`).

## Adaptation and the data-tap correction

Edge-based rules cancel ISI at the edge sample, half a UI after the data sample, where the IIR
tap's response has risen further than at the data sample. The DT code applied is therefore the
adapted DT code plus k times the IIR code, with k from the IIR tap's characterised step response.

- The three rules (DT amplitude, IIR amplitude, IIR time constant) run together.
- The correction is applied only after all three have settled.
- Whenever the IIR amplitude or its time constant has to move again (in adapt, or in gated
  adaptation during track), the correction is removed and the DT rule restarts, and the
  correction returns only when all three have settled again.

Updates are summed over a window and committed only past a dead zone, and only when two
consecutive windows both hold enough transitions of every class; frozen and settled are
separate states.
