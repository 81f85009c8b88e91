* ----------------------------------------------------------------------------
* pfd_dz.spice   Dead-zone phase-frequency detector, custom gates
* ----------------------------------------------------------------------------

.subckt pfd_dz ref_ck div_e div_c div_l dz_en up dn pump_act near vdd vss

* Replica of the divider clock path
XMR1P  rep1     ref_ck   vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ squarer and flop stages, delay set by the load
XMR1N  rep1     ref_ck   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2P  rep2     rep1     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2N  rep2     rep1     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3P  rep3     rep2     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3N  rep3     rep2     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4P  rep4     rep3     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4N  rep4     rep3     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5P  rep5     rep4     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5N  rep5     rep4     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6P  rep6     hold     vdd      vdd  sky130_fd_pr__pfet_01v8  w=2.52  l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62      $ as the tap buffer ahead of it
XMR6N  rep6     hold     vss      vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMR7P  ref_rep  rep6     vdd      vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ as the div_c buffer
XMR7N  ref_rep  rep6     vss      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Replica of the hold path
XRH    rep5     hold     vss      sky130_fd_pr__res_high_po   w=0.35  l=1                                        $ passives, as the buffer's load pole
XCH    hold     vss               sky130_fd_pr__cap_mim_m3_1  w=1     l=1

