`timescale 1ns/1ps
// Self-locking PRBS checker

// The checker loads its generator from the last 31 received bits, then predicts the next word. A
// word that matches exactly locks it, and a word with more than LOSS_LIMIT mismatches unlocks it so
// that it loads again. Mismatches count while it is locked, from reset or the last change of pattern.
module prbs_check #(
  parameter int LOSS_LIMIT = 32
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         long_pattern,
  input  logic [127:0] word,
  output logic         locked,
  output logic [31:0]  errors
);

  logic [127:0] predicted;
  logic [30:0]  tail;
  logic         primed;
  logic         pattern_seen;
  logic         load;
  logic [7:0]   mismatches;

  // Take the seed from the end of the word
  always_comb
    for (int age = 0; age < 31; age++)
      tail[age] = word[127 - age];

  // Count mismatches against the prediction
  always_comb begin
    mismatches = '0;
    for (int i = 0; i < 128; i++)
      mismatches = mismatches + {7'd0, word[i] ^ predicted[i]};
  end

  assign load = !locked && (!primed || mismatches != 0);

  prbs_gen generator (
    .clk          (clk),
    .rst_n        (rst_n),
    .long_pattern (long_pattern),
    .load         (load),
    .seed         (tail),
    .bits         (predicted)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      primed <= 1'b0;
      locked <= 1'b0;
      errors <= '0;
      pattern_seen <= 1'b0;
    end else begin
      pattern_seen <= long_pattern;
      if (long_pattern != pattern_seen) begin
        primed <= 1'b0;
        locked <= 1'b0;
        errors <= '0;
      end else if (!locked) begin
        // Refuse an all-zero seed, which no PRBS register holds, so an idle input can't lock it
        if (load)
          primed <= long_pattern ? |tail : |tail[6:0];
        else
          locked <= 1'b1;
      end else begin
        if (mismatches > 8'(LOSS_LIMIT)) begin
          locked <= 1'b0;
          primed <= 1'b0;
        end
        if (errors <= 32'hFFFF_FFFF - {24'd0, mismatches})
          errors <= errors + {24'd0, mismatches};
        else
          errors <= 32'hFFFF_FFFF;
      end
    end
  end

endmodule
