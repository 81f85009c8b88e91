// ----------------------------------------------------------------------------
// trim_tb.sv   Every entry of the generated trim table
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_tb;

  logic [5:0] span_index;
  logic [2:0] lock_index;
  logic [3:0] p;
  logic [4:0] gm_code;
  logic [4:0] cp_code;
  logic       gm_clipped;
  logic       cp_clipped;

  logic [2:0] tap;
  logic [7:0] threshold;

  trim_table dut (.*);
  tap_thresholds edges (.*);

  initial begin
    for (int span = 0; span < 64; span++)
      for (int index = 0; index < 8; index++)
        for (int ratio = 0; ratio < 16; ratio++) begin
          span_index = 6'(span);
          lock_index = 3'(index);
          p          = 4'(ratio);
          #1 $display("entry %0d %0d %0d %0d %0d %0d %0d", span, index, ratio, gm_code, cp_code, gm_clipped,
                      cp_clipped);
        end
    for (int index = 0; index < 8; index++) begin
      tap = 3'(index);
      #1 $display("edge %0d %0d", index, threshold);
    end
    $finish;
  end

endmodule