* Reference flop, set by ref_rep
XMUC1  uc_t     rst      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUC2  uc_a     ref_rep  uc_t     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUC3  uc_a     rst      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUC4  up_cb    uc_a     vdd      vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ same size and load on all three clocks
XMUC5  up_cb    ref_rep  uc_s     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUC6  uc_s     uc_a     vss      vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Divider flops, set by div_c and div_e
XMDC1  dc_t     rst      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC2  dc_a     div_c    dc_t     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC3  dc_a     rst      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDC4  dn_cb    dc_a     vdd      vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDC5  dn_cb    div_c    dc_s     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDC6  dc_s     dc_a     vss      vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDE1  de_t     rst      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDE2  de_a     div_e    de_t     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDE3  de_a     rst      vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDE4  dn_eb    de_a     vdd      vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDE5  dn_eb    div_e    de_s     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDE6  de_s     de_a     vss      vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Reset after both centre flops are set
XMB1   both_t   up_cb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2   both     dn_cb    both_t   vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB3   both     up_cb    vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4   both     dn_cb    vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5   rst_b    both     vdd      vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMB6   rst_b    both     vss      vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7   rst      rst_b    vdd      vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ three flops
XMB8   rst      rst_b    vss      vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Inverted copies
XMI1   up_c     up_cb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2   up_c     up_cb    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3   dn_e     dn_eb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ long channel covers the flag setup time
XMI4   dn_e     dn_eb    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5   div_lb   div_l    vdd      vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ stands in for the flop ahead of dn_e
XMI6   div_lb   div_l    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI7   div_ld   div_lb   vdd      vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ sets the late edge against the flag hold time
XMI8   div_ld   div_lb   vss      vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Early flag, up_c sampled by the div_e flop
XMEF1  ef_t     up_cb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEF2  ef_x     dn_e     ef_t     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEF3  ef_x     up_cb    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEF4  ef_y     dn_e     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEF5  ef_y     ef_x     ef_u     vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMEF6  ef_u     dn_e     vss      vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMEF7  early    ef_y     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEF8  early    dn_e     ef_v     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ weak, so the output barely dips as y discharges
XMEF9  ef_v     ef_y     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Late flag, dn_c without up_c sampled at div_l
XMLF1  lf_t     up_c     vdd      vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ three in series charge x within the tap gap
XMLF2  lf_r     dn_cb    lf_t     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLF3  lf_x     div_ld   lf_r     vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLF0  lf_x     up_c     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFA  lf_x     dn_cb    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLF4  lf_y     div_ld   vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLF5  lf_y     lf_x     lf_u     vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMLF6  lf_u     div_ld   vss      vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMLF7  late     lf_y     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLF8  late     div_ld   lf_v     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ weak, so the output barely dips as y discharges
XMLF9  lf_v     lf_y     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Near flag
XMN1   first    up_cb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=0.25 ad=0.232 as=0.232 pd=2.18 ps=2.18      $ sets the near window
XMN2   first    dn_cb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18      $ shorter, as the reset NOR is slower when dn_cb leads
XMN3   first    up_cb    near_m   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4   near_m   dn_cb    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNF1  nf_t     first    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF2  nf_x     both     nf_t     vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNFB  nf_x     rst_b    nf_w     vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ first rises just after both, so x is held while rst_b is low
XMNF3  nf_w     first    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ on the rail side, so x shares no charge with nf_w
XMNF4  nf_y     both     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF5  nf_y     nf_x     nf_u     vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNF6  nf_u     both     vss      vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNF7  near     nf_y     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF8  near     both     nf_v     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ weak, so the output barely dips as y discharges
XMNF9  nf_v     nf_y     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pump activity and dead-zone gates
XMA1   act_t    early    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMA2   act_b    late     act_t    vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMA3   act_b    early    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4   act_b    late     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA5   pump_act act_b    vdd      vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA6   pump_act act_b    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1   gate_e   early    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ drives six output gates
XMG2   gate_e   dz_en    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMG3   gate_e   early    gate_es  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG4   gate_es  dz_en    vss      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5   gate_l   late     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMG6   gate_l   dz_en    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMG7   gate_l   div_ld   vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMG8   gate_l   late     gate_ls  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ three in series
XMG9   gate_ls  dz_en    gate_lt  vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMGA   gate_lt  div_ld   vss      vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Output up
XMU1   up_t     up_cb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ two in series into the pump driver
XMU2   up       dz_en    up_t     vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU3   up       act_b    up_t     vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMU4   up       up_cb    vss      vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU5   up       dz_en    up_s     vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMU6   up_s     act_b    vss      vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Output dn
XMD1   dn       dn_cb    dn_p1    vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58          $ two in series into the pump driver
XMD2   dn_p1    dz_en    vdd      vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3   dn       dn_eb    dn_p2    vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD4   dn_p2    gate_e   vdd      vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD5   dn       dn_cb    dn_p3    vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD6   dn_p3    gate_l   vdd      vdd  sky130_fd_pr__pfet_01v8  w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD7   dn       dn_cb    dn_s1    vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58        $ three in series
XMD8   dn       dz_en    dn_s1    vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMD9   dn_s1    dn_eb    dn_s2    vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMDA   dn_s1    gate_e   dn_s2    vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMDB   dn_s2    dn_cb    vss      vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMDC   dn_s2    gate_l   vss      vss  sky130_fd_pr__nfet_01v8  w=4.5   l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* Estimated wire loads
CW1    dn        vss  20f
CW2    dn_cb     vss  8f
CW3    near      vss  20f
CW4    pump_act  vss  20f
CW5    rep1      vss  8f
CW6    rep2      vss  8f
CW7    rep3      vss  8f
CW8    rep4      vss  8f
CW9    rep5      vss  8f
CW10   rst       vss  10f
CW11   up        vss  20f
CW12   up_cb     vss  8f
CW13   act_b     vss  5f
CW14   act_t     vss  5f
CW15   both      vss  5f
CW16   both_t    vss  5f
CW17   dc_a      vss  5f
CW18   dc_s      vss  5f
CW19   dc_t      vss  5f
CW20   de_a      vss  5f
CW21   de_s      vss  5f
CW22   de_t      vss  5f
CW23   div_lb    vss  5f
CW24   div_ld    vss  5f
CW25   dn_e      vss  5f
CW26   dn_eb     vss  5f
CW27   dn_p1     vss  5f
CW28   dn_p2     vss  5f
CW29   dn_p3     vss  5f
CW30   dn_s1     vss  5f
CW31   dn_s2     vss  5f
CW32   early     vss  5f
CW33   ef_t      vss  5f
CW34   ef_u      vss  5f
CW35   ef_v      vss  5f
CW36   ef_x      vss  5f
CW37   ef_y      vss  5f
CW38   first     vss  5f
CW39   gate_e    vss  5f
CW40   gate_es   vss  5f
CW41   gate_l    vss  5f
CW42   gate_ls   vss  5f
CW43   gate_lt   vss  5f
CW44   late      vss  5f
CW45   lf_r      vss  5f
CW46   lf_t      vss  5f
CW47   lf_u      vss  5f
CW48   lf_v      vss  5f
CW49   lf_x      vss  5f
CW50   lf_y      vss  5f
CW51   near_m    vss  5f
CW52   nf_t      vss  5f
CW53   nf_u      vss  5f
CW54   nf_v      vss  5f
CW55   nf_x      vss  5f
CW56   nf_y      vss  5f
CW57   ref_rep   vss  5f
CW58   rep6      vss  5f
CW59   rst_b     vss  5f
CW60   uc_a      vss  5f
CW61   uc_s      vss  5f
CW62   uc_t      vss  5f
CW63   up_c      vss  5f
CW64   up_s      vss  5f
CW65   up_t      vss  5f
CW66   nf_w      vss  5f
CW67   hold      vss  5f

.ends pfd_dz
