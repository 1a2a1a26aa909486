// Last 1:2 of the receive path: two CK312 cycles of 32 UI make one 64 UI word.
module word (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] q,
  output logic [63:0] rx_data,
  output logic [63:0] rx_edge,
  output logic        word_valid
);

  logic        second_half;
  logic [31:0] first_data;
  logic [31:0] first_edge;

  // q goes straight into flops, because the lane changes it only half a cycle earlier
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      second_half <= 1'b0;
      first_data  <= '0;
      first_edge  <= '0;
      rx_data     <= '0;
      rx_edge     <= '0;
      word_valid  <= 1'b0;
    end else begin
      second_half <= !second_half;
      word_valid  <= second_half;
      if (second_half) begin
        rx_data <= {q[31:0], first_data};
        rx_edge <= {q[63:32], first_edge};
      end else begin
        first_data <= q[31:0];
        first_edge <= q[63:32];
      end
    end
  end

endmodule
