Design review
=============

The plan of the lane was reviewed before any design work by readers who had no part in it. They worked concrete cases through the plan by hand and with short scripts, and reported only faults that they could show. Eleven findings came out of that review, and a second reading of the plan added three cases. Every fix below is in the design, and no limit was changed. The last column names the test or run that covers each case in this release; "not built yet" marks a part that comes later, and its row stands in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Termination trim switches sit near VTERM (1.4 to 2.1 V). An sg13_lv NMOS gated from vdd never conducts there and an lv PMOS is overstressed or never turns off, so TCODE does nothing.
     - high
     - sg13_hv PMOS trim switches with their well at vcc and gates at 0 or vcc from level shifters. IIR capacitors switched at their bottom plates. DAC cells under npn13G2 cascodes. No lv device above 1.32 V.
     - The lane bench prints the highest voltage across any sg13_lv device (``lv_max_v``) at every corner it runs. The trim switches, DAC cells and IIR switches stay at or under vdd, but at typical the dynamic nodes of demux_cmos and clkdiv_cmos take their devices to about 1.48 V; that miss stands in ``signoff/pending``. The frontend deck prints the termination at a fixed code. The term bench (resistance at every code) is not built yet.
   * - 2
     - An IIR tap pair driven at CML level from the RC filter saturates, so its tail at 2 to 4 UI is a tenth of the linear filter's.
     - high
     - A CML driver with the IIR DAC as its tail drives the RC filter, and the summers take the filter output through a fixed emitter-degenerated pair that stays linear.
     - The taps deck prints the IIR tail at 2, 3 and 4 UI from the transistors beside the linear filter's (``iir_tail2_pct`` against ``iir_tail2_lin_pct`` and so on).
   * - 3
     - A binary PI code changes five or six lines at a quadrant boundary, and skew between them moves a clock edge by up to 0.5 UI.
     - high
     - Sixteen thermometer weight cells, one cell changing a step, and a sign that changes only where its side carries no weight.
     - The pi deck steps the code across quadrant boundaries in a running transient with skewed code lines and prints the largest edge move (``pi_boundary_move_ps``).
   * - 4
     - A model that takes the pulse at the CTLE output and the PI table of the PI alone misses the summer and 20 to 40 ps of clock delay.
     - high
     - The pulse is taken at the latch D input with the taps at code 0 and latches as loads, and the PI table as the absolute sampling instant at the latch.
     - Not built yet (model agreement row). The lane bench already takes its pulse at the latch D input and its sampling instant at the latch clock pins.
   * - 5
     - Edge-based rules cancel ISI at the edge, where the IIR response has risen further than at the data sample, so DT settles far too low.
     - high
     - Once the DT rule settles, the applied DT code is the adapted code plus k times the IIR code, with k from the IIR tap's characterised step response.
     - Not built yet (the logic and the model's adaptation penalty).
   * - 6
     - Edge streams retimed once have valid windows that leave 30 ps of common capture window, and a natural divider delay captures a tracking latch.
     - high
     - Edge decisions pass two retiming latches, and the first demultiplexer stage captures near 75 ps after CKD rises.
     - The lane bench prints the capture margins of the first demultiplexer stage for all four streams and counts edge samples that disagree with two equal neighbouring data bits. Comparison with the model's edge words is not built yet.
   * - 7
     - In a four-latch 1:2 cell the outputs change 25 ps after the next stage's clock edge at every corner.
     - high
     - A five-latch 1:2 cell whose aligning latch lines its outputs up.
     - The demux deck prints the capture margins of both CML stages. The PRBS rows of the lane bench.
   * - 8
     - Clock drivers budgeted for four latch pairs take 60 ps of a 100 ps half period to slew the real load.
     - medium
     - Data clock driver 3.0 mA, edge clock driver 1.2 mA, dividers and demultiplexer clock buffers 4.0 mA.
     - The lane bench prints the 20-80% edges of the latch clocks and the energy per bit.
   * - 9
     - The termination budget ignored rppd head resistance and the last LSB of the search, and reaches the whole 10%.
     - medium
     - A replica of the termination's own unit resistors and switches, and a 7% budget.
     - Not built yet (term rows with calibration).
   * - 10
     - Sign updates with no dead zone dither, a window open when a clock pattern starts commits, and a frozen adapter looks settled.
     - medium
     - Dead zone, two consecutive qualified windows, frozen as a state of its own.
     - Not built yet (model row on the clock pattern, logic bench case).
   * - 11
     - Registers and time-outs on CK312 hang the bus when IREF or a clock is missing.
     - medium
     - Registers on PCLK with their own reset, handshake synchronisers, a CK312-present flag.
     - Not built yet (logic bench case with CK312 stopped, flow slack rows).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - The plan did not say on which CK312 edge the 64 outputs change. If they change on the rising edge and the logic captures on the rising edge behind its clock tree, hold is missed.
     - high
     - The outputs change on the falling edge of CK312, and the logic reads them on its rising edge. The logic's input constraints take the output delays that the lane bench measures.
     - The lane bench prints the output change times after the CK312 falling edge and the setup and hold to its rising edge. The logic's constraints are not built yet.
   * - B
     - With vcc on and IREF absent every tail is off, and an sg13_lv tail would see about 2 V.
     - high
     - Every tail is an sg13_hv NMOS, and lv devices sit only in the vdd domain or under cascodes whose bases come from a divider of vcc.
     - The lane bench runs an operating point with IREF absent and prints ``lv_max_v_iref_off``.
   * - C
     - The DT rule stops once settled while the IIR tap goes on adapting, so the correction k times the IIR code moves DT the wrong way.
     - medium
     - The three rules run together, the correction is applied only after all three have settled, and it is removed and the DT rule restarted whenever the IIR amplitude or time constant must move again.
     - Not built yet (the logic). The rule stands in the logic's description (Logic, section Adaptation and the data-tap correction), and the case on the pending list.
