* ----------------------------------------------------------------------------
* bias.spice   Constant-gm bias, pump reference and vcal ladder
* ----------------------------------------------------------------------------

.subckt bias en vcal0 vcal1 vcal2 vcal ibias_iso ibias_smp ibias_cp ibias_cml vdd vss

* Enable
XMEP  en_b   en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMEN  en_b   en     vss    vss    sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ----------------------------------------------------------------------------
* Constant-gm core
* ----------------------------------------------------------------------------
XMN1  ngate  ngate  vss    vss    sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ gm/ID 10 at L 1, gain 110
XMN2  pgate  ngate  degen  vss    sky130_fd_pr__nfet_01v8      w=20    l=1     nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  $ K = 4
XRS   degen  vss    vss           sky130_fd_pr__res_high_po    w=0.69  l=7.58                                               $ gm1 = 1/RS
XMP1  ngate  pgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  $ gm/ID 10 at L 1, gain 450
XMP2  pgate  pgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16

* Shut-down clamps
XMPD  pgate  en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMND  ngate  en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Start-up
XMSP  kick   en_b   vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=8     nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up (L 20 fails the ss model check)
XMSS  kick   ngate  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ outpulls XMSP once the core runs
XMSD  kick   en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSK  pgate  kick   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.5   nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Constant-gm outputs
* ----------------------------------------------------------------------------
XMOI  ibias_iso  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  $ 1:1 with XMP2
XMOS  ibias_smp  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
XMOC  ibias_cml  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16

* ----------------------------------------------------------------------------
* V/R pump reference
* ----------------------------------------------------------------------------
XMT   tail   pgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 10 uA tail
XMA   mirror sense  tail   vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=1     nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ LVT for the 0.64 V input
XMB   cpgate tap2   tail   vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=1     nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XML1  mirror mirror vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XML2  cpgate mirror vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR   sense  cpgate vdd    vdd    sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
XRR   sense  vss    vss           sky130_fd_pr__res_high_po    w=1.41  l=137.0                                              $ 32 kohm, same width as the filter R
XCC   cpgate vdd                  sky130_fd_pr__cap_mim_m3_1   w=22    l=22                                                 $ dominant pole, about 1 pF
XMPC  ibias_cp   cpgate  vdd  vdd sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  $ 1:1 with XMR
XMGD  cpgate en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Calibration ladder
* ----------------------------------------------------------------------------
* The end segments are 1.75 steps long, so the taps sit at 0.3 V plus steps of 1.2/7 V at 1.8 V. The
* ladder is ratiometric to vdd, and tap2 is the pump reference voltage.
XRL8  vdd    tap7   vss           sky130_fd_pr__res_high_po    w=1.41  l=24.85                                              $ 6.0 kohm
XRL7  tap7   tap6   vss           sky130_fd_pr__res_high_po    w=1.41  l=13.7                                               $ 3.43 kohm, 50 uA string
XRL6  tap6   tap5   vss           sky130_fd_pr__res_high_po    w=1.41  l=13.7
XRL5  tap5   tap4   vss           sky130_fd_pr__res_high_po    w=1.41  l=13.7
XRL4  tap4   tap3   vss           sky130_fd_pr__res_high_po    w=1.41  l=13.7
XRL3  tap3   tap2   vss           sky130_fd_pr__res_high_po    w=1.41  l=13.7
XRL2  tap2   tap1   vss           sky130_fd_pr__res_high_po    w=1.41  l=13.7
XRL1  tap1   tap0   vss           sky130_fd_pr__res_high_po    w=1.41  l=13.7
XRL0  tap0   foot   vss           sky130_fd_pr__res_high_po    w=1.41  l=24.4                                               $ shortened by the switch's 100 ohm
XMLS  foot   en     vss    vss    sky130_fd_pr__nfet_01v8      w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16

* ----------------------------------------------------------------------------
* Tap selector
* ----------------------------------------------------------------------------
XMI0P vcal0_b vcal0 vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMI0N vcal0_b vcal0 vss    vss    sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMI1P vcal1_b vcal1 vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMI1N vcal1_b vcal1 vss    vss    sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XMI2P vcal2_b vcal2 vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMI2N vcal2_b vcal2 vss    vss    sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* vcal0
XT0N  pair0  vcal0_b tap0  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ wide, the filter charges through three in series
XT0P  pair0  vcal0   tap0  vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XT1N  pair0  vcal0   tap1  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XT1P  pair0  vcal0_b tap1  vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XT2N  pair1  vcal0_b tap2  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XT2P  pair1  vcal0   tap2  vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XT3N  pair1  vcal0   tap3  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XT3P  pair1  vcal0_b tap3  vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XT4N  pair2  vcal0_b tap4  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XT4P  pair2  vcal0   tap4  vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XT5N  pair2  vcal0   tap5  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XT5P  pair2  vcal0_b tap5  vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XT6N  pair3  vcal0_b tap6  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XT6P  pair3  vcal0   tap6  vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XT7N  pair3  vcal0   tap7  vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XT7P  pair3  vcal0_b tap7  vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58

* vcal1
XU0N  half0  vcal1_b pair0 vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XU0P  half0  vcal1   pair0 vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XU1N  half0  vcal1   pair1 vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XU1P  half0  vcal1_b pair1 vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XU2N  half1  vcal1_b pair2 vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XU2P  half1  vcal1   pair2 vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XU3N  half1  vcal1   pair3 vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XU3P  half1  vcal1_b pair3 vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58

* vcal2
XV0N  vcal   vcal2_b half0 vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XV0P  vcal   vcal2   half0 vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58
XV1N  vcal   vcal2   half1 vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XV1P  vcal   vcal2_b half1 vdd    sky130_fd_pr__pfet_01v8      w=8     l=0.15  nf=2  ad=1.16   as=2.32   pd=8.58   ps=16.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1   en_b       vss  10f
CW2   ngate      vss  20f
CW3   pgate      vss  60f
CW4   degen      vss  10f
CW5   kick       vss  5f
CW6   tail       vss  10f
CW7   mirror     vss  10f
CW8   cpgate     vss  20f
CW9   sense      vss  10f
CW10  tap0       vss  10f
CW11  tap1       vss  10f
CW12  tap2       vss  20f
CW13  tap3       vss  10f
CW14  tap4       vss  10f
CW15  tap5       vss  10f
CW16  tap6       vss  10f
CW17  tap7       vss  10f
CW18  foot       vss  5f
CW19  pair0      vss  10f
CW20  pair1      vss  10f
CW21  pair2      vss  10f
CW22  pair3      vss  10f
CW23  half0      vss  10f
CW24  half1      vss  10f
CW25  vcal0_b    vss  10f
CW26  vcal1_b    vss  10f
CW27  vcal2_b    vss  10f
CW28  ibias_iso  vss  600f
CW29  ibias_smp  vss  600f
CW30  ibias_cml  vss  600f
CW31  ibias_cp   vss  600f
CW32  vcal       vss  400f

.ends bias
