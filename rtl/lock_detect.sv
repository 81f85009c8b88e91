// ----------------------------------------------------------------------------
// lock_detect.sv   Dead-zone arming, lock and loss-of-lock
// ----------------------------------------------------------------------------

module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic run,           // loop released
  input  logic auto_relock,
  input  logic near,          // synchronised
  input  logic pump_act,      // synchronised
  output logic armed,
  output logic lock,
  output logic held,          // slipped after lock with auto-relock off
  output logic lol_set
);

  localparam int HOLD_CYCLES = 32;

  typedef enum logic [2:0] {
    LOCK_OFF,
    LOCK_ACQUIRE,
    LOCK_ARMED,
    LOCK_LOCKED,
    LOCK_HELD
  } lock_state_t;

  lock_state_t state;
  logic [5:0]  cycles;

  assign armed = (state == LOCK_ARMED) || (state == LOCK_LOCKED);
  assign lock  = (state == LOCK_LOCKED);
  assign held  = (state == LOCK_HELD);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= LOCK_OFF;
      cycles  <= '0;
      lol_set <= 1'b0;
    end else begin
      lol_set <= 1'b0;
      if (!run) begin
        state  <= LOCK_OFF;
        cycles <= '0;
      end else begin
        case (state)
          LOCK_OFF: begin
            state  <= LOCK_ACQUIRE;
            cycles <= '0;
          end

          // Combined mode until near has held
          LOCK_ACQUIRE: begin
            if (!near)
              cycles <= '0;
            else if (cycles == 6'(HOLD_CYCLES - 1)) begin
              state  <= LOCK_ARMED;
              cycles <= '0;
            end else
              cycles <= cycles + 1'b1;
          end

          // Any pump_act while armed goes back to combined mode and restarts the near count
          LOCK_ARMED: begin
            if (pump_act) begin
              state  <= LOCK_ACQUIRE;
              cycles <= '0;
            end else if (cycles == 6'(HOLD_CYCLES - 1)) begin
              state  <= LOCK_LOCKED;
              cycles <= '0;
            end else
              cycles <= cycles + 1'b1;
          end

          LOCK_LOCKED: begin
            if (pump_act) begin
              lol_set <= 1'b1;
              cycles  <= '0;
              if (auto_relock)
                state <= LOCK_ACQUIRE;
              else
                state <= LOCK_HELD;
            end
          end

          LOCK_HELD: state <= LOCK_HELD;

          default: state <= LOCK_OFF;
        endcase
      end
    end
  end

endmodule
