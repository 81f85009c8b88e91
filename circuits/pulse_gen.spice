* ----------------------------------------------------------------------------
* pulse_gen.spice   Track and gated-Gm pulses from ref_ck
* ----------------------------------------------------------------------------

.subckt pulse_gen ref_ck trk gm_en vdd vss

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

XM1    na     ref_ck vss    vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ small load on ref_ck
XM2    na     ref_ck vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM3    a      na     vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4    a      na     vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58

* ----------------------------------------------------------------------------
* Ramp driver
* ----------------------------------------------------------------------------

* The ramp switches and the comparator clears load their gates with drains that swing as p1 and p2
* settle after the start. They take their own copy of the buffer so that the track path carries the
* same load in every cycle.
XM39   nar    ref_ck vss    vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as XM1, small load on ref_ck
XM40   nar    ref_ck vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM41   ar     nar    vss    vss  sky130_fd_pr__nfet_01v8       w=0.6   l=0.15  nf=1  ad=0.174 as=0.174 pd=1.78 ps=1.78    $ lighter than XM3, keeps the window end where a had it
XM42   ar     nar    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* Track path, a to trk
* ----------------------------------------------------------------------------

XM5    x1     a      vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6    x1     a      vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58
XR1    x1     y1     vss         sky130_fd_pr__res_high_po     w=0.35  l=11
XC1    y1     vss                sky130_fd_pr__cap_mim_m3_1    w=4.3   l=4.3        $ sets the trk delay, guards balanced at tt
XM7    b      y1     vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8    b      y1     vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58
XM13   nb     b      vss    vss  sky130_fd_pr__nfet_01v8       w=0.6   l=0.15  nf=1  ad=0.174 as=0.174 pd=1.78 ps=1.78
XM14   nb     b      vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
XM15   trk    nb     vss    vss  sky130_fd_pr__nfet_01v8       w=2     l=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58    $ four 2/0.15 switch gates
XM16   trk    nb     vdd    vdd  sky130_fd_pr__pfet_01v8       w=5     l=0.15  nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
XM43   nbr    b      vss    vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ copy of nb for the p1 clear, one small gate
XM44   nbr    b      vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* ----------------------------------------------------------------------------
* Window ramps
* ----------------------------------------------------------------------------

* The reference ramp p1 charges through XM11 and XR2 while ref_ck is high and holds while it is low.
* The window ramp p2 charges through XM10 and XR3, a matched pair, from the falling edge. The two
* meet after (C3 / C2) of a half period, so the window start is a capacitor ratio of the period.
XM11   s1     nar    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58    $ matches XM10
XR2    s1     p1     vss         sky130_fd_pr__res_high_po     w=0.35  l=11
XC2    p1     vss                sky130_fd_pr__cap_mim_m3_1    w=11    l=11
XM12   p1     gm_en  vss    vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ clears p1 inside the window

* p1 is also cleared for the first guard after each rising edge (ar high, b still low). Without it a start
* with p1 at vdd never opens a window, and so never clears p1.
XM37   p1     ar     rs     vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38   rs     nbr    vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

XM9    p2d    ar     vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10   p2d    ar     vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3    p2d    p2     vss         sky130_fd_pr__res_high_po     w=0.35  l=11
XC3    p2     vss                sky130_fd_pr__cap_mim_m3_1    w=2.2   l=2.2        $ about two thirds of p2, the rest is the pair gate and route

* ----------------------------------------------------------------------------
* Comparator, armed from the falling edge of ref_ck until the window opens
* ----------------------------------------------------------------------------

* Both pair drains sit on diode loads, so the pair stays symmetric over the span of p1 (about 1.0 V at
* ss_hot to 1.5 V at ff_cold) and cmp rises where p2 meets p1.
XM17   da     p1     tail   vss  sky130_fd_pr__nfet_01v8_lvt   w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
XM18   db     p2     tail   vss  sky130_fd_pr__nfet_01v8_lvt   w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
XM19   da     da     vdd    vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15  nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
XM20   db     db     vdd    vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15  nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
XM33   x      da     vdd    vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15  nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
XM34   cmp    db     vdd    vdd  sky130_fd_pr__pfet_01v8       w=3     l=0.15  nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
XM35   x      x      vss    vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
XM36   cmp    x      vss    vss  sky130_fd_pr__nfet_01v8       w=1.5   l=0.15  nf=1  ad=0.435 as=0.435 pd=3.58 ps=3.58
XM21   tail   nar    arm    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.35  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31   arm    o      vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.35  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58    $ off once gm_en rises, to save power
XM22   cmp    ar     vss    vss  sky130_fd_pr__nfet_01v8       w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ clears cmp while ref_ck is high
XM32   cmp    o      vdd    vdd  sky130_fd_pr__pfet_01v8       w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ holds cmp high inside the window

* ----------------------------------------------------------------------------
* Window gate, gm_en = p2d AND cmp
* ----------------------------------------------------------------------------

* p2d falls with the rising edge of ref_ck, three gates in, so the window start and end see the same
* buffer delay and only the comparator stands outside the ratio.
XM25   o      cmp    mid    vss  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM26   mid    p2d    vss    vss  sky130_fd_pr__nfet_01v8       w=1.68  l=0.15  nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM27   o      p2d    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM28   o      cmp    vdd    vdd  sky130_fd_pr__pfet_01v8       w=1.05  l=0.15  nf=1  ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XM29   gm_en  o      vss    vss  sky130_fd_pr__nfet_01v8       w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30   gm_en  o      vdd    vdd  sky130_fd_pr__pfet_01v8       w=2.5   l=0.15  nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends pulse_gen
