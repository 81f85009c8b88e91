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
  output logic [5:0]  span_index,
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
  output logic [11:0] span
);

  // ==========================================================================
  // Constants
  // ==========================================================================

  localparam int         START_CYCLES  = 32;
  localparam int         AMP_CYCLES    = 16;
  localparam int         SETTLE_CYCLES = 20;
  localparam logic [2:0] TAP_LOW       = 3'd0;     // 0.3 V
  localparam logic [2:0] TAP_MID       = 3'd3;     // 0.81 V
  localparam logic [2:0] TAP_HIGH      = 3'd7;     // 1.5 V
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
  localparam logic [3:0] PHASE_KVCO_LOW = 4'd6;
  localparam logic [3:0] PHASE_KVCO_HI  = 4'd7;
  localparam logic [3:0] PHASE_RETRY    = 4'd8;
  localparam logic [3:0] PHASE_TRIM     = 4'd9;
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
    SEQ_KVCO_LOW,
    SEQ_KVCO_HIGH,
    SEQ_BRACKET,
    SEQ_RETRY_COUNT,
    SEQ_RETRY_SPAN,
    SEQ_RETRY_DIVIDE,
    SEQ_RETRY_SCALE,
    SEQ_RETRY_OFFSET,
    SEQ_RETRY_BRACKET,
    SEQ_INDEX,
    SEQ_INDEX_STEP,
    SEQ_TRIM,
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
  logic [11:0] mid_count;    // count of the chosen band at TAP_MID, bank window
  logic [11:0] count_low;
  logic [11:0] count_high;
  logic [11:0] new_mid_count;
  logic [11:0] new_span;

  // ==========================================================================
  // Arithmetic
  // ==========================================================================

  logic [11:0] target_bank;
  logic [11:0] target_kvco;
  logic [3:0]  window_shift;
  logic [11:0] span_normal;
  logic        bracketed;
  logic [11:0] low_offset;
  logic [11:0] mid_shifted;
  logic [11:0] new_mid_shifted;
  logic [14:0] gain_numerator;
  logic [11:0] gain_factor;
  logic [11:0] scale_operand;
  logic [19:0] index_numerator;
  logic [19:0] index_threshold;
  logic [7:0]  tap_edge;
  logic [23:0] scaled;

  assign ratio_p      = 4'(ratio_active - 5'd16);
  assign target_bank  = 12'(ratio_active) << (bank_exp - 4'd4);
  assign target_kvco  = 12'(ratio_active) << (kvco_exp - 4'd4);
  assign window_shift = kvco_exp - bank_exp;
  assign bracketed    = (count_high > count_low) && (count_low <= target_kvco) && (target_kvco <= count_high);

  // Span at the 512-cycle window, clamped to the table's 16 to 79
  always_comb begin
    case (kvco_exp)
      4'd8:    span_normal = span << 1;
      4'd10:   span_normal = span >> 1;
      default: span_normal = span;
    endcase
    if (span_normal < 12'd16)
      span_index = 6'd0;
    else if (span_normal > 12'd79)
      span_index = 6'd63;
    else
      span_index = 6'(span_normal - 12'd16);
  end

  // Upper edge of the present tap, scaled by the span
  tap_thresholds u_tap_thresholds (
    .tap       (lock_index),
    .threshold (tap_edge)
  );

  assign index_threshold = 20'(tap_edge) * 20'(span);

  // Retry gain scale (f_new / f_old)^3, taken as 1 + 3 (f_new - f_old) / f_old
  assign gain_numerator  = 15'd3 * 15'(new_mid_count) - 15'd2 * 15'(mid_count);
  assign gain_factor     = gain_numerator[14] ? 12'd0 :
                           (gain_numerator > 15'd4095) ? 12'd4095 : gain_numerator[11:0];
  assign mid_shifted     = mid_count << window_shift;
  assign new_mid_shifted = new_mid_count << window_shift;
  assign low_offset      = (mid_shifted > count_low) ? mid_shifted - count_low : 12'd0;

  // One multiplier scales the span, then the offset of the low count
  assign scale_operand = (state == SEQ_RETRY_DIVIDE) ? span : low_offset;
  assign scaled        = 24'(scale_operand) * 24'(gain_factor);

  // ==========================================================================
  // Divider
  // ==========================================================================

  logic        divide_start;
  logic [23:0] divide_numerator;
  logic [12:0] divide_denominator;
  logic        divide_done;
  logic [23:0] quotient;
  logic [11:0] quotient_clamped;

  divider #(
    .NUM_WIDTH (24),
    .DEN_WIDTH (13)
  ) u_divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (divide_done),
    .quotient    (quotient)
  );

  assign quotient_clamped = (quotient > 24'd4095) ? 12'd4095 : quotient[11:0];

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
      mid_count          <= '0;
      count_low          <= '0;
      count_high         <= '0;
      new_mid_count      <= '0;
      new_span           <= '0;
      index_numerator    <= '0;
      span               <= '0;
      lock_index         <= TAP_MID;
      count_start        <= 1'b0;
      count_exp          <= 4'd6;
      divide_start       <= 1'b0;
      divide_numerator   <= '0;
      divide_denominator <= '0;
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
      count_start  <= 1'b0;
      divide_start <= 1'b0;

      if (start) begin
        state        <= SEQ_START;
        phase        <= PHASE_START;
        timer        <= '0;
        ratio_active <= ratio;
        retried      <= 1'b0;
        below_valid  <= 1'b0;
        above_valid  <= 1'b0;
        span         <= '0;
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
                  && (above_count - target_bank < target_bank - below_count)) begin
                band      <= above_band;
                mid_count <= above_count;
              end else begin
                band      <= below_band;
                mid_count <= below_count;
              end
            end
          end

          // Amplitude again in the chosen band
          SEQ_AMP_BAND: begin
            phase <= PHASE_AMP_BAND;
            if (amp_override)
              state <= SEQ_KVCO_LOW;
            else begin
              amp       <= 4'd8;
              bit_index <= 2'd3;
              timer     <= '0;
              state     <= SEQ_AMP_STEP;
              resume    <= SEQ_KVCO_LOW;
            end
          end

          // ------------------------------------------------------------------
          // Kvco counts at both ends of the tuning range
          // ------------------------------------------------------------------
          SEQ_KVCO_LOW: begin
            phase     <= PHASE_KVCO_LOW;
            vcal      <= TAP_LOW;
            count_exp <= kvco_exp;
            state     <= SEQ_SETTLE;
            resume    <= SEQ_KVCO_HIGH;
          end

          SEQ_KVCO_HIGH: begin
            phase     <= PHASE_KVCO_HI;
            count_low <= result;
            vcal      <= TAP_HIGH;
            state     <= SEQ_SETTLE;
            resume    <= SEQ_BRACKET;
          end

          SEQ_BRACKET: begin
            count_high <= result;
            span       <= (result > count_low) ? result - count_low : 12'd0;
            state      <= SEQ_RETRY_BRACKET;
          end

          // On a miss, step one band toward the target and estimate its counts. The new band keeps
          // the amplitude code of its neighbour, which saves 68 cycles of the start-up budget.
          SEQ_RETRY_BRACKET: begin
            if (bracketed)
              state <= SEQ_INDEX;
            else if (!retried && !band_override
                     && ((target_kvco < count_low && band != 3'd0)
                         || (target_kvco > count_high && band != 3'd7))) begin
              phase   <= PHASE_RETRY;
              retried <= 1'b1;
              band    <= (target_kvco < count_low) ? band - 1'b1 : band + 1'b1;
              state   <= SEQ_RETRY_COUNT;
            end else
              state <= SEQ_PARK;
          end

          SEQ_RETRY_COUNT: begin
            vcal      <= TAP_MID;
            count_exp <= bank_exp;
            state     <= SEQ_SETTLE;
            resume    <= SEQ_RETRY_SPAN;
          end

          SEQ_RETRY_SPAN: begin
            new_mid_count <= result;
            state         <= SEQ_RETRY_DIVIDE;
          end

          SEQ_RETRY_DIVIDE: begin
            divide_numerator   <= scaled;
            divide_denominator <= 13'(mid_count);
            divide_start       <= 1'b1;
            state              <= SEQ_RETRY_SCALE;
          end

          SEQ_RETRY_SCALE: begin
            if (divide_done) begin
              new_span         <= quotient_clamped;
              divide_numerator <= scaled;
              divide_start     <= 1'b1;
              state            <= SEQ_RETRY_OFFSET;
            end
          end

          SEQ_RETRY_OFFSET: begin
            if (divide_done) begin
              span       <= new_span;
              count_low  <= (new_mid_shifted > quotient_clamped) ? new_mid_shifted - quotient_clamped : 12'd0;
              count_high <= (new_mid_shifted > quotient_clamped) ? new_mid_shifted - quotient_clamped + new_span
                                                                 : new_span;
              state      <= SEQ_RETRY_BRACKET;
            end
          end

          // ------------------------------------------------------------------
          // Lock voltage, trims and preset
          // ------------------------------------------------------------------
          // Lock index steps past each tap edge of the measured tuning curve, one edge a cycle
          SEQ_INDEX: begin
            phase           <= PHASE_TRIM;
            index_numerator <= 20'(target_kvco - count_low) << 8;
            lock_index      <= 3'd0;
            state           <= SEQ_INDEX_STEP;
          end

          SEQ_INDEX_STEP: begin
            if (index_numerator >= index_threshold && lock_index != 3'd7)
              lock_index <= lock_index + 1'b1;
            else
              state <= SEQ_TRIM;
          end

          SEQ_TRIM: begin
            gm_trim    <= table_gm;
            cp_trim    <= table_cp;
            gm_clipped <= table_gm_clipped;
            cp_clipped <= table_cp_clipped;
            vcal       <= lock_index;
            p          <= 4'(ratio_active - 5'd16);
            timer      <= '0;
            phase      <= PHASE_PRESET;
            state      <= SEQ_PRESET;
          end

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
