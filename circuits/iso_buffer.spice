* ----------------------------------------------------------------------------
* iso_buffer.spice   Tank to sampler isolation buffer
* ----------------------------------------------------------------------------

.subckt iso_buffer osc_p osc_n vs_p vs_n ibias vdd vss

* Bias mirror
XMB1  ibias      ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=4     l=0.5   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ 20 uA from the constant-gm bias
XMT1  tail_p     ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=220   l=0.5   nf=22 ad=31.9   as=34.8   pd=226.4  ps=247  $ 1.1 mA a side for 0.75 V across the hold caps
XMT2  tail_n     ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=220   l=0.5   nf=22 ad=31.9   as=34.8   pd=226.4  ps=247

* Capacitive attenuator
* The tank swings 0.5 V a side, more than the pair can take between its tail and
* its loads on 1.8 V. The series MIM and the gate form a divider of about one half,
* which also keeps the load on the tank under 30 fF.
XCS1  osc_p      gate_p     sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5  $ 60 fF series
XCS2  osc_n      gate_n     sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5
XCP1  gate_p     vss        sky130_fd_pr__cap_mim_m3_1  w=2  l=2  $ 8 fF shunt beside the gate
XCP2  gate_n     vss        sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* Gate bias, 0.97 V
XRD1  vdd        gate_cm    vss             sky130_fd_pr__res_high_po     w=0.35  l=64  $ 12 uA divider
XRD2  gate_cm    vss        vss             sky130_fd_pr__res_high_po     w=0.35  l=76
XRG1  gate_cm    gate_p     vss             sky130_fd_pr__res_xhigh_po    w=0.35  l=40  $ with the divider a corner near 20 MHz
XRG2  gate_cm    gate_n     vss             sky130_fd_pr__res_xhigh_po    w=0.35  l=40

* Input pair
* Wired crossed so that vs_p - vs_n follows osc_p - osc_n.
XMA1  vs_n       gate_p     tail_p     vss  sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15  nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9  $ lvt for tail headroom
XMA2  vs_p       gate_n     tail_n     vss  sky130_fd_pr__nfet_01v8_lvt  w=32    l=0.15  nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9
XRS   tail_p     tail_n     vss             sky130_fd_pr__res_high_po     w=2.85  l=0.6

* Loads
XRL1  vdd        vs_p       vss             sky130_fd_pr__res_high_po     w=2.85  l=4.65  $ gm R sets the gain, output CM 1.1 V
XRL2  vdd        vs_n       vss             sky130_fd_pr__res_high_po     w=2.85  l=4.65

* Estimated wire loads
CW1   vs_p       vss  10f
CW2   vs_n       vss  10f
CW3   tail_p     vss  5f
CW4   tail_n     vss  5f
CW5   gate_p     vss  5f
CW6   gate_n     vss  5f
CW7   gate_cm    vss  5f
CW8   ibias      vss  5f

.ends iso_buffer
