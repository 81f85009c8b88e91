// ----------------------------------------------------------------------------
// sequencer.sv   Start-up, amplitude, band and Kvco calibration
// ----------------------------------------------------------------------------

module sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // Registers
  input  logic        start,
  input  logic [4:0]  ratio,
  input  logic        band_override,
  input  logic [2:0]  band_value,
  input  logic        amp_override,
  input  logic [3:0]  amp_value,
  input  logic [3:0]  bank_exp,
  input  logic [3:0]  kvco_exp,

  // Analog flags, synchronised
  input  logic        amp_hi,

  // Calibration counter
  output logic        count_start,
  output logic [3:0]  count_exp,
  input  logic        count_done,
  input  logic [11:0] count,

  // Trim table
  output logic [5:0]  step_index,
  input  logic [4:0]  table_gm,
  input  logic [4:0]  table_cp,
  input  logic        table_gm_clipped,
  input  logic        table_cp_clipped,

  // Lock detector
  input  logic        armed,
  input  logic        lock,
  input  logic        held,

  // Analog controls, the divider at N = 16 from start to the trim
  output logic        en,
  output logic [2:0]  band,
  output logic [3:0]  amp,
  output logic [4:0]  gm_trim,
  output logic [4:0]  cp_trim,
  output logic [2:0]  vcal,
  output logic        cal_en,
  output logic [3:0]  p,
  output logic [3:0]  ratio_p,
  output logic        run,

  // Status
  output logic        calibrating,
  output logic        cal_done,
  output logic        range_err,
  output logic        gm_clipped,
  output logic        cp_clipped,
  output logic [3:0]  phase,
  output logic [2:0]  lock_index,
  output logic [11:0] step
);

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam int         START_CYCLES  = 32;
  localparam int         AMP_CYCLES    = 16;
  localparam int         SETTLE_CYCLES = 20;
  localparam logic [2:0] TAP_LOW       = 3'd0;     // 0.3 V
  localparam logic [2:0] TAP_MID       = 3'd3;     // 0.9 V
  localparam logic [2:0] TAP_HIGH      = 3'd6;     // 1.5 V
  localparam logic [5:0] STEP_LAST     = 6'd63;
  localparam int         CHECK_SLACK   = 8;        // one 64-cycle count at the 512-cycle scale
  localparam logic [2:0] BAND_PRESET   = 3'd3;
  localparam logic [3:0] AMP_PRESET    = 4'd8;
  localparam logic [4:0] GM_PRESET     = 5'd14;
  localparam logic [4:0] CP_PRESET     = 5'd16;

  // Phases as read in the state register
  localparam logic [3:0] PHASE_IDLE     = 4'd0;
  localparam logic [3:0] PHASE_START    = 4'd1;
  localparam logic [3:0] PHASE_AMP      = 4'd2;
  localparam logic [3:0] PHASE_BANK     = 4'd3;
  localparam logic [3:0] PHASE_CHOICE   = 4'd4;
  localparam logic [3:0] PHASE_AMP_BAND = 4'd5;
  localparam logic [3:0] PHASE_KVCO_MID = 4'd6;
  localparam logic [3:0] PHASE_WALK     = 4'd7;
  localparam logic [3:0] PHASE_RETRY    = 4'd8;
  localparam logic [3:0] PHASE_PRESET   = 4'd10;
  localparam logic [3:0] PHASE_ACQUIRE  = 4'd11;
  localparam logic [3:0] PHASE_ARMED    = 4'd12;
  localparam logic [3:0] PHASE_LOCKED   = 4'd13;
  localparam logic [3:0] PHASE_HELD     = 4'd14;
  localparam logic [3:0] PHASE_PARKED   = 4'd15;

  typedef enum logic [4:0] {
    SEQ_IDLE,
    SEQ_START,
    SEQ_AMP_STEP,
    SEQ_BANK_STEP,
    SEQ_BANK_DECIDE,
    SEQ_CHOICE,
    SEQ_CHOICE_DECIDE,
    SEQ_AMP_BAND,
    SEQ_KVCO_MID,
    SEQ_PAIR,
    SEQ_PAIR_DECIDE,
    SEQ_RETRY,
    SEQ_CHECK_DECIDE,
    SEQ_PRESET,
    SEQ_RUN,
    SEQ_PARK,
    SEQ_SETTLE,
    SEQ_COUNT
  } seq_state_t;

  seq_state_t  state;
  seq_state_t  resume;       // state after a settle-and-count or an amplitude search

  // ==========================================================================
  // Working registers
  // ==========================================================================

  logic [5:0]  timer;
  logic [1:0]  bit_index;
  logic [4:0]  ratio_active;
  logic [11:0] result;
  logic        retried;

  logic        below_valid;
  logic [2:0]  below_band;
  logic [11:0] below_count;
  logic        above_valid;
  logic [2:0]  above_band;
  logic [11:0] above_count;
  logic [12:0] mid_512;      // tap-3 count of the chosen band at the 512-cycle scale
  logic        upward;

  // ==========================================================================
  // Arithmetic
  // ==========================================================================

  logic [11:0] target_bank;
  logic [12:0] target_512;
  logic [12:0] result_512;
  logic [12:0] check_512;
  logic        pair_bracketed;
  logic [12:0] pair_low;
  logic [12:0] pair_step;
  logic [2:0]  pair_index;
  logic [12:0] scaled_step;
  logic        check_bracketed;
  logic [2:0]  check_index;
  logic [12:0] step_next;
  logic [15:0] step_per_tap;

  assign ratio_p     = 4'(ratio_active - 5'd16);
  assign target_bank = 12'(ratio_active) << (bank_exp - 4'd4);
  assign target_512  = 13'(ratio_active) << 5;

  // Kvco counts at the 512-cycle scale, and the bank window's check count
  always_comb begin
    case (kvco_exp)
      4'd8:    result_512 = 13'(result) << 1;
      4'd10:   result_512 = 13'(result) >> 1;
      default: result_512 = 13'(result);
    endcase
    check_512 = 13'(result) << (4'd9 - bank_exp);
  end

  // Pair of tap 3 and the far tap, tap 6 above or tap 0 below
  assign pair_bracketed = upward ? (result_512 >= target_512) : (result_512 <= target_512);
  assign pair_low       = upward ? mid_512 : result_512;
  assign pair_step      = upward ? result_512 - mid_512 : mid_512 - result_512;

  // Lock index: taps passed on the straight line from the lower tap, the lower one on a tie
  logic [16:0] pair_offset;
  assign pair_offset = 17'(target_512 - pair_low) * 17'd6;

  always_comb begin
    pair_index = upward ? TAP_MID : TAP_LOW;
    for (int k = 0; k < 3; k++)
      if (pair_offset > 17'(2 * k + 1) * 17'(pair_step))
        pair_index = pair_index + 3'd1;
  end

  // After a miss the neighbouring band's step is the first band's times (f_new / f_old)^3, taken to
  // first order as 1 + 3 (f_new - f_old) / f_old. f_old is replaced by the target in the division,
  // which it lies within a few percent of, so the divider is a table of 2^15 / N.
  logic [11:0] reciprocal;
  always_comb begin
    case (ratio_active)
      5'd16: reciprocal = 12'd2048;  5'd17: reciprocal = 12'd1928;
      5'd18: reciprocal = 12'd1820;  5'd19: reciprocal = 12'd1725;
      5'd20: reciprocal = 12'd1638;  5'd21: reciprocal = 12'd1560;
      5'd22: reciprocal = 12'd1489;  5'd23: reciprocal = 12'd1425;
      5'd24: reciprocal = 12'd1365;  5'd25: reciprocal = 12'd1311;
      5'd26: reciprocal = 12'd1260;  5'd27: reciprocal = 12'd1214;
      5'd28: reciprocal = 12'd1170;  5'd29: reciprocal = 12'd1130;
      5'd30: reciprocal = 12'd1092;  5'd31: reciprocal = 12'd1057;
      default: reciprocal = 12'd1024;
    endcase
  end

  logic signed [14:0] shift;
  // Over counts below 2^12 the share fits 18 bits, so the high bits only copy the sign
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [29:0] share_full;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [17:0] share;
  logic signed [30:0] product;
  logic signed [14:0] deviation;
  logic        [16:0] distance;

  // Relative change 3 (f_new - f_old) / target in units of 2^-12, then times the step
  always_comb begin
    shift       = 15'(signed'({2'b00, check_512})) - 15'(signed'({2'b00, mid_512}));
    share_full  = (30'(shift) * 30'sd3 * 30'(signed'({1'b0, reciprocal}))) >>> 8;
    share       = 18'(share_full);
    product     = 31'(signed'({1'b0, step})) * 31'(share);
    scaled_step = 13'(31'(signed'({1'b0, step})) + (product >>> 12));
    deviation   = 15'(signed'({2'b00, target_512})) - 15'(signed'({2'b00, check_512}));
    distance    = (deviation < 0) ? 17'(-deviation) : 17'(deviation);
    check_bracketed = distance <= 17'(scaled_step) + 17'(CHECK_SLACK);
    check_index     = TAP_MID;
    for (int k = 0; k < 3; k++) begin
      if (deviation >= 0 && distance * 17'd6 > 17'(2 * k + 1) * 17'(scaled_step))
        check_index = check_index + 3'd1;
      if (deviation < 0 && distance * 17'd6 >= 17'(2 * k + 1) * 17'(scaled_step))
        check_index = check_index - 3'd1;
    end
  end

  // Table row: the step over three taps at 512 cycles, as a step a tap at the 2048-cycle window.
  // A third is taken as 171/512, which is exact wherever the result lies inside the table.
  logic       bracketed;
  logic [2:0] index_next;

  assign bracketed    = (state == SEQ_CHECK_DECIDE) ? check_bracketed : pair_bracketed;
  assign index_next   = (state == SEQ_CHECK_DECIDE) ? check_index : pair_index;
  assign step_next    = (state == SEQ_CHECK_DECIDE) ? scaled_step : pair_step;
  assign step_per_tap = 16'((24'(step_next) * 24'd684) >> 9);
  assign step_index   = (step_per_tap > 16'(STEP_LAST)) ? STEP_LAST : step_per_tap[5:0];

  // ==========================================================================
  // Sequence
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= SEQ_IDLE;
      resume             <= SEQ_IDLE;
      phase              <= PHASE_IDLE;
      timer              <= '0;
      bit_index          <= '0;
      ratio_active       <= 5'd25;
      result             <= '0;
      retried            <= 1'b0;
      below_valid        <= 1'b0;
      below_band         <= '0;
      below_count        <= '0;
      above_valid        <= 1'b0;
      above_band         <= '0;
      above_count        <= '0;
      mid_512            <= '0;
      upward             <= 1'b0;
      step               <= '0;
      lock_index         <= TAP_MID;
      count_start        <= 1'b0;
      count_exp          <= 4'd6;
      en                 <= 1'b0;
      band               <= BAND_PRESET;
      amp                <= AMP_PRESET;
      gm_trim            <= GM_PRESET;
      cp_trim            <= CP_PRESET;
      vcal               <= TAP_MID;
      cal_en             <= 1'b0;
      p                  <= 4'd9;
      run                <= 1'b0;
      calibrating        <= 1'b0;
      cal_done           <= 1'b0;
      range_err          <= 1'b0;
      gm_clipped         <= 1'b0;
      cp_clipped         <= 1'b0;
    end else begin
      count_start <= 1'b0;

      if (start) begin
        state        <= SEQ_START;
        phase        <= PHASE_START;
        timer        <= '0;
        ratio_active <= ratio;
        retried      <= 1'b0;
        below_valid  <= 1'b0;
        above_valid  <= 1'b0;
        step         <= '0;
        en           <= 1'b1;
        band         <= band_override ? band_value : BAND_PRESET;
        amp          <= amp_override ? amp_value : AMP_PRESET;
        vcal         <= TAP_MID;
        cal_en       <= 1'b1;
        p            <= 4'd0;
        run          <= 1'b0;
        calibrating  <= 1'b1;
        cal_done     <= 1'b0;
        range_err    <= 1'b0;
        gm_clipped   <= 1'b0;
        cp_clipped   <= 1'b0;
      end else begin
        case (state)
          SEQ_IDLE: ;

          // Bias and oscillator start, divider at N = 16 for the counts
          SEQ_START: begin
            timer <= timer + 1'b1;
            if (timer == 6'(START_CYCLES - 1)) begin
              timer <= '0;
              if (band_override)
                state <= SEQ_AMP_BAND;
              else if (amp_override) begin
                phase     <= PHASE_BANK;
                band      <= 3'd4;
                bit_index <= 2'd2;
                state     <= SEQ_BANK_STEP;
              end else begin
                phase     <= PHASE_AMP;
                amp       <= 4'd8;
                bit_index <= 2'd3;
                state     <= SEQ_AMP_STEP;
                resume    <= SEQ_BANK_STEP;
              end
            end
          end

          // ------------------------------------------------------------------
          // Amplitude search, successive approximation on amp_hi
          // ------------------------------------------------------------------
          SEQ_AMP_STEP: begin
            timer <= timer + 1'b1;
            if (timer == 6'(AMP_CYCLES - 1)) begin
              timer <= '0;
              if (amp_hi)
                amp[bit_index] <= 1'b0;
              if (bit_index == 2'd0) begin
                state     <= resume;
                bit_index <= 2'd2;
                if (resume == SEQ_BANK_STEP) begin
                  phase <= PHASE_BANK;
                  band  <= 3'd4;
                end
              end else begin
                amp[bit_index - 2'd1] <= 1'b1;
                bit_index <= bit_index - 2'd1;
              end
            end
          end

          // ------------------------------------------------------------------
          // Bank search at TAP_MID, binary from the top bit
          // ------------------------------------------------------------------
          SEQ_BANK_STEP: begin
            vcal      <= TAP_MID;
            count_exp <= bank_exp;
            state     <= SEQ_SETTLE;
            resume    <= SEQ_BANK_DECIDE;
          end

          SEQ_BANK_DECIDE: begin
            if (result > target_bank) begin
              above_valid <= 1'b1;
              above_band  <= band;
              above_count <= result;
              band[bit_index] <= 1'b0;
            end else begin
              below_valid <= 1'b1;
              below_band  <= band;
              below_count <= result;
            end
            if (bit_index == 2'd0)
              state <= SEQ_CHOICE;
            else begin
              band[bit_index - 2'd1] <= 1'b1;
              bit_index <= bit_index - 2'd1;
              state     <= SEQ_BANK_STEP;
            end
          end

          // Band nearest mid-range, with its own count of band 0 when every trial was above
          SEQ_CHOICE: begin
            phase <= PHASE_CHOICE;
            if (!below_valid) begin
              band      <= 3'd0;
              count_exp <= bank_exp;
              state     <= SEQ_SETTLE;
              resume    <= SEQ_CHOICE_DECIDE;
            end else
              state <= SEQ_CHOICE_DECIDE;
          end

          SEQ_CHOICE_DECIDE: begin
            if (!below_valid) begin
              below_valid <= 1'b1;
              below_band  <= 3'd0;
              below_count <= result;
            end else begin
              state <= SEQ_AMP_BAND;
              if (above_valid && below_count <= target_bank
                  && (above_count - target_bank < target_bank - below_count))
                band <= above_band;
              else
                band <= below_band;
            end
          end

          // Amplitude again in the chosen band
          SEQ_AMP_BAND: begin
            phase <= PHASE_AMP_BAND;
            if (amp_override)
              state <= SEQ_KVCO_MID;
            else begin
              amp       <= 4'd8;
              bit_index <= 2'd3;
              timer     <= '0;
              state     <= SEQ_AMP_STEP;
              resume    <= SEQ_KVCO_MID;
            end
          end

          // ------------------------------------------------------------------
          // Kvco counts at TAP_MID, then at the far tap on the target's side
          // ------------------------------------------------------------------
          SEQ_KVCO_MID: begin
            phase     <= PHASE_KVCO_MID;
            vcal      <= TAP_MID;
            count_exp <= kvco_exp;
            state     <= SEQ_SETTLE;
            resume    <= SEQ_PAIR;
          end

          SEQ_PAIR: begin
            phase   <= PHASE_WALK;
            mid_512 <= result_512;
            upward  <= (result_512 <= target_512);
            vcal    <= (result_512 <= target_512) ? TAP_HIGH : TAP_LOW;
            state   <= SEQ_SETTLE;
            resume  <= SEQ_PAIR_DECIDE;
          end

          // Trims and preset in the cycle after the last count, so the preset step takes 21 cycles
          SEQ_PAIR_DECIDE, SEQ_CHECK_DECIDE: begin
            if (bracketed) begin
              step       <= 12'(step_next);
              lock_index <= index_next;
              vcal       <= index_next;
              gm_trim    <= table_gm;
              cp_trim    <= table_cp;
              gm_clipped <= table_gm_clipped;
              cp_clipped <= table_cp_clipped;
              p          <= 4'(ratio_active - 5'd16);
              timer      <= '0;
              phase      <= PHASE_PRESET;
              state      <= SEQ_PRESET;
            end else if (state == SEQ_PAIR_DECIDE) begin
              step  <= 12'(pair_step);
              state <= SEQ_RETRY;
            end else
              state <= SEQ_PARK;
          end

          // On a miss, step one band toward the target and make one bank-window count at TAP_MID. The
          // new band keeps the amplitude code of its neighbour, which saves 68 cycles of the start-up
          // budget.
          SEQ_RETRY: begin
            if (!retried && !band_override && (upward ? band != 3'd7 : band != 3'd0)) begin
              phase     <= PHASE_RETRY;
              retried   <= 1'b1;
              band      <= upward ? band + 1'b1 : band - 1'b1;
              vcal      <= TAP_MID;
              count_exp <= bank_exp;
              state     <= SEQ_SETTLE;
              resume    <= SEQ_CHECK_DECIDE;
            end else
              state <= SEQ_PARK;
          end

          // ------------------------------------------------------------------
          // Preset and release
          // ------------------------------------------------------------------
          SEQ_PRESET: begin
            timer <= timer + 1'b1;
            if (timer == 6'(SETTLE_CYCLES - 1)) begin
              cal_en      <= 1'b0;
              run         <= 1'b1;
              calibrating <= 1'b0;
              cal_done    <= 1'b1;
              state       <= SEQ_RUN;
            end
          end

          SEQ_RUN: begin
            if (held)
              phase <= PHASE_HELD;
            else if (lock)
              phase <= PHASE_LOCKED;
            else if (armed)
              phase <= PHASE_ARMED;
            else
              phase <= PHASE_ACQUIRE;
          end

          // No band brackets the target: pump and sampler stay off
          SEQ_PARK: begin
            phase       <= PHASE_PARKED;
            vcal        <= TAP_MID;
            p           <= 4'(ratio_active - 5'd16);
            range_err   <= 1'b1;
            calibrating <= 1'b0;
          end

          // ------------------------------------------------------------------
          // Settle, then count
          // ------------------------------------------------------------------
          SEQ_SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == 6'(SETTLE_CYCLES - 1)) begin
              timer       <= '0;
              count_start <= 1'b1;
              state       <= SEQ_COUNT;
            end
          end

          SEQ_COUNT: begin
            if (count_done) begin
              result <= count;
              state  <= resume;
            end
          end

          default: state <= SEQ_IDLE;
        endcase
      end
    end
  end

endmodule
