* ----------------------------------------------------------------------------
* cml_buffer.spice   Two-stage CML driver for the 100 ohm output
* ----------------------------------------------------------------------------

.subckt cml_buffer osc_p osc_n out_p out_n ibias vdd vss

* Bias mirror
XMB0   ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58           $ unit, 20 uA
XMB1   tail1  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58  m=50    $ 1.0 mA pre-driver
XMB2   tail2  ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58  m=270   $ 5.4 mA output

* Pre-driver
* The load resistors hang from a common 250 ohm drop, so the output pair gates stay below 1.6 V
* and the output pair keeps its drains out of triode with the output low.
XRT    vdd    top    vss  sky130_fd_pr__res_high_po  w=5.73 l=3.1                                              $ 250 ohm level shift
XRP1   top    pre_n  vss  sky130_fd_pr__res_high_po  w=2.85 l=4                                                $ 600 ohm
XRP2   top    pre_p  vss  sky130_fd_pr__res_high_po  w=2.85 l=4
XMP1   pre_n  osc_p  tail1  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.15  nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74  $ lvt for tail headroom at 0.85 V
XMP2   pre_p  osc_n  tail1  vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.15  nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74

* Output pair
XRL1   vdd    out_n  vss  sky130_fd_pr__res_high_po  w=5.73 l=4                                                $ 300 ohm, 43 ohm with the line
XRL2   vdd    out_p  vss  sky130_fd_pr__res_high_po  w=5.73 l=4
XMO1   out_n  pre_p  tail2  vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  nf=8  ad=5.8 as=7.25 pd=42.32 ps=52.9   $ fully switched by 0.7 V a side
XMO2   out_p  pre_n  tail2  vss  sky130_fd_pr__nfet_01v8  w=40  l=0.15  nf=8  ad=5.8 as=7.25 pd=42.32 ps=52.9

* Estimated wire loads
CW1    ibias  vss  5f
CW2    tail1  vss  5f
CW3    tail2  vss  10f
CW4    top    vss  5f
CW5    pre_p  vss  10f
CW6    pre_n  vss  10f
CW7    out_p  vss  20f
CW8    out_n  vss  20f

.ends cml_buffer
