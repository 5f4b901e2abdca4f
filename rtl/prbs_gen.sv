`timescale 1ns/1ps
// PRBS7 and PRBS31 generator, 128 bits a cycle

module prbs_gen (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         long_pattern,  // 0: x^7 + x^6 + 1, 1: x^31 + x^28 + 1
  input  logic         inverted,      // continue the inverted sequence
  input  logic         load,
  input  logic [30:0]  seed,          // last bits before the next word, seed[0] newest
  output logic [127:0] bits,          // next 128 bits of the plain sequence, bits[0] first
  output logic [127:0] flips          // what inversion adds to bits
);

  // Run the recurrence on masks of the state, so that every stream bit is one XOR of state bits.
  // Unrolled on the bits themselves, the recurrence gives a chain of about twenty gates for PRBS7.
  // The masks lie end to end in one vector, 31 bits for each stream bit, for Icarus.
  function automatic logic [159*31-1:0] stream_taps(input logic long_taps);
    logic [159*31-1:0] taps;
    taps = '0;
    for (int age = 0; age < 31; age++)
      taps[31*(30 - age) + age] = 1'b1;
    for (int i = 31; i < 159; i++)
      taps[31*i +: 31] = long_taps ? taps[31*(i - 28) +: 31] ^ taps[31*(i - 31) +: 31]
                                   : taps[31*(i - 6) +: 31] ^ taps[31*(i - 7) +: 31];
    return taps;
  endfunction

  // Inverted data follow the recurrence with a 1 added at every step, because the inversions of the
  // two taps cancel. From a seed of inverted bits, each stream bit then differs from the plain
  // recurrence by a constant.
  function automatic logic [158:0] stream_flips(input logic long_taps);
    logic [158:0] offset;
    offset = '0;
    for (int i = 31; i < 159; i++)
      offset[i] = long_taps ? !(offset[i - 28] ^ offset[i - 31]) : !(offset[i - 6] ^ offset[i - 7]);
    return offset;
  endfunction

  localparam logic [159*31-1:0] SHORT_TAPS = stream_taps(1'b0);
  localparam logic [159*31-1:0] LONG_TAPS = stream_taps(1'b1);
  localparam logic [158:0] SHORT_FLIPS = stream_flips(1'b0);
  localparam logic [158:0] LONG_FLIPS = stream_flips(1'b1);

  logic [30:0]  state;
  logic [30:0]  next_state;
  logic [158:0] stream;
  logic [158:0] offset;

  // Extend the history by the plain recurrence
  // The inversion enters the next state only, so that the inverted select stays out of the paths
  // from the state through the prediction.
  always_comb begin
    offset = long_pattern ? LONG_FLIPS : SHORT_FLIPS;
    for (int i = 0; i < 159; i++)
      stream[i] = long_pattern ? ^(state & LONG_TAPS[31*i +: 31]) : ^(state & SHORT_TAPS[31*i +: 31]);
    bits = stream[158:31];
    flips = offset[158:31];
    for (int age = 0; age < 31; age++)
      next_state[age] = stream[158 - age] ^ (inverted & offset[158 - age]);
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
