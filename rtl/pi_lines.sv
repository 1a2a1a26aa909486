// Interpolator code to its thermometer lines {qsgn, isgn, t[15:0]}.
module pi_lines (
  input  logic [5:0]  code,
  output logic [17:0] lines
);

  logic [4:0]  on_q;
  logic [15:0] thermometer;

  // weight on the Q side rises in quadrants 0 and 2 and falls in 1 and 3
  assign on_q = code[4] ? 5'd16 - {1'b0, code[3:0]} : {1'b0, code[3:0]};

  always_comb
    for (int line = 0; line < 16; line++)
      thermometer[line] = 5'(line) < on_q;

  assign lines = {code > 6'd32, (code > 6'd16) && (code < 6'd48), thermometer};

endmodule
