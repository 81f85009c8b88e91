// ----------------------------------------------------------------------------
// logic_cosim.sv   dentil_logic on one input and one output vector
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen reorders the ports of the top module, so d_cosim sees exactly two vectors. d_cosim takes
// each vector's bits from the highest down: din[18] is the first input node and dout[41] the first
// output node of the instance.
module logic_cosim (
  input  logic [18:0] din,
  output logic [41:0] dout
);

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

  dentil_logic u_logic (
    .ref_ck    (din[0]),
    .rst_n     (din[1]),
    .div_c     (din[2]),
    .amp_hi    (din[3]),
    .pump_act  (din[4]),
    .near      (din[5]),
    .reg_we    (din[6]),
    .reg_addr  (din[10:7]),
    .reg_wdata (din[18:11]),
    .reg_rdata (reg_rdata),
    .en        (en),
    .band      (band),
    .amp       (amp),
    .gm_trim   (gm_trim),
    .cp_trim   (cp_trim),
    .vcal      (vcal),
    .cal_en    (cal_en),
    .dz_en     (dz_en),
    .p         (p),
    .samp_en   (samp_en),
    .pump_en   (pump_en),
    .lock      (lock),
    .lol       (lol),
    .range_err (range_err),
    .cal_done  (cal_done),
    .req_err   (req_err)
  );

  assign dout = {reg_rdata, req_err, cal_done, range_err, lol, lock, pump_en, samp_en, p, dz_en, cal_en, vcal,
                 cp_trim, gm_trim, amp, band, en};

endmodule
