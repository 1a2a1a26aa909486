// Reset bench: every output bit of vistap_logic must be known after presetn, after a read and
// with the lane side held by CONTROL.lane_reset
`timescale 1ns / 1ps

module reset_tb;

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

  // the lane's words: a fixed LFSR, so that the data path sees activity
  logic [31:0] lfsr = 32'h1;
  always @(posedge ck312) begin
    lfsr <= {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    q    <= {lfsr, ~lfsr};
  end

  // every output in one vector
  localparam int OUTPUT_BITS = 1 + 5 + 5 + 5 + 3 + 6 + 6 + 18 + 18 + 1 + 1 + 64 + 64 + 32 + 1 + 1;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     points = 0;

  assign outputs = {cal_strobe, tcode, dt_code, iir_code, tau_code, pi_data_code, pi_edge_code,
                    pi_data_lines, pi_edge_lines, word_clk, word_valid, rx_data, rx_edge,
                    prdata, pready, pslverr};

  task automatic check_outputs(input string where);
    int here;
    here = 0;
    for (int n = 0; n < OUTPUT_BITS; n++)
      if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1) begin
        unknown[n] = 1'b1;
        here++;
      end
    points++;
    $display("check %0d %s: %0d unknown", points, where, here);
  endtask

  // APB transfer; the outputs are checked in the access phase, prdata included
  task automatic transfer(input logic write, input logic [7:0] address, input logic [31:0] data,
                          output logic [31:0] value);
    @(negedge pclk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(negedge pclk);
    penable = 1'b1;
    #1;
    if (write) check_outputs($sformatf("write of 0x%02h, access phase", address));
    else       check_outputs($sformatf("read of 0x%02h, access phase", address));
    while (pready !== 1'b1) begin
      @(negedge pclk);
      check_outputs("wait state");
    end
    value = prdata;
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  logic [31:0] value;

  initial begin
    // reset with both clocks running
    repeat (3) @(posedge ck312);
    #0.5 check_outputs("presetn asserted");
    #100;
    @(negedge pclk);
    presetn = 1'b1;
    #100 check_outputs("100 ns after presetn");

    // every mapped register and one unmapped address
    for (int address = 0; address <= 8'h44; address += 4)
      transfer(1'b0, 8'(address), 32'd0, value);
    transfer(1'b0, 8'h48, 32'd0, value);
    #100 check_outputs("after the reads");

    // second reset: the lane side held by CONTROL.lane_reset, PCLK side running
    transfer(1'b1, 8'h04, 32'h0000_000E, value);
    #200 check_outputs("lane_reset held");
    transfer(1'b0, 8'h18, 32'd0, value);
    transfer(1'b1, 8'h04, 32'h0000_000C, value);
    #200 check_outputs("lane_reset released");
    transfer(1'b0, 8'h08, 32'd0, value);
    transfer(1'b0, 8'h1C, 32'd0, value);

    $display("check_points = %0d", points);
    $display("unknown_bits = %0d", $countones(unknown));
    $display("checked_bits = %0d", OUTPUT_BITS);
    $display("reset bench: done");
    $finish;
  end

  // a run that hangs ends here without its figures
  initial begin
    #100000;
    $display("reset bench: time limit");
    $fatal(1);
  end

endmodule
