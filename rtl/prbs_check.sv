`timescale 1ns/1ps
// Self-locking PRBS checker

module prbs_check #(
  parameter int LOSS_LIMIT = 32
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         long_pattern,
  input  logic         clear_toggle,
  input  logic [127:0] word,
  output logic         locked,
  output logic         inverted,
  output logic [31:0]  errors
);

  logic         pattern;
  logic         pattern_seen;
  logic         changed;
  logic         clear_seen;
  logic         cleared;
  logic         primed;
  logic         seed_valid;
  logic         straight;
  logic         flipped;
  logic [30:0]  seed;
  logic [127:0] predicted;
  logic [127:0] flips;
  logic [127:0] straight_differ;
  logic [127:0] flipped_differ;
  logic [127:0] differ;

  logic [15:0][3:0] byte_count;
  logic [15:0][3:0] byte_count_held;
  logic [7:0]       word_count;
  logic [7:0]       word_count_held;
  logic             counted_first;
  logic             counted_second;
  logic             over_limit;
  logic [7:0]       pending_count;
  logic             pending_valid;
  logic [32:0]      errors_sum;

  // Take the pattern select and the clear into this clock
  // The clear is compared straight from the register port, whose clock shares its rising edges
  // with this one, so that a read right after the write already shows the cleared count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pattern <= 1'b0;
      pattern_seen <= 1'b0;
      clear_seen <= 1'b0;
    end else begin
      pattern <= long_pattern;
      pattern_seen <= pattern;
      clear_seen <= clear_toggle;
    end
  end

  assign changed = pattern != pattern_seen;
  assign cleared = clear_toggle != clear_seen;

  // Seed from the end of every word until locked
  always_comb
    for (int age = 0; age < 31; age++)
      seed[age] = word[127 - age];

  // Refuse an all-zero or all-one seed, so that an idle input never locks in either polarity
  assign seed_valid = pattern ? (|seed && !(&seed)) : (|seed[6:0] && !(&seed[6:0]));

  prbs_gen generator (
    .clk          (clk),
    .rst_n        (rst_n),
    .long_pattern (pattern),
    .inverted     (inverted),
    .load         (!locked),
    .seed         (seed),
    .bits         (predicted),
    .flips        (flips)
  );

  // Compare with the prediction in both polarities
  // The generator predicts the plain sequence from its state, and flips turns that into the
  // prediction of the inverted sequence from the same state. Errors count in the locked polarity.
  assign straight_differ = word ^ predicted;
  assign flipped_differ = straight_differ ^ flips;
  assign straight = !(|straight_differ);
  assign flipped = !(|flipped_differ);
  assign differ = inverted ? flipped_differ : straight_differ;

  // Lock on a word that matches either prediction from a valid seed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      primed <= 1'b0;
      locked <= 1'b0;
      inverted <= 1'b0;
    end else if (changed || (locked && over_limit)) begin
      primed <= 1'b0;
      locked <= 1'b0;
      inverted <= 1'b0;
    end else if (!locked) begin
      primed <= seed_valid;
      if (primed && (straight || flipped)) begin
        locked <= 1'b1;
        inverted <= !straight;
      end
    end
  end

  // Count each byte's mismatches
  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [3:0][1:0] pairs;
    logic [1:0][2:0] quads;
    for (int i = 0; i < 4; i++)
      pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i + 1]};
    for (int i = 0; i < 2; i++)
      quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i + 1]};
    return {1'b0, quads[0]} + {1'b0, quads[1]};
  endfunction

  always_comb
    for (int b = 0; b < 16; b++)
      byte_count[b] = ones(differ[8*b +: 8]);

  // Sum the held byte counts as a tree
  logic [7:0][4:0] sum_pairs;
  logic [3:0][5:0] sum_quads;
  logic [1:0][6:0] sum_halves;
  always_comb begin
    for (int i = 0; i < 8; i++)
      sum_pairs[i] = {1'b0, byte_count_held[2*i]} + {1'b0, byte_count_held[2*i + 1]};
    for (int i = 0; i < 4; i++)
      sum_quads[i] = {1'b0, sum_pairs[2*i]} + {1'b0, sum_pairs[2*i + 1]};
    for (int i = 0; i < 2; i++)
      sum_halves[i] = {1'b0, sum_quads[2*i]} + {1'b0, sum_quads[2*i + 1]};
    word_count = {1'b0, sum_halves[0]} + {1'b0, sum_halves[1]};
  end

  // Hold each word's count until the next word keeps the lock, then add it, saturating
  // The lock falls three cycles after the word that loses it, so a word counts only while the lock
  // still stands at its turn. The word ahead of a lost word is dropped too, because a far end
  // that stops or slips mid-word leaves that word with fewer errors than the limit.
  assign errors_sum = {1'b0, errors} + {25'd0, pending_count};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      byte_count_held <= '0;
      word_count_held <= '0;
      counted_first <= 1'b0;
      counted_second <= 1'b0;
      over_limit <= 1'b0;
      pending_count <= '0;
      pending_valid <= 1'b0;
      errors <= '0;
    end else begin
      byte_count_held <= byte_count;
      word_count_held <= word_count;
      counted_first <= locked && !changed;
      counted_second <= counted_first && !changed;
      over_limit <= counted_first && word_count > 8'(LOSS_LIMIT);
      pending_count <= word_count_held;
      pending_valid <= counted_second && locked && !over_limit && !changed && !cleared;
      if (changed || cleared)
        errors <= '0;
      else if (pending_valid && !over_limit)
        errors <= errors_sum[32] ? '1 : errors_sum[31:0];
    end
  end

endmodule
