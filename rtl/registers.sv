// ----------------------------------------------------------------------------
// registers.sv   Control and status registers on ref_ck
// ----------------------------------------------------------------------------

module registers (
  input  logic        clk,
  input  logic        rst_n,

  // Port
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  // Control
  output logic        start,
  output logic        auto_relock,
  output logic [1:0]  mode,
  output logic [4:0]  ratio,
  output logic        band_override,
  output logic [2:0]  band_value,
  output logic        amp_override,
  output logic [3:0]  amp_value,
  output logic        gm_override,
  output logic [4:0]  gm_value,
  output logic        cp_override,
  output logic [4:0]  cp_value,
  output logic [3:0]  bank_exp,
  output logic [3:0]  kvco_exp,

  // Status
  input  logic        calibrating,
  input  logic        lock,
  input  logic        lol_set,
  input  logic        range_err,
  input  logic        cal_done,
  input  logic        gm_clipped,
  input  logic        cp_clipped,
  input  logic [3:0]  state,
  input  logic [2:0]  band,
  input  logic [3:0]  amp,
  input  logic [4:0]  gm_trim,
  input  logic [4:0]  cp_trim,
  input  logic [2:0]  lock_index,
  input  logic [11:0] step,
  output logic        lol,
  output logic        req_err
);

  // ==========================================================================
  // Map
  // ==========================================================================

  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_RATIO     = 4'h1;
  localparam logic [3:0] ADDR_BAND      = 4'h2;
  localparam logic [3:0] ADDR_AMP       = 4'h3;
  localparam logic [3:0] ADDR_GM        = 4'h4;
  localparam logic [3:0] ADDR_CP        = 4'h5;
  localparam logic [3:0] ADDR_WINDOW    = 4'h6;
  localparam logic [3:0] ADDR_FLAGS     = 4'h8;
  localparam logic [3:0] ADDR_STATE     = 4'h9;
  localparam logic [3:0] ADDR_BAND_AMP  = 4'hA;
  localparam logic [3:0] ADDR_GM_TRIM   = 4'hB;
  localparam logic [3:0] ADDR_CP_TRIM   = 4'hC;
  localparam logic [3:0] ADDR_STEP_LOW  = 4'hD;
  localparam logic [3:0] ADDR_STEP_HIGH = 4'hE;

  localparam logic [1:0] MODE_RESERVED  = 2'd3;

  // ==========================================================================
  // Request check
  // ==========================================================================

  logic       bad_request;
  logic [3:0] new_bank_exp;
  logic [3:0] new_kvco_exp;

  assign new_bank_exp = reg_wdata[3:0];
  assign new_kvco_exp = reg_wdata[7:4];

  always_comb begin
    bad_request = 1'b0;
    if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: bad_request = (reg_wdata[3:2] == MODE_RESERVED);
        ADDR_RATIO:   bad_request = (reg_wdata < 8'd16) || (reg_wdata > 8'd31);
        ADDR_BAND,
        ADDR_AMP,
        ADDR_GM,
        ADDR_CP:      bad_request = calibrating;
        ADDR_WINDOW:  bad_request = calibrating || (new_bank_exp < 4'd4) || (new_bank_exp > 4'd8)
                                    || (new_kvco_exp < 4'd8) || (new_kvco_exp > 4'd10);
        default:      bad_request = 1'b0;
      endcase
    end
  end

  // ==========================================================================
  // Writes
  // ==========================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start         <= 1'b0;
      auto_relock   <= 1'b1;
      mode          <= 2'd0;
      ratio         <= 5'd25;
      band_override <= 1'b0;
      band_value    <= 3'd0;
      amp_override  <= 1'b0;
      amp_value     <= 4'd0;
      gm_override   <= 1'b0;
      gm_value      <= 5'd0;
      cp_override   <= 1'b0;
      cp_value      <= 5'd0;
      bank_exp      <= 4'd6;
      kvco_exp      <= 4'd9;
      lol           <= 1'b0;
      req_err       <= 1'b0;
    end else begin
      start <= 1'b0;

      if (bad_request)
        req_err <= 1'b1;
      else if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            start       <= reg_wdata[0];
            auto_relock <= reg_wdata[1];
            mode        <= reg_wdata[3:2];
          end
          ADDR_RATIO:  ratio <= reg_wdata[4:0];
          ADDR_BAND:   {band_override, band_value} <= {reg_wdata[7], reg_wdata[2:0]};
          ADDR_AMP:    {amp_override, amp_value}   <= {reg_wdata[7], reg_wdata[3:0]};
          ADDR_GM:     {gm_override, gm_value}     <= {reg_wdata[7], reg_wdata[4:0]};
          ADDR_CP:     {cp_override, cp_value}     <= {reg_wdata[7], reg_wdata[4:0]};
          ADDR_WINDOW: {kvco_exp, bank_exp}        <= reg_wdata;
          ADDR_FLAGS: begin
            if (reg_wdata[4])
              req_err <= 1'b0;
          end
          default: ;
        endcase
      end

      // A slip in the same cycle as the clearing write wins
      if (lol_set)
        lol <= 1'b1;
      else if (reg_we && reg_addr == ADDR_FLAGS && reg_wdata[1])
        lol <= 1'b0;
    end
  end

  // ==========================================================================
  // Reads
  // ==========================================================================

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:   reg_rdata = {4'd0, mode, auto_relock, 1'b0};
      ADDR_RATIO:     reg_rdata = {3'd0, ratio};
      ADDR_BAND:      reg_rdata = {band_override, 4'd0, band_value};
      ADDR_AMP:       reg_rdata = {amp_override, 3'd0, amp_value};
      ADDR_GM:        reg_rdata = {gm_override, 2'd0, gm_value};
      ADDR_CP:        reg_rdata = {cp_override, 2'd0, cp_value};
      ADDR_WINDOW:    reg_rdata = {kvco_exp, bank_exp};
      ADDR_FLAGS:     reg_rdata = {calibrating, cp_clipped, gm_clipped, req_err, cal_done, range_err, lol, lock};
      ADDR_STATE:     reg_rdata = {4'd0, state};
      ADDR_BAND_AMP:  reg_rdata = {amp, 1'b0, band};
      ADDR_GM_TRIM:   reg_rdata = {lock_index, gm_trim};
      ADDR_CP_TRIM:   reg_rdata = {3'd0, cp_trim};
      ADDR_STEP_LOW:  reg_rdata = step[7:0];
      ADDR_STEP_HIGH: reg_rdata = {4'd0, step[11:8]};
      default:        reg_rdata = 8'd0;
    endcase
  end

endmodule
