`timescale 1ns/1ps
// Register block

module rx_regs #(
  parameter logic [3:0] SETTLE_MIN = 4'd5
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] write_data,     // bits 31:24 are reserved in every register
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        write,
  output logic [31:0] read_data,

  output logic        start,
  output logic        restart,
  output logic        prbs31,
  output logic        prbs_clear,     // toggles on every clear of the error count
  output logic [3:0]  boost,
  output logic [19:0] trim_timeout,
  output logic [3:0]  settle,
  output logic [7:0]  window,
  output logic [15:0] boost_wait,
  output logic [19:0] adapt_cycles,
  output logic [3:0]  mu_shift,
  output logic [7:0]  mismatch_bound,
  output logic [7:0]  dlev_min,

  input  logic        boost_on,
  input  logic [3:0]  status,
  input  logic [2:0]  fail_slicer,
  input  logic        cal_short,
  input  logic [47:0] dac_code,
  input  logic [47:0] trims,
  input  logic [15:0] h1,
  input  logic [15:0] dlev,
  input  logic [31:0] prbs_errors,
  input  logic        prbs_locked,
  input  logic        prbs_inverted
);

  localparam logic [7:0] CONTROL = 8'h00, BOOST = 8'h01, TRIM_TIMEOUT = 8'h02, TRIM_TIMING = 8'h03,
                         BOOST_WAIT = 8'h04, ADAPT_CYCLES = 8'h05, ADAPT_SETUP = 8'h06, PRBS = 8'h07,
                         STATUS = 8'h08, CODES_LOW = 8'h09, CODES_HIGH = 8'h0A, TRIMS_LOW = 8'h0B,
                         TRIMS_HIGH = 8'h0C, LMS = 8'h0D, PRBS_ERRORS = 8'h0E, PRBS_LOCK = 8'h0F;

  logic       short_mode;
  logic [3:0] boost_long;
  logic [3:0] boost_short;

  // Write the settings. Restart reads as 0 and lasts one cycle. A settle count below the least
  // that trim needs is stored as that least. The PRBS select has a register of its own, so that
  // checking the link never rewrites the mode of a trained lane. A clear of the error count
  // toggles prbs_clear, because a one-cycle pulse can fall between two clk125 edges.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start <= 1'b0;
      restart <= 1'b0;
      prbs_clear <= 1'b0;
      short_mode <= 1'b0;
      prbs31 <= 1'b0;
      boost_long <= 4'd12;
      boost_short <= 4'd3;
      trim_timeout <= 20'd10000;
      settle <= 4'd6;
      window <= 8'd32;
      boost_wait <= 16'd250;
      adapt_cycles <= 20'd5000;
      mu_shift <= 4'd4;
      mismatch_bound <= 8'd8;
      dlev_min <= 8'd16;
    end else begin
      restart <= write && address == CONTROL && write_data[3];
      if (write && address == PRBS && write_data[1])
        prbs_clear <= !prbs_clear;
      if (write) begin
        case (address)
          CONTROL: {short_mode, start} <= write_data[1:0];
          BOOST: {boost_short, boost_long} <= write_data[7:0];
          TRIM_TIMEOUT: trim_timeout <= write_data[19:0];
          TRIM_TIMING: begin
            window <= write_data[15:8];
            settle <= write_data[3:0] < SETTLE_MIN ? SETTLE_MIN : write_data[3:0];
          end
          BOOST_WAIT: boost_wait <= write_data[15:0];
          ADAPT_CYCLES: adapt_cycles <= write_data[19:0];
          ADAPT_SETUP: {dlev_min, mismatch_bound, mu_shift} <= {write_data[23:8], write_data[3:0]};
          PRBS: prbs31 <= write_data[0];
          default: ;
        endcase
      end
    end
  end

  // Hold the boost at the lowest code until adaptation begins
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      boost <= '0;
    else if (!boost_on)
      boost <= '0;
    else
      boost <= short_mode ? boost_short : boost_long;

  // Read back
  always_comb begin
    case (address)
      CONTROL:      read_data = {30'd0, short_mode, start};
      BOOST:        read_data = {24'd0, boost_short, boost_long};
      TRIM_TIMEOUT: read_data = {12'd0, trim_timeout};
      TRIM_TIMING:  read_data = {16'd0, window, 4'd0, settle};
      BOOST_WAIT:   read_data = {16'd0, boost_wait};
      ADAPT_CYCLES: read_data = {12'd0, adapt_cycles};
      ADAPT_SETUP:  read_data = {8'd0, dlev_min, mismatch_bound, 4'd0, mu_shift};
      PRBS:         read_data = {31'd0, prbs31};
      STATUS:       read_data = {16'd0, boost, 3'd0, cal_short, 1'b0, fail_slicer, status};
      CODES_LOW:    read_data = dac_code[31:0];
      CODES_HIGH:   read_data = {16'd0, dac_code[47:32]};
      TRIMS_LOW:    read_data = trims[31:0];
      TRIMS_HIGH:   read_data = {16'd0, trims[47:32]};
      LMS:          read_data = {dlev, h1};
      PRBS_ERRORS:  read_data = prbs_errors;
      PRBS_LOCK:    read_data = {30'd0, prbs_inverted, prbs_locked};
      default:      read_data = '0;
    endcase
  end

endmodule
