// Join bench: recorded lane outputs, Q[k] on q[k], through vistap_logic, with the PRBS7 checker's
// counts after the last whole word, and the phase detector's votes and data bits on every capture
`timescale 1ns / 1ps

module join_tb;

  localparam int MAX_CAPTURES = 1024;

  logic        ck312 = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic [63:0] q = '0;
  logic        cal_compare = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  logic        cal_strobe, word_clk, word_valid, pready, pslverr;
  logic [4:0]  tcode, dt_code, iir_code;
  logic [2:0]  tau_code;
  logic [5:0]  pi_data_code, pi_edge_code;
  logic [17:0] pi_data_lines, pi_edge_lines;
  logic [63:0] rx_data, rx_edge;
  logic [31:0] prdata;

  vistap_logic dut (
    .ck312, .q, .cal_compare, .cal_strobe, .tcode, .dt_code, .iir_code, .tau_code,
    .pi_data_code, .pi_edge_code, .pi_data_lines, .pi_edge_lines,
    .word_clk, .word_valid, .rx_data, .rx_edge,
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr
  );

  always #1.6 ck312 = !ck312;
  always #5.0 pclk = !pclk;

  logic [63:0] captures [MAX_CAPTURES];
  string       path;
  int          count;
  bit          feeding = 1'b0;
  int          edges = 0;
  int          last_word_edge = -1;
  bit          reported = 1'b0;

  task automatic fail(input string reason);
    $display("join bench: error: %s", reason);
    $finish;
  endtask

  // A word completes at a rising edge where word holds its first half. Its errors reach the
  // counters three edges later, and a word that takes the held last capture cannot reach them
  // before the fifth, so the counters are read at the fourth.
  always @(posedge ck312) begin
    edges++;
    if (feeding && dut.words.second_half)
      last_word_edge = edges;
    if (!feeding && !reported && last_word_edge > 0 && edges == last_word_edge + 4) begin
      // one call a signal, because Icarus reads a concatenation of hierarchical names as unknown
      if ($isunknown(dut.prbs_locked) || $isunknown(dut.prbs_bits) || $isunknown(dut.prbs_errors))
        fail("unknown PRBS7 checker state");
      $display("prbs_locked = %0d", dut.prbs_locked);
      $display("bits_checked = %0d", dut.prbs_bits);
      $display("bit_errors = %0d", dut.prbs_errors);
      $display("captures = %0d", count);
      $display("join bench: done");
      reported = 1'b1;
      $finish;
    end
  end

  initial begin
    if (!$value$plusargs("captures=%s", path))
      fail("+captures=FILE is missing");
    if (!$value$plusargs("count=%d", count) || count < 3 || count > MAX_CAPTURES)
      fail("+count=N is missing or outside 3 to 1024");
    for (int i = 0; i < MAX_CAPTURES; i++)
      captures[i] = 'x;
    $readmemh(path, captures, 0, count - 1);
    for (int i = 0; i < count; i++)
      if ($isunknown(captures[i]))
        fail($sformatf("capture %0d of %s is missing or unreadable", i, path));

    // both resets released, then eight cycles for the lane side's synchronisers
    repeat (4) @(posedge pclk);
    presetn = 1'b1;
    repeat (8) @(negedge ck312);

    // the lane changes its outputs after CK312 falls; q_r holds capture i - 1 at the i-th fall
    for (int i = 0; i <= count; i++) begin
      @(negedge ck312);
      if (i >= 2) begin
        if ($isunknown(dut.clock_recovery.q_r) || $isunknown(dut.clock_recovery.early)
            || $isunknown(dut.clock_recovery.late))
          fail($sformatf("unknown votes on capture %0d", i - 1));
        $display("votes %0d %0d %0d %08h", i - 1, $countones(dut.clock_recovery.early),
                 $countones(dut.clock_recovery.late), dut.clock_recovery.q_r[31:0]);
      end
      if (i < count) begin
        q = captures[i];
        feeding = 1'b1;
      end else begin
        feeding = 1'b0;
      end
    end

    repeat (16) @(negedge ck312);
    fail("the PRBS7 counters were never read");
  end

endmodule
