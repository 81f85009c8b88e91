* ----------------------------------------------------------------------------
* ref_buffer.spice   Crystal sine squarer, AC coupled
* ----------------------------------------------------------------------------

.subckt ref_buffer ref_in ref_ck vdd vss

* Input coupling and bias
XCC    ref_in gate   sky130_fd_pr__cap_mim_m3_1  w=30 l=30                                                   $ 1.8 pF, >> gate load
XRB    gate   bias   vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=150                                         $ about 870 kohm, corner 0.1 MHz

* The gate is biased from a shorted replica of the first inverter, not from its own output, so the
* trip point and the bias track at every corner and the duty does not move with the output average.
* Replica and XM1/XM2 use the same unit device (m=16 there) because the kit bins threshold by width.
XMR1   bias   bias   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ replica, 1/16 of XM1
XMR2   bias   bias   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58
XCB    bias   vss    sky130_fd_pr__cap_mim_m3_1  w=10 l=10                                                   $ replica noise filter

* Input inverter
XM1    s1     gate   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  m=16  $ class A at the bias point, sized for noise
XM2    s1     gate   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58  m=16

* Sharpening chain
XM3    s2     s1     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ light load on s1
XM4    s2     s1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58
XM5    s3     s2     vss    vss  sky130_fd_pr__nfet_01v8  w=1.2   l=0.15  nf=1  ad=0.348 as=0.348 pd=2.98 ps=2.98
XM6    s3     s2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58

* Output driver
XM7    ref_ck s3     vss    vss  sky130_fd_pr__nfet_01v8  w=3     l=0.15  nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58      $ < 60 ps into about 40 fF
XM8    ref_ck s3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=7.5   l=0.15  nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58

* Estimated wire loads
CW1    gate   vss  10f
CW2    bias   vss  5f
CW3    s1     vss  10f
CW4    s2     vss  5f
CW5    s3     vss  5f
CW6    ref_ck vss  10f

.ends ref_buffer
