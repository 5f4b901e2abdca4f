`timescale 1ns/1ps
// Receiver lane logic

module rx_logic #(
  parameter int POS0 = 8,
  parameter int POS1 = 9
) (
  input  logic         clk250,
  input  logic         clk125,
  input  logic         rst_n,
  input  logic [63:0]  data,         // data[8k + j] is serial bit 8j + k of the clk250 cycle
  input  logic [15:0]  err,          // err[8h + j] is the error sign of serial bit 8j + POS[h]

  // Register port on clk250: writes on a rising edge with reg_write high, reads combinational
  input  logic [7:0]   reg_address,
  input  logic [31:0]  reg_write_data,
  input  logic         reg_write,
  output logic [31:0]  reg_read_data,

  output logic [127:0] word,         // clk125, serial order, word[0] oldest
  output logic [31:0]  word_err,     // word_err[2m + h] is the error sign of word[8m + POS[h] % 8]
  output logic [47:0]  dac_code,     // even_hp, even_hn, even_dl, odd_hp, odd_hn, odd_dl from bit 0
  output logic [3:0]   boost,
  output logic         cal_short
);

  // Reject an error position that lies outside two octets or in the other half
  if (POS0 < 0 || POS0 > 14 || POS0 % 2 != 0 || POS1 < 1 || POS1 > 15 || POS1 % 2 != 1) begin : bad_positions
    $error("POS0 must be an even and POS1 an odd serial position from 0 to 15");
  end

  // Least settle count that trim needs: the DAC code register, the two cycles from the DAC lines to
  // the branch data, the gearbox register, and one more where error signs arrive a cycle early
  localparam logic [3:0] SETTLE_MIN = (POS0 >= 8 || POS1 >= 8) ? 4'd5 : 4'd4;

  logic [63:0] chunk;
  logic [15:0] chunk_err;
  logic        start;
  logic        restart;
  logic        boost_on;
  logic        prbs31;
  logic        prbs_clear;
  logic [19:0] trim_timeout;
  logic [3:0]  settle;
  logic [7:0]  window;
  logic [15:0] boost_wait;
  logic [19:0] adapt_cycles;
  logic [3:0]  mu_shift;
  logic [7:0]  mismatch_bound;
  logic [7:0]  dlev_min;
  logic [3:0]  status;
  logic [2:0]  fail_slicer;
  logic [47:0] trims;
  logic [15:0] h1;
  logic [15:0] dlev;
  logic [31:0] prbs_errors;
  logic        prbs_locked;
  logic        prbs_inverted;

  rx_gearbox #(.POS0(POS0), .POS1(POS1)) gearbox (
    .clk250    (clk250),
    .clk125    (clk125),
    .rst_n     (rst_n),
    .data      (data),
    .err       (err),
    .chunk     (chunk),
    .chunk_err (chunk_err),
    .word      (word),
    .word_err  (word_err)
  );

  rx_train #(.POS0(POS0), .POS1(POS1)) train (
    .clk            (clk250),
    .rst_n          (rst_n),
    .chunk          (chunk),
    .chunk_err      (chunk_err),
    .start          (start),
    .restart        (restart),
    .trim_timeout   (trim_timeout),
    .settle         (settle),
    .window         (window),
    .boost_wait     (boost_wait),
    .adapt_cycles   (adapt_cycles),
    .mu_shift       (mu_shift),
    .mismatch_bound (mismatch_bound),
    .dlev_min       (dlev_min),
    .dac_code       (dac_code),
    .trims          (trims),
    .cal_short      (cal_short),
    .boost_on       (boost_on),
    .status         (status),
    .fail_slicer    (fail_slicer),
    .h1             (h1),
    .dlev           (dlev)
  );

  prbs_check prbs (
    .clk          (clk125),
    .rst_n        (rst_n),
    .long_pattern (prbs31),
    .clear_toggle (prbs_clear),
    .word         (word),
    .locked       (prbs_locked),
    .inverted     (prbs_inverted),
    .errors       (prbs_errors)
  );

  rx_regs #(.SETTLE_MIN(SETTLE_MIN)) registers (
    .clk            (clk250),
    .rst_n          (rst_n),
    .address        (reg_address),
    .write_data     (reg_write_data),
    .write          (reg_write),
    .read_data      (reg_read_data),
    .start          (start),
    .restart        (restart),
    .prbs31         (prbs31),
    .prbs_clear     (prbs_clear),
    .boost          (boost),
    .trim_timeout   (trim_timeout),
    .settle         (settle),
    .window         (window),
    .boost_wait     (boost_wait),
    .adapt_cycles   (adapt_cycles),
    .mu_shift       (mu_shift),
    .mismatch_bound (mismatch_bound),
    .dlev_min       (dlev_min),
    .boost_on       (boost_on),
    .status         (status),
    .fail_slicer    (fail_slicer),
    .cal_short      (cal_short),
    .dac_code       (dac_code),
    .trims          (trims),
    .h1             (h1),
    .dlev           (dlev),
    .prbs_errors    (prbs_errors),
    .prbs_locked    (prbs_locked),
    .prbs_inverted  (prbs_inverted)
  );

endmodule
