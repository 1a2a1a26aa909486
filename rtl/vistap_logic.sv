// Receive logic of the lane. The lane side runs on CK312 and the register side on PCLK with
// its own reset; every field between them goes through a handshake synchroniser, so the bus
// answers whether or not CK312 runs. presetn resets the CK312 side as well (asynchronous
// assertion, synchronous release), and CONTROL.lane_reset holds the lane side alone.
module vistap_logic (
  // lane side
  input  logic        ck312,
  input  logic [63:0] q,
  input  logic        cal_compare,
  output logic        cal_strobe,
  output logic [4:0]  tcode, dt_code, iir_code,
  output logic [2:0]  tau_code,
  output logic [5:0]  pi_data_code, pi_edge_code,
  output logic [17:0] pi_data_lines, pi_edge_lines,
  output logic        word_clk,
  output logic        word_valid,
  output logic [63:0] rx_data, rx_edge,
  // host side, APB3
  input  logic        pclk, presetn,
  input  logic        psel, penable, pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr
);

  // reset values of the fields that the logic chooses
  localparam logic [31:0] CDR_GAIN_RESET = 32'h0000_0202;  // integral 2, proportional 2
  localparam logic [31:0] ADAPT_RESET    = 32'h0840_2005;  // settle 8, dead zone 64, 32 transitions, 32 cycles

  // resets
  logic ck312_rst_n;     // presetn alone, for the synchronisers' CK312 side
  logic lane_rst_n;      // presetn or CONTROL.lane_reset
  logic lane_reset;
  logic lane_reset_n_async;

  assign lane_reset_n_async = presetn && !lane_reset;

  sync_bit ck312_reset_sync (
    .clk(ck312), .rst_n(presetn), .d(1'b1), .q(ck312_rst_n)
  );

  sync_bit lane_reset_sync (
    .clk(ck312), .rst_n(lane_reset_n_async), .d(1'b1), .q(lane_rst_n)
  );

  // registers, PCLK side
  logic        start, track_adapt, correction, clear_counters;
  logic [4:0]  override_enable;
  logic [4:0]  override_tcode, override_dt, override_iir;
  logic [2:0]  override_tau;
  logic [5:0]  override_pi_data;
  logic [5:0]  k;
  logic [3:0]  cdr_proportional, cdr_integral;
  logic [3:0]  window_log2;
  logic [7:0]  min_transitions, dead_zone, settle_windows;
  logic [31:0] timeout_clock, timeout_cal, timeout_lock, timeout_adapt;
  logic [3:0]  state, error;
  logic        ck312_present;

  // CK312 side, as the PCLK side sees it
  logic [3:0]  host_run, host_lane_state, host_lane_error;
  logic        host_cal_done, host_locked, host_settled, host_frozen, host_saturated;
  logic        host_prbs_locked;
  logic [4:0]  host_tcode, host_dt, host_iir, host_dt_adapted;
  logic [2:0]  host_tau;
  logic [5:0]  host_pi_data, host_pi_edge;
  logic [31:0] host_prbs_bits, host_prbs_errors, host_moves;

  apb_regs #(
    .CDR_GAIN_RESET(CDR_GAIN_RESET),
    .ADAPT_RESET(ADAPT_RESET)
  ) registers (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .start, .lane_reset, .track_adapt, .correction, .clear_counters,
    .override_enable, .override_tcode, .override_dt, .override_iir, .override_tau,
    .override_pi_data, .k, .cdr_proportional, .cdr_integral,
    .window_log2, .min_transitions, .dead_zone, .settle_windows,
    .timeout_clock, .timeout_cal, .timeout_lock, .timeout_adapt,
    .state, .error, .ck312_present,
    .cal_done(host_cal_done), .locked(host_locked), .settled(host_settled),
    .frozen(host_frozen), .saturated(host_saturated), .prbs_locked(host_prbs_locked),
    .tcode(host_tcode), .dt_applied(host_dt), .iir(host_iir), .tau(host_tau),
    .pi_data(host_pi_data), .pi_edge(host_pi_edge), .dt_adapted(host_dt_adapted),
    .prbs_bits(host_prbs_bits), .prbs_errors(host_prbs_errors), .adapt_moves(host_moves)
  );

  clock_detect clock_check (
    .ck312, .ck312_rst_n, .pclk, .presetn, .present(ck312_present)
  );

  // pulses cross as counts, so that none is lost while the other side is busy
  logic [3:0] run_request;
  logic [1:0] clear_request;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn)            clear_request <= '0;
    else if (clear_counters) clear_request <= clear_request + 2'd1;
  end

  // PCLK to CK312
  localparam int CONFIG_WIDTH = 4 + 2 + 2 + 5 + 5 + 5 + 5 + 3 + 6 + 6 + 4 + 4 + 4 + 8 + 8 + 8 + 96;

  localparam logic [CONFIG_WIDTH-1:0] CONFIG_RESET = {
    4'd0, 2'd0, 1'b1, 1'b1, 5'd0, 5'd16, 5'd0, 5'd0, 3'd0, 6'd0, 6'd11,
    CDR_GAIN_RESET[3:0], CDR_GAIN_RESET[11:8],
    ADAPT_RESET[3:0], ADAPT_RESET[15:8], ADAPT_RESET[23:16], ADAPT_RESET[31:24],
    32'd1024, 32'd1250, 32'd3125
  };

  logic [3:0]  lane_run_request;
  logic [1:0]  lane_clear_request;
  logic        lane_track_adapt, lane_correction;
  logic [4:0]  lane_override;
  logic [4:0]  lane_override_tcode, lane_override_dt, lane_override_iir;
  logic [2:0]  lane_override_tau;
  logic [5:0]  lane_override_pi_data;
  logic [5:0]  lane_k;
  logic [3:0]  lane_proportional, lane_integral;
  logic [3:0]  lane_window_log2;
  logic [7:0]  lane_min_transitions, lane_dead_zone, lane_settle_windows;
  logic [31:0] lane_timeout_cal, lane_timeout_lock, lane_timeout_adapt;

  sync_handshake #(
    .WIDTH(CONFIG_WIDTH),
    .RESET_VALUE(CONFIG_RESET)
  ) to_lane (
    .src_clk(pclk), .src_rst_n(presetn),
    .src_data({run_request, clear_request, track_adapt, correction, override_enable,
               override_tcode, override_dt, override_iir, override_tau, override_pi_data, k,
               cdr_proportional, cdr_integral,
               window_log2, min_transitions, dead_zone, settle_windows,
               timeout_cal, timeout_lock, timeout_adapt}),
    .dst_clk(ck312), .dst_rst_n(ck312_rst_n),
    .dst_data({lane_run_request, lane_clear_request, lane_track_adapt, lane_correction,
               lane_override, lane_override_tcode, lane_override_dt, lane_override_iir,
               lane_override_tau, lane_override_pi_data, lane_k,
               lane_proportional, lane_integral,
               lane_window_log2, lane_min_transitions, lane_dead_zone, lane_settle_windows,
               lane_timeout_cal, lane_timeout_lock, lane_timeout_adapt}),
    .dst_update()
  );

  logic [3:0] run_taken;
  logic [1:0] clear_taken;
  logic       go, clear_prbs;

  always_ff @(posedge ck312 or negedge ck312_rst_n) begin
    if (!ck312_rst_n) begin
      run_taken   <= '0;
      clear_taken <= '0;
      go          <= 1'b0;
      clear_prbs  <= 1'b0;
    end else begin
      run_taken   <= lane_run_request;
      clear_taken <= lane_clear_request;
      go          <= lane_run_request != run_taken;
      clear_prbs  <= lane_clear_request != clear_taken;
    end
  end

  // sequence
  logic [3:0] lane_run, lane_state, lane_error;
  logic       restart, cal_start, cdr_run, adapt_run;
  logic       cal_done, cal_failed, locked, settled, frozen, saturated;

  sequencer sequence_control (
    .pclk, .presetn, .start, .lane_hold(lane_reset), .ck312_present, .timeout_clock,
    .run_request, .run_reported(host_run), .run_state(host_lane_state),
    .run_error(host_lane_error), .state, .error,
    .clk(ck312), .rst_n(lane_rst_n), .go, .run_number(run_taken),
    .timeout_cal(lane_timeout_cal), .timeout_lock(lane_timeout_lock),
    .timeout_adapt(lane_timeout_adapt), .track_adapt(lane_track_adapt),
    .cal_done, .cal_failed, .locked, .settled,
    .restart, .cal_start, .cdr_run, .adapt_run, .lane_run, .lane_state, .lane_error
  );

  // The loops start every run from their reset state. loop_rst_n is one flop, low through a
  // lane reset and for one cycle after a restart, so it is as clean as a synchronised reset.
  logic loop_rst_n;

  always_ff @(posedge ck312 or negedge lane_rst_n) begin
    if (!lane_rst_n) loop_rst_n <= 1'b0;
    else             loop_rst_n <= !restart;
  end

  // termination calibration
  logic [4:0] cal_tcode;

  termcal calibration (
    .clk(ck312), .rst_n(lane_rst_n), .start(cal_start), .cal_compare,
    .cal_strobe, .tcode(cal_tcode), .busy(), .done(cal_done), .failed(cal_failed)
  );

  // the lane's outputs in time order, and the words
  logic [63:0] ordered;

  lane_order order (
    .clk(ck312), .rst_n(lane_rst_n), .q, .ordered
  );

  word words (
    .clk(ck312), .rst_n(lane_rst_n), .q(ordered), .rx_data, .rx_edge, .word_valid
  );

  assign word_clk = ck312;

  // clock recovery
  cdr clock_recovery (
    .clk(ck312), .rst_n(loop_rst_n), .q(ordered), .enable(cdr_run),
    .proportional_shift(lane_proportional), .integral_shift(lane_integral),
    .override_enable(lane_override[4]), .override_code(lane_override_pi_data),
    .pi_data_code, .pi_edge_code, .pi_data_lines, .pi_edge_lines, .locked
  );

  // adaptation and the data-tap correction
  logic [4:0]  dt_adapted, adapted_iir;
  logic [2:0]  adapted_tau;
  logic        restart_dt, iir_step, tau_step, lift, correction_applied;
  logic [31:0] adapt_moves;
  logic [4:0]  corrected_dt;

  adapter adaptation (
    .clk(ck312), .rst_n(loop_rst_n), .q(ordered), .enable(adapt_run),
    .window_log2(lane_window_log2), .min_transitions(lane_min_transitions),
    .dead_zone(lane_dead_zone), .settle_windows(lane_settle_windows),
    .restart_dt, .corrected(correction_applied),
    .override_dt(lane_override[1]), .override_iir(lane_override[2]),
    .override_tau(lane_override[3]),
    .override_dt_code(lane_override_dt), .override_iir_code(lane_override_iir),
    .override_tau_code(lane_override_tau),
    .dt_adapted, .iir_code(adapted_iir), .tau_code(adapted_tau),
    .settled_dt(), .settled_iir(), .settled_tau(), .settled, .frozen, .saturated,
    .iir_step, .tau_step, .lift, .moves(adapt_moves)
  );

  tap_correction data_tap_correction (
    .clk(ck312), .rst_n(loop_rst_n), .enable(lane_correction), .k(lane_k),
    .dt_adapted, .iir_code(adapted_iir), .settled, .iir_step, .tau_step, .lift,
    .override_dt(lane_override[1]), .override_dt_code(lane_override_dt),
    .dt_code(corrected_dt), .restart_dt, .applied(correction_applied)
  );

  // codes to the lane
  always_ff @(posedge ck312 or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      tcode    <= 5'd16;
      dt_code  <= '0;
      iir_code <= '0;
      tau_code <= '0;
    end else begin
      tcode    <= lane_override[0] ? lane_override_tcode : cal_tcode;
      dt_code  <= corrected_dt;
      iir_code <= adapted_iir;
      tau_code <= adapted_tau;
    end
  end

  // PRBS7 checker
  logic        prbs_locked;
  logic [31:0] prbs_bits, prbs_errors;

  // the generator is not used on the receive side
  prbs7 prbs_check (
    .clk(ck312), .rst_n(lane_rst_n), .advance(1'b0), .pattern(), .rx_data, .word_valid,
    .clear(clear_prbs), .prbs_locked, .bits_checked(prbs_bits), .bit_errors(prbs_errors)
  );

  // CK312 to PCLK
  localparam int STATUS_WIDTH = 4 + 4 + 4 + 6 + 5 + 5 + 5 + 3 + 6 + 6 + 5 + 96;

  // the copies start at the lane side's own reset values: TCODE 16 and the edge code 16
  localparam logic [STATUS_WIDTH-1:0] STATUS_RESET = {
    4'd0, 4'd0, 4'd0, 6'd0, 5'd16, 5'd0, 5'd0, 3'd0, 6'd0, 6'd16, 5'd0, 96'd0
  };

  sync_handshake #(
    .WIDTH(STATUS_WIDTH),
    .RESET_VALUE(STATUS_RESET)
  ) to_host (
    .src_clk(ck312), .src_rst_n(ck312_rst_n),
    .src_data({lane_run, lane_state, lane_error,
               cal_done, locked, settled, frozen, saturated, prbs_locked,
               tcode, dt_code, iir_code, tau_code, pi_data_code, pi_edge_code, dt_adapted,
               prbs_bits, prbs_errors, adapt_moves}),
    .dst_clk(pclk), .dst_rst_n(presetn),
    .dst_data({host_run, host_lane_state, host_lane_error,
               host_cal_done, host_locked, host_settled, host_frozen, host_saturated,
               host_prbs_locked,
               host_tcode, host_dt, host_iir, host_tau, host_pi_data, host_pi_edge,
               host_dt_adapted, host_prbs_bits, host_prbs_errors, host_moves}),
    .dst_update()
  );

endmodule
