// ----------------------------------------------------------------------------
// sequencer_tb.sv   Sequencer self-check on a behavioural oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

  // ==========================================================================
  // Stand-in oscillator
  // ==========================================================================

  // Bands 50 MHz apart at tap 3, so N = 25 and N = 24 each have one band within half a
  // bank-search count of the target, and a slope of 100 MHz/V over the ladder.
  localparam real BAND_STEP_MHZ = 50.0;
  localparam real BAND_BASE_MHZ = 2245.0;
  real tap_offset_mhz [8] = '{-60.0, -40.0, -20.0, 0.0, 20.0, 40.0, 60.0, 70.0};

  logic       ref_ck = 1'b0;
  logic       rst_n = 1'b1;
  logic       div_c = 1'b0;
  logic       amp_hi;
  logic       pump_act = 1'b0;
  logic       near = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;

  logic       en;
  logic [2:0] band;
  logic [3:0] amp;
  logic [4:0] gm_trim;
  logic [4:0] cp_trim;
  logic [2:0] vcal;
  logic       cal_en;
  logic       dz_en;
  logic [3:0] p;
  logic       samp_en;
  logic       pump_en;
  logic       lock;
  logic       lol;
  logic       range_err;
  logic       cal_done;
  logic       req_err;

  dentil_logic dut (.*);

  // Flatten the curve above the bank-search tap and move single bands, so the band chosen at mid-range
  // misses its pair
  real scale_above = 1.0;
  real band_shift_mhz [8] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  logic [7:0] taps_seen;

  real frequency_mhz;
  real half_period_ns;
  int  failures = 0;

  always #5 ref_ck = ~ref_ck;

  // Divided clock from the band and the vcal tap, and a comparator that trips above amp 5 + band / 2
  always begin
    if (en === 1'b1 && (^{band, vcal, p}) !== 1'bx) begin
      frequency_mhz  = BAND_BASE_MHZ + BAND_STEP_MHZ * band + band_shift_mhz[band]
                       + tap_offset_mhz[vcal] * ((vcal > 3'd3) ? scale_above : 1.0);
      half_period_ns = 0.5e3 * (16 + p) / frequency_mhz;
      #(half_period_ns) div_c = ~div_c;
    end else
      #1 div_c = 1'b0;
  end

  assign amp_hi = en && (amp > 4'd5 + 4'(band >> 1));

  // Taps visited during calibration
  always @(posedge ref_ck)
    if (cal_en === 1'b1)
      taps_seen[vcal] <= 1'b1;

  // ==========================================================================
  // Register port
  // ==========================================================================

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_ck);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(negedge ref_ck);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_ck);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  task automatic check(input string name, input int found, input int expected);
    if (found !== expected) begin
      $display("FAIL %s: %0d, expected %0d", name, found, expected);
      failures++;
    end else
      $display("pass %s: %0d", name, found);
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  task automatic calibrate(input int ratio, input int expected_band, input int expected_amp);
    logic [7:0] value;
    logic [7:0] step_low;
    logic [7:0] step_high;
    int cycles;

    write_register(4'h1, 8'(ratio));
    taps_seen = '0;
    write_register(4'h0, 8'b0000_0011);
    repeat (2) @(posedge ref_ck);
    cycles = 2;
    while (!cal_done && !range_err && cycles < 8000) begin
      @(posedge ref_ck);
      cycles++;
    end
    check($sformatf("N = %0d cal_done", ratio), int'(cal_done), 1);
    check($sformatf("N = %0d band", ratio), int'(band), expected_band);
    check($sformatf("N = %0d p", ratio), int'(p), ratio - 16);
    check($sformatf("N = %0d amplitude", ratio), int'(amp), expected_amp);
    $display("calibration_cycles = %0d", cycles);

    read_register(4'hB, value);
    $display("N = %0d lock_index = %0d gm_trim = %0d", ratio, value[7:5], value[4:0]);
    read_register(4'hC, value);
    $display("N = %0d cp_trim = %0d", ratio, value[4:0]);
    read_register(4'hD, step_low);
    read_register(4'hE, step_high);
    $display("N = %0d step = %0d", ratio, {step_high[3:0], step_low});
    $display("N = %0d taps_seen = %b", ratio, taps_seen);

    // Combined mode, then armed, then locked
    check($sformatf("N = %0d pump_en", ratio), int'(pump_en), 1);
    check($sformatf("N = %0d dz_en before near", ratio), int'(dz_en), 0);
    near = 1'b1;
    repeat (100) @(posedge ref_ck);
    check($sformatf("N = %0d lock", ratio), int'(lock), 1);
    check($sformatf("N = %0d dz_en", ratio), int'(dz_en), 1);
  endtask

  initial begin
    logic [7:0] value;

    #1 rst_n = 1'b0;
    repeat (3) @(posedge ref_ck);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_ck);

    // N = 25 and N = 24, each locking above 0.9 V
    calibrate(25, 5, 7);

    // A slip after lock sets lol and the loop recaptures
    @(negedge ref_ck) pump_act = 1'b1;
    @(negedge ref_ck) pump_act = 1'b0;
    repeat (6) @(posedge ref_ck);
    check("slip lol", int'(lol), 1);
    check("slip lock", int'(lock), 0);
    check("slip dz_en", int'(dz_en), 0);
    repeat (100) @(posedge ref_ck);
    check("relock", int'(lock), 1);
    write_register(4'h8, 8'b0000_0010);
    check("lol cleared", int'(lol), 0);

    near = 1'b0;
    calibrate(24, 3, 6);
    near = 1'b0;

    // Band 5 moved 10 MHz up, so N = 25 locks below 0.9 V and the pair is tap 3 and tap 0
    band_shift_mhz[5] = 10.0;
    calibrate(25, 5, 7);
    near = 1'b0;
    band_shift_mhz[5] = 0.0;

    // Band 5 moved 20 MHz down with a flat top misses N = 25 at tap 6; band 6, moved 20 MHz down as well,
    // takes it after its check count and keeps band 5's amplitude code
    band_shift_mhz[5] = -20.0;
    band_shift_mhz[6] = -20.0;
    scale_above = 0.3;
    calibrate(25, 6, 7);
    near = 1'b0;

    // With band 6 moved 100 MHz up instead, the check count lies beyond the scaled step
    band_shift_mhz[6] = 100.0;
    write_register(4'h1, 8'd25);
    write_register(4'h0, 8'b0000_0011);
    repeat (3000) @(posedge ref_ck);
    check("retry miss range_err", int'(range_err), 1);
    check("retry miss band", int'(band), 6);
    check("retry miss pump_en", int'(pump_en), 0);
    band_shift_mhz[5] = 0.0;
    band_shift_mhz[6] = 0.0;
    scale_above = 1.0;

    // No band reaches N = 30
    write_register(4'h1, 8'd30);
    write_register(4'h0, 8'b0000_0011);
    repeat (8000) @(posedge ref_ck);
    check("N = 30 range_err", int'(range_err), 1);
    check("N = 30 cal_done", int'(cal_done), 0);
    check("N = 30 pump_en", int'(pump_en), 0);
    check("N = 30 samp_en", int'(samp_en), 0);
    check("N = 30 cal_en", int'(cal_en), 1);

    // Bad requests raise req_err and change nothing
    check("req_err before", int'(req_err), 0);
    write_register(4'h1, 8'd40);
    check("N = 40 req_err", int'(req_err), 1);
    read_register(4'h1, value);
    check("N = 40 leaves N", int'(value), 30);
    write_register(4'h8, 8'b0001_0000);
    check("req_err cleared", int'(req_err), 0);

    write_register(4'h1, 8'd25);
    write_register(4'h0, 8'b0000_0011);
    repeat (10) @(posedge ref_ck);
    write_register(4'h2, 8'b1000_0001);
    check("override while calibrating req_err", int'(req_err), 1);
    read_register(4'h2, value);
    check("override while calibrating leaves the band register", int'(value), 0);
    read_register(4'h9, value);
    check("calibration still running", int'(value != 8'd0 && value != 8'd15), 1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
