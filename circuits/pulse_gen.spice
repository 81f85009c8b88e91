* ----------------------------------------------------------------------------
* pulse_gen.spice   Track and gated-Gm pulses from ref_ck
* ----------------------------------------------------------------------------

.subckt pulse_gen ref_ck trk gm_en vdd vss

* Input buffer
XM1    na     ref_ck vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ small load on ref_ck
XM2    na     ref_ck vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM3    a      na     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4    a      na     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58

* Guard delay, a to b
XM5    x1     a      vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ strong driver, so the RC sets the delay
XM6    x1     a      vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.75  l=0.15  nf=1  ad=1.087 as=1.087 pd=8.08 ps=8.08  
XR1    x1     y1     vss    sky130_fd_pr__res_high_po   w=0.35 l=4      $ longer than XR2 to offset the extra gate on the gm_en rise path
XC1    y1     vss    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XM7    b      y1     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8    b      y1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58

* Guard delay, b to c
XM9    x2     b      vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58  
XM10   x2     b      vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.75  l=0.15  nf=1  ad=1.087 as=1.087 pd=8.08 ps=8.08  
XR2    x2     y2     vss    sky130_fd_pr__res_high_po   w=0.35 l=2
XC2    y2     vss    sky130_fd_pr__cap_mim_m3_1  w=3 l=3
XM11   c      y2     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12   c      y2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58

* Track driver
XM13   nb     b      vss    vss  sky130_fd_pr__nfet_01v8  w=0.6   l=0.15  nf=1  ad=0.174 as=0.174 pd=1.78 ps=1.78
XM14   nb     b      vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
XM15   trk    nb     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58      $ four 2/0.15 switch gates
XM16   trk    nb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58

* Gate window, gm_en = NOR(a, c)
* The window is timed against trk, which lags ref_ck by one guard. Its end therefore falls one guard
* before trk rises, which no gate could do against ref_ck itself.
XM17   nc     c      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18   nc     c      vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM19   o      na     mid    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20   mid    nc     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21   o      na     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM22   o      nc     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM23   gm_en  o      vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24   gm_en  o      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends pulse_gen
