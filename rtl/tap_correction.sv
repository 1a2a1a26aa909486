// Data-tap correction. The edge-based DT rule settles where the edge sample is clean, which leaves
// the data sample short of the IIR tap's rise between the two, so once every rule has settled the
// DT code applied gains round(k * iir_code / 32). Any IIR amplitude or time-constant step removes
// the correction and restarts the DT rule, and the correction returns when all three settle again.
// The adapter lifts it for its checks in track.
module tap_correction (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [5:0] k,
  input  logic [4:0] dt_adapted,
  input  logic [4:0] iir_code,
  input  logic       settled,
  input  logic       iir_step,
  input  logic       tau_step,
  input  logic       lift,
  input  logic       override_dt,
  input  logic [4:0] override_dt_code,
  output logic [4:0] dt_code,
  output logic       restart_dt,
  output logic       applied
);

  logic [5:0] correction;
  logic [6:0] corrected;

  // k is in 1/32 of a code, rounded half up
  assign correction = 6'((11'(k) * 11'(iir_code) + 11'd16) >> 5);
  assign corrected  = {2'b0, dt_adapted} + (applied ? {1'b0, correction} : 7'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      applied    <= 1'b0;
      restart_dt <= 1'b0;
      dt_code    <= '0;
    end else begin
      applied    <= enable && settled && !lift && !iir_step && !tau_step;
      restart_dt <= iir_step || tau_step;
      if (override_dt)
        dt_code <= override_dt_code;
      else
        dt_code <= (corrected > 7'd31) ? 5'd31 : corrected[4:0];
    end
  end

endmodule
