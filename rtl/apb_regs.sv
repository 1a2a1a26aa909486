// APB3 register block on PCLK. Transfers take no wait states; prdata and pslverr are
// registered in the setup phase, so they are flop outputs during the access phase. Reads of
// an unmapped or unaligned address return 0 with pslverr, and writes there are dropped with
// pslverr as well.
module apb_regs #(
  parameter logic [31:0] CDR_GAIN_RESET = 32'h0000_0000,
  parameter logic [31:0] ADAPT_RESET    = 32'h0000_0000
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control
  output logic        start,
  output logic        lane_reset,
  output logic        track_adapt,
  output logic        correction,
  output logic        clear_counters,
  output logic [4:0]  override_enable,   // tcode, dt, iir, tau, pi
  output logic [4:0]  override_tcode,
  output logic [4:0]  override_dt,
  output logic [4:0]  override_iir,
  output logic [2:0]  override_tau,
  output logic [5:0]  override_pi_data,
  output logic [5:0]  k,
  output logic [3:0]  cdr_proportional,
  output logic [3:0]  cdr_integral,
  output logic [3:0]  window_log2,
  output logic [7:0]  min_transitions,
  output logic [7:0]  dead_zone,
  output logic [7:0]  settle_windows,
  output logic [31:0] timeout_clock,
  output logic [31:0] timeout_cal,
  output logic [31:0] timeout_lock,
  output logic [31:0] timeout_adapt,

  // status
  input  logic [3:0]  state,
  input  logic [3:0]  error,
  input  logic        ck312_present,
  input  logic        cal_done,
  input  logic        locked,
  input  logic        settled,
  input  logic        frozen,
  input  logic        saturated,
  input  logic        prbs_locked,
  input  logic [4:0]  tcode,
  input  logic [4:0]  dt_applied,
  input  logic [4:0]  iir,
  input  logic [2:0]  tau,
  input  logic [5:0]  pi_data,
  input  logic [5:0]  pi_edge,
  input  logic [4:0]  dt_adapted,
  input  logic [31:0] prbs_bits,
  input  logic [31:0] prbs_errors,
  input  logic [31:0] adapt_moves
);

  localparam logic [7:0] ID             = 8'h00;
  localparam logic [7:0] CONTROL        = 8'h04;
  localparam logic [7:0] STATUS         = 8'h08;
  localparam logic [7:0] OVERRIDE       = 8'h0C;
  localparam logic [7:0] OVERRIDE_CODES = 8'h10;
  localparam logic [7:0] OVERRIDE_PI    = 8'h14;
  localparam logic [7:0] CODES          = 8'h18;
  localparam logic [7:0] PI_CODES       = 8'h1C;
  localparam logic [7:0] K              = 8'h20;
  localparam logic [7:0] CDR_GAIN       = 8'h24;
  localparam logic [7:0] ADAPT          = 8'h28;
  localparam logic [7:0] TIMEOUT_CLOCK  = 8'h2C;
  localparam logic [7:0] TIMEOUT_CAL    = 8'h30;
  localparam logic [7:0] TIMEOUT_LOCK   = 8'h34;
  localparam logic [7:0] TIMEOUT_ADAPT  = 8'h38;
  localparam logic [7:0] PRBS_BITS      = 8'h3C;
  localparam logic [7:0] PRBS_ERRORS    = 8'h40;
  localparam logic [7:0] ADAPT_MOVES    = 8'h44;

  localparam logic [31:0] ID_VALUE = 32'h5653_5450;  // 'VSTP'

  logic        setup;
  logic        write;
  logic [31:0] read_value;
  logic        mapped;

  assign setup  = psel && !penable;
  assign write  = psel && penable && pwrite && !pslverr;
  assign pready = 1'b1;

  // read mux
  always_comb begin
    mapped     = 1'b1;
    read_value = '0;
    case (paddr)
      ID:             read_value = ID_VALUE;
      CONTROL:        read_value = {28'd0, correction, track_adapt, lane_reset, 1'b0};
      STATUS:         read_value = {17'd0, prbs_locked, saturated, frozen, settled, locked,
                                    cal_done, ck312_present, error, state};
      OVERRIDE:       read_value = {27'd0, override_enable};
      OVERRIDE_CODES: read_value = {5'd0, override_tau, 3'd0, override_iir, 3'd0, override_dt,
                                    3'd0, override_tcode};
      OVERRIDE_PI:    read_value = {26'd0, override_pi_data};
      CODES:          read_value = {5'd0, tau, 3'd0, iir, 3'd0, dt_applied, 3'd0, tcode};
      PI_CODES:       read_value = {11'd0, dt_adapted, 2'd0, pi_edge, 2'd0, pi_data};
      K:              read_value = {26'd0, k};
      CDR_GAIN:       read_value = {20'd0, cdr_integral, 4'd0, cdr_proportional};
      ADAPT:          read_value = {settle_windows, dead_zone, min_transitions, 4'd0, window_log2};
      TIMEOUT_CLOCK:  read_value = timeout_clock;
      TIMEOUT_CAL:    read_value = timeout_cal;
      TIMEOUT_LOCK:   read_value = timeout_lock;
      TIMEOUT_ADAPT:  read_value = timeout_adapt;
      PRBS_BITS:      read_value = prbs_bits;
      PRBS_ERRORS:    read_value = prbs_errors;
      ADAPT_MOVES:    read_value = adapt_moves;
      default:        mapped = 1'b0;
    endcase
  end

  // response, taken in the setup phase
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata  <= (mapped && !pwrite) ? read_value : 32'd0;
      pslverr <= !mapped;
    end else if (!psel) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end
  end

  // writable fields
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      start            <= 1'b0;
      lane_reset       <= 1'b0;
      track_adapt      <= 1'b1;
      correction       <= 1'b1;
      clear_counters   <= 1'b0;
      override_enable  <= '0;
      override_tcode   <= 5'd16;
      override_dt      <= '0;
      override_iir     <= '0;
      override_tau     <= '0;
      override_pi_data <= '0;
      k                <= 6'd11;
      cdr_proportional <= CDR_GAIN_RESET[3:0];
      cdr_integral     <= CDR_GAIN_RESET[11:8];
      window_log2      <= ADAPT_RESET[3:0];
      min_transitions  <= ADAPT_RESET[15:8];
      dead_zone        <= ADAPT_RESET[23:16];
      settle_windows   <= ADAPT_RESET[31:24];
      timeout_clock    <= 32'd4096;
      timeout_cal      <= 32'd1024;
      timeout_lock     <= 32'd1250;
      timeout_adapt    <= 32'd3125;
    end else begin
      start          <= 1'b0;
      clear_counters <= 1'b0;
      if (write) begin
        case (paddr)
          CONTROL: begin
            start          <= pwdata[0];
            lane_reset     <= pwdata[1];
            track_adapt    <= pwdata[2];
            correction     <= pwdata[3];
            clear_counters <= pwdata[4];
          end
          OVERRIDE:       override_enable <= pwdata[4:0];
          OVERRIDE_CODES: begin
            override_tcode <= pwdata[4:0];
            override_dt    <= pwdata[12:8];
            override_iir   <= pwdata[20:16];
            override_tau   <= pwdata[26:24];
          end
          OVERRIDE_PI:    override_pi_data <= pwdata[5:0];
          K:              k <= pwdata[5:0];
          CDR_GAIN: begin
            cdr_proportional <= pwdata[3:0];
            cdr_integral     <= pwdata[11:8];
          end
          ADAPT: begin
            window_log2     <= pwdata[3:0];
            min_transitions <= pwdata[15:8];
            dead_zone       <= pwdata[23:16];
            settle_windows  <= pwdata[31:24];
          end
          TIMEOUT_CLOCK:  timeout_clock <= pwdata;
          TIMEOUT_CAL:    timeout_cal   <= pwdata;
          TIMEOUT_LOCK:   timeout_lock  <= pwdata;
          TIMEOUT_ADAPT:  timeout_adapt <= pwdata;
          default: ;
        endcase
      end
    end
  end

endmodule
