// Real-number model of the lane for the logic's bench. On each rising ck312 it computes the next
// 32 UI one sampling instant at a time: a latch input is the sum of the characterised pulse over
// the transmitted bits, plus the DT and IIR taps' responses over the earlier decisions, and a latch
// decides its sign with its offset and noise added. Sampling instants come from the PI tables of
// the codes present, with sinusoidal and random jitter; every parameter comes from +params. The
// decisions reach q in the order and with the latency of the lane's 64 outputs.
// The model keeps its state in blocking assignments inside its clocked blocks, and its integer
// indices are wider than the arrays they select.
/* verilator lint_off BLKSEQ */
/* verilator lint_off UNUSEDSIGNAL */
module lane_model (
  input  logic        ck312,
  input  logic [4:0]  tcode, dt_code, iir_code,
  input  logic [2:0]  tau_code,
  input  logic [17:0] pi_data_lines, pi_edge_lines,
  input  logic        cal_strobe,
  input  logic        clock_pattern,   // 1: transmit 1010 from the next UI
  input  logic        jitter_on,       // 1: apply +sj_uipp/+sj_mhz sinusoidal jitter (phase starts at 0)
  input  logic        dump_on,         // 1: write +dump lines for the UIs computed while high
  output logic        cal_compare,
  output logic [63:0] q
);

  localparam int MAX_VALUES = 65536;
  localparam int MAX_PULSE = 16384;
  localparam int MAX_TAP_CODES = 32;
  localparam int MAX_DT = 4096;
  localparam int MAX_IIR = 8192;
  localparam longint HISTORY = 256;   // decisions kept for the IIR tap, 25.6 ns
  localparam longint BIT_BUFFER = 1024;
  localparam real PERIOD_PS = 200.0;
  localparam real CYCLE_PS = 3200.0;
  localparam real PI = 3.14159265358979;

  // Parameters
  real    ui_ps, tx_delay_ps;
  real    term_ohm [32];
  int     tcode_pulse;
  real    pulse_start_ps, pulse_peak_ps, pulse_tail_ps;
  real    pulse_mv [MAX_PULSE];
  int     pulse_count;
  int     dt_codes [MAX_TAP_CODES];
  int     dt_code_count, dt_length;
  real    dt_step_mv [MAX_DT * 16];
  int     dt_step_count;
  int     iir_codes [MAX_TAP_CODES];
  real    iir_gain [MAX_TAP_CODES];
  int     iir_code_count, iir_gain_count, iir_length;
  real    iir_pulse_mv [MAX_IIR * 8];
  int     iir_pulse_count;
  real    iir_tail_ps [8];
  real    ckd_rise_ps [64], ckd_fall_ps [64], cke_rise_ps [64], cke_fall_ps [64];
  real    offset_sigma_mv;
  real    iir_reach [8];              // past this the IIR response is below a millionth of its last sample
  bit     termination_only;

  // Plusargs
  string  params_path, pattern, dump_path, detail_path;
  int     seed, use_offsets;
  longint tail_change_ui;
  longint error_every, error_start_ui;
  real    sj_uipp, sj_mhz, rj_ps, noise_mv, cal_target_ohm, tail_scale;

  // Bench state
  bit     pattern_bits [$];
  longint pattern_length;
  bit     prbs [7];
  bit     bits [BIT_BUFFER];
  longint generated;                  // bits generated so far, from bit 0
  longint origin;                     // the pattern's first bit; the transmitter rests before it
  bit     start_at_dump;
  bit     clock_mode;
  longint clock_from;
  longint cycle;
  int     data_code_last, wraps;
  bit     jitter_was_on;
  real    jitter_start_ps;
  longint unsigned random_state;
  real    offsets [4];                // data even, data odd, edge even, edge odd
  int     rotation;                   // word boundary in stream samples, set by the dividers' start
  logic [95:0] data_line, edge_line;  // decisions of the last three cycles, the newest in the top 32
  int     dump_file, detail_file;

  // Decisions of the data latches, newest last
  real    decided_at [HISTORY];
  bit     decided [HISTORY];
  bit     decided_parity [HISTORY];
  longint decision_count;

  // Comparator
  int     cal_wait;
  logic [4:0] cal_code;

  // Parameter file

  real    values [MAX_VALUES];
  bit     seen [string];

  function automatic bit is_number(string token);
    byte c;
    for (int i = 0; i < token.len(); i++) begin
      c = token.getc(i);
      if (!((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E")) return 0;
    end
    c = token.getc(0);
    return token.len() > 0 && ((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+");
  endfunction

  function automatic void need(string name, int count, int expected);
    if (count != expected)
      $fatal(1, "lane_model: %s: '%s' holds %0d values, not %0d", params_path, name, count, expected);
  endfunction

  function automatic void need_at_most(string name, int count, int most);
    if (count < 1 || count > most)
      $fatal(1, "lane_model: %s: '%s' holds %0d values, the model takes 1 to %0d", params_path, name, count, most);
  endfunction

  function automatic void store(string name, int count);
    if (name == "") return;
    if (seen.exists(name)) $fatal(1, "lane_model: %s: '%s' given twice", params_path, name);
    seen[name] = 1;
    case (name)
      "format": begin
        need(name, count, 1);
        if (values[0] != 1.0) $fatal(1, "lane_model: %s: format %g, the model reads 1", params_path, values[0]);
      end
      "tcode": begin
        need(name, count, 1);
        tcode_pulse = int'(values[0]);
        if (tcode_pulse < 0 || tcode_pulse > 31) $fatal(1, "lane_model: %s: tcode %0d", params_path, tcode_pulse);
      end
      "vdd", "vcc", "tau_fit", "k", "latch_noise_mv", "rj_ps", "dt_code", "iir_code", "tau_code",
      "pi_data_code": need(name, count, 1);
      "ui_ps": begin need(name, count, 1); ui_ps = values[0]; end
      "tx_delay_ps": begin need(name, count, 1); tx_delay_ps = values[0]; end
      "term_ohm": begin need(name, count, 32); for (int i = 0; i < 32; i++) term_ohm[i] = values[i]; end
      "term_p_ohm", "term_n_ohm", "dt_mv", "iir_mv": need(name, count, 32);
      "pulse_start_ps": begin need(name, count, 1); pulse_start_ps = values[0]; end
      "pulse_peak_ps": begin need(name, count, 1); pulse_peak_ps = values[0]; end
      "pulse_tail_ps": begin need(name, count, 1); pulse_tail_ps = values[0]; end
      "pulse_mv": begin
        need_at_most(name, count, MAX_PULSE);
        pulse_count = count;
        for (int i = 0; i < count; i++) pulse_mv[i] = values[i];
      end
      "dt_codes": begin
        need_at_most(name, count, MAX_TAP_CODES);
        dt_code_count = count;
        for (int i = 0; i < count; i++) dt_codes[i] = int'(values[i]);
      end
      "dt_length": begin need(name, count, 1); dt_length = int'(values[0]); end
      "dt_step_mv": begin
        need_at_most(name, count, MAX_DT * 16);
        dt_step_count = count;
        for (int i = 0; i < count; i++) dt_step_mv[i] = values[i];
      end
      "iir_codes": begin
        need_at_most(name, count, MAX_TAP_CODES);
        iir_code_count = count;
        for (int i = 0; i < count; i++) iir_codes[i] = int'(values[i]);
      end
      "iir_gain": begin
        need_at_most(name, count, MAX_TAP_CODES);
        iir_gain_count = count;
        for (int i = 0; i < count; i++) iir_gain[i] = values[i];
      end
      "iir_length": begin need(name, count, 1); iir_length = int'(values[0]); end
      "iir_pulse_mv": begin
        need_at_most(name, count, MAX_IIR * 8);
        iir_pulse_count = count;
        for (int i = 0; i < count; i++) iir_pulse_mv[i] = values[i];
      end
      "iir_tail_ps": begin need(name, count, 8); for (int i = 0; i < 8; i++) iir_tail_ps[i] = values[i]; end
      "tau_ui", "k_per_tau": need(name, count, 8);
      "ckd_rise_ps": begin need(name, count, 64); for (int i = 0; i < 64; i++) ckd_rise_ps[i] = values[i]; end
      "ckd_fall_ps": begin need(name, count, 64); for (int i = 0; i < 64; i++) ckd_fall_ps[i] = values[i]; end
      "cke_rise_ps": begin need(name, count, 64); for (int i = 0; i < 64; i++) cke_rise_ps[i] = values[i]; end
      "cke_fall_ps": begin need(name, count, 64); for (int i = 0; i < 64; i++) cke_fall_ps[i] = values[i]; end
      "pi_instant_ps": need(name, count, 64);
      "latch_offset_mv": begin need(name, count, 1); offset_sigma_mv = values[0]; end
      default: $fatal(1, "lane_model: %s: unknown record '%s'", params_path, name);
    endcase
  endfunction

  function automatic void read_params();
    int    file, count;
    string token, name, rest;
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "lane_model: %s: cannot open the parameter file", params_path);
    name = "";
    count = 0;
    while ($fscanf(file, "%s", token) == 1) begin
      if (token.getc(0) == "#") begin
        void'($fgets(rest, file));
      end else if (name == "corner" && count == 0) begin
        count = -1;                   // a word, not a number
      end else if (is_number(token)) begin
        if (name == "" || count < 0) $fatal(1, "lane_model: %s: number '%s' outside a record", params_path, token);
        if (count >= MAX_VALUES) $fatal(1, "lane_model: %s: '%s' is too long", params_path, name);
        values[count] = token.atoreal();
        count++;
      end else begin
        if (name != "corner") store(name, count);
        else if (count != -1) $fatal(1, "lane_model: %s: 'corner' takes one word", params_path);
        else seen["corner"] = 1;
        name = token;
        count = 0;
      end
    end
    $fclose(file);
    if (name != "corner") store(name, count);
    else seen["corner"] = 1;
    check_params();
  endfunction

  function automatic void check_params();
    string termination [8] = '{"format", "corner", "vdd", "vcc", "ui_ps", "term_ohm", "term_p_ohm", "term_n_ohm"};
    string whole [28] = '{"tau_fit", "tx_delay_ps", "tcode", "pulse_start_ps", "pulse_peak_ps", "pulse_tail_ps", "pulse_mv",
                          "dt_codes", "dt_length", "dt_step_mv", "dt_mv", "iir_codes", "iir_gain", "iir_length",
                          "iir_pulse_mv", "iir_tail_ps", "iir_mv", "tau_ui", "ckd_rise_ps", "ckd_fall_ps",
                          "cke_rise_ps", "cke_fall_ps", "pi_instant_ps", "latch_offset_mv", "latch_noise_mv",
                          "rj_ps", "k", "k_per_tau"};
    foreach (termination[i])
      if (!seen.exists(termination[i])) $fatal(1, "lane_model: %s: no '%s'", params_path, termination[i]);
    termination_only = !seen.exists("pulse_mv");
    if (termination_only) return;
    foreach (whole[i])
      if (!seen.exists(whole[i])) $fatal(1, "lane_model: %s: no '%s'", params_path, whole[i]);
    if (dt_length < 2 || dt_length > MAX_DT || dt_step_count != dt_code_count * dt_length)
      $fatal(1, "lane_model: %s: dt_step_mv holds %0d values for %0d codes of %0d", params_path, dt_step_count,
             dt_code_count, dt_length);
    if (iir_length < 2 || iir_length > MAX_IIR || iir_pulse_count != 8 * iir_length)
      $fatal(1, "lane_model: %s: iir_pulse_mv holds %0d values for 8 responses of %0d", params_path,
             iir_pulse_count, iir_length);
    if (iir_gain_count != iir_code_count)
      $fatal(1, "lane_model: %s: iir_gain and iir_codes differ in length", params_path);
    if (dt_codes[0] != 0 || dt_codes[dt_code_count - 1] != 31 || iir_codes[0] != 0 || iir_codes[iir_code_count - 1] != 31)
      $fatal(1, "lane_model: %s: the tap codes must run from 0 to 31", params_path);
    if (ui_ps <= 0.0 || pulse_tail_ps <= 0.0 || pulse_count < 2)
      $fatal(1, "lane_model: %s: ui_ps, pulse_tail_ps or pulse_mv out of range", params_path);
    for (int i = 0; i < 8; i++) begin
      if (iir_tail_ps[i] <= 0.0) $fatal(1, "lane_model: %s: iir_tail_ps must be positive", params_path);
      iir_reach[i] = real'(iir_length) + 14.0 * iir_tail_ps[i];
    end
  endfunction

  // Random numbers: xorshift64* and Box-Muller, seeded

  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'd2685821657736338717) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // Transmitted bits

  function automatic bit next_prbs();
    bit b;
    b = prbs[5] ^ prbs[6];
    for (int i = 6; i > 0; i--) prbs[i] = prbs[i - 1];
    prbs[0] = b;
    return b;
  endfunction

  function automatic void generate_bits(longint last);
    bit     b;
    int     at;
    longint index;
    while (generated <= last) begin
      index = generated - origin;
      if (pattern == "clock") b = !index[0];
      else if (pattern == "file") begin
        at = int'(index % pattern_length);
        b = pattern_bits[at];
      end
      else b = next_prbs();
      if (!clock_mode) clock_from = -1;
      if (clock_mode) begin
        if (clock_from < 0) begin
          clock_from = generated;
          $display("lane_model: clock pattern from UI %0d", generated);
        end
        b = (generated - clock_from) % 2 == 0;
      end
      if (error_every > 0 && index >= error_start_ui && (index - error_start_ui) % error_every == 0) b = !b;
      bits[int'(generated % BIT_BUFFER)] = b;
      generated++;
    end
  endfunction

  function automatic real symbol(longint k);
    if (origin < 0 || k < origin) return 0.0;        // the transmitter rests at its mean
    if (k < generated - BIT_BUFFER) $fatal(1, "lane_model: bit %0d has left the buffer", k);
    generate_bits(k);
    return bits[int'(k % BIT_BUFFER)] ? 0.5 : -0.5;
  endfunction

  // Responses

  // Pulse of one bit, tau after its launch; the tail past the table is exponential
  function automatic real pulse_at(real tau, bit late_scaled);
    real position, value;
    int  i;
    position = tau - pulse_start_ps;
    if (position < 0.0) return 0.0;
    if (position >= real'(pulse_count - 1))
      value = pulse_mv[pulse_count - 1] * $exp(-(position - real'(pulse_count - 1)) / pulse_tail_ps);
    else begin
      i = int'($floor(position));
      value = pulse_mv[i] + (position - real'(i)) * (pulse_mv[i + 1] - pulse_mv[i]);
    end
    if (late_scaled && tau >= pulse_peak_ps + 1.5 * ui_ps) value *= tail_scale;
    return value;
  endfunction

  // Received amplitude goes as R / (R + 50) against the TCODE at which the pulse was taken
  function automatic real termination_gain(int code);
    real now, then;
    now = term_ohm[code] / (term_ohm[code] + 50.0);
    then = term_ohm[tcode_pulse] / (term_ohm[tcode_pulse] + 50.0);
    return now / then;
  endfunction

  function automatic real signal_at(real t, bit late_scaled, real gain);
    longint first, last;
    real    sum, tail_end;
    tail_end = pulse_start_ps + real'(pulse_count) + 8.0 * pulse_tail_ps;
    first = longint'($floor((t - tx_delay_ps - tail_end) / ui_ps));
    last = longint'($floor((t - tx_delay_ps - pulse_start_ps) / ui_ps));
    sum = 0.0;
    for (longint k = first; k <= last; k++)
      sum += symbol(k) * pulse_at(t - tx_delay_ps - real'(k) * ui_ps, late_scaled);
    return gain * sum;
  endfunction

  // Row below a code among the characterised codes of the DT tap (or of the IIR tap)
  function automatic int code_index(bit iir, int code);
    int count;
    count = iir ? iir_code_count : dt_code_count;
    for (int i = 0; i < count - 1; i++)
      if (code <= (iir ? iir_codes[i + 1] : dt_codes[i + 1])) return i;
    return count - 2;
  endfunction

  // DT step response at a code, tau after the decision, linear between characterised codes
  function automatic real dt_step(int code, real tau);
    int  i, j;
    real weight, position, low, high;
    if (tau <= 0.0) return 0.0;
    i = code_index(1'b0, code);
    weight = real'(code - dt_codes[i]) / real'(dt_codes[i + 1] - dt_codes[i]);
    position = tau >= real'(dt_length - 1) ? real'(dt_length - 1) : tau;
    j = int'($floor(position));
    if (j >= dt_length - 1) j = dt_length - 2;
    low = dt_step_mv[i * dt_length + j] + (position - real'(j)) * (dt_step_mv[i * dt_length + j + 1] - dt_step_mv[i * dt_length + j]);
    high = dt_step_mv[(i + 1) * dt_length + j]
           + (position - real'(j)) * (dt_step_mv[(i + 1) * dt_length + j + 1] - dt_step_mv[(i + 1) * dt_length + j]);
    return (1.0 - weight) * low + weight * high;
  endfunction

  function automatic real iir_amplitude(int code);
    int  i;
    real weight;
    i = code_index(1'b1, code);
    weight = real'(code - iir_codes[i]) / real'(iir_codes[i + 1] - iir_codes[i]);
    return (1.0 - weight) * iir_gain[i] + weight * iir_gain[i + 1];
  endfunction

  // IIR response to one decision at code 31, tau after the decision
  function automatic real iir_response(int tau_index, real tau);
    int  base, j;
    real position;
    if (tau <= 0.0) return 0.0;
    base = tau_index * iir_length;
    position = tau;
    if (position >= real'(iir_length - 1))
      return iir_pulse_mv[base + iir_length - 1] * $exp(-(position - real'(iir_length - 1)) / iir_tail_ps[tau_index]);
    j = int'($floor(position));
    return iir_pulse_mv[base + j] + (position - real'(j)) * (iir_pulse_mv[base + j + 1] - iir_pulse_mv[base + j]);
  endfunction

  // Both taps at a summer of the given parity, at time t, from the decisions before t
  function automatic real taps_at(real t, bit parity, int dt_now, int iir_now, int tau_now);
    real    sum, amplitude, level [3], times [3];
    int     found;
    longint n;
    int     slot;
    sum = 0.0;
    amplitude = iir_amplitude(iir_now);
    found = 0;
    for (int i = 0; i < 3; i++) begin level[i] = 0.5; times[i] = -1.0e30; end
    for (longint back = 1; back <= HISTORY && back <= decision_count; back++) begin
      n = decision_count - back;
      slot = int'(n % HISTORY);
      if (decided_at[slot] >= t) continue;
      if (t - decided_at[slot] > iir_reach[tau_now] && found == 3) break;
      sum += (decided[slot] ? 0.5 : -0.5) * amplitude * iir_response(tau_now, t - decided_at[slot]);
      // the DT pair follows latch R of the other parity
      if (decided_parity[slot] != parity && found < 3) begin
        level[found] = decided[slot] ? 1.0 : 0.0;
        times[found] = decided_at[slot];
        found++;
      end
    end
    // settled level of the oldest, then the last two changes as steps
    sum += (level[2] - 0.5) * dt_step(dt_now, 1.0e9);
    sum += (level[1] - level[2]) * dt_step(dt_now, t - times[1]);
    sum += (level[0] - level[1]) * dt_step(dt_now, t - times[0]);
    return sum;
  endfunction

  function automatic void decide(real t, bit value, bit parity);
    int slot;
    slot = int'(decision_count % HISTORY);
    decided_at[slot] = t;
    decided[slot] = value;
    decided_parity[slot] = parity;
    decision_count++;
  endfunction

  // Interpolator code from its lines {qsgn, isgn, t[15:0]}
  function automatic int pi_code(logic [17:0] lines);
    int on_q;
    on_q = $countones(lines[15:0]);
    case ({lines[17], lines[16]})
      2'b00: return on_q;
      2'b01: return 32 - on_q;
      2'b11: return 32 + on_q;
      default: return (64 - on_q) % 64;
    endcase
  endfunction

  // Sampling instants

  function automatic real jitter(real t);
    real value;
    value = 0.0;
    if (jitter_on && sj_uipp > 0.0)
      value += 0.5 * sj_uipp * ui_ps * $sin(2.0 * PI * sj_mhz * 1.0e-6 * (t - jitter_start_ps));
    if (rj_ps > 0.0) value += rj_ps * gaussian();
    return value;
  endfunction

  // The instant of a periodic table entry nearest a target
  function automatic real nearest(real entry, real target);
    return entry + PERIOD_PS * $floor((target - entry) / PERIOD_PS + 0.5);
  endfunction

  function automatic real noise();
    return noise_mv > 0.0 ? noise_mv * gaussian() : 0.0;
  endfunction

  // Set-up

  initial begin
    string value;
    int    file, got;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "lane_model: +params=FILE is required");
    if (!$value$plusargs("pattern=%s", pattern)) pattern = "prbs7";
    if (!$value$plusargs("error_every=%d", error_every)) error_every = 0;
    if (!$value$plusargs("error_start_ui=%d", error_start_ui)) error_start_ui = 0;
    pattern_length = 1;
    if (!$value$plusargs("sj_uipp=%f", sj_uipp)) sj_uipp = 0.0;
    if (!$value$plusargs("sj_mhz=%f", sj_mhz)) sj_mhz = 10.0;
    if (!$value$plusargs("rj_ps=%f", rj_ps)) rj_ps = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise_mv=%f", noise_mv)) noise_mv = 0.0;
    if (!$value$plusargs("cal_target_ohm=%f", cal_target_ohm)) cal_target_ohm = 50.0;
    if (!$value$plusargs("tail_scale=%f", tail_scale)) tail_scale = 1.0;
    if (!$value$plusargs("tail_change_ui=%d", tail_change_ui)) tail_change_ui = -1;
    if (!$value$plusargs("latch_offsets=%d", use_offsets)) use_offsets = 1;
    if (!$value$plusargs("dump=%s", dump_path)) dump_path = "";
    if (!$value$plusargs("detail=%s", detail_path)) detail_path = "";
    // At 11 the last bit of a capture is decided 2131 ps before the logic's clock edge at PI code
    // 59 of the typical parameters, where the transistor lane printed an output_latency_ps of
    // 2079 with the same code (`make lane` at typical on commit d76a6b4, dfe extracted).
    if (!$value$plusargs("rotation=%d", rotation)) rotation = 11;
    // the pattern starts with the first UI dumped, as the lane bench's transmitter starts its run
    start_at_dump = $test$plusargs("pattern_at_dump");
    if (error_every < 0 || error_start_ui < 0 || sj_uipp < 0.0 || sj_mhz <= 0.0 || rj_ps < 0.0 || noise_mv < 0.0
        || cal_target_ohm <= 0.0 || tail_scale < 0.0 || rotation < 0 || rotation > 15)
      $fatal(1, "lane_model: a plusarg is out of range");

    read_params();

    if (pattern.len() > 5 && pattern.substr(0, 4) == "file:") begin
      value = pattern.substr(5, pattern.len() - 1);
      file = $fopen(value, "r");
      if (file == 0) $fatal(1, "lane_model: pattern file %s: cannot open", value);
      while ($fscanf(file, "%d", got) == 1) begin
        if (got != 0 && got != 1) $fatal(1, "lane_model: pattern file %s: '%0d' is not a bit", value, got);
        pattern_bits.push_back(got[0]);
      end
      if (!$feof(file)) $fatal(1, "lane_model: pattern file %s: a line is not 0 or 1", value);
      $fclose(file);
      if (pattern_bits.size() == 0) $fatal(1, "lane_model: pattern file %s holds no bits", value);
      pattern = "file";
      pattern_length = longint'(pattern_bits.size());
    end else if (pattern != "prbs7" && pattern != "clock") begin
      $fatal(1, "lane_model: +pattern=%s: use prbs7, clock or file:PATH", pattern);
    end

    // PRBS7 seeded as the bench transmitter: the seven bits before bit 0 are all 1
    for (int i = 0; i < 7; i++) prbs[i] = 1'b1;
    random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    for (int i = 0; i < 4; i++) offsets[i] = use_offsets != 0 ? offset_sigma_mv * gaussian() : 0.0;
    origin = start_at_dump ? -1 : 0;
    generated = 0;
    clock_mode = 0;
    clock_from = -1;
    cycle = 0;
    wraps = 0;
    data_code_last = -1;
    jitter_was_on = 0;
    jitter_start_ps = 0.0;
    decision_count = 0;
    cal_wait = 0;
    cal_code = 0;
    cal_compare = 1'b0;
    q = '0;
    data_line = '0;
    edge_line = '0;

    dump_file = 0;
    detail_file = 0;
    if (dump_path != "") begin
      dump_file = $fopen(dump_path, "w");
      if (dump_file == 0) $fatal(1, "lane_model: cannot write %s", dump_path);
    end
    if (detail_path != "") begin
      detail_file = $fopen(detail_path, "w");
      if (detail_file == 0) $fatal(1, "lane_model: cannot write %s", detail_path);
    end
    if (termination_only) $display("lane_model: %s holds the termination only; q stays 0", params_path);
    else if (use_offsets != 0)
      $display("lane_model: latch offsets %.3f %.3f %.3f %.3f mV (data even, odd, edge even, odd)",
               offsets[0], offsets[1], offsets[2], offsets[3]);
  end

  // The termination comparator answers 4 CK312 cycles after its strobe

  always @(posedge ck312) begin
    if (cal_strobe) begin
      cal_code <= tcode;
      cal_wait <= 3;
    end else if (cal_wait > 0) begin
      cal_wait <= cal_wait - 1;
      if (cal_wait == 1) cal_compare <= term_ohm[cal_code] > cal_target_ohm;
    end
  end

  // The lane's own output order. Output k of the demux_cmos on CML channel c of stream s drives
  // Q[16s + 4c + k] with sample 4k + (0, 2, 1, 3)[c] of the stream's 16 in a capture. A capture
  // begins on an odd bit, its edge samples run one bit behind its data, and the rotation moves the
  // word boundary by whole stream samples, as the dividers' start state does.
  function automatic logic [63:0] lane_outputs(input logic [95:0] data, input logic [95:0] edges,
                                               input int boundary);
    int first, sample;
    first = 63 - 2 * boundary;
    for (int column = 0; column < 16; column++) begin
      sample = 4 * (column % 4) + (column / 4) / 2 + 2 * ((column / 4) % 2);
      lane_outputs[column]      = data[first + 2 * sample + 1];
      lane_outputs[16 + column] = data[first + 2 * sample];
      lane_outputs[32 + column] = edges[first + 2 * sample - 1];
      lane_outputs[48 + column] = edges[first + 2 * sample];
    end
  endfunction

  // 32 UI a cycle

  always @(posedge ck312) begin
    logic [63:0] word;
    int    data_code, edge_code, dt_now, iir_now, tau_now, parity;
    longint bit_index, ui_index;
    real   base, nominal, instant, edge_instant, gain, x_data, x_edge, slope;
    bit    data, edge_bit, late;
    word = '0;
    if (!termination_only) begin
      data_code = pi_code(pi_data_lines);
      edge_code = pi_code(pi_edge_lines);
      dt_now = int'(dt_code);
      iir_now = int'(iir_code);
      tau_now = int'(tau_code);
      gain = termination_gain(int'(tcode));
      clock_mode = clock_pattern;

      // a step past code 63 or back past code 0 carries the instant on by a whole period
      if (data_code_last >= 0) begin
        if (data_code - data_code_last < -32) wraps++;
        else if (data_code - data_code_last > 32) wraps--;
      end
      data_code_last = data_code;

      if (jitter_on && !jitter_was_on) jitter_start_ps = real'(cycle) * CYCLE_PS;
      if (origin < 0 && dump_on) begin
        origin = cycle * 32;
        generated = origin;
      end
      jitter_was_on = jitter_on;

      for (int i = 0; i < 32; i++) begin
        parity = i % 2;
        base = real'(cycle * 16 + longint'(i) / 2) * PERIOD_PS + real'(wraps) * PERIOD_PS;
        nominal = base + (parity == 0 ? ckd_rise_ps[data_code] : ckd_fall_ps[data_code]);
        instant = nominal + jitter(nominal);
        edge_instant = nearest(parity == 0 ? cke_rise_ps[edge_code] : cke_fall_ps[edge_code], nominal + 0.5 * ui_ps);
        edge_instant += jitter(edge_instant);
        bit_index = longint'($floor((nominal - tx_delay_ps - pulse_peak_ps) / ui_ps + 0.5));
        ui_index = origin < 0 ? -1 : bit_index - origin;
        late = tail_change_ui >= 0 && ui_index >= tail_change_ui;

        x_data = signal_at(instant, late, gain) + taps_at(instant, parity[0], dt_now, iir_now, tau_now);
        data = x_data + offsets[parity] + noise() > 0.0;
        decide(instant, data, parity[0]);
        x_edge = signal_at(edge_instant, late, gain) + taps_at(edge_instant, parity[0], dt_now, iir_now, tau_now);
        edge_bit = x_edge + offsets[2 + parity] + noise() > 0.0;
        word[i] = data;
        word[32 + i] = edge_bit;

        // UIs before the pattern's first bit are not dumped
        if (dump_on && dump_file != 0 && ui_index >= 0)
          $fwrite(dump_file, "%0d %0d %.4f %0d %.4f %0d %0d\n", ui_index, symbol(bit_index) > 0.0,
                  x_data, data, x_edge, edge_bit, data_code);
        if (dump_on && detail_file != 0 && ui_index >= 0) begin
          // slope of the latch input across the instant, with the decisions already taken
          slope = (signal_at(instant + 0.5, late, gain) - signal_at(instant - 0.5, late, gain))
                  + (taps_at(instant + 0.5, parity[0], dt_now, iir_now, tau_now)
                     - taps_at(instant - 0.5, parity[0], dt_now, iir_now, tau_now));
          $fwrite(detail_file, "%0d %0d %.4f %.5f %.4f %.4f\n", ui_index, parity, instant, slope,
                  offsets[parity], x_data);
        end
      end
      if (dump_on && dump_file != 0) $fflush(dump_file);
      if (dump_on && detail_file != 0) $fflush(detail_file);
      cycle++;
      data_line = {word[31:0], data_line[95:32]};
      edge_line = {word[63:32], edge_line[95:32]};
      word = lane_outputs(data_line, edge_line, rotation);
    end
    q <= word;
  end

  final begin
    if (dump_file != 0) $fclose(dump_file);
    if (detail_file != 0) $fclose(detail_file);
  end

endmodule
/* verilator lint_on UNUSEDSIGNAL */
/* verilator lint_on BLKSEQ */
