// Edge-based adaptation of the DT amplitude, the IIR amplitude and the IIR time constant. On every
// transition the edge sample between its two bits is compared with an earlier decision (d[n-2] for
// DT, d[n-3] for IIR, d[n-7] for the time constant), and agreement means that the feedback from it
// is too weak. The signs are summed over a window, and a window's sum commits one code step only
// past the dead zone, and only once the window after it has also qualified, so a window in which
// a clock pattern or a long run begins is never committed. The time constant moves only while the
// IIR amplitude is balanced, and while the data-tap correction is applied the rules look through
// short checks in which the adapter lifts it. Each of the DT rule's first two reversals doubles its
// dead zone, which ends the dithering of a code whose LSB spans several dead zones.
module adapter #(
  parameter int         SUM_WIDTH = 12,
  parameter logic [4:0] IIR_RESET = 5'd12,
  parameter logic [2:0] TAU_RESET = 3'd3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] q,
  input  logic        enable,
  input  logic [3:0]  window_log2,
  input  logic [7:0]  min_transitions,
  input  logic [7:0]  dead_zone,
  input  logic [7:0]  settle_windows,
  input  logic        restart_dt,
  input  logic        corrected,
  input  logic        override_dt,
  input  logic        override_iir,
  input  logic        override_tau,
  input  logic [4:0]  override_dt_code,
  input  logic [4:0]  override_iir_code,
  input  logic [2:0]  override_tau_code,
  output logic [4:0]  dt_adapted,
  output logic [4:0]  iir_code,
  output logic [2:0]  tau_code,
  output logic        settled_dt,
  output logic        settled_iir,
  output logic        settled_tau,
  output logic        settled,
  output logic        frozen,
  output logic        saturated,
  output logic        iir_step,
  output logic        tau_step,
  output logic        lift,
  output logic [31:0] moves
);

  localparam int RULES = 3;
  localparam int DT = 0;
  localparam int IIR = 1;
  localparam int TAU = 2;
  // PRBS7 never alternates for more than 8 bits and random data rarely for 16
  localparam int ALTERNATION = 16;
  // the correction reaches the edge samples about six cycles after it changes
  localparam logic [3:0] SPILL = 4'd8;
  localparam logic [5:0] CHECK_PERIOD = 6'd32;
  localparam logic [1:0] CHECK_WINDOWS = 2'd3;

  // capture, with the decisions back to the longest lag
  localparam int HISTORY = 7;

  logic [63:0]        q_r;
  logic [HISTORY-1:0] data_history;
  logic        last_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_r          <= '0;
      data_history <= '0;
      last_edge    <= 1'b0;
    end else begin
      q_r          <= q;
      data_history <= q_r[31:32-HISTORY];
      last_edge    <= q_r[63];
    end
  end

  // bits[n + HISTORY] is d[n]; edges[n] lies between d[n-1] and d[n]
  logic [31+HISTORY:0] bits;
  logic [31:0]         edges;
  logic [31:0]         transition;

  assign bits       = {q_r[31:0], data_history};
  assign edges      = {q_r[62:32], last_edge};
  assign transition = bits[30+HISTORY:HISTORY-1] ^ bits[31+HISTORY:HISTORY];

  function automatic logic [5:0] count_ones(input logic [31:0] vector);
    count_ones = '0;
    for (int n = 0; n < 32; n++)
      count_ones = count_ones + 6'(vector[n]);
  endfunction

  function automatic logic [7:0] add_count(input logic [7:0] total, input logic [5:0] more);
    logic [8:0] wide;
    wide = {1'b0, total} + {3'b0, more};
    add_count = wide[8] ? 8'hFF : wide[7:0];
  endfunction

  localparam logic signed [SUM_WIDTH:0] SUM_MAX = (SUM_WIDTH + 1)'((1 << (SUM_WIDTH - 1)) - 1);

  function automatic logic signed [SUM_WIDTH-1:0] add_sum(input logic signed [SUM_WIDTH-1:0] total,
                                                          input logic signed [7:0] more);
    logic signed [SUM_WIDTH:0] wide;
    wide = (SUM_WIDTH + 1)'(total) + (SUM_WIDTH + 1)'(more);
    if (wide > SUM_MAX)
      add_sum = SUM_WIDTH'(SUM_MAX);
    else if (wide < -SUM_MAX)
      add_sum = SUM_WIDTH'(-SUM_MAX);
    else
      add_sum = SUM_WIDTH'(wide);
  endfunction

  logic [5:0] transition_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      transition_count <= '0;
    else
      transition_count <= count_ones(transition);
  end

  // A clock pattern that starts late in a window still leaves both classes enough transitions, so
  // a long alternating run at the adapter's input spoils the window as well. The input word is
  // looked at directly, so the word that arrives with the window's last cycle counts too.
  logic [31:0] alternate;
  logic [4:0]  run_before, run_after;
  logic [5:0]  lead;
  logic        leading;
  logic        long_run;

  assign alternate = q[31:0] ^ {q[30:0], q_r[31]};

  always_comb begin
    long_run = 1'b0;
    for (int n = 0; n + ALTERNATION - 1 <= 32; n++)
      if (&alternate[n +: ALTERNATION - 1])
        long_run = 1'b1;
    lead = '0;
    leading = 1'b1;
    for (int n = 0; n < 32; n++) begin
      leading = leading && alternate[n];
      if (leading)
        lead = lead + 6'd1;
    end
    if (6'(run_before) + lead >= 6'(ALTERNATION - 1))
      long_run = 1'b1;
    run_after = '0;
    for (int n = 0; n < 32; n++)
      run_after = alternate[n] ? ((run_after == 5'(ALTERNATION)) ? run_after : run_after + 5'd1) : 5'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      run_before <= '0;
    else
      run_before <= run_after;
  end

  // window timing
  logic [15:0] window_cycle;
  logic        window_end;
  logic        classes_met;
  logic        spoiled, spoiled_now;
  logic        pattern_ok, pattern_ok_before;
  logic [3:0]  spill;
  logic        dirty, dirty_now;
  logic        qualified;

  assign window_end  = enable && (window_cycle == ((16'd1 << window_log2) - 16'd1));
  assign spoiled_now = spoiled || long_run;
  assign dirty_now   = dirty || corrected || spill != 4'd0;
  assign pattern_ok  = classes_met && !spoiled_now;
  assign qualified   = pattern_ok && !dirty_now;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle      <= '0;
      pattern_ok_before <= 1'b0;
      frozen            <= 1'b0;
      spoiled           <= 1'b0;
      dirty             <= 1'b0;
      spill             <= '0;
    end else begin
      spill <= corrected ? SPILL : (spill != 4'd0 ? spill - 4'd1 : spill);
      if (!enable) begin
        window_cycle      <= '0;
        pattern_ok_before <= 1'b0;
        spoiled           <= 1'b0;
        dirty             <= 1'b0;
      end else if (window_end) begin
        window_cycle      <= '0;
        pattern_ok_before <= pattern_ok;
        frozen            <= !pattern_ok && !pattern_ok_before;
        spoiled           <= 1'b0;
        dirty             <= 1'b0;
      end else begin
        window_cycle <= window_cycle + 1'b1;
        spoiled      <= spoiled_now;
        dirty        <= dirty_now;
      end
    end
  end

  // rules
  logic [RULES-1:0] rule_qualified;
  logic [RULES-1:0] rule_move;
  logic [RULES-1:0] rule_step;
  logic [RULES-1:0] rule_settled;
  logic [RULES-1:0] rule_saturated;
  logic [RULES-1:0] rule_balanced;

  assign classes_met = &rule_qualified;

  for (genvar r = 0; r < RULES; r++) begin : rule
    // The time constant is read at d[n-7], where the IIR response at a fixed code grows with
    // TAUCODE. At d[n-5] it hardly moves, and at d[n-8] PRBS7 aliases d[n-6]: on every PRBS7
    // transition d[n-8] is the inverse of d[n-6].
    localparam int         LAG       = (r == DT) ? 2 : (r == IIR) ? 3 : 7;
    localparam int         WIDTH     = (r == TAU) ? 3 : 5;
    localparam logic [WIDTH-1:0] TOP   = '1;
    localparam logic [WIDTH-1:0] RESET = (r == TAU) ? WIDTH'(TAU_RESET) : (r == IIR) ? WIDTH'(IIR_RESET) : '0;
    localparam bit         AMPLITUDE = r != TAU;
    // the DT rule stops once settled, because the correction on top of it would pull it back
    localparam bit         STOPS     = r == DT;
    // An IIR amplitude short of its balance also shows at d[n-7], and would drive the time
    // constant to its end, so the time constant waits for a window in which the IIR rule sits
    // inside its dead zone.
    localparam bit         WAITS     = r == TAU;
    // One DT step moves the edge sample by a third of its spread and one IIR or time-constant
    // step by a small part of it, so the dead zone is halved for both.
    localparam int         DEAD_SHIFT = (r == DT) ? 0 : 1;
    // A step of the time constant reshapes the tail and moves the IIR amplitude's balance, so it
    // clears the IIR rule's memory of its last step. No other step clears a memory. When DT and
    // IIR steps cleared the others' memories too, each step let the other rules step straight
    // back across their balance, and at 105 C the three rules stepped in a cycle.
    localparam logic [RULES-1:0] CLEARED_BY = (r == IIR) ? RULES'(1 << TAU) : '0;
    localparam logic [1:0] REVERSALS_MAX = (r == DT) ? 2'd2 : 2'd0;

    logic [31:0] reference;
    logic [5:0]  agree_count;
    logic [5:0]  same_count;
    logic [5:0]  differ_count;
    logic signed [7:0] cycle_sum;

    assign reference = bits[31+HISTORY-LAG:HISTORY-LAG];

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        agree_count <= '0;
        same_count  <= '0;
      end else begin
        agree_count <= count_ones(transition & ~(edges ^ reference));
        same_count  <= count_ones(transition & ~(reference ^ bits[31+HISTORY:HISTORY]));
      end
    end

    assign differ_count = transition_count - same_count;
    assign cycle_sum    = $signed({1'b0, agree_count, 1'b0}) - $signed({2'b0, transition_count});

    // window sums and class counts
    logic signed [SUM_WIDTH-1:0] sum, sum_next;
    logic [7:0]                  same_total, same_next;
    logic [7:0]                  differ_total, differ_next;

    assign sum_next    = add_sum(sum, cycle_sum);
    assign same_next   = add_count(same_total, same_count);
    assign differ_next = add_count(differ_total, differ_count);
    assign rule_qualified[r] = (same_next >= min_transitions) && (differ_next >= min_transitions);

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        sum          <= '0;
        same_total   <= '0;
        differ_total <= '0;
      end else if (!enable || window_end) begin
        sum          <= '0;
        same_total   <= '0;
        differ_total <= '0;
      end else begin
        sum          <= sum_next;
        same_total   <= same_next;
        differ_total <= differ_next;
      end
    end

    // decision on the window before, once this one qualifies too
    logic [WIDTH-1:0]            code;
    logic                        held;
    logic signed [SUM_WIDTH-1:0] held_sum;
    logic [7:0]                  quiet_windows;
    logic                        settled_here;
    logic                        saturated_here;
    logic                        overridden;
    logic [WIDTH-1:0]            override_value;
    logic                        step_here;
    logic                        restart;
    logic                        decide, push_up, push_down, move_up, move_down, pinned;

    if (r == DT) begin : dt_controls
      assign overridden     = override_dt;
      assign override_value = override_dt_code;
      assign restart        = restart_dt;
    end else if (r == IIR) begin : iir_controls
      assign overridden     = override_iir;
      assign override_value = override_iir_code;
      assign restart        = 1'b0;
    end else begin : tau_controls
      assign overridden     = override_tau;
      assign override_value = override_tau_code;
      assign restart        = 1'b0;
    end

    // A step back against the last one needs twice the dead zone, and a sum larger than the one
    // that made the last single step, so a rule whose balance lies between two codes settles on
    // the nearer one. Without this a rule whose LSB spans more than twice its dead zone dithers
    // about its balance and never settles (the DT rule at fast_cold spans four).
    localparam int LIMIT_WIDTH = SUM_WIDTH + 4;

    logic signed [LIMIT_WIDTH-1:0] threshold, back_threshold, up_threshold, down_threshold;
    logic signed [SUM_WIDTH-1:0]   last_size;
    logic                          last_up, last_down;

    // The DT sum scatters from window to window, and where one DT LSB spans several dead zones
    // (fast transistors at 105 C) the code can still step back and forth across its balance for
    // many windows. Each of the DT rule's first two reversals (a step against its own step
    // before, whatever the other rules did between) therefore doubles its dead zone, which stays
    // raised until the next start.
    logic [1:0]                    reversals;
    logic                          own_stepped;
    logic signed [LIMIT_WIDTH-1:0] held_wide;

    assign held_wide      = LIMIT_WIDTH'(held_sum);
    assign threshold      = LIMIT_WIDTH'($signed({1'b0, dead_zone >> DEAD_SHIFT})) <<< reversals;
    assign back_threshold = (LIMIT_WIDTH'(last_size) > (threshold <<< 1)) ? LIMIT_WIDTH'(last_size) : threshold <<< 1;
    assign up_threshold   = last_down ? back_threshold : threshold;
    assign down_threshold = last_up ? back_threshold : threshold;
    assign push_up        = held_wide > up_threshold;
    assign push_down      = held_wide < -down_threshold;

    // Far from its balance an amplitude rule takes two codes a step, which keeps settling short.
    // A step back is always a single one, because two codes back and forth can straddle the
    // balance for ever.
    logic signed [LIMIT_WIDTH-1:0] far_threshold;
    logic                          far, back;
    logic [WIDTH-1:0]              stride;

    assign far_threshold = threshold <<< 2;
    assign far           = AMPLITUDE && (held_wide > far_threshold || held_wide < -far_threshold);
    assign back          = push_up ? last_down : last_up;
    assign stride        = (far && !back && (push_up ? code < TOP - WIDTH'(1) : code > WIDTH'(1))) ? WIDTH'(2) : WIDTH'(1);

    assign decide    = window_end && qualified && held && !overridden && !restart
                       && !(STOPS && settled_here) && !(WAITS && !rule_balanced[IIR] && !override_iir);
    assign move_up   = decide && push_up && (code != TOP);
    assign move_down = decide && push_down && (code != '0);
    assign pinned    = decide && ((push_up && code == TOP) || (push_down && code == '0));
    assign rule_move[r] = move_up || move_down;
    assign rule_balanced[r] = held && !push_up && !push_down;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        code           <= RESET;
        held           <= 1'b0;
        held_sum       <= '0;
        quiet_windows  <= '0;
        settled_here   <= 1'b0;
        saturated_here <= 1'b0;
        step_here      <= 1'b0;
        last_up        <= 1'b0;
        last_down      <= 1'b0;
        last_size      <= '0;
        reversals      <= '0;
        own_stepped    <= 1'b0;
      end else begin
        step_here <= move_up || move_down;
        if (overridden) begin
          reversals   <= '0;
          own_stepped <= 1'b0;
        end else if (move_up || move_down) begin
          own_stepped <= 1'b1;
          if (own_stepped && back && reversals != REVERSALS_MAX)
            reversals <= reversals + 2'd1;
        end
        if (move_up || move_down) begin
          last_up   <= move_up;
          last_down <= move_down;
          last_size <= (stride == WIDTH'(1)) ? ((held_sum < 0) ? -held_sum : held_sum) : '0;
        end else if (|(rule_move & CLEARED_BY)) begin
          // the time constant's step has moved this one's balance, so its last step no longer
          // tells which side of it the code lies
          last_up   <= 1'b0;
          last_down <= 1'b0;
          last_size <= '0;
        end
        if (overridden) begin
          code           <= override_value;
          held           <= 1'b0;
          quiet_windows  <= '0;
          settled_here   <= 1'b0;
          saturated_here <= 1'b0;
        end else if (restart) begin
          held           <= 1'b0;
          quiet_windows  <= '0;
          settled_here   <= 1'b0;
          saturated_here <= 1'b0;
        end else if (!enable || (window_end && !qualified)) begin
          held <= 1'b0;
        end else if (window_end) begin
          // this window was taken at the old code when a step is committed, so it is dropped
          held     <= !(move_up || move_down);
          held_sum <= sum_next;
          if (move_up || move_down) begin
            code           <= move_up ? code + stride : code - stride;
            quiet_windows  <= '0;
            settled_here   <= 1'b0;
            saturated_here <= 1'b0;
          end else if (pinned && AMPLITUDE) begin
            quiet_windows  <= '0;
            settled_here   <= 1'b0;
            saturated_here <= 1'b1;
          end else if (decide) begin
            quiet_windows  <= (quiet_windows == 8'hFF) ? quiet_windows : quiet_windows + 8'd1;
            settled_here   <= settled_here || (quiet_windows + 9'd1 >= {1'b0, settle_windows});
            saturated_here <= 1'b0;
          end
        end
      end
    end

    assign rule_step[r]      = step_here;
    assign rule_settled[r]   = settled_here || overridden;
    assign rule_saturated[r] = saturated_here;

    if (r == DT) begin : dt_out
      assign dt_adapted = code;
    end else if (r == IIR) begin : iir_out
      assign iir_code = code;
    end else begin : tau_out
      assign tau_code = code;
    end
  end

  // status
  assign settled_dt  = rule_settled[DT];
  assign settled_iir = rule_settled[IIR];
  assign settled_tau = rule_settled[TAU];
  assign settled     = &rule_settled;
  assign saturated   = rule_saturated[DT] || rule_saturated[IIR];
  assign iir_step    = rule_step[IIR];
  assign tau_step    = rule_step[TAU];

  // Checks. The correction drives the DT tap past the edge's balance, and the edge samples then
  // follow d[n-2] alone, so the IIR and time-constant rules see nothing while it is applied. After
  // CHECK_PERIOD windows with it, the adapter lifts it for CHECK_WINDOWS windows: one for the tap
  // to settle and two for a decision.
  logic [5:0] corrected_windows;
  logic [1:0] check_windows;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lift              <= 1'b0;
      corrected_windows <= '0;
      check_windows     <= '0;
    end else if (!enable) begin
      lift              <= 1'b0;
      corrected_windows <= '0;
      check_windows     <= '0;
    end else if (window_end) begin
      if (lift) begin
        check_windows <= check_windows + 2'd1;
        if (check_windows + 2'd1 == CHECK_WINDOWS)
          lift <= 1'b0;
      end else if (corrected) begin
        corrected_windows <= corrected_windows + 6'd1;
        if (corrected_windows + 6'd1 == CHECK_PERIOD) begin
          lift              <= 1'b1;
          corrected_windows <= '0;
          check_windows     <= '0;
        end
      end else begin
        corrected_windows <= '0;
      end
    end
  end

  // committed steps, saturating
  logic [32:0] moves_sum;

  assign moves_sum = {1'b0, moves} + 33'(rule_move[DT]) + 33'(rule_move[IIR]) + 33'(rule_move[TAU]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      moves <= '0;
    else
      moves <= moves_sum[32] ? 32'hFFFF_FFFF : moves_sum[31:0];
  end

endmodule
