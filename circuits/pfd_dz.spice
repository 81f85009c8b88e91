* ----------------------------------------------------------------------------
* pfd_dz.spice   Dead-zone phase-frequency detector from kit cells
* ----------------------------------------------------------------------------

.subckt pfd_dz ref_ck div_e div_c div_l dz_en up dn pump_act near vdd vss

* Clock inputs
XBR     ref_ck   vss vss vdd vdd  ref_b    sky130_fd_sc_hd__clkbuf_2
XBE     div_e    vss vss vdd vdd  div_e_b  sky130_fd_sc_hd__clkbuf_2
XBC     div_c    vss vss vdd vdd  div_c_b  sky130_fd_sc_hd__clkbuf_2
XBL     div_l    vss vss vdd vdd  div_l_b  sky130_fd_sc_hd__clkbuf_2

* Centre detector, ref_ck fall against div_c rise
XFUC    ref_b    vdd rst_c  vss vss vdd vdd  up_c   sky130_fd_sc_hd__dfrtn_1
XFDC    div_c_b  vdd rst_c  vss vss vdd vdd  dn_c   sky130_fd_sc_hd__dfrtp_1
XRC     up_c     dn_c   vss vss vdd vdd  rst_c_n  sky130_fd_sc_hd__nand2_1
XDC     rst_c_n  vss vss vdd vdd  rst_c    sky130_fd_sc_hd__buf_1

* Early detector, ref_ck fall against div_e rise
* The div_e flop is released one buffer later than the ref_ck flop, so up_e
* always falls first and the dead-zone up gate cannot glitch at reset.
XFUE    ref_b    vdd rst_e  vss vss vdd vdd  up_e   sky130_fd_sc_hd__dfrtn_1
XFDE    div_e_b  vdd rst_e2 vss vss vdd vdd  dn_e   sky130_fd_sc_hd__dfrtp_1
XRE     up_e     dn_e   vss vss vdd vdd  rst_e_n  sky130_fd_sc_hd__nand2_1
XDE     rst_e_n  vss vss vdd vdd  rst_e    sky130_fd_sc_hd__buf_1
XDE2    rst_e    vss vss vdd vdd  rst_e2   sky130_fd_sc_hd__buf_1

* Late detector, div_l rise against ref_ck fall
XFUL    ref_b    vdd rst_l2 vss vss vdd vdd  up_l   sky130_fd_sc_hd__dfrtn_1
XFDL    div_l_b  vdd rst_l  vss vss vdd vdd  dn_l   sky130_fd_sc_hd__dfrtp_1
XRL     up_l     dn_l   vss vss vdd vdd  rst_l_n  sky130_fd_sc_hd__nand2_1
XDL     rst_l_n  vss vss vdd vdd  rst_l    sky130_fd_sc_hd__buf_1
XDL2    rst_l    vss vss vdd vdd  rst_l2   sky130_fd_sc_hd__buf_1

* First-edge pulses, each caught in a latch that the detector reset clears
* A pulse only as wide as the error dies in the gates near the dead-zone edge,
* so each latch stretches it to the reset. The latecomer side then sends its own
* reset-length pulse, which cancels the stretch in the net pump charge. The
* latecomer is inverted outside the gate to widen the pulse by one inverter
* delay rather than narrow it, as the kit's and2b would.
XVE     dn_e     vss vss vdd vdd  dn_e_n   sky130_fd_sc_hd__clkinv_1
XGU     up_e     dn_e_n vss vss vdd vdd  up_first sky130_fd_sc_hd__and2_1
XCE     rst_e2   vss vss vdd vdd  clr_e    sky130_fd_sc_hd__clkinv_1
XLE1    clr_e    early_n vss vss vdd vdd  early   sky130_fd_sc_hd__nor2_1
XLE2    up_first early  vss vss vdd vdd  early_n  sky130_fd_sc_hd__nor2_1
XVL     up_l     vss vss vdd vdd  up_l_n   sky130_fd_sc_hd__clkinv_1
XGD     dn_l     up_l_n vss vss vdd vdd  dn_first sky130_fd_sc_hd__and2_1
XCL     rst_l2   vss vss vdd vdd  clr_l    sky130_fd_sc_hd__clkinv_1
XLL1    clr_l    late_n vss vss vdd vdd  late     sky130_fd_sc_hd__nor2_1
XLL2    dn_first late   vss vss vdd vdd  late_n   sky130_fd_sc_hd__nor2_1

