// ----------------------------------------------------------------------------
// cal_counter.sv   Divided-clock counter for band and Kvco calibration
// ----------------------------------------------------------------------------

module cal_counter #(
  parameter int COUNT_WIDTH = 12
) (
  input  logic                   ref_ck,
  input  logic                   rst_n,        // ref_ck domain, already synchronised
  input  logic                   rst_async_n,  // raw reset for the div_c domain
  input  logic                   div_c,
  input  logic                   start,
  input  logic [3:0]             window_exp,   // window of 2^window_exp reference cycles
  output logic                   done,
  output logic [COUNT_WIDTH-1:0] count
);

  localparam int DRAIN_LIMIT = 15;

  // ==========================================================================
  // div_c domain
  // ==========================================================================

  logic                   div_rst_n;
  logic                   gate;
  logic                   gate_sync;
  logic                   gate_last;
  logic [COUNT_WIDTH-1:0] div_count;

  reset_sync u_div_reset (
    .clk        (div_c),
    .rst_n      (rst_async_n),
    .rst_sync_n (div_rst_n)
  );

  sync_bit u_gate_sync (
    .clk   (div_c),
    .rst_n (div_rst_n),
    .d     (gate),
    .q     (gate_sync)
  );

  // The count starts at 1 on the first edge seen inside the window, so it equals the number of
  // div_c edges that found the synchronised gate high.
  always_ff @(posedge div_c or negedge div_rst_n) begin
    if (!div_rst_n) begin
      gate_last <= 1'b0;
      div_count <= '0;
    end else begin
      gate_last <= gate_sync;
      if (gate_sync && !gate_last)
        div_count <= COUNT_WIDTH'(1);
      else if (gate_sync && div_count != '1)
        div_count <= div_count + 1'b1;
    end
  end

  // ==========================================================================
  // ref_ck domain
  // ==========================================================================

  typedef enum logic [1:0] {
    COUNT_IDLE,
    COUNT_GATE,
    COUNT_DRAIN
  } count_state_t;

  count_state_t state;
  logic         busy_sync;
  logic         answered;
  logic [10:0]  cycles;
  logic [10:0]  window_last;

  // gate_sync doubles as the busy flag of the div_c side
  sync_bit u_busy_sync (
    .clk   (ref_ck),
    .rst_n (rst_n),
    .d     (gate_sync),
    .q     (busy_sync)
  );

  assign window_last = 11'((12'd1 << window_exp) - 12'd1);

  // Gate, then drain until the div_c side has stopped
  // count is captured only after busy has fallen back through both synchronisers, so the div_c
  // counter is frozen and the bus is static when it is sampled (false path in timing).
  always_ff @(posedge ref_ck or negedge rst_n) begin
    if (!rst_n) begin
      state    <= COUNT_IDLE;
      gate     <= 1'b0;
      answered <= 1'b0;
      cycles   <= '0;
      done     <= 1'b0;
      count    <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        COUNT_IDLE: begin
          if (start) begin
            state    <= COUNT_GATE;
            gate     <= 1'b1;
            answered <= 1'b0;
            cycles   <= '0;
          end
        end

        COUNT_GATE: begin
          answered <= answered | busy_sync;
          cycles   <= cycles + 1'b1;
          if (cycles == window_last) begin
            state  <= COUNT_DRAIN;
            gate   <= 1'b0;
            cycles <= '0;
          end
        end

        COUNT_DRAIN: begin
          cycles <= cycles + 1'b1;
          if (!answered) begin
            state <= COUNT_IDLE;
            done  <= 1'b1;
            count <= '0;
          end else if (cycles >= 11'd2 && !busy_sync) begin
            state <= COUNT_IDLE;
            done  <= 1'b1;
            count <= div_count;
          end else if (cycles == 11'(DRAIN_LIMIT)) begin
            state <= COUNT_IDLE;
            done  <= 1'b1;
            count <= '0;
          end
        end

        default: state <= COUNT_IDLE;
      endcase
    end
  end

endmodule
