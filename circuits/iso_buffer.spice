* ----------------------------------------------------------------------------
* iso_buffer.spice   Tank to sampler isolation buffer
* ----------------------------------------------------------------------------

.subckt iso_buffer osc_p osc_n vs_p vs_n ibias vdd vss

* Bias mirror
XMB1  ibias      ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=2     l=0.25  nf=1   ad=0.58   as=0.58   pd=4.58    ps=4.58    $ 20 uA from the constant-gm bias
XMT1  vs_p       ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=128   l=0.25  nf=16  ad=18.56  as=20.88  pd=132.64  ps=149.22  $ 1.6 mA, twice the peak load current at vs
XMT2  vs_n       ibias      vss        vss  sky130_fd_pr__nfet_01v8      w=128   l=0.25  nf=16  ad=18.56  as=20.88  pd=132.64  ps=149.22

* Coupling and gate bias
* The series MIM is large against the gate's own capacitance, so the divider
* stays near 0.93 and follows the MIM ratio. The top plate faces the gate to keep
* the bottom plate's substrate capacitance off the divider.
XCS1  gate_p     osc_p      sky130_fd_pr__cap_mim_m3_1  w=13  l=13  $ 340 fF
XCS2  gate_n     osc_n      sky130_fd_pr__cap_mim_m3_1  w=13  l=13
XRG1  vdd        gate_p     vss             sky130_fd_pr__res_high_po     w=0.35  l=12  $ 12 kohm, corner near 35 MHz
XRG2  vdd        gate_n     vss             sky130_fd_pr__res_high_po     w=0.35  l=12

* Followers
* The gates sit at vdd and swing up to 0.47 V above it. Gate to drain stays below
* threshold, so the followers remain saturated at the peak.
XMF1  vdd        gate_p     vs_p       vss  sky130_fd_pr__nfet_01v8_lvt  w=44    l=0.15  nf=10  ad=7.656  as=6.38   pd=56.28   ps=46.9    $ lvt for the output common mode
XMF2  vdd        gate_n     vs_n       vss  sky130_fd_pr__nfet_01v8_lvt  w=44    l=0.15  nf=10  ad=7.656  as=6.38   pd=56.28   ps=46.9

.ends iso_buffer
