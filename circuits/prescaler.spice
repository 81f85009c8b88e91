* ----------------------------------------------------------------------------
* prescaler.spice   Divide-by-16 to 31 with oscillator-retimed taps
* ----------------------------------------------------------------------------

.subckt prescaler osc_p osc_n p0 p1 p2 p3 div_e div_c div_l vdd vss

* ----------------------------------------------------------------------------
* Squarer
* ----------------------------------------------------------------------------

* osc_p to ckp
XCA    osc_p  ga     sky130_fd_pr__cap_mim_m3_1  w=3 l=3                                                                $ about 20 fF on the tank node
XRA    sa     ga     vss    sky130_fd_pr__res_xhigh_po  w=0.35 l=10                                                     $ self-bias, corner far below 2 GHz
XMA1P  sa     ga     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94      $ low threshold keeps class-A gain at ss, -40 C
XMA1N  sa     ga     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA2P  ra     sa     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.52 l=0.35 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62      $ same threshold as stage 1, so its trip point follows
XMA2N  ra     sa     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XMA3P  ua     ra     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.52 l=0.35 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62
XMA3N  ua     ra     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XMA4P  va     ua     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 nf=1  ad=0.974 as=0.974 pd=7.3 ps=7.3        $ first full-swing stage
XMA4N  va     ua     vss    vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XMA5P  wa     va     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 nf=1  ad=0.974 as=0.974 pd=7.3 ps=7.3
XMA5N  wa     va     vss    vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94

* osc_n to ckn
XCB    osc_n  gb     sky130_fd_pr__cap_mim_m3_1  w=3 l=3                                                                $ about 20 fF on the tank node
XRB    sb     gb     vss    sky130_fd_pr__res_xhigh_po  w=0.35 l=10                                                     $ self-bias, corner far below 2 GHz
XMB1P  sb     gb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94      $ low threshold keeps class-A gain at ss, -40 C
XMB1N  sb     gb     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2P  rb     sb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.52 l=0.35 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62      $ same threshold as stage 1, so its trip point follows
XMB2N  rb     sb     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XMB3P  ub     rb     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.52 l=0.35 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62
XMB3N  ub     rb     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XMB4P  vb     ub     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 nf=1  ad=0.974 as=0.974 pd=7.3 ps=7.3        $ first full-swing stage
XMB4N  vb     ub     vss    vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XMB5P  wb     vb     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 nf=1  ad=0.974 as=0.974 pd=7.3 ps=7.3
XMB5N  wb     vb     vss    vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94

* Clock drivers, sized to their loads
XMDNP  ckn    wb     vdd    vdd  sky130_fd_pr__pfet_01v8      w=8    l=0.15 nf=1  ad=2.32 as=2.32 pd=16.6 ps=16.6        $ first cell and two retiming flops
XMDNN  ckn    wb     vss    vss  sky130_fd_pr__nfet_01v8      w=4    l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDPP  ckp    wa     vdd    vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 nf=1  ad=0.974 as=0.974 pd=7.3 ps=7.3        $ one retiming flop
XMDPN  ckp    wa     vss    vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XMLP   vss    wa     vss    vss  sky130_fd_pr__nfet_01v8      w=2.32 l=0.15 nf=1  ad=0.673 as=0.673 pd=5.22 ps=5.22      $ evens the load on wa and wb
XMLQ   vdd    wa     vdd    vdd  sky130_fd_pr__pfet_01v8      w=4.64 l=0.15 nf=1  ad=1.35 as=1.35 pd=9.86 ps=9.86

* ----------------------------------------------------------------------------
* Divider chain, N = 16 + p
* ----------------------------------------------------------------------------

X0     ckn    p0     mod1   f1     mod0   vdd    vss    div23
X1     f1     p1     mod2   f2     mod1   vdd    vss    div23
X2     f2     p2     mod3   f3     mod2   vdd    vss    div23
X3     f3     p3     vdd    f4     mod3   vdd    vss    div23

* ----------------------------------------------------------------------------
* Retiming on both clock phases
* ----------------------------------------------------------------------------

XMM1P  mod0b  mod0   vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26      $ keeps the load on the first cell's dynamic output light
XMM1N  mod0b  mod0   vss    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMM2P  mod0d  mod0b  vdd    vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XMM2N  mod0d  mod0b  vss    vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XFE    mod0d  ckn    qe     vdd    vss    retime_ff
XFC    qe     ckp    qc     vdd    vss    retime_ff
XFL    qc     ckn    ql     vdd    vss    retime_ff
XMLD   vss    ql     vss    vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26      $ matches the flop input on qe and qc
XMLE   vdd    ql     vdd    vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tap delays, one pair a tap step
XMC1P  dc1    qc     vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62      $ t_d, sized for 50 to 150 ps
XMC1N  dc1    qc     vss    vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XMC2P  dc2    dc1    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62
XMC2N  dc2    dc1    vss    vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XML1P  dl1    ql     vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62
XML1N  dl1    ql     vss    vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XML2P  dl2    dl1    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62
XML2N  dl2    dl1    vss    vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XML3P  dl3    dl2    vdd    vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 nf=1  ad=0.974 as=0.974 pd=7.3 ps=7.3        $ stronger, so the late gap matches the early one
XML3N  dl3    dl2    vss    vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XML4P  dl4    dl3    vdd    vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 nf=1  ad=0.974 as=0.974 pd=7.3 ps=7.3
XML4N  dl4    dl3    vss    vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94

* Output buffers
XME5P  be     qe     vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62      $ same input load as the delay pairs
XME5N  be     qe     vss    vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XME6P  div_e  be     vdd    vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XME6N  div_e  be     vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5P  bc     dc2    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62
XMC5N  bc     dc2    vss    vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XMC6P  div_c  bc     vdd    vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC6N  div_c  bc     vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XML5P  bl     dl4    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 nf=1  ad=0.731 as=0.731 pd=5.62 ps=5.62
XML5N  bl     dl4    vss    vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XML6P  div_l  bl     vdd    vdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XML6N  div_l  bl     vss    vss  sky130_fd_pr__nfet_01v8      w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CW1   ga      vss  5f
CW2   sa      vss  5f
CW3   ra      vss  5f
CW4   ua      vss  5f
CW5   va      vss  5f
CW6   wa      vss  5f
CW7   gb      vss  5f
CW8   sb      vss  5f
CW9   rb      vss  5f
CW10  ub      vss  5f
CW11  vb      vss  5f
CW12  wb      vss  5f
CW13  ckp     vss  10f
CW14  ckn     vss  20f
CW15  f1      vss  8f
CW16  f2      vss  8f
CW17  f3      vss  8f
CW18  f4      vss  5f
CW19  mod0    vss  5f
CW20  mod0b   vss  5f
CW21  mod0d   vss  5f
CW22  mod1    vss  8f
CW23  mod2    vss  8f
CW24  mod3    vss  8f
CW25  qe      vss  5f
CW26  qc      vss  5f
CW27  ql      vss  5f
CW28  dc1     vss  5f
CW29  dc2     vss  5f
CW30  dl1     vss  5f
CW31  dl2     vss  5f
CW32  dl3     vss  5f
CW33  dl4     vss  5f
CW34  be      vss  5f
CW35  bc      vss  5f
CW36  bl      vss  5f
CW37  div_e   vss  10f
CW38  div_c   vss  10f
CW39  div_l   vss  10f

.ends prescaler