* Dead-zone outputs
XKE     dn_e     early  vss vss vdd vdd  dn_comp  sky130_fd_sc_hd__and2_1
XKL     up_l     late   vss vss vdd vdd  up_comp  sky130_fd_sc_hd__and2_1
XOU     early    up_comp vss vss vdd vdd  up_dz   sky130_fd_sc_hd__or2_1
XOD     late     dn_comp vss vss vdd vdd  dn_dz   sky130_fd_sc_hd__or2_1

* Pump activity, sampled from the latches one buffer before they clear
XQE     rst_e    vss vss vdd vdd  req_e    sky130_fd_sc_hd__clkinv_1
XQL     rst_l    vss vss vdd vdd  req_l    sky130_fd_sc_hd__clkinv_1
XAE     req_e    early  vss vss vdd vdd  act_e    sky130_fd_sc_hd__dfxtp_1
XAL     req_l    late   vss vss vdd vdd  act_l    sky130_fd_sc_hd__dfxtp_1
XGA     act_e    act_l  vss vss vdd vdd  pump_act sky130_fd_sc_hd__or2_1

* Near detector, each centre pulse against its own delayed copy
* One inverter plus the flop setup sets the near threshold, so the sampled
* copies are inverted and near is the AND of the two close flags.
XNDU    up_c     vss vss vdd vdd  up_c_d   sky130_fd_sc_hd__clkinv_1
XNDD    dn_c     vss vss vdd vdd  dn_c_d   sky130_fd_sc_hd__clkinv_1
XNE     dn_c     up_c_d vss vss vdd vdd  close_e  sky130_fd_sc_hd__dfxtp_1
XNL     up_c     dn_c_d vss vss vdd vdd  close_l  sky130_fd_sc_hd__dfxtp_1
XGN     close_e  close_l vss vss vdd vdd  near    sky130_fd_sc_hd__and2_1

* Output select
XMU     up_c     up_dz  dz_en vss vss vdd vdd  up  sky130_fd_sc_hd__mux2_4
XMD     dn_c     dn_dz  dz_en vss vss vdd vdd  dn  sky130_fd_sc_hd__mux2_4

* Estimated wire loads
CW1     ref_b    vss  10f
CW2     div_e_b  vss  5f
CW3     div_c_b  vss  5f
CW4     div_l_b  vss  5f
CW5     up_c     vss  10f
CW6     dn_c     vss  10f
CW7     rst_c_n  vss  5f
CW8     rst_c    vss  5f
CW9     up_e     vss  5f
CW10    dn_e     vss  5f
CW11    rst_e_n  vss  5f
CW12    rst_e    vss  5f
CW13    rst_e2   vss  5f
CW14    up_l     vss  5f
CW15    dn_l     vss  5f
CW16    rst_l_n  vss  5f
CW17    rst_l    vss  5f
CW18    rst_l2   vss  5f
CW19    up_dz    vss  5f
CW20    dn_dz    vss  5f
CW31    up_first vss  5f
CW32    dn_first vss  5f
CW33    clr_e    vss  5f
CW34    clr_l    vss  5f
CW35    early    vss  5f
CW36    early_n  vss  5f
CW37    late     vss  5f
CW38    late_n   vss  5f
CW39    dn_comp  vss  5f
CW40    up_comp  vss  5f
CW41    req_e    vss  5f
CW42    req_l    vss  5f
CW43    dn_e_n   vss  5f
CW44    up_l_n   vss  5f
CW21    act_e    vss  5f
CW22    act_l    vss  5f
CW23    up_c_d   vss  5f
CW24    dn_c_d   vss  5f
CW25    close_e  vss  5f
CW26    close_l  vss  5f
CW27    up       vss  20f
CW28    dn       vss  20f
CW29    pump_act vss  20f
CW30    near     vss  20f

.ends pfd_dz
