`timescale 1ns/1ps
// Receive gearbox

// The chunk sampled on the clk250 edge aligned with a clk125 rising edge becomes word[63:0], the
// chunk of the next clk250 edge word[127:64], and the pair appears on the following clk125 edge.
module rx_gearbox #(
  parameter int POS0 = 8,
  parameter int POS1 = 9
) (
  input  logic         clk250,
  input  logic         clk125,
  input  logic         rst_n,
  input  logic [63:0]  data,       // data[8k + j] is serial bit 8j + k
  input  logic [15:0]  err,        // err[8h + j] is the error sign of serial bit 8j + POS[h]
  output logic [63:0]  chunk,      // serial order, chunk[0] oldest
  output logic [15:0]  chunk_err,  // chunk_err[2j + h] is the error sign of chunk[8j + POS[h] % 8]
  output logic [127:0] word,       // serial order, word[0] oldest
  output logic [31:0]  word_err    // word_err[2m + h] is the error sign of word[8m + POS[h] % 8]
);

  localparam int OCTET0 = POS0 / 8;
  localparam int OCTET1 = POS1 / 8;

  logic [63:0] serial;
  logic [15:0] serial_err;
  logic [15:0] aligned_err;
  logic [1:0]  carried_err;
  logic [63:0] chunk_prev;
  logic [15:0] chunk_err_prev;

  // Reorder into serial order
  always_comb begin
    for (int k = 0; k < 8; k++)
      for (int j = 0; j < 8; j++)
        serial[8*j + k] = data[8*k + j];
    for (int h = 0; h < 2; h++)
      for (int j = 0; j < 8; j++)
        serial_err[2*j + h] = err[8*h + j];
  end

  // Move each error sign to the octet of its own bit. A position of 8 or more belongs to the next
  // octet, and the last octet's sign to the first bits of the next chunk, so that sign is held
  // over one clk250 cycle while the data go through unchanged.
  always_comb begin
    aligned_err = serial_err;
    if (OCTET0 == 1)
      aligned_err[0] = carried_err[0];
    if (OCTET1 == 1)
      aligned_err[1] = carried_err[1];
    for (int j = 1; j < 8; j++) begin
      if (OCTET0 == 1)
        aligned_err[2*j] = serial_err[2*j - 2];
      if (OCTET1 == 1)
        aligned_err[2*j + 1] = serial_err[2*j - 1];
    end
  end

  // Register each chunk and the one before
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      chunk <= '0;
      chunk_err <= '0;
      carried_err <= '0;
      chunk_prev <= '0;
      chunk_err_prev <= '0;
    end else begin
      chunk <= serial;
      chunk_err <= aligned_err;
      carried_err <= serial_err[15:14];
      chunk_prev <= chunk;
      chunk_err_prev <= chunk_err;
    end
  end

  // Pair two chunks into a word
  always_ff @(posedge clk125 or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
      word_err <= '0;
    end else begin
      word <= {chunk, chunk_prev};
      word_err <= {chunk_err, chunk_err_prev};
    end
  end

endmodule
