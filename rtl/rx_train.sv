`timescale 1ns/1ps
// Training sequencer

module rx_train #(
  parameter int POS0 = 8,
  parameter int POS1 = 9
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [63:0] chunk,
  input  logic [15:0] chunk_err,
  input  logic        start,
  input  logic [19:0] trim_timeout,
  input  logic [3:0]  settle,
  input  logic [7:0]  window,
  input  logic [15:0] boost_wait,
  input  logic [19:0] adapt_cycles,
  input  logic [3:0]  mu_shift,
  input  logic [7:0]  mismatch_bound,
  input  logic [7:0]  dlev_min,
  output logic [47:0] dac_code,
  output logic [47:0] trims,
  output logic        cal_short,
  output logic [3:0]  status,
  output logic [2:0]  fail_slicer,
  output logic [15:0] h1,
  output logic [15:0] dlev
);

  localparam logic [3:0] TRIMMING = 4'd0, READY = 4'd1, ADAPTING = 4'd2, TRAINED = 4'd3,
                         NOT_QUIET = 4'd8, TRIM_RANGE = 4'd9, TRIM_TIMEOUT = 4'd10, DLEV_LOW = 4'd11,
                         LEVEL_RANGE = 4'd12;
  localparam int FRACTION = 8;
  localparam logic signed [17:0] ACC_MAX = 18'sd127 <<< FRACTION;
  localparam logic signed [17:0] ACC_MIN = -(18'sd128 <<< FRACTION);

  typedef enum logic [2:0] {SEARCH, QUIET_HIGH, QUIET_LOW, BALANCE, WAIT_START, RELEASE, ADAPT, DONE}
    phase_t;

  phase_t      phase;
  logic [2:0]  slicer;
  logic [3:0]  step;
  logic [7:0]  result;
  logic [7:0]  trial;
  logic [7:0]  found;
  logic [7:0]  three_quarter;
  logic [8:0]  center;
  logic [3:0]  settle_count;
  logic [7:0]  window_count;
  logic [12:0] ones;
  logic [19:0] phase_cycles;
  logic [7:0]  trim [6];

  logic signed [17:0] h1_acc;
  logic signed [17:0] dlev_acc;
  logic        s_plus;
  logic [3:0]  lms_count;
  logic        last_bit;

  // Pick the bits that the slicer under trim decides
  logic [5:0]  chunk_ones;
  logic [12:0] samples;
  always_comb begin
    chunk_ones = '0;
    case (slicer)
      3'd0, 3'd1: for (int m = 0; m < 32; m++) chunk_ones = chunk_ones + {5'd0, chunk[2*m]};
      3'd3, 3'd4: for (int m = 0; m < 32; m++) chunk_ones = chunk_ones + {5'd0, chunk[2*m + 1]};
      3'd2:       for (int j = 0; j < 8; j++) chunk_ones = chunk_ones + {5'd0, chunk_err[2*j]};
      default:    for (int j = 0; j < 8; j++) chunk_ones = chunk_ones + {5'd0, chunk_err[2*j + 1]};
    endcase
    samples = (slicer == 3'd2 || slicer == 3'd5) ? {5'd0, window} << 3 : {5'd0, window} << 5;
  end

  // Judge a finished window
  logic [17:0] ones_x20;
  logic [17:0] samples_x19;
  logic        above_target;
  logic        mostly_zero;
  logic        mostly_one;
  always_comb begin
    ones_x20 = 18'(ones) * 18'd20;
    samples_x19 = 18'(samples) * 18'd19;
    above_target = step[3] ? 18'(ones) * 18'd4 > 18'(samples) : 18'(ones) * 18'd4 > 18'(samples) * 18'd3;
    mostly_zero = ones_x20 <= {5'd0, samples};
    mostly_one = ones_x20 >= samples_x19;
  end

  // Sort error samples by the pattern filter. The gearbox has already moved every error sign to the
  // octet of its own bit, so only the bit within the octet is needed here.
  localparam int BIT0 = POS0 % 8;
  localparam int BIT1 = POS1 % 8;
  logic signed [5:0] lms_sum;
  logic [63:0] previous;
  always_comb begin
    previous = {chunk[62:0], last_bit};
    lms_sum = '0;
    for (int j = 0; j < 8; j++) begin
      if (chunk[8*j + BIT0] && previous[8*j + BIT0] == s_plus)
        lms_sum = chunk_err[2*j] ? lms_sum + 6'sd1 : lms_sum - 6'sd1;
      if (chunk[8*j + BIT1] && previous[8*j + BIT1] == s_plus)
        lms_sum = chunk_err[2*j + 1] ? lms_sum + 6'sd1 : lms_sum - 6'sd1;
    end
  end

  // Watch the forced half for a slicer that its full-scale code can't hold. Such an offset moves
  // the mux select of the half under trim, and without this check the trim would end as not quiet
  // at the wrong slicer.
  logic forced_value;
  logic hp_slipped;
  logic hn_slipped;
  logic hp_fault;
  logic hn_fault;
  always_comb begin
    forced_value = slicer == 3'd0 || slicer == 3'd3;
    hp_slipped = 1'b0;
    hn_slipped = 1'b0;
    for (int m = 0; m < 32; m++) begin
      if (slicer == 3'd0 || slicer == 3'd1) begin
        hp_slipped = hp_slipped | (chunk[2*m + 1] != forced_value && previous[2*m + 1]);
        hn_slipped = hn_slipped | (chunk[2*m + 1] != forced_value && !previous[2*m + 1]);
      end else if (slicer == 3'd3 || slicer == 3'd4) begin
        hp_slipped = hp_slipped | (chunk[2*m] != forced_value && previous[2*m]);
        hn_slipped = hn_slipped | (chunk[2*m] != forced_value && !previous[2*m]);
      end
    end
  end

  // Scale the sums by mu
  logic signed [17:0] dlev_step;
  logic signed [17:0] h1_step;
  logic signed [17:0] dlev_next;
  logic signed [17:0] h1_next;
  always_comb begin
    dlev_step = (18'(lms_sum) <<< FRACTION) >>> mu_shift;
    h1_step = s_plus ? dlev_step : -dlev_step;
    dlev_next = saturate(dlev_acc + dlev_step);
    h1_next = saturate(h1_acc + h1_step);
  end

  function automatic logic signed [17:0] saturate(input logic signed [17:0] value);
    if (value > ACC_MAX) return ACC_MAX;
    if (value < ACC_MIN) return ACC_MIN;
    return value;
  endfunction

  function automatic logic [7:0] clip(input logic signed [10:0] value);
    if (value > 11'sd127) return 8'h7F;
    if (value < -11'sd128) return 8'h80;
    return value[7:0];
  endfunction

  // Round the accumulators to whole codes
  logic signed [9:0] h1_code;
  logic signed [9:0] dlev_code;
  always_comb begin
    h1_code = 10'((h1_acc + 18'sd128) >>> FRACTION);
    dlev_code = 10'((dlev_acc + 18'sd128) >>> FRACTION);
  end

  // Balance of even and odd trims
  logic signed [10:0] even_sum;
  logic signed [10:0] odd_sum;
  logic signed [10:0] imbalance;
  always_comb begin
    even_sum = 11'($signed(trim[0])) + 11'($signed(trim[1])) + 11'($signed(trim[2]));
    odd_sum = 11'($signed(trim[3])) + 11'($signed(trim[4])) + 11'($signed(trim[5]));
    imbalance = even_sum > odd_sum ? even_sum - odd_sum : odd_sum - even_sum;
  end

  // Check that every code fits the DAC before it clips, for both signs of s
  logic signed [10:0] wanted [8];
  logic               codes_fit;
  always_comb begin
    for (int half = 0; half < 2; half++) begin
      wanted[4*half]     = 11'($signed(trim[3*half])) + 11'(h1_code);
      wanted[4*half + 1] = 11'($signed(trim[3*half + 1])) - 11'(h1_code);
      wanted[4*half + 2] = 11'($signed(trim[3*half + 2])) + 11'(dlev_code) + 11'(h1_code);
      wanted[4*half + 3] = 11'($signed(trim[3*half + 2])) + 11'(dlev_code) - 11'(h1_code);
    end
    codes_fit = 1'b1;
    for (int i = 0; i < 8; i++)
      if (wanted[i] > 11'sd127 || wanted[i] < -11'sd128)
        codes_fit = 1'b0;
  end

  // Compose the six codes
  always_comb begin
    trial = result | (8'h80 >> step[2:0]);
    found = above_target ? trial : result;
    center = ({1'b0, three_quarter} + {1'b0, found} + 9'd1) >> 1;
    for (int i = 0; i < 6; i++)
      dac_code[8*i +: 8] = trim[i];
    case (phase)
      SEARCH, QUIET_HIGH, QUIET_LOW: begin
        if (slicer == 3'd0 || slicer == 3'd1) begin
          dac_code[8*3 +: 8] = slicer == 3'd0 ? 8'h80 : 8'h7F;
          dac_code[8*4 +: 8] = slicer == 3'd0 ? 8'h80 : 8'h7F;
        end
        if (slicer == 3'd3 || slicer == 3'd4) begin
          dac_code[8*0 +: 8] = slicer == 3'd3 ? 8'h80 : 8'h7F;
          dac_code[8*1 +: 8] = slicer == 3'd3 ? 8'h80 : 8'h7F;
        end
        case (phase)
          SEARCH:     dac_code[8*slicer +: 8] = trial ^ 8'h80;
          QUIET_HIGH: dac_code[8*slicer +: 8] = (result + 8'd4) ^ 8'h80;
          default:    dac_code[8*slicer +: 8] = (result - 8'd4) ^ 8'h80;
        endcase
      end
      RELEASE, ADAPT, DONE: if (status == ADAPTING || status == TRAINED) begin
        for (int half = 0; half < 2; half++) begin
          dac_code[24*half +: 8] = clip(11'($signed(trim[3*half])) + 11'(h1_code));
          dac_code[24*half + 8 +: 8] = clip(11'($signed(trim[3*half + 1])) - 11'(h1_code));
          dac_code[24*half + 16 +: 8] = clip(11'($signed(trim[3*half + 2])) + 11'(dlev_code)
                                             + (s_plus ? 11'(h1_code) : -11'(h1_code)));
        end
      end
      default: ;
    endcase
    for (int i = 0; i < 6; i++)
      trims[8*i +: 8] = trim[i];
  end

  assign h1 = h1_acc[15:0];
  assign dlev = dlev_acc[15:0];

  // Run the phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= SEARCH;
      status <= TRIMMING;
      fail_slicer <= '0;
      cal_short <= 1'b1;
      slicer <= '0;
      step <= '0;
      result <= '0;
      three_quarter <= '0;
      settle_count <= '0;
      window_count <= '0;
      ones <= '0;
      phase_cycles <= '0;
      for (int i = 0; i < 6; i++)
        trim[i] <= '0;
      hp_fault <= 1'b0;
      hn_fault <= 1'b0;
      h1_acc <= '0;
      dlev_acc <= '0;
      s_plus <= 1'b1;
      lms_count <= '0;
      last_bit <= 1'b0;
    end else begin
      last_bit <= chunk[63];
      phase_cycles <= phase_cycles + 20'd1;

      case (phase)
        // Count ones after the code settles
        SEARCH, QUIET_HIGH, QUIET_LOW: begin
          if (phase_cycles >= trim_timeout) begin
            status <= TRIM_TIMEOUT;
            fail_slicer <= slicer;
            phase <= DONE;
          end else if (settle_count < settle) begin
            settle_count <= settle_count + 4'd1;
            window_count <= '0;
            ones <= '0;
          end else if (window_count < window) begin
            window_count <= window_count + 8'd1;
            ones <= ones + {7'd0, chunk_ones};
            hp_fault <= hp_fault | hp_slipped;
            hn_fault <= hn_fault | hn_slipped;
          end else begin
            settle_count <= '0;
            window_count <= '0;
            ones <= '0;
            // Search twice, for the codes where the density falls through 3/4 and through 1/4, and
            // take their mean. A latch that can't resolve small inputs has a flat 50 % plateau,
            // where one search for 1/2 lands anywhere and the quiet check then fails.
            case (phase)
              SEARCH: begin
                if (step == 4'd7) begin
                  three_quarter <= found;
                  result <= '0;
                end else if (step == 4'd15) begin
                  result <= center[7:0];
                  phase <= QUIET_HIGH;
                end else
                  result <= found;
                step <= step + 4'd1;
              end
              QUIET_HIGH: phase <= QUIET_LOW;
              default: ;
            endcase

            // End the search at the ends of the DAC range
            if (phase == SEARCH && step == 4'd15 && (center < 9'd4 || center > 9'd251)) begin
              status <= TRIM_RANGE;
              fail_slicer <= slicer;
              phase <= DONE;
            end

            // Blame a forced slicer that left its full-scale decision
            if (hp_fault || hn_fault) begin
              status <= TRIM_RANGE;
              fail_slicer <= (slicer < 3'd3 ? 3'd3 : 3'd0) + (hp_fault ? 3'd0 : 3'd1);
              phase <= DONE;
            end else if ((phase == QUIET_HIGH && !mostly_zero) || (phase == QUIET_LOW && !mostly_one)) begin
              status <= NOT_QUIET;
              fail_slicer <= slicer;
              phase <= DONE;
            end else if (phase == QUIET_LOW) begin
              trim[slicer] <= result ^ 8'h80;
              result <= '0;
              step <= '0;
              hp_fault <= 1'b0;
              hn_fault <= 1'b0;
              if (slicer == 3'd5)
                phase <= BALANCE;
              else begin
                slicer <= slicer + 3'd1;
                phase <= SEARCH;
              end
            end
          end
        end

        // Compare the even and odd trims as sums of three, so the bound on their means is tripled
        BALANCE: begin
          if (imbalance > 11'(mismatch_bound) * 11'sd3) begin
            status <= NOT_QUIET;
            fail_slicer <= 3'd7;
            phase <= DONE;
          end else begin
            status <= READY;
            phase <= WAIT_START;
          end
        end

        WAIT_START:
          if (start) begin
            status <= ADAPTING;
            cal_short <= 1'b0;
            phase_cycles <= '0;
            phase <= RELEASE;
          end

        // Let the equaliser settle off the short
        RELEASE:
          if (phase_cycles >= {4'd0, boost_wait}) begin
            phase_cycles <= '0;
            lms_count <= '0;
            phase <= ADAPT;
          end

        // Sign-sign LMS with the pattern filter. The sign s turns every 16 cycles, and the first
        // settle cycles after each turn are skipped because their error bits saw the old threshold.
        ADAPT, DONE: begin
          if (phase == ADAPT || status == TRAINED) begin
            lms_count <= lms_count + 4'd1;
            if (lms_count == 4'd15)
              s_plus <= !s_plus;
            if (lms_count >= settle && lms_count != 4'd15) begin
              dlev_acc <= dlev_next;
              h1_acc <= h1_next;
            end
          end
          if (phase == ADAPT && phase_cycles >= adapt_cycles) begin
            if (dlev_code < 10'($signed({1'b0, dlev_min})))
              status <= DLEV_LOW;
            else if (!codes_fit)
              status <= LEVEL_RANGE;
            else
              status <= TRAINED;
            phase <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
