Design review
=============

The plan of the lane was reviewed before any design work by readers who had no part in it. They worked concrete cases through the plan by hand and with short scripts, and reported only faults that they could show. Eleven findings came out of that review, and a second reading of the plan added three cases. Every fix below is in the design, and no limit was changed. The last column names the test or run that covers each case in this release; "not built yet" marks a part that comes later, and its row stands in ``signoff/pending`` until then. Findings 4, 5, 6, 10, 11, C, P1 and P5 are covered by the logic and the real-number model from this release on.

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
     - The lane bench prints the highest voltage across any sg13_lv device (``lv_max_v``) at every corner it runs. Row ``lane_lv_max`` holds it at every corner (1.20 to 1.31 V), and ``power_up_lv_max`` and ``lv_max_iref_off`` in the power_up bench. The characterisation runs the term block at every TCODE and the logic's search against it, on the model. The term bench (calibration on transistors, both ends of the code range) is not built yet.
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
     - Covered by the model. The characterisation takes the pulse at the latch D input with the taps at code 0 and the latches as loads, and the absolute rising and falling instants of CKD and CKE at the latch clock pins for every PI code from one stepped transient. Row ``model_eye_agreement`` at every corner (lane bench: the model on the lane's own bits and codes against the transistor lane's eye).
   * - 5
     - Edge-based rules cancel ISI at the edge, where the IIR response has risen further than at the data sample, so DT settles far too low.
     - high
     - Once the DT rule settles, the applied DT code is the adapted code plus k times the IIR code, with k from the IIR tap's characterised step response.
     - Covered by the logic and the model. The model bench prints ``adaptation_penalty_pct`` at every corner (the eye at the adapted codes against the best eye over a DT sweep at the same phase). k is characterised at each corner; the plan's premise for it did not hold, see doc/notes/model-correction-factor.md.
   * - 6
     - Edge streams retimed once have valid windows that leave 30 ps of common capture window, and a natural divider delay captures a tracking latch.
     - high
     - Edge decisions pass two retiming latches, and the first demultiplexer stage captures near 75 ps after CKD rises.
     - The lane bench prints the capture margins of the first demultiplexer stage for all four streams and counts edge samples that disagree with two equal neighbouring data bits. It also compares every edge decision of the lane with the model's on the same bits and codes, and prints the disagreements between equal bits apart from those at crossings, where a locked edge sample sits within a few millivolts of zero.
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
     - Row ``clock_pattern_frozen`` in the model at every corner (a 1010 pattern after settling, moves counted from its first bit at the adapter's input), and the logic bench's case clock_pattern_train (frozen, not settled, adapt time-out). A window in which a clock pattern starts late still qualified on its PRBS part, so an alternating run of 16 bits now spoils its window, see doc/notes/logic-adaptation-edge-samples.md.
   * - 11
     - Registers and time-outs on CK312 hang the bus when IREF or a clock is missing.
     - medium
     - Registers on PCLK with their own reset, handshake synchronisers, a CK312-present flag.
     - The logic bench's case ck312_missing (every register answers, STATUS says CK312 missing, a field written meanwhile arrives once CK312 runs). The flow's slack rows for both clocks are not built yet.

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
     - The logic bench's case tail_change: after the channel's tail is halved the IIR rule moves, the correction is removed, the DT rule restarts and all three settle again. The case first failed because the applied correction hid the tail from the edge samples; the adapter now lifts it for a short check in track, see doc/notes/logic-adaptation-edge-samples.md.

Review of the first lane
------------------------

The landed lane was read again as a design review would read it: every netlist and bench, the taps and latch benches at slow_cold, a bisection of the slow-corner operating point and a profile of the lane deck. Findings R1 to R8 came from that reading. The plan was then revised and read once more, which added P1 to P5. Each row names its fix and the test or run that covers it in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The lane does not start at slow_hot and slow_cold. The cause is numerical: nodes that only rshunt holds, latches that are bistable under balanced clocks, and Newton's first steps from 0 V, which drive the self-heating of an HBT to NaN.
     - high
     - Idle interpolator sides and off DAC cells keep a DC path (bleeds of 1 to 3 uA). Every deck of the lane bench starts from its own supply ramp from 0 V with ``uic``, runs until VBN has settled and takes that run's last point as its initial state (``.ic``) under KLU with rshunt of 1 Gohm. Metastable latches and interpolator sign pairs ended starts on a NaN temperature, so a current of 0.2 mA across the CTLE outputs decides every latch during the start, the interpolators start at codes with no sign set, and self-heating is off in pi and clkdrv. Under balanced clocks the CML dividers oscillate near 9 GHz once VBN is nearly up, which no start step follows, so the start holds the latch clocks decided with a current across each interpolator's outputs and takes steps of at most 1 ns; a start that fails all the same runs once more with self-heating off in every HBT. See doc/notes/lane-slow-corner-operating-point.md.
     - The lane bench at all four corners in CI (``prbs_errors``, ``prbs_bits``, ``eye_height``). The bench's own tests cover the start deck and the initial conditions (tests/test_lane_bench.py).
   * - R2
     - A source-stepped operating point with VBN at 3.16 V (above vcc) and VBL at 1.38 V passed unnoticed.
     - high
     - Every deck checks its operating point and fails outside it: each bias line it holds within 5% of a reference bias block at the same corner, every HBT collector within its rails, and VBN and VBL under 0.1 V in an off state. The lane bench checks its own decks, and every plain deck runs benches/opcheck.py after it.
     - tests/test_measure_opcheck.py, with the garbled slow_cold point as a case. The check caught a real second solution of the frontend deck (VTERM at 0.19 V), see doc/notes/frontend-operating-point.md.
   * - R3
     - The lane bench takes 32 to 48 CPU minutes a corner against 15, and CI 49 to 67 minutes.
     - high
     - KLU, breakpoint-free bench sources (B-sources for the clocks and the transmitter), a CMOS demultiplexer with fewer transistors, the PI instants from one transient that steps the code, and no operating point with IREF absent in the lane bench (the power_up bench holds it). KLU's singular-matrix warning is no longer taken for a failure.
     - The lane bench prints ``cpu_minutes`` at every corner, and .ci/run prints its CPU and wall minutes.
   * - R4
     - sg13_lv devices see 1.48 V (typical) and 1.56 V (fast_cold) in demux_cmos and clkdiv_cmos, and an off lv plate switch of iir_filter follows vcc to 2.4 V at power-up.
     - high
     - A CMOS demultiplexer whose nodes stay within the rails, and hv plate switches with level shifters and plate holds in iir_filter. The power_up bench ramps vcc with vdd on and vdd with vcc on on every block with lv devices beside vcc nets, and takes the operating point with IREF absent.
     - Rows ``lane_lv_max``, ``power_up_lv_max`` and ``lv_max_iref_off`` at every corner. The circuit fault iir_switch_lv (tests/faults) must fail ``power_up_lv_max``.
   * - R5
     - The DT loop was measured only with a well-resolved decision and a stiff source.
     - medium
     - The dt_loop bench: the dfe with latches D, R and E of both parities and the lane's clock drivers, the input trimmed to 5 mV at the sampling edge.
     - Row ``dt_loop_delay`` (90 ps) at every corner, with ``dt_residual_pct``.
   * - R6
     - The DT pair and the IIR cascodes are forward-biased by 0.39 to 0.40 V against 0.3 V.
     - medium
     - The DT bases and the IIR cascode bases sit about 6% below the latch output and vcc, set by rppd dividers, with 100 fF across the upper resistor of the DT input.
     - A DC run of 32 overdriven states at the four corners, recorded in doc/notes/taps-iir-pair-headroom.md (worst 0.27 V of forward bias, 1.50 V of Vce). Not in CI.
   * - R7
     - CK2's edges reach 41 ps at slow_hot against 25 ps, and nothing prints CK4's edges or every demultiplexer stage's margins.
     - medium
     - Reworked dividers and demultiplexer clock buffers.
     - The demux and lane benches print CK2 and CK4 edges and the capture margins of every stage at every corner.
   * - R8
     - The crossed corners had never been run.
     - medium
     - Each block's shortest bench ran once at the crossings of the specification's ranges; see doc/notes/crossed-corners.md.
     - That run, outside CI.
   * - P1
     - The model's pulse would be taken before TCODE is calibrated.
     - medium
     - The characterisation runs termination calibration on the model first (a DC run of the term block at every TCODE and the logic's own search in the Verilator bench) and takes the pulse at the calibrated TCODE. The model and lane benches print ``tcode``.
     - ``model_eye_agreement`` at every corner; the printed TCODE.
   * - P2
     - The dfe had no limits of its own, and its children's files held its wire loads.
     - medium
     - circuits/dfe.sp holds both summers, the three tap_dac, fbmux, iir_driver and iir_filter with the wire loads between them; lane.sp and the decks hold the loads from its pins to the latches. The locked limits of the drawn block are copied into signoff/dfe.limits.toml.
     - The taps and dt_loop benches run on the dfe, now on its extraction. signoff/dfe.toml checks the drawn block (DRC, LVS and the row ``dfe_dt_tap_full_scale`` on the extraction at every corner), and the layout fault iir_wire_via must fail its LVS.
   * - P3
     - Neither start route was shown at the slow corners under the solver that the budget counts on.
     - high
     - The start of R1, under KLU, on every deck of the lane bench; no supply ramp in a deck that holds the transmitter.
     - The lane bench at all four corners in CI.
   * - P4
     - One operating-point check for every deck fails every off-state and partial deck.
     - medium
     - A running deck compares the lines it holds with a reference bias block; an off-state deck checks VBN and VBL under 0.1 V; both check every HBT collector.
     - tests/test_measure_opcheck.py; the off-state operating points of the frontend and power_up decks.
   * - P5
     - The CPU budget could not be met as planned.
     - high
     - As R3, with the characterisation's PI instants of all 64 codes from one stepped transient. The characterisation's decks leave the thermal nodes out of their initial state, which kept their first points out of gmin stepping.
     - ``characterise_cpu_minutes`` (at most 4 in the plan) and ``cpu_minutes`` of the model and lane benches at every corner, and CI's printed minutes.

Layout review
-------------

The drawn dfe block was read once as a layout review would read it: the seven layout scripts in full, and the extraction (build/extracted/dfe.spice) by script, summing its 1655 coupling capacitors by net, tracing wire lengths and crossings, counting via cuts, and running the kit's antenna deck and a hand estimate of the supply IR drop. Findings L1 to L12 came from that reading. Each row names its fix or the reason it stands, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Finding
     - Severity
     - Fix or reason
     - Covered by
   * - L1
     - The supply straps of the first assembly carried more than the kit's limits (section 2.15 of the process specification: 2 mA/um on Metal2 to Metal5 and 0.4 mA a via, 11 years at 105 C). The 2 um Metal5 straps, pinned at one end, carried 8.3 mA (4.1 mA/um), the 2 um channel straps 4.1 mA, and four cuts carried each junction.
     - high
     - Metal5 straps of 6 um for VSS and VCC with a pin at both ends (0.7 mA/um), channel straps of 4 um (VSS) and 3.2 um (VCC) on both sides (1.1 and 1.3 mA/um), and via arrays that fill every rail-to-strap and strap-to-strap crossing (24 or more cuts on VSS and VCC, 12 on VDD).
     - ``layout/dfe.py`` (its comments give the figures); DRC of the dfe configuration. Not simulated, see L2.
   * - L2
     - The extraction holds capacitance only, so no bench sees the supply IR drop. The hand estimate on the first assembly gave 54 to 83 mV on VSS and VCC at the summers, and an hv tail unit loses about 8.5% of its current per 10 mV of source lift.
     - high
     - The wider network of L1, fed from both ends. The same kind of hand estimate for it (88 mohm/sq, 9 ohm a cut, half the block's current from each end) gives about 4 mV along the Metal5 strap to a channel and 5 to 10 mV up the channel strap to a summer, the same on both sides. The block is extracted with capacitance only (signoff's parasitics "c"), as for every drawn block here.
     - Not covered by a bench: the hand estimate above. A resistance extraction of VSS and VCC is not built.
   * - L3
     - The DT and IIR code lines broke the kit's antenna rule Ant.b (200 times the gate area) at the Metal4 and Metal5 stages: DTC0 at 1372, DTC1 683, DTC2 340, IIRC0 293. Two 1 x 0.13 um switch gates hang on each line, against a 217 um Metal5 bus and Metal4 drops. signoff does not run antenna rules on a drawn block.
     - high
     - An antenna tie under each tap_dac's code pins (15 in all, in circuits/dfe.sp and layout/dfe.py): an off sg13_lv NMOS whose drain on the code line is the protection diode, its gate and source on a substrate tie. The kit's dantenna came first and stalled the lane bench's start runs (doc/notes/layout-antenna-ties.md).
     - ``make layout-antenna`` in CI, the kit's own antenna deck on the GDS: no violation. The same deck found 52 on the first assembly.
   * - L4
     - The IIR driver's tail left its cell through one Via2 cut, 0.62 mA at code 31 against 0.4 mA a cut.
     - medium
     - Two cuts.
     - layout/iir_driver.py; DRC and LVS.
   * - L5
     - The DT loop is 5 ps slower on the extraction (56.3 ps at typical, 51.0 on the schematic). The summer output carries 11.4 fF of its own wiring: a 2 um Metal3 riser from the DT collectors to the loads and the two cascode buses 0.3 um apart for 9 um.
     - medium
     - Accepted: the row allows 90 ps. The extraction gives 56.4, 87.5, 61.3 and 41.8 ps at typical, slow_hot, slow_cold and fast_cold (CI run of commit 70bdb48), against 51.0, 77.9, 55.9 and 37.9 on the schematic, so slow_hot keeps 2.5 ps. Narrowing the riser and spacing the cascode buses would win about 1 ps; not done.
     - Row ``dt_loop_delay`` on the extraction at every corner in CI.
   * - L6
     - A DTC4 edge coupled 12 fF into VBL where the two buses ran side by side, a 3.7 mV kick on all three DACs' bias.
     - medium
     - The bias lines run lowest, and the VDD strap separates them from the code lines.
     - layout/dfe.py; the extraction.
   * - L7
     - At TAUCODE 0 the holds (16 kohm at typical, 25 kohm at slow_hot) tie about 18 fF of plate wiring to the filter node, so the shortest setting has a second, slower time constant.
     - medium
     - Accepted: the IIR tail at 2 to 4 UI follows the linear filter within 0.25 points at typical, and the time constant rows hold.
     - Rows ``iir_tau_shortest`` and ``iir_tau_longest`` on the extraction, and the printed ``iir_tail2_pct`` against ``iir_tail2_lin_pct``.
   * - L8
     - The drawn filter node adds about 15 fF, which took TAUCODE 0 from 0.67 to 0.88 UI in a scratch run of the filter alone.
     - medium
     - The fixed cap is 3.5 um square (18 fF) instead of 4.7 um (33 fF), in the schematic and the layout (doc/notes/taps-iir-filter-drawn-node.md).
     - Row ``iir_tau_shortest``: 0.627 UI at typical on the extraction.
   * - L9
     - dtbn carries 1.5 fF more than dtbp in both summers, because the rgn tap runs 18 um against 7 um and crosses under both output columns.
     - low
     - Accepted: 1.5% of the 100 fF speed-up capacitor on a pair that switches fully.
     - The extraction.
   * - L10
     - iirn carried 34.7 fF and iirp 31.7 fF in the first assembly, because the IIRN channel wire ran beside the VCC strap.
     - low
     - With the wider straps of L1 both wires run between straps: 38.7 and 38.2 fF. Emitter followers drive both, and the summers' IIR pairs are degenerated.
     - The extraction; the IIR tap rows.
   * - L11
     - The code lines run beside the DACs' cascode and cell nodes inside tap_dac (up to 10 fF).
     - low
     - Accepted: the codes change only during adaptation, and the DT tap's settling after a code step is the data path's own.
     - The extraction.
   * - L12
     - Matching: the summer tail row is common-centroid with end dummies, the DAC units common-centroid in two rows with a dummy ring, pairs, loads and degeneration mirrored with end dummies, the filter halves exact mirrors. The differential nets extract within 0.3 fF (SEP 11.42 and SEN 11.64 fF, fbp 10.58 and fbn 10.88, fp 11.45 and fn 11.63) apart from L9 and L10.
     - none
     - Nothing to do.
     - Rows ``dt_tap_monotonic_mismatch`` and ``iir_tap_monotonic_mismatch`` with ten mismatch samples on the extraction.

The lane joined to the logic
----------------------------

The transistor lane's recorded outputs were fed, each on its own input, into the logic, and two statements of the documents were checked against the C code and the lane deck.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The outputs come in the tree's order, edges a bit behind. The logic read them in time order and never locked on the lane's outputs.
     - high
     - lane_order maps them at the logic's input.
     - Rows ``lane_logic_*``; the join bench at 16 start states.
   * - J2
     - vistap_bringup() never writes K, and the lane table's PI codes named no clock phase of the bench.
     - low
     - doc/logic.md and README corrected.
     - The documents.

Training from every start state
-------------------------------

The model's training was run from each of the 16 states that the dividers can start in, with three samples of the latch offsets.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Settling took up to 17 us; some shipped bring-ups timed out.
     - high
     - Time constant read at d[n-7], steps back to the nearer code, IIR reset 12, adapt time-out 10 us.
     - Rows ``adaptation_settled_every_start`` and ``bringup_every_start``.
   * - T2
     - At 105 C with fast or typical devices the rules stepped in a cycle; bring-ups timed out.
     - high
     - Only time-constant steps clear the IIR step memory; DT reversals double its dead zone.
     - Both rows at three crossings, and ``make crossings``.
