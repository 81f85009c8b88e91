// ----------------------------------------------------------------------------
// divider.sv   Sequential unsigned divider, one quotient bit a cycle
// ----------------------------------------------------------------------------

module divider #(
  parameter int NUM_WIDTH = 24,
  parameter int DEN_WIDTH = 13
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [NUM_WIDTH-1:0] numerator,
  input  logic [DEN_WIDTH-1:0] denominator,
  output logic                 done,
  output logic [NUM_WIDTH-1:0] quotient
);

  localparam int STEP_WIDTH = $clog2(NUM_WIDTH + 1);

  logic                  running;
  logic [STEP_WIDTH-1:0] step;
  logic [DEN_WIDTH-1:0] remainder;
  logic [NUM_WIDTH-1:0] dividend;
  logic [DEN_WIDTH-1:0] divisor;
  logic [DEN_WIDTH:0]   trial;
  logic [DEN_WIDTH:0]   shifted;

  assign shifted = {remainder, dividend[NUM_WIDTH-1]};
  assign trial   = shifted - {1'b0, divisor};

  // A zero denominator gives an all-ones quotient
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running   <= 1'b0;
      step      <= '0;
      remainder <= '0;
      dividend  <= '0;
      divisor   <= '0;
      quotient  <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        running   <= 1'b1;
        step      <= '0;
        remainder <= '0;
        dividend  <= numerator;
        divisor   <= denominator;
        quotient  <= '0;
      end else if (running) begin
        dividend <= {dividend[NUM_WIDTH-2:0], 1'b0};
        if (!trial[DEN_WIDTH]) begin
          remainder <= trial[DEN_WIDTH-1:0];
          quotient  <= {quotient[NUM_WIDTH-2:0], 1'b1};
        end else begin
          remainder <= shifted[DEN_WIDTH-1:0];
          quotient  <= {quotient[NUM_WIDTH-2:0], 1'b0};
        end
        step <= step + 1'b1;
        if (step == STEP_WIDTH'(NUM_WIDTH - 1)) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
      end
    end
  end

endmodule
