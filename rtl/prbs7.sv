// PRBS7 generator and checker on 64-bit words. The polynomial is x^7 + x^6 + 1, that is
// b[k] = b[k-6] xor b[k-7], with bit 0 of a word the earliest in time, as the bench transmitter
// sends it; the default seed (all ones) starts the sequence 0000001. The checker predicts each
// received bit from the seven before it until one whole word agrees, then runs its own generator
// from the last seven bits received and counts every bit that differs from it.
module prbs7 #(
  parameter logic [6:0] SEED        = 7'h7F, // b[-1] in bit 0 up to b[-7] in bit 6
  parameter int         LOSS_ERRORS = 16     // errors in one word that drop the lock
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [63:0] pattern,
  input  logic [63:0] rx_data,
  input  logic        word_valid,
  input  logic        clear,
  output logic        prbs_locked,
  output logic [31:0] bits_checked,
  output logic [31:0] bit_errors
);

  // histories hold the last seven bits in time order, the newest in bit 6
  function automatic logic [63:0] continue_from(input logic [6:0] history);
    logic [6:0]  state;
    logic [63:0] bits;
    state = history;
    for (int i = 0; i < 64; i++) begin
      bits[i] = state[1] ^ state[0];
      state   = {bits[i], state[6:1]};
    end
    continue_from = bits;
  endfunction

  function automatic logic [6:0] time_order(input logic [6:0] seed);
    for (int k = 0; k < 7; k++)
      time_order[6-k] = seed[k];
  endfunction

  function automatic logic [6:0] count_ones(input logic [63:0] vector);
    count_ones = '0;
    for (int i = 0; i < 64; i++)
      count_ones = count_ones + 7'(vector[i]);
  endfunction

  // generator
  logic [6:0]  generator_history;
  logic [63:0] generated;

  assign generated = continue_from(generator_history);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      generator_history <= time_order(SEED);
      pattern           <= '0;
    end else if (advance) begin
      generator_history <= generated[63:57];
      pattern           <= generated;
    end
  end

  // self-synchronising prediction from the received bits
  logic [6:0]  received_history;
  logic        have_history;
  logic [70:0] stream;
  logic [63:0] sync_mismatch;

  assign stream = {rx_data, received_history};

  always_comb
    for (int i = 0; i < 64; i++)
      sync_mismatch[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];

  // locked prediction from the checker's own generator
  logic [6:0]  expected_history;
  logic [63:0] expected;

  assign expected = continue_from(expected_history);

  // compare, count the errors of a word, then accumulate
  logic [63:0] mismatch;
  logic        compared;
  logic [6:0]  word_errors;
  logic        counted;
  logic [32:0] bits_sum;
  logic [32:0] errors_sum;

  assign bits_sum   = {1'b0, bits_checked} + 33'd64;
  assign errors_sum = {1'b0, bit_errors} + 33'(word_errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received_history <= '0;
      have_history     <= 1'b0;
      expected_history <= '0;
      prbs_locked      <= 1'b0;
      mismatch         <= '0;
      compared         <= 1'b0;
      word_errors      <= '0;
      counted          <= 1'b0;
      bits_checked     <= '0;
      bit_errors       <= '0;
    end else begin
      compared <= 1'b0;
      if (word_valid) begin
        received_history <= rx_data[63:57];
        have_history     <= 1'b1;
        if (prbs_locked) begin
          expected_history <= expected[63:57];
          mismatch         <= rx_data ^ expected;
          compared         <= 1'b1;
        end else if (have_history && sync_mismatch == '0 && rx_data != '0) begin
          expected_history <= rx_data[63:57];
          prbs_locked      <= 1'b1;
        end
      end

      word_errors <= count_ones(mismatch);
      counted     <= compared;

      if (counted && word_errors > 7'(LOSS_ERRORS))
        prbs_locked <= 1'b0;

      if (clear) begin
        bits_checked <= '0;
        bit_errors   <= '0;
      end else if (counted) begin
        bits_checked <= bits_sum[32] ? 32'hFFFF_FFFF : bits_sum[31:0];
        bit_errors   <= errors_sum[32] ? 32'hFFFF_FFFF : errors_sum[31:0];
      end
    end
  end

endmodule
