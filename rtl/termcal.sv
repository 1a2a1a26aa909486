// Termination calibration: a binary search on TCODE with the clocked comparator. Each step
// sets the trial bit, waits for the legs to settle, strobes the comparator and reads its
// answer; a 1 (replica above target) keeps the bit, because a higher code gives a lower
// resistance. A search that ends at code 0 or 31 means the target lies outside the range,
// and is reported as a failure.
module termcal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,          // one cycle; restarts a search in progress
  input  logic       cal_compare,
  output logic       cal_strobe,
  output logic [4:0] tcode,
  output logic       busy,
  output logic       done,           // held until the next start
  output logic       failed
);

  // cycles of one step: settle, strobe, then the comparator's latency of 4 and a margin of 2
  localparam int SETTLE_CYCLES  = 2;
  localparam int COMPARE_CYCLES = 6;

  typedef enum logic [1:0] {IDLE, SETTLE, STROBE, COMPARE} step_t;

  step_t      step;
  logic [2:0] bit_index;
  logic [3:0] wait_cycles;
  logic [4:0] code;
  logic       last_bit;

  assign last_bit = bit_index == 3'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      bit_index   <= 3'd4;
      wait_cycles <= '0;
      code        <= 5'd16;
      cal_strobe  <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
    end else if (start) begin
      step        <= SETTLE;
      bit_index   <= 3'd4;
      wait_cycles <= '0;
      code        <= 5'd16;
      cal_strobe  <= 1'b0;
      done        <= 1'b0;
      failed      <= 1'b0;
    end else begin
      cal_strobe <= 1'b0;
      case (step)
        SETTLE: begin
          if (wait_cycles == 4'(SETTLE_CYCLES - 1)) begin
            wait_cycles <= '0;
            cal_strobe  <= 1'b1;
            step        <= STROBE;
          end else begin
            wait_cycles <= wait_cycles + 4'd1;
          end
        end
        STROBE: step <= COMPARE;
        COMPARE: begin
          if (wait_cycles == 4'(COMPARE_CYCLES - 1)) begin
            wait_cycles <= '0;
            // keep or clear the trial bit, then try the next one
            if (!cal_compare) code[bit_index] <= 1'b0;
            if (last_bit) begin
              step   <= IDLE;
              done   <= 1'b1;
              failed <= (cal_compare && code == 5'd31) || (!cal_compare && code == 5'd1);
            end else begin
              code[bit_index - 3'd1] <= 1'b1;
              bit_index              <= bit_index - 3'd1;
              step                   <= SETTLE;
            end
          end else begin
            wait_cycles <= wait_cycles + 4'd1;
          end
        end
        default: ;
      endcase
    end
  end

  assign tcode = code;
  assign busy  = step != IDLE;

endmodule
