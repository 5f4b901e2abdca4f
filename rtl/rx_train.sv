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
  input  logic        restart,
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
  output logic        boost_on,
  output logic [3:0]  status,
  output logic [2:0]  fail_slicer,
  output logic [15:0] h1,
  output logic [15:0] dlev
);

  localparam logic [3:0] TRIMMING = 4'd0, READY = 4'd1, ADAPTING = 4'd2, TRAINED = 4'd3,
                         NOT_QUIET = 4'd8, TRIM_RANGE = 4'd9, TRIM_TIMEOUT = 4'd10, DLEV_LOW = 4'd11,
                         LEVEL_RANGE = 4'd12;
  localparam int BIT0 = POS0 % 8;
  localparam int BIT1 = POS1 % 8;

  // Cycles from the last counted chunk to the window's registered verdicts
  localparam logic [2:0] DRAIN = 3'd6;

  typedef enum logic [2:0] {SEARCH, QUIET_HIGH, QUIET_LOW, BALANCE, WAIT_START, RELEASE, ADAPT, DONE}
    phase_t;
  typedef enum logic [1:0] {SETTLING, COUNTING, DRAINING, JUDGING} stage_t;

  phase_t      phase;
  stage_t      stage;
  logic [2:0]  slicer;
  logic [5:0]  under_trim;
  logic [3:0]  kind;           // bits counted: even data, odd data, even error, odd error
  logic        watching;       // a data slicer under trim, the other half forced
  logic        watch_odd;      // the forced half is the odd one
  logic        forced_value;   // decision that the forced half must hold
  logic [5:0]  forced_low;
  logic [5:0]  forced_high;
  logic [7:0]  trim [6];
  logic [7:0]  trim_code;
  logic [3:0]  step;
  logic [7:0]  result;
  logic [7:0]  three_quarter;
  logic [7:0]  found;
  logic [8:0]  center;
  logic [7:0]  center_high;
  logic [7:0]  result_low;
  logic        center_outside;
  logic [7:0]  cycle_count;
  logic [3:0]  settle_last;
  logic [7:0]  window_last;
  logic        window_empty;
  logic [1:0]  judge_step;
  logic        last_bit;
  logic [63:0] previous;

  assign previous = {chunk[62:0], last_bit};

  // Count the cycles of a phase
  logic        clear_cycles;
  logic [19:0] phase_cycles;
  logic [19:0] limit;
  logic        reached;

  assign clear_cycles = (phase == WAIT_START && start) || (phase == RELEASE && reached);

  always_comb
    case (phase)
      RELEASE: limit = {4'd0, boost_wait};
      ADAPT:   limit = adapt_cycles;
      default: limit = trim_timeout;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_cycles <= '0;
      reached <= 1'b0;
    end else if (restart || clear_cycles) begin
      phase_cycles <= '0;
      reached <= 1'b0;
    end else begin
      phase_cycles[9:0] <= phase_cycles[9:0] + 10'd1;
      if (&phase_cycles[9:0])
        phase_cycles[19:10] <= phase_cycles[19:10] + 10'd1;
      reached <= phase_cycles >= limit;
    end

  // Last cycles of the settle and the window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      settle_last <= 4'd5;
      window_last <= 8'd31;
      window_empty <= 1'b0;
    end else begin
      settle_last <= settle - 4'd1;
      window_last <= window - 8'd1;
      window_empty <= window == '0;
    end

  // Pick the bits of the slicer under trim and watch the forced half. A forced slicer that leaves
  // its full-scale decision moves the mux select of the half under trim, and without the watch the
  // trim would end as not quiet at the wrong slicer.
  logic        window_open;
  logic [31:0] picked;
  logic        picked_valid;
  logic [31:0] hp_slips;
  logic [31:0] hn_slips;
  logic        hp_slip;
  logic        hn_slip;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      picked <= '0;
      picked_valid <= 1'b0;
      hp_slips <= '0;
      hn_slips <= '0;
      hp_slip <= 1'b0;
      hn_slip <= 1'b0;
    end else begin
      for (int m = 0; m < 32; m++) begin
        picked[m] <= (kind[0] & chunk[2*m]) | (kind[1] & chunk[2*m + 1])
                     | (kind[2] & m < 8 & chunk_err[2*(m % 8)]) | (kind[3] & m < 8 & chunk_err[2*(m % 8) + 1]);
        hp_slips[m] <= watching && (watch_odd ? chunk[2*m + 1] : chunk[2*m]) != forced_value
                       && (watch_odd ? previous[2*m + 1] : previous[2*m]);
        hn_slips[m] <= watching && (watch_odd ? chunk[2*m + 1] : chunk[2*m]) != forced_value
                       && !(watch_odd ? previous[2*m + 1] : previous[2*m]);
      end
      picked_valid <= window_open;
      hp_slip <= |hp_slips;
      hn_slip <= |hn_slips;
    end

  // Count the ones of a window in three register stages
  function automatic logic [3:0] count8(input logic [7:0] bits);
    logic [3:0][1:0] pairs;
    logic [1:0][2:0] quads;
    for (int i = 0; i < 4; i++)
      pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i + 1]};
    for (int i = 0; i < 2; i++)
      quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i + 1]};
    return {1'b0, quads[0]} + {1'b0, quads[1]};
  endfunction

  function automatic logic [4:0] count16(input logic [15:0] bits);
    return {1'b0, count8(bits[7:0])} + {1'b0, count8(bits[15:8])};
  endfunction

  logic [3:0][3:0] octet_count;
  logic            count_valid;
  logic [5:0]      count_sum;
  logic            sum_valid;
  logic [12:0]     ones;
  logic            hp_fault;
  logic            hn_fault;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      octet_count <= '0;
      count_valid <= 1'b0;
      count_sum <= '0;
      sum_valid <= 1'b0;
      ones <= '0;
      hp_fault <= 1'b0;
      hn_fault <= 1'b0;
    end else begin
      for (int i = 0; i < 4; i++)
        octet_count[i] <= count8(picked[8*i +: 8]);
      count_valid <= picked_valid;
      count_sum <= ({2'd0, octet_count[0]} + {2'd0, octet_count[1]})
                   + ({2'd0, octet_count[2]} + {2'd0, octet_count[3]});
      sum_valid <= count_valid;
      if (stage == SETTLING) begin
        ones <= '0;
        hp_fault <= 1'b0;
        hn_fault <= 1'b0;
      end else begin
        if (sum_valid)
          ones <= ones + {7'd0, count_sum};
        if (count_valid) begin
          hp_fault <= hp_fault | hp_slip;
          hn_fault <= hn_fault | hn_slip;
        end
      end
    end

  // Judge a window. A count is above the target when 4 ones > samples (3 samples in the first
  // search), mostly zero when 20 ones <= samples and mostly one when 20 ones >= 19 samples.
  logic [12:0] samples;
  logic [14:0] samples_x3;
  logic [17:0] samples_x19;
  logic [17:0] ones_x20;
  logic        above_low;
  logic        above_high;
  logic        mostly_zero;
  logic        mostly_one;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      samples <= '0;
      samples_x3 <= '0;
      samples_x19 <= '0;
      ones_x20 <= '0;
      above_low <= 1'b0;
      above_high <= 1'b0;
      mostly_zero <= 1'b0;
      mostly_one <= 1'b0;
    end else begin
      samples <= (kind[2] || kind[3]) ? {2'd0, window, 3'd0} : {window, 5'd0};
      samples_x3 <= {1'b0, samples, 1'b0} + 15'(samples);
      samples_x19 <= {1'b0, samples, 4'd0} + 18'(samples_x3);
      ones_x20 <= {1'b0, ones, 4'd0} + {3'd0, ones, 2'd0};
      above_low <= {ones, 2'd0} > 15'(samples);
      above_high <= {ones, 2'd0} > samples_x3;
      mostly_zero <= ones_x20 <= 18'(samples);
      mostly_one <= ones_x20 >= samples_x19;
    end

  // Filter the error samples by d[n] = 1 and d[n-1] = s
  logic        s_plus;
  logic [3:0]  lms_count;
  logic        lms_open;
  logic [15:0] taken;
  logic [15:0] above;
  always_comb
    for (int j = 0; j < 8; j++) begin
      taken[2*j] = chunk[8*j + BIT0] && previous[8*j + BIT0] == s_plus;
      taken[2*j + 1] = chunk[8*j + BIT1] && previous[8*j + BIT1] == s_plus;
      above[2*j] = chunk_err[2*j];
      above[2*j + 1] = chunk_err[2*j + 1];
    end

  // Count the updates with +1 and with -1, then scale their difference by mu
  logic [15:0]        up_bits;
  logic [15:0]        down_bits;
  logic               bits_plus;
  logic               bits_update;
  logic [4:0]         up_count;
  logic [4:0]         down_count;
  logic               count_plus;
  logic               count_update;
  logic signed [5:0]  count_difference;
  logic signed [5:0]  h1_difference;
  logic [3:0]         shift;
  logic signed [13:0] dlev_step;
  logic signed [13:0] h1_step;
  logic               dlev_enable;
  logic               h1_enable;
  logic [16:0]        dlev_save;
  logic [15:0]        dlev_carry;
  logic [16:0]        h1_save;
  logic [15:0]        h1_carry;
  logic [9:0]         dlev_low_sum;
  logic [9:0]         h1_low_sum;
  logic [7:0]         dlev_high_save;
  logic [7:0]         dlev_high_carry;
  logic [7:0]         h1_high_save;
  logic [7:0]         h1_high_carry;
  logic signed [16:0] dlev_sum;
  logic signed [16:0] h1_sum;
  logic               dlev_over;
  logic               dlev_under;
  logic               h1_over;
  logic               h1_under;
  logic signed [15:0] dlev_acc;
  logic signed [15:0] h1_acc;
  assign count_difference = $signed({1'b0, up_count}) - $signed({1'b0, down_count});
  assign h1_difference = count_plus ? count_difference : -count_difference;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up_bits <= '0;
      down_bits <= '0;
      bits_plus <= 1'b1;
      bits_update <= 1'b0;
      up_count <= '0;
      down_count <= '0;
      count_plus <= 1'b1;
      count_update <= 1'b0;
      shift <= 4'd4;
      dlev_step <= '0;
      h1_step <= '0;
      dlev_enable <= 1'b0;
      h1_enable <= 1'b0;
    end else begin
      // Drop the updates in flight at a restart, so that h1 and dLev stay at 0 until adaptation
      up_bits <= taken & above;
      down_bits <= taken & ~above;
      bits_plus <= s_plus;
      bits_update <= lms_open && !restart;

      up_count <= count16(up_bits);
      down_count <= count16(down_bits);
      count_plus <= bits_plus;
      count_update <= bits_update && !restart;

      // A shift beyond the 8 fraction bits acts as 8, where a step is one LSB of the sum
      shift <= mu_shift > 4'd8 ? 4'd0 : 4'd8 - mu_shift;
      dlev_step <= 14'(count_difference) <<< shift;
      h1_step <= 14'(h1_difference) <<< shift;
      dlev_enable <= count_update && !restart && !(dlev_over && !count_difference[5])
                     && !(dlev_under && count_difference[5]);
      h1_enable <= count_update && !restart && !(h1_over && !h1_difference[5]) && !(h1_under && h1_difference[5]);
    end

  // Accumulate in carry-save form, a full adder a bit, so that no carry runs through the loop. A
  // sum is save + 2 carry, modulo 2^17, resolved over the next two cycles, low bits first. A sum
  // past a rail is held while its step points further out; the rail flags reach the hold four
  // cycles after the add, so a sum runs at most five steps past a rail, well inside 17 bits. The
  // codes and the register port read the sum clipped to the rails.
  localparam logic signed [16:0] RAIL_HIGH = 17'sd32767;
  localparam logic signed [16:0] RAIL_LOW = -17'sd32768;

  function automatic logic [32:0] add_saved(input logic [16:0] save, input logic [15:0] carry,
                                            input logic [16:0] change);
    logic [16:0] shifted;
    shifted = {carry, 1'b0};
    return {(save[15:0] & shifted[15:0]) | (save[15:0] & change[15:0]) | (shifted[15:0] & change[15:0]),
            save ^ shifted ^ change};
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {dlev_carry, dlev_save} <= '0;
      {h1_carry, h1_save} <= '0;
      dlev_low_sum <= '0;
      h1_low_sum <= '0;
      dlev_high_save <= '0;
      dlev_high_carry <= '0;
      h1_high_save <= '0;
      h1_high_carry <= '0;
      dlev_sum <= '0;
      h1_sum <= '0;
      dlev_over <= 1'b0;
      dlev_under <= 1'b0;
      h1_over <= 1'b0;
      h1_under <= 1'b0;
      dlev_acc <= '0;
      h1_acc <= '0;
    end else if (restart) begin
      {dlev_carry, dlev_save} <= '0;
      {h1_carry, h1_save} <= '0;
      dlev_low_sum <= '0;
      h1_low_sum <= '0;
      dlev_high_save <= '0;
      dlev_high_carry <= '0;
      h1_high_save <= '0;
      h1_high_carry <= '0;
      dlev_sum <= '0;
      h1_sum <= '0;
      dlev_over <= 1'b0;
      dlev_under <= 1'b0;
      h1_over <= 1'b0;
      h1_under <= 1'b0;
      dlev_acc <= '0;
      h1_acc <= '0;
    end else begin
      if (dlev_enable)
        {dlev_carry, dlev_save} <= add_saved(dlev_save, dlev_carry, 17'(dlev_step));
      if (h1_enable)
        {h1_carry, h1_save} <= add_saved(h1_save, h1_carry, 17'(h1_step));
      dlev_low_sum <= {1'b0, dlev_save[8:0]} + {1'b0, dlev_carry[7:0], 1'b0};
      h1_low_sum <= {1'b0, h1_save[8:0]} + {1'b0, h1_carry[7:0], 1'b0};
      dlev_high_save <= dlev_save[16:9];
      dlev_high_carry <= dlev_carry[15:8];
      h1_high_save <= h1_save[16:9];
      h1_high_carry <= h1_carry[15:8];
      dlev_sum <= {dlev_high_save + dlev_high_carry + {7'd0, dlev_low_sum[9]}, dlev_low_sum[8:0]};
      h1_sum <= {h1_high_save + h1_high_carry + {7'd0, h1_low_sum[9]}, h1_low_sum[8:0]};
      dlev_over <= dlev_sum > RAIL_HIGH;
      dlev_under <= dlev_sum < RAIL_LOW;
      h1_over <= h1_sum > RAIL_HIGH;
      h1_under <= h1_sum < RAIL_LOW;
      dlev_acc <= dlev_sum > RAIL_HIGH ? 16'sh7FFF : dlev_sum < RAIL_LOW ? 16'sh8000 : dlev_sum[15:0];
      h1_acc <= h1_sum > RAIL_HIGH ? 16'sh7FFF : h1_sum < RAIL_LOW ? 16'sh8000 : h1_sum[15:0];
    end

  assign h1 = h1_acc;
  assign dlev = dlev_acc;

  // Round the loop to codes. The error slicer takes round(dLev + s h1) as a whole, so that the code
  // of one sign of s moves only with the updates of that sign.
  logic signed [9:0]  plus_total;
  logic signed [9:0]  minus_total;
  logic signed [9:0]  plus_sum;
  logic signed [9:0]  minus_sum;
  logic signed [8:0]  h1_round;
  logic signed [8:0]  dlev_round;
  logic signed [9:0]  plus_round;
  logic signed [9:0]  minus_round;
  logic signed [10:0] wanted [8];
  logic [7:0]         adapted [8];
  logic [7:0]         code_fits;
  logic               codes_fit;
  logic               dlev_low;

  assign plus_total = 10'((17'(dlev_acc) + 17'(h1_acc)) >>> 7);
  assign minus_total = 10'((17'(dlev_acc) - 17'(h1_acc)) >>> 7);

  function automatic logic [7:0] clip(input logic signed [10:0] value);
    if (value > 11'sd127) return 8'h7F;
    if (value < -11'sd128) return 8'h80;
    return value[7:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      plus_sum <= '0;
      minus_sum <= '0;
      h1_round <= '0;
      dlev_round <= '0;
      plus_round <= '0;
      minus_round <= '0;
      for (int i = 0; i < 8; i++) begin
        wanted[i] <= '0;
        adapted[i] <= '0;
      end
      code_fits <= '1;
      codes_fit <= 1'b1;
      dlev_low <= 1'b0;
    end else begin
      plus_sum <= plus_total;
      minus_sum <= minus_total;

      // Round half up
      h1_round <= 9'($signed(h1_acc[15:8])) + 9'({1'b0, h1_acc[7]});
      dlev_round <= 9'($signed(dlev_acc[15:8])) + 9'({1'b0, dlev_acc[7]});
      plus_round <= 10'($signed(plus_sum[9:1])) + 10'({1'b0, plus_sum[0]});
      minus_round <= 10'($signed(minus_sum[9:1])) + 10'({1'b0, minus_sum[0]});

      for (int half = 0; half < 2; half++) begin
        wanted[4*half] <= 11'($signed(trim[3*half])) + 11'(h1_round);
        wanted[4*half + 1] <= 11'($signed(trim[3*half + 1])) - 11'(h1_round);
        wanted[4*half + 2] <= 11'($signed(trim[3*half + 2])) + 11'(plus_round);
        wanted[4*half + 3] <= 11'($signed(trim[3*half + 2])) + 11'(minus_round);
      end
      dlev_low <= dlev_round < $signed({1'b0, dlev_min});

      for (int i = 0; i < 8; i++) begin
        adapted[i] <= clip(wanted[i]);
        code_fits[i] <= wanted[i] <= 11'sd127 && wanted[i] >= -11'sd128;
      end
      codes_fit <= &code_fits;
    end

  // Balance of even and odd trims
  logic signed [9:0]  even_pair;
  logic signed [9:0]  odd_pair;
  logic signed [9:0]  even_sum;
  logic signed [9:0]  odd_sum;
  logic signed [10:0] difference;
  logic signed [10:0] bound_x3;
  logic               unbalanced;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      even_pair <= '0;
      odd_pair <= '0;
      even_sum <= '0;
      odd_sum <= '0;
      difference <= '0;
      bound_x3 <= '0;
      unbalanced <= 1'b0;
    end else begin
      even_pair <= 10'($signed(trim[0])) + 10'($signed(trim[1]));
      odd_pair <= 10'($signed(trim[3])) + 10'($signed(trim[4]));
      even_sum <= even_pair + 10'($signed(trim[2]));
      odd_sum <= odd_pair + 10'($signed(trim[5]));
      difference <= 11'(even_sum) - 11'(odd_sum);
      bound_x3 <= 11'(mismatch_bound) * 11'sd3;
      unbalanced <= difference > bound_x3 || difference < -bound_x3;
    end

  // Drive the DAC lines from a register
  logic trim_codes;
  logic adapted_codes;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      dac_code <= '0;
    else
      for (int i = 0; i < 6; i++)
        if (trim_codes && under_trim[i])
          dac_code[8*i +: 8] <= trim_code;
        else if (trim_codes && forced_low[i])
          dac_code[8*i +: 8] <= 8'h80;
        else if (trim_codes && forced_high[i])
          dac_code[8*i +: 8] <= 8'h7F;
        else if (adapted_codes && i % 3 == 2)
          dac_code[8*i +: 8] <= s_plus ? adapted[4*(i/3) + 2] : adapted[4*(i/3) + 3];
        else if (adapted_codes)
          dac_code[8*i +: 8] <= adapted[4*(i/3) + i % 3];
        else
          dac_code[8*i +: 8] <= trim[i];

  always_comb
    for (int i = 0; i < 6; i++)
      trims[8*i +: 8] = trim[i];

  // Set up the trim of one slicer
  function automatic logic [3:0] kind_of(input logic [2:0] which);
    case (which)
      3'd0, 3'd1: return 4'b0001;
      3'd3, 3'd4: return 4'b0010;
      3'd2:       return 4'b0100;
      default:    return 4'b1000;
    endcase
  endfunction

  task automatic begin_trim(input logic [2:0] which);
    slicer <= which;
    under_trim <= 6'b000001 << which;
    kind <= kind_of(which);
    watching <= which != 3'd2 && which != 3'd5;
    watch_odd <= which < 3'd3;
    forced_value <= which == 3'd0 || which == 3'd3;
    forced_low <= which == 3'd0 ? 6'b011000 : which == 3'd3 ? 6'b000011 : 6'b000000;
    forced_high <= which == 3'd1 ? 6'b011000 : which == 3'd4 ? 6'b000011 : 6'b000000;
    step <= '0;
    result <= '0;
    trim_code <= 8'h00;
    stage <= SETTLING;
    cycle_count <= '0;
    phase <= SEARCH;
  endtask

  // Run the phases
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= SEARCH;
      stage <= SETTLING;
      status <= TRIMMING;
      fail_slicer <= '0;
      cal_short <= 1'b1;
      boost_on <= 1'b0;
      slicer <= '0;
      under_trim <= 6'b000001;
      kind <= 4'b0001;
      watching <= 1'b1;
      watch_odd <= 1'b1;
      forced_value <= 1'b1;
      forced_low <= 6'b011000;
      forced_high <= 6'b000000;
      for (int i = 0; i < 6; i++)
        trim[i] <= '0;
      trim_code <= 8'h00;
      trim_codes <= 1'b1;
      adapted_codes <= 1'b0;
      step <= '0;
      result <= '0;
      three_quarter <= '0;
      found <= '0;
      center <= '0;
      center_high <= '0;
      result_low <= '0;
      center_outside <= 1'b0;
      cycle_count <= '0;
      judge_step <= '0;
      window_open <= 1'b0;
      s_plus <= 1'b1;
      lms_count <= '0;
      lms_open <= 1'b0;
      last_bit <= 1'b0;
    end else if (restart) begin
      begin_trim(3'd0);
      status <= TRIMMING;
      fail_slicer <= '0;
      cal_short <= 1'b1;
      boost_on <= 1'b0;
      for (int i = 0; i < 6; i++)
        trim[i] <= '0;
      trim_codes <= 1'b1;
      adapted_codes <= 1'b0;
      window_open <= 1'b0;
      s_plus <= 1'b1;
      lms_count <= '0;
      lms_open <= 1'b0;
      last_bit <= chunk[63];
    end else begin
      last_bit <= chunk[63];
      window_open <= 1'b0;
      lms_open <= 1'b0;

      case (phase)
        // Settle, count a window, drain and judge
        SEARCH, QUIET_HIGH, QUIET_LOW: begin
          if (reached) begin
            status <= TRIM_TIMEOUT;
            fail_slicer <= slicer;
            trim_codes <= 1'b0;
            phase <= DONE;
          end else
            case (stage)
              SETTLING:
                if (cycle_count[3:0] == settle_last) begin
                  cycle_count <= '0;
                  window_open <= !window_empty;
                  if (window_empty)
                    stage <= DRAINING;
                  else
                    stage <= COUNTING;
                end else
                  cycle_count <= cycle_count + 8'd1;
              COUNTING:
                if (cycle_count == window_last) begin
                  cycle_count <= '0;
                  stage <= DRAINING;
                end else begin
                  cycle_count <= cycle_count + 8'd1;
                  window_open <= 1'b1;
                end
              DRAINING:
                if (cycle_count[2:0] == DRAIN - 3'd1) begin
                  cycle_count <= '0;
                  judge_step <= '0;
                  stage <= JUDGING;
                end else
                  cycle_count <= cycle_count + 8'd1;
              default: begin
                judge_step <= judge_step + 2'd1;
                case (judge_step)
                  // Take the trial when the window was above the target
                  2'd0: found <= (step[3] ? above_low : above_high) ? result | (8'h80 >> step[2:0]) : result;
                  2'd1: center <= ({1'b0, three_quarter} + {1'b0, found} + 9'd1) >> 1;
                  2'd2: begin
                    center_high <= center[7:0] + 8'd4;
                    result_low <= result - 8'd4;
                    center_outside <= center < 9'd4 || center > 9'd251;
                  end
                  default: begin
                    stage <= SETTLING;
                    cycle_count <= '0;

                    // Search twice, for the codes where the density falls through 3/4 and through
                    // 1/4, and take their mean. A latch that can't resolve small inputs has a flat
                    // 50 % plateau, where one search for 1/2 lands anywhere and the quiet check
                    // then fails.
                    case (phase)
                      SEARCH: begin
                        step <= step + 4'd1;
                        if (step == 4'd7) begin
                          three_quarter <= found;
                          result <= '0;
                          trim_code <= 8'h00;
                        end else if (step == 4'd15) begin
                          result <= center[7:0];
                          trim_code <= center_high ^ 8'h80;
                          phase <= QUIET_HIGH;
                        end else begin
                          result <= found;
                          trim_code <= (found | (8'h80 >> (step[2:0] + 3'd1))) ^ 8'h80;
                        end
                      end
                      QUIET_HIGH: begin
                        trim_code <= result_low ^ 8'h80;
                        phase <= QUIET_LOW;
                      end
                      default: ;
                    endcase

                    // Check range, forced half and quiet
                    if (phase == SEARCH && step == 4'd15 && center_outside) begin
                      status <= TRIM_RANGE;
                      fail_slicer <= slicer;
                      trim_codes <= 1'b0;
                      phase <= DONE;
                    end
                    if (hp_fault || hn_fault) begin
                      status <= TRIM_RANGE;
                      fail_slicer <= (slicer < 3'd3 ? 3'd3 : 3'd0) + (hp_fault ? 3'd0 : 3'd1);
                      trim_codes <= 1'b0;
                      phase <= DONE;
                    end else if ((phase == QUIET_HIGH && !mostly_zero)
                                 || (phase == QUIET_LOW && !mostly_one)) begin
                      status <= NOT_QUIET;
                      fail_slicer <= slicer;
                      trim_codes <= 1'b0;
                      phase <= DONE;
                    end else if (phase == QUIET_LOW) begin
                      trim[slicer] <= result ^ 8'h80;
                      if (slicer == 3'd5) begin
                        trim_codes <= 1'b0;
                        phase <= BALANCE;
                      end else
                        begin_trim(slicer + 3'd1);
                    end
                  end
                endcase
              end
            endcase
        end

        // Compare the even and odd trims as sums of three, so the bound on their means is tripled.
        // The flag follows the last trim by four cycles.
        BALANCE: begin
          cycle_count <= cycle_count + 8'd1;
          if (cycle_count == 8'd4) begin
            if (unbalanced) begin
              status <= NOT_QUIET;
              fail_slicer <= 3'd7;
              phase <= DONE;
            end else begin
              status <= READY;
              phase <= WAIT_START;
            end
          end
        end

        // Release the short and apply the mode's boost code
        WAIT_START:
          if (start) begin
            status <= ADAPTING;
            cal_short <= 1'b0;
            boost_on <= 1'b1;
            adapted_codes <= 1'b1;
            phase <= RELEASE;
          end

        // Let the equaliser settle off the short
        RELEASE:
          if (reached) begin
            s_plus <= 1'b1;
            lms_count <= '0;
            phase <= ADAPT;
          end

        // Sign-sign LMS. The sign s turns every 16 cycles, and the first settle cycles after each
        // turn are skipped because their error bits saw the old threshold.
        ADAPT, DONE: begin
          if (phase == ADAPT || status == TRAINED) begin
            lms_count <= lms_count + 4'd1;
            if (lms_count == 4'd15)
              s_plus <= !s_plus;
            lms_open <= lms_count != 4'd15 && lms_count + 4'd1 >= settle;
          end
          if (phase == ADAPT && reached) begin
            if (dlev_low)
              status <= DLEV_LOW;
            else if (!codes_fit)
              status <= LEVEL_RANGE;
            else
              status <= TRAINED;
            adapted_codes <= dlev_low || !codes_fit ? 1'b0 : 1'b1;
            phase <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
