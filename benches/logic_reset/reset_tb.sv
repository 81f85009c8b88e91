// ----------------------------------------------------------------------------
// reset_tb.sv   Unknown outputs of dentil_logic after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 5;
  localparam int RUN_CYCLES   = 200;

  logic       ref_ck = 1'b0;
  logic       rst_n = 1'b1;
  logic       div_c = 1'b0;
  logic       amp_hi = 1'b0;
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

  logic [60:0] outputs;
  logic [60:0] unknown = '0;

  always #5 ref_ck = ~ref_ck;
  always #3.2 div_c = ~div_c;

  assign outputs = {reg_rdata, en, band, amp, gm_trim, cp_trim, vcal, cal_en, dz_en, p, samp_en, pump_en,
                    lock, lol, range_err, cal_done, req_err};

  // Every output bit, sampled at each falling ref_ck edge from the first cycle in reset
  initial begin
    #1 rst_n = 1'b0;
    for (int cycle = 0; cycle < RESET_CYCLES + RUN_CYCLES; cycle++) begin
      @(negedge ref_ck);
      if (cycle == RESET_CYCLES)
        rst_n = 1'b1;
      reg_addr = 4'(cycle);
      #1;
      for (int index = 0; index < 61; index++)
        if (outputs[index] === 1'bx || outputs[index] === 1'bz)
          unknown[index] = 1'b1;
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("sampled_cycles = %0d", RESET_CYCLES + RUN_CYCLES);
    $finish;
  end

endmodule
