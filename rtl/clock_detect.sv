// Tells the PCLK side whether CK312 runs. A three-bit count on CK312 gives a toggle that
// changes every 4 CK312 cycles, slow enough for PCLK to see every change; CK312 counts as
// present while that toggle, synchronised into PCLK, has changed within the last 64 PCLK cycles.
module clock_detect (
  input  logic ck312,
  input  logic ck312_rst_n,
  input  logic pclk,
  input  logic presetn,
  output logic present
);

  localparam int WINDOW = 64;

  logic [2:0] divider;
  logic       toggle_seen;
  logic       toggle_last;
  logic [6:0] quiet_cycles;

  // CK312 side
  always_ff @(posedge ck312 or negedge ck312_rst_n) begin
    if (!ck312_rst_n) divider <= '0;
    else              divider <= divider + 3'd1;
  end

  // PCLK side
  sync_bit toggle_sync (
    .clk(pclk), .rst_n(presetn), .d(divider[2]), .q(toggle_seen)
  );

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      toggle_last  <= 1'b0;
      quiet_cycles <= 7'(WINDOW);
    end else begin
      toggle_last <= toggle_seen;
      if (toggle_seen != toggle_last)
        quiet_cycles <= '0;
      else if (quiet_cycles < 7'(WINDOW))
        quiet_cycles <= quiet_cycles + 7'd1;
    end
  end

  assign present = quiet_cycles < 7'(WINDOW);

endmodule
