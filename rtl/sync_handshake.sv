// Carries a multi-bit field from one clock domain to another by a request/acknowledge
// handshake. The source side mirrors its input continuously: it captures the input, toggles
// the request, and captures again once the acknowledge has come back, so the destination
// always ends with the latest value. If the destination clock stops, the source simply waits
// and nothing on its side blocks; the destination keeps the last value it took.
module sync_handshake #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_update       // one dst_clk cycle when dst_data has just changed hands
);

  logic [WIDTH-1:0] held;
  logic             request;
  logic             acknowledge;
  logic             acknowledge_seen;
  logic             request_seen;
  logic             request_taken;

  // source side
  sync_bit acknowledge_sync (
    .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_seen)
  );

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      held    <= RESET_VALUE;
      request <= 1'b0;
    end else if (acknowledge_seen == request) begin
      held    <= src_data;
      request <= ~request;
    end
  end

  // destination side
  sync_bit request_sync (
    .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_seen)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data      <= RESET_VALUE;
      request_taken <= 1'b0;
      dst_update    <= 1'b0;
    end else begin
      dst_update <= 1'b0;
      if (request_seen != request_taken) begin
        dst_data      <= held;
        request_taken <= request_seen;
        dst_update    <= 1'b1;
      end
    end
  end

  assign acknowledge = request_taken;

endmodule
