// ----------------------------------------------------------------------------
// dentil_logic.sv   Dentil start-up, calibration and lock logic
// ----------------------------------------------------------------------------

module dentil_logic (
  input  logic       ref_ck,
  input  logic       rst_n,
  input  logic       div_c,
  input  logic       amp_hi,
  input  logic       pump_act,
  input  logic       near,

  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       en,
  output logic [2:0] band,
  output logic [3:0] amp,
  output logic [4:0] gm_trim,
  output logic [4:0] cp_trim,
  output logic [2:0] vcal,
  output logic       cal_en,
  output logic       dz_en,
  output logic [3:0] p,
  output logic       samp_en,
  output logic       pump_en,

  output logic       lock,
  output logic       lol,
  output logic       range_err,
  output logic       cal_done,
  output logic       req_err
);

  localparam logic [1:0] MODE_LOCKED   = 2'd0;
  localparam logic [1:0] MODE_PFD_ONLY = 2'd2;

  // ==========================================================================
  // Reset and synchronisers
  // ==========================================================================

  logic rst_sync_n;
  logic amp_hi_sync;
  logic pump_act_sync;
  logic near_sync;

  reset_sync u_reset (
    .clk        (ref_ck),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  sync_bit u_amp_hi_sync (
    .clk   (ref_ck),
    .rst_n (rst_sync_n),
    .d     (amp_hi),
    .q     (amp_hi_sync)
  );

  sync_bit u_pump_act_sync (
    .clk   (ref_ck),
    .rst_n (rst_sync_n),
    .d     (pump_act),
    .q     (pump_act_sync)
  );

  sync_bit u_near_sync (
    .clk   (ref_ck),
    .rst_n (rst_sync_n),
    .d     (near),
    .q     (near_sync)
  );

  // ==========================================================================
  // Registers
  // ==========================================================================

  logic        start;
  logic        auto_relock;
  logic [1:0]  mode;
  logic [4:0]  ratio;
  logic        band_override;
  logic [2:0]  band_value;
  logic        amp_override;
  logic [3:0]  amp_value;
  logic        gm_override;
  logic [4:0]  gm_value;
  logic        cp_override;
  logic [4:0]  cp_value;
  logic [3:0]  bank_exp;
  logic [3:0]  kvco_exp;
  logic        calibrating;
  logic        lol_set;
  logic        gm_clipped;
  logic        cp_clipped;
  logic [3:0]  phase;
  logic [2:0]  lock_index;
  logic [11:0] step;

  registers u_registers (
    .clk           (ref_ck),
    .rst_n         (rst_sync_n),
    .reg_we        (reg_we),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .start         (start),
    .auto_relock   (auto_relock),
    .mode          (mode),
    .ratio         (ratio),
    .band_override (band_override),
    .band_value    (band_value),
    .amp_override  (amp_override),
    .amp_value     (amp_value),
    .gm_override   (gm_override),
    .gm_value      (gm_value),
    .cp_override   (cp_override),
    .cp_value      (cp_value),
    .bank_exp      (bank_exp),
    .kvco_exp      (kvco_exp),
    .calibrating   (calibrating),
    .lock          (lock),
    .lol_set       (lol_set),
    .range_err     (range_err),
    .cal_done      (cal_done),
    .gm_clipped    (gm_clipped),
    .cp_clipped    (cp_clipped),
    .state         (phase),
    .band          (band),
    .amp           (amp),
    .gm_trim       (gm_trim),
    .cp_trim       (cp_trim),
    .lock_index    (lock_index),
    .step          (step),
    .lol           (lol),
    .req_err       (req_err)
  );

  // ==========================================================================
  // Calibration counter and trim table
  // ==========================================================================

  logic        count_start;
  logic [3:0]  count_exp;
  logic        count_done;
  logic [11:0] count;
  logic [5:0]  step_index;
  logic [4:0]  table_gm;
  logic [4:0]  table_cp;
  logic        table_gm_clipped;
  logic        table_cp_clipped;
  logic [3:0]  sequencer_p;
  logic [3:0]  ratio_active_p;

  cal_counter #(
    .COUNT_WIDTH (12)
  ) u_cal_counter (
    .ref_ck      (ref_ck),
    .rst_n       (rst_sync_n),
    .rst_async_n (rst_n),
    .div_c       (div_c),
    .start       (count_start),
    .window_exp  (count_exp),
    .done        (count_done),
    .count       (count)
  );

  // The table is looked up at the requested N, the divider meanwhile runs at N = 16
  trim_table u_trim_table (
    .step_index (step_index),
    .p          (ratio_active_p),
    .gm_code    (table_gm),
    .cp_code    (table_cp),
    .gm_clipped (table_gm_clipped),
    .cp_clipped (table_cp_clipped)
  );

  // ==========================================================================
  // Sequencer and lock detector
  // ==========================================================================

  logic       armed;
  logic       held;
  logic       run;
  logic [2:0] sequencer_band;
  logic [3:0] sequencer_amp;
  logic [4:0] sequencer_gm;
  logic [4:0] sequencer_cp;

  sequencer u_sequencer (
    .clk              (ref_ck),
    .rst_n            (rst_sync_n),
    .start            (start),
    .ratio            (ratio),
    .band_override    (band_override),
    .band_value       (band_value),
    .amp_override     (amp_override),
    .amp_value        (amp_value),
    .bank_exp         (bank_exp),
    .kvco_exp         (kvco_exp),
    .amp_hi           (amp_hi_sync),
    .count_start      (count_start),
    .count_exp        (count_exp),
    .count_done       (count_done),
    .count            (count),
    .step_index       (step_index),
    .table_gm         (table_gm),
    .table_cp         (table_cp),
    .table_gm_clipped (table_gm_clipped),
    .table_cp_clipped (table_cp_clipped),
    .armed            (armed),
    .lock             (lock),
    .held             (held),
    .en               (en),
    .band             (sequencer_band),
    .amp              (sequencer_amp),
    .gm_trim          (sequencer_gm),
    .cp_trim          (sequencer_cp),
    .vcal             (vcal),
    .cal_en           (cal_en),
    .p                (sequencer_p),
    .ratio_p          (ratio_active_p),
    .run              (run),
    .calibrating      (calibrating),
    .cal_done         (cal_done),
    .range_err        (range_err),
    .gm_clipped       (gm_clipped),
    .cp_clipped       (cp_clipped),
    .phase            (phase),
    .lock_index       (lock_index),
    .step             (step)
  );

  lock_detect u_lock_detect (
    .clk         (ref_ck),
    .rst_n       (rst_sync_n),
    .run         (run),
    .auto_relock (auto_relock),
    .near        (near_sync),
    .pump_act    (pump_act_sync),
    .armed       (armed),
    .lock        (lock),
    .held        (held),
    .lol_set     (lol_set)
  );

  // ==========================================================================
  // Outputs
  // ==========================================================================

  assign band    = band_override ? band_value : sequencer_band;
  assign amp     = amp_override  ? amp_value  : sequencer_amp;
  assign gm_trim = gm_override   ? gm_value   : sequencer_gm;
  assign cp_trim = cp_override   ? cp_value   : sequencer_cp;
  assign p       = sequencer_p;

  // Detector enables registered, so the mode decode cannot glitch into the analog blocks
  always_ff @(posedge ref_ck or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      dz_en   <= 1'b0;
      samp_en <= 1'b0;
      pump_en <= 1'b0;
    end else begin
      dz_en   <= armed && (mode == MODE_LOCKED);
      samp_en <= run && (mode != MODE_PFD_ONLY);
      pump_en <= run;
    end
  end

endmodule
