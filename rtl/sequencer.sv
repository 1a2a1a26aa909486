// Bring-up sequence. The clock check runs on PCLK, because CK312 may be missing: after a start
// it waits up to TIMEOUT_CLOCK PCLK cycles for CK312, then hands a new run number to the CK312
// side. There the sequence goes through calibrate, lock and adapt, each with its own time-out,
// and stays in track. The PCLK side shows the CK312 side's state once that side reports the
// same run number, and ends in error 1 whenever CK312 disappears during a run.
module sequencer (
  // PCLK side
  input  logic        pclk,
  input  logic        presetn,
  input  logic        start,            // one PCLK cycle
  input  logic        lane_hold,        // the lane side is held in reset
  input  logic        ck312_present,
  input  logic [31:0] timeout_clock,
  output logic [3:0]  run_request,      // to CK312: a new value starts a run
  input  logic [3:0]  run_reported,     // from CK312: the run that run_state belongs to
  input  logic [3:0]  run_state,
  input  logic [3:0]  run_error,
  output logic [3:0]  state,
  output logic [3:0]  error,

  // CK312 side
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,               // one cycle: run_number has just changed
  input  logic [3:0]  run_number,
  input  logic [31:0] timeout_cal,
  input  logic [31:0] timeout_lock,
  input  logic [31:0] timeout_adapt,
  input  logic        track_adapt,
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic        locked,
  input  logic        settled,
  output logic        restart,          // one cycle at the start of a run: clear the loops
  output logic        cal_start,
  output logic        cdr_run,
  output logic        adapt_run,
  output logic [3:0]  lane_run,
  output logic [3:0]  lane_state,
  output logic [3:0]  lane_error
);

  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] CLOCK_CHECK = 4'd1;
  localparam logic [3:0] CALIBRATE   = 4'd2;
  localparam logic [3:0] LOCK        = 4'd3;
  localparam logic [3:0] ADAPT       = 4'd4;
  localparam logic [3:0] TRACK       = 4'd5;
  localparam logic [3:0] FAILED      = 4'd15;

  localparam logic [3:0] NO_ERROR        = 4'd0;
  localparam logic [3:0] CK312_MISSING   = 4'd1;
  localparam logic [3:0] CAL_FAILED      = 4'd2;
  localparam logic [3:0] CAL_TIMEOUT     = 4'd3;
  localparam logic [3:0] LOCK_TIMEOUT    = 4'd4;
  localparam logic [3:0] ADAPT_TIMEOUT   = 4'd5;

  // PCLK side: idle, clock check, running on CK312, or failed with CK312 missing
  typedef enum logic [1:0] {HOST_IDLE, HOST_CHECK, HOST_RUN, HOST_MISSING} host_t;

  host_t       host;
  logic [31:0] clock_cycles;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      host         <= HOST_IDLE;
      clock_cycles <= '0;
      run_request  <= '0;
    end else if (start) begin
      host         <= HOST_CHECK;
      clock_cycles <= '0;
    end else if (lane_hold) begin
      host <= HOST_IDLE;
    end else begin
      case (host)
        HOST_CHECK: begin
          if (ck312_present) begin
            run_request <= run_request + 4'd1;
            host        <= HOST_RUN;
          end else if (clock_cycles >= timeout_clock) begin
            host <= HOST_MISSING;
          end else begin
            clock_cycles <= clock_cycles + 32'd1;
          end
        end
        HOST_RUN: if (!ck312_present) host <= HOST_MISSING;
        default: ;
      endcase
    end
  end

  always_comb begin
    case (host)
      HOST_CHECK: begin
        state = CLOCK_CHECK;
        error = NO_ERROR;
      end
      HOST_RUN: begin
        if (run_reported == run_request) begin
          state = run_state;
          error = run_error;
        end else begin
          state = CLOCK_CHECK;
          error = NO_ERROR;
        end
      end
      HOST_MISSING: begin
        state = FAILED;
        error = CK312_MISSING;
      end
      default: begin
        state = IDLE;
        error = NO_ERROR;
      end
    endcase
  end

  // CK312 side
  logic [31:0] step_cycles;
  logic [31:0] step_timeout;

  always_comb begin
    case (lane_state)
      CALIBRATE: step_timeout = timeout_cal;
      LOCK:      step_timeout = timeout_lock;
      default:   step_timeout = timeout_adapt;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lane_state  <= IDLE;
      lane_error  <= NO_ERROR;
      lane_run    <= '0;
      step_cycles <= '0;
      restart     <= 1'b0;
      cal_start   <= 1'b0;
    end else begin
      restart   <= 1'b0;
      cal_start <= 1'b0;
      if (go) begin
        lane_state  <= CALIBRATE;
        lane_error  <= NO_ERROR;
        lane_run    <= run_number;
        step_cycles <= '0;
        restart     <= 1'b1;
        cal_start   <= 1'b1;
      end else if (lane_state == CALIBRATE || lane_state == LOCK || lane_state == ADAPT) begin
        step_cycles <= step_cycles + 32'd1;
        case (lane_state)
          CALIBRATE: begin
            if (cal_done && !cal_start) begin
              step_cycles <= '0;
              if (cal_failed) begin
                lane_state <= FAILED;
                lane_error <= CAL_FAILED;
              end else begin
                lane_state <= LOCK;
              end
            end else if (step_cycles >= step_timeout) begin
              lane_state <= FAILED;
              lane_error <= CAL_TIMEOUT;
            end
          end
          LOCK: begin
            if (locked) begin
              step_cycles <= '0;
              lane_state  <= ADAPT;
            end else if (step_cycles >= step_timeout) begin
              lane_state <= FAILED;
              lane_error <= LOCK_TIMEOUT;
            end
          end
          default: begin
            if (settled) begin
              step_cycles <= '0;
              lane_state  <= TRACK;
            end else if (step_cycles >= step_timeout) begin
              lane_state <= FAILED;
              lane_error <= ADAPT_TIMEOUT;
            end
          end
        endcase
      end
    end
  end

  assign cdr_run   = lane_state == LOCK || lane_state == ADAPT || lane_state == TRACK;
  assign adapt_run = lane_state == ADAPT || (lane_state == TRACK && track_adapt);

endmodule
