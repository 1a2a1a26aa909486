// Bang-bang clock recovery on CK312. Every transition among the 32 UI of a cycle votes early or
// late from the edge sample between its two bits, and the vote sum drives a proportional and an
// integral path. Their sum accumulates as phase, and each whole code of it steps the data PI by
// one code, so the code moves at most one code a cycle; the edge PI stays 16 codes (0.5 UI) above.
// The loop counts as locked once the code has not wandered over two windows, and until then the
// proportional gain is raised by ACQUIRE_BOOST.
module cdr #(
  parameter int          FRACTION          = 8,   // phase accumulator bits below one code
  parameter int          INTEGRAL_FRACTION = 8,   // integrator bits below one phase LSB
  parameter int          ACQUIRE_BOOST     = 1,
  parameter int          LOCK_WINDOW_LOG2  = 6,
  parameter int          LOCK_NET          = 4,   // codes of net movement a quiet window allows
  parameter int          UNLOCK_NET        = 12,
  parameter int          LOCK_TRANSITIONS  = 256, // votes a quiet window needs
  parameter logic [5:0]  RESET_CODE        = 6'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] q,
  input  logic        enable,
  input  logic [3:0]  proportional_shift,
  input  logic [3:0]  integral_shift,
  input  logic        override_enable,
  input  logic [5:0]  override_code,
  output logic [5:0]  pi_data_code,
  output logic [5:0]  pi_edge_code,
  output logic [17:0] pi_data_lines,
  output logic [17:0] pi_edge_lines,
  output logic        locked
);

  localparam int ACC_WIDTH = FRACTION + INTEGRAL_FRACTION + 10;
  localparam int PHASE_WIDTH = FRACTION + 4;
  localparam int NET_WIDTH = LOCK_WINDOW_LOG2 + 2;
  localparam int TRANSITION_WIDTH = LOCK_WINDOW_LOG2 + 7;
  localparam logic signed [PHASE_WIDTH-1:0] ONE_CODE = PHASE_WIDTH'(1) <<< FRACTION;
  localparam logic signed [ACC_WIDTH-1:0] PROPORTIONAL_LIMIT = ACC_WIDTH'(2) <<< FRACTION;
  localparam logic signed [ACC_WIDTH-1:0] INTEGRAL_LIMIT = ACC_WIDTH'(1) <<< (FRACTION + INTEGRAL_FRACTION);

  logic tracking;
  assign tracking = enable && !override_enable;

  // capture
  logic [63:0] q_r;
  logic        last_data;
  logic        last_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_r       <= '0;
      last_data <= 1'b0;
      last_edge <= 1'b0;
    end else begin
      q_r       <= q;
      last_data <= q_r[31];
      last_edge <= q_r[63];
    end
  end

  // phase detector
  logic [31:0] early;
  logic [31:0] late;
  logic [31:0] previous_bit;
  logic [31:0] edge_bit;

  assign previous_bit = {q_r[30:0], last_data};
  assign edge_bit     = {q_r[62:32], last_edge};
  assign early        = (previous_bit ^ q_r[31:0]) & ~(edge_bit ^ previous_bit);
  assign late         = (previous_bit ^ q_r[31:0]) & ~(edge_bit ^ q_r[31:0]);

  function automatic logic [5:0] count_ones(input logic [31:0] bits);
    count_ones = '0;
    for (int n = 0; n < 32; n++)
      count_ones = count_ones + 6'(bits[n]);
  endfunction

  logic signed [6:0] vote;
  logic [5:0]        transitions;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vote        <= '0;
      transitions <= '0;
    end else begin
      vote        <= signed'({1'b0, count_ones(early)}) - signed'({1'b0, count_ones(late)});
      transitions <= count_ones(early | late);
    end
  end

  // loop filter, in 1/2^FRACTION of a code
  logic [4:0]                  proportional_total;
  logic signed [ACC_WIDTH-1:0] proportional_wide;
  logic signed [PHASE_WIDTH-1:0] proportional_term;
  logic signed [ACC_WIDTH-1:0] integrator, integrator_sum, integrator_next;
  logic signed [PHASE_WIDTH-1:0] phase, phase_sum, phase_next;
  logic signed [1:0]           step;
  logic [5:0]                  toward_override;

  assign proportional_total = {1'b0, proportional_shift} + (locked ? 5'd0 : 5'(ACQUIRE_BOOST));

  always_comb begin
    // more than two codes of proportional step cannot move the code faster, so it is clipped
    proportional_wide = ACC_WIDTH'(vote) <<< proportional_total;
    if (proportional_wide > PROPORTIONAL_LIMIT)
      proportional_term = PHASE_WIDTH'(PROPORTIONAL_LIMIT);
    else if (proportional_wide < -PROPORTIONAL_LIMIT)
      proportional_term = PHASE_WIDTH'(-PROPORTIONAL_LIMIT);
    else
      proportional_term = PHASE_WIDTH'(proportional_wide);

    integrator_sum = integrator + (ACC_WIDTH'(vote) <<< integral_shift);
    if (integrator_sum > INTEGRAL_LIMIT)
      integrator_next = INTEGRAL_LIMIT;
    else if (integrator_sum < -INTEGRAL_LIMIT)
      integrator_next = -INTEGRAL_LIMIT;
    else
      integrator_next = integrator_sum;

    phase_sum = phase + proportional_term + PHASE_WIDTH'(integrator >>> INTEGRAL_FRACTION);
    step = 2'sd0;
    if (phase_sum >= ONE_CODE) begin
      step = 2'sd1;
      phase_sum = phase_sum - ONE_CODE;
    end else if (phase_sum <= -ONE_CODE) begin
      step = -2'sd1;
      phase_sum = phase_sum + ONE_CODE;
    end

    // the residue is clamped below a code so that a burst of votes cannot wind up
    if (phase_sum >= ONE_CODE)
      phase_next = ONE_CODE - 1;
    else if (phase_sum <= -ONE_CODE)
      phase_next = 1 - ONE_CODE;
    else
      phase_next = phase_sum;

    // an override walks to its code one step a cycle, the shorter way round
    toward_override = override_code - pi_data_code;
    if (override_enable)
      step = (toward_override == 6'd0) ? 2'sd0 : ((toward_override > 6'd31) ? -2'sd1 : 2'sd1);
    else if (!enable)
      step = 2'sd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= '0;
      phase      <= '0;
    end else if (tracking) begin
      integrator <= integrator_next;
      phase      <= phase_next;
    end else begin
      integrator <= '0;
      phase      <= '0;
    end
  end

  // codes and interpolator lines, registered together
  logic [5:0]  data_next;
  logic [5:0]  edge_next;
  logic [17:0] data_lines_next;
  logic [17:0] edge_lines_next;

  assign data_next = pi_data_code + 6'(step);
  assign edge_next = data_next + 6'd16;

  pi_lines data_lines (.code(data_next), .lines(data_lines_next));
  pi_lines edge_lines (.code(edge_next), .lines(edge_lines_next));

  logic [17:0] data_lines_reset;
  logic [17:0] edge_lines_reset;

  pi_lines data_lines_at_reset (.code(RESET_CODE), .lines(data_lines_reset));
  pi_lines edge_lines_at_reset (.code(RESET_CODE + 6'd16), .lines(edge_lines_reset));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pi_data_code  <= RESET_CODE;
      pi_edge_code  <= RESET_CODE + 6'd16;
      pi_data_lines <= data_lines_reset;
      pi_edge_lines <= edge_lines_reset;
    end else begin
      pi_data_code  <= data_next;
      pi_edge_code  <= edge_next;
      pi_data_lines <= data_lines_next;
      pi_edge_lines <= edge_lines_next;
    end
  end

  // lock detector
  logic [LOCK_WINDOW_LOG2-1:0]  lock_cycle;
  logic signed [NET_WIDTH-1:0]  net, net_next;
  logic [TRANSITION_WIDTH-1:0]  window_transitions, window_transitions_next;
  logic [NET_WIDTH-1:0]         net_size;
  logic                         quiet, loud, quiet_before;

  always_comb begin
    net_next = net + NET_WIDTH'(step);
    window_transitions_next = window_transitions + TRANSITION_WIDTH'(transitions);
    net_size = (net_next < 0) ? NET_WIDTH'(-net_next) : NET_WIDTH'(net_next);
    quiet = (net_size <= NET_WIDTH'(LOCK_NET))
            && (window_transitions_next >= TRANSITION_WIDTH'(LOCK_TRANSITIONS));
    loud = net_size > NET_WIDTH'(UNLOCK_NET);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_cycle         <= '0;
      net                <= '0;
      window_transitions <= '0;
      quiet_before       <= 1'b0;
      locked             <= 1'b0;
    end else if (!tracking) begin
      lock_cycle         <= '0;
      net                <= '0;
      window_transitions <= '0;
      quiet_before       <= 1'b0;
      locked             <= 1'b0;
    end else begin
      lock_cycle <= lock_cycle + 1'b1;
      if (&lock_cycle) begin
        net                <= '0;
        window_transitions <= '0;
        quiet_before       <= quiet;
        if (quiet && quiet_before)
          locked <= 1'b1;
        else if (loud)
          locked <= 1'b0;
      end else begin
        net                <= net_next;
        window_transitions <= window_transitions_next;
      end
    end
  end

endmodule
