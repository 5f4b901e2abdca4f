`timescale 1ns/1ps
// Testbench top of the lane logic

module tb_rx_logic #(
  parameter int POS0 = 8,
  parameter int POS1 = 9
);

  logic         clk250;
  logic         clk125;
  logic         rst_n;
  logic [63:0]  data;
  logic [15:0]  err;
  logic [7:0]   reg_address;
  logic [31:0]  reg_write_data;
  logic         reg_write;
  logic [31:0]  reg_read_data;
  logic [127:0] word;
  logic [31:0]  word_err;
  logic [47:0]  dac_code;
  logic [3:0]   boost;
  logic         cal_short;

  // Toggle both clocks in one process so that their rising edges share a time step and no
  // flip-flop on either clock sees the other's update first.
  initial begin
    clk250 = 1'b0;
    clk125 = 1'b0;
  end
  always #2 begin
    clk250 = ~clk250;
    if (clk250)
      clk125 = ~clk125;
  end

  rx_logic #(.POS0(POS0), .POS1(POS1)) dut (
    .clk250         (clk250),
    .clk125         (clk125),
    .rst_n          (rst_n),
    .data           (data),
    .err            (err),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .word           (word),
    .word_err       (word_err),
    .dac_code       (dac_code),
    .boost          (boost),
    .cal_short      (cal_short)
  );

endmodule
