// Logic bench top: vistap_logic on the lane model, with the signals the bench watches
module bench_top (
  input  logic        pclk,
  input  logic        ck312,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        clock_pattern,
  input  logic        jitter_on,
  input  logic        dump_on,

  // lane side of the logic
  output logic [63:0] q,
  output logic [63:0] ordered,
  output logic [4:0]  tcode,
  output logic [4:0]  dt_code,
  output logic [4:0]  iir_code,
  output logic [2:0]  tau_code,
  output logic [5:0]  pi_data_code,
  output logic [5:0]  pi_edge_code,
  output logic [17:0] pi_data_lines,
  output logic [17:0] pi_edge_lines,
  output logic        word_valid,
  output logic [63:0] rx_data,

  // inside the logic
  output logic [3:0]  state,
  output logic [3:0]  lane_state,
  output logic [4:0]  dt_adapted,
  output logic        locked,
  output logic        settled,
  output logic        frozen,
  output logic        correction_applied,
  output logic        restart_dt,
  output logic        iir_step,
  output logic        tau_step,
  output logic [31:0] adapt_moves,
  output logic        prbs_locked,
  output logic [31:0] prbs_bits,
  output logic [31:0] prbs_errors,
  output logic [5:0]  lane_k,
  output logic [4:0]  lane_override,
  output logic [31:0] lane_timeout_adapt,
  output logic        lane_track_adapt,
  output logic        lane_correction
);

  logic        cal_strobe, cal_compare;
  logic [63:0] rx_edge;
  logic        word_clk;

  vistap_logic dut (
    .ck312, .q, .cal_compare, .cal_strobe, .tcode, .dt_code, .iir_code, .tau_code,
    .pi_data_code, .pi_edge_code, .pi_data_lines, .pi_edge_lines,
    .word_clk, .word_valid, .rx_data, .rx_edge,
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  lane_model lane (
    .ck312, .tcode, .dt_code, .iir_code, .tau_code, .pi_data_lines, .pi_edge_lines,
    .cal_strobe, .clock_pattern, .jitter_on, .dump_on, .cal_compare, .q
  );

  assign ordered            = dut.ordered;
  assign state              = dut.state;
  assign lane_state         = dut.lane_state;
  assign dt_adapted         = dut.dt_adapted;
  assign locked             = dut.locked;
  assign settled            = dut.settled;
  assign frozen             = dut.frozen;
  assign correction_applied = dut.data_tap_correction.applied;
  assign restart_dt         = dut.restart_dt;
  assign iir_step           = dut.iir_step;
  assign tau_step           = dut.tau_step;
  assign adapt_moves        = dut.adapt_moves;
  assign prbs_locked        = dut.prbs_locked;
  assign prbs_bits          = dut.prbs_bits;
  assign prbs_errors        = dut.prbs_errors;
  assign lane_k             = dut.lane_k;
  assign lane_override      = dut.lane_override;
  assign lane_timeout_adapt = dut.lane_timeout_adapt;
  assign lane_track_adapt   = dut.lane_track_adapt;
  assign lane_correction    = dut.lane_correction;

endmodule
