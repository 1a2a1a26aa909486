// The lane's 64 outputs in the order that the rest of the logic reads. Output k of the demux_cmos
// on CML channel c of stream s (data even, data odd, edge even, edge odd) drives q[16s + 4c + k]
// with sample 4k + (0, 2, 1, 3)[c] of the stream's 16 in a capture. A capture holds 32 consecutive
// data bits, an odd one first, and the edge samples after the bit before them up to the second
// last, because an even edge reaches the first demultiplexer stage one capture after its bit. We
// hold the last data bit for the next cycle, so ordered[31:0] carries 32 consecutive bits, the
// earliest in bit 0, and ordered[32 + j] the edge sample between ordered[j] and the bit after.
module lane_order (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] q,
  output logic [63:0] ordered
);

  // the capture's last data bit, even stream sample 15
  logic held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) held <= 1'b0;
    else        held <= q[15];
  end

  assign ordered[0] = held;

  for (genvar column = 0; column < 16; column++) begin : columns
    localparam int SAMPLE = 4 * (column % 4) + (column / 4) / 2 + 2 * ((column / 4) % 2);

    assign ordered[2 * SAMPLE + 1] = q[16 + column];
    if (SAMPLE < 15) begin : even_data
      assign ordered[2 * SAMPLE + 2] = q[column];
    end

    assign ordered[32 + 2 * SAMPLE]     = q[32 + column];
    assign ordered[32 + 2 * SAMPLE + 1] = q[48 + column];
  end

endmodule
