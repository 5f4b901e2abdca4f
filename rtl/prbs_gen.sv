`timescale 1ns/1ps
// PRBS7 and PRBS31 generator, 128 bits a cycle

module prbs_gen (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         long_pattern,  // 0: x^7 + x^6 + 1, 1: x^31 + x^28 + 1
  input  logic         load,
  input  logic [30:0]  seed,          // last bits before the next word, seed[0] newest
  output logic [127:0] bits           // next 128 bits in serial order, bits[0] first
);

  logic [30:0] state;
  logic [30:0] next_state;
  logic [158:0] stream;

  // Extend the history by the recurrence
  always_comb begin
    for (int age = 0; age < 31; age++)
      stream[30 - age] = state[age];
    for (int i = 31; i < 159; i++)
      stream[i] = long_pattern ? stream[i - 28] ^ stream[i - 31] : stream[i - 6] ^ stream[i - 7];
    bits = stream[158:31];
    for (int age = 0; age < 31; age++)
      next_state[age] = stream[158 - age];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= '1;
    else if (load)
      state <= seed;
    else
      state <= next_state;
  end

endmodule
