// ----------------------------------------------------------------------------
// trim_tb.sv   Every entry of the generated trim table
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_tb;

  logic [5:0] step_index;
  logic [3:0] p;
  logic [4:0] gm_code;
  logic [4:0] cp_code;
  logic       gm_clipped;
  logic       cp_clipped;

  trim_table dut (.*);

  initial begin
    for (int step = 0; step < 64; step++)
      for (int ratio = 0; ratio < 16; ratio++) begin
        step_index = 6'(step);
        p          = 4'(ratio);
        #1 $display("entry %0d %0d %0d %0d %0d %0d", step, ratio, gm_code, cp_code, gm_clipped, cp_clipped);
      end
    $finish;
  end

endmodule
