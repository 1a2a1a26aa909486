# A training that never settles

The circuit fault dt_tap_polarity wires a DT tap pair of the summer with its collectors swapped.
The characterisation carries the reversed tap into the model, the DT rule runs the code up while
the tap adds the very ISI it should cancel, and the sequencer ends adapt with its time-out
(error 5). The model bench then exited non-zero, so in the first CI run with the fault signoff
found no value of `settle_us` at any corner and did not count the fault as caught: a run that
gives no figure is a failed run, not a failed row.

Two things were wrong in the bench. A training that ends in the adapt time-out is a measured
result, not a failure to run. And the sequencer's own time-out (8 us after adapt begins, about
9 us from reset) lies under the specification's 10 us, so even a printed time of giving up would
have looked like a settling within the limit.

The model and lane benches now train with TIMEOUT_ADAPT at 6250 CK312 cycles (20 us), so a
slow settling is measured instead of cut off, and a training that ends in the adapt time-out
prints `settle_us` as the instant at which the sequencer gave up, a lower bound, says so, and
leaves every figure that needs settled codes unmeasured. A case that could not run at all still
fails the bench. With the fault applied the model bench at typical printed 21.23 us (DT at 22,
IIR at 2) and `adaptation_settled` failed; without it the same bench settled in 4.78 us.

The longer time-out moves the start of the bring-up by one register write, which shifted the
typical settling from 4.55 to 4.78 us through the windows' alignment, and the codes it settled
at from TAUCODE 5 and PI code 57 to 4 and 56 (DT, IIR and TCODE unchanged). Such a shift is the
scale of the training's own spread between runs that differ only in timing.
