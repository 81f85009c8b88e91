* ----------------------------------------------------------------------------
* bias.spice   Constant-gm bias, pump reference and bandgap vcal ladder
* ----------------------------------------------------------------------------

.subckt bias en vcal0 vcal1 vcal2 vcal ibias_iso ibias_smp ibias_cp ibias_cml ibias_amp vdd vss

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
XMB   cpgate sense2 tail   vdd    sky130_fd_pr__pfet_01v8_lvt  w=4     l=1     nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XML1  mirror mirror mfoot  vss    sky130_fd_pr__nfet_01v8      w=2     l=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XML2  cpgate mirror mfoot  vss    sky130_fd_pr__nfet_01v8      w=2     l=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMLF  mfoot  en     vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ opens the mirror while en is low, when sense2 at 0 V turns the pair on
XMR   sense  cpgate vdd    vdd    sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
XRR   sense  vss    vss           sky130_fd_pr__res_high_po    w=1.41  l=149.3                                              $ 34.8 kohm, 20 uA at tap 2 (0.7 V), same width as the filter R
XCC   cpgate vdd                  sky130_fd_pr__cap_mim_m3_1   w=22    l=22                                                 $ dominant pole, about 1 pF
XMPC  ibias_cp   cpgate  vdd  vdd sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  $ 1:1 with XMR
XMGD  cpgate en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Bandgap current
* ----------------------------------------------------------------------------
* Current-mode bandgap: each branch carries VEB/R2 plus VT ln 8 / R1, and R3 turns it into vref = 0.7 V.
* Every resistor is res_high_po of one width, so vref depends on ratios only.
XQ1   vss    vss    bga                 sky130_fd_pr__pnp_05v5_W0p68L0p68                                               $ unit emitter
XQ2A  vss    vss    bgq                 sky130_fd_pr__pnp_05v5_W0p68L0p68                                               $ eight emitters, VT ln 8
XQ2B  vss    vss    bgq                 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2C  vss    vss    bgq                 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2D  vss    vss    bgq                 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2E  vss    vss    bgq                 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2F  vss    vss    bgq                 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2G  vss    vss    bgq                 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2H  vss    vss    bgq                 sky130_fd_pr__pnp_05v5_W0p68L0p68
XR1   bgb    bgq    vss           sky130_fd_pr__res_high_po    w=1.41  l=85.21                                              $ 20 kohm, VT ln 8 / R1 = 2.7 uA
XR2A  bga    vss    vss           sky130_fd_pr__res_high_po    w=1.41  l=620.4                                              $ 144 kohm, R2/R1 set for the flattest taps
XR2B  bgb    vss    vss           sky130_fd_pr__res_high_po    w=1.41  l=620.4
XR3   vref   vss    vss           sky130_fd_pr__res_high_po    w=1.41  l=360.8                                              $ 83.9 kohm, 0.7 V at the branch current
XMB1  bga    bgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=8     l=2     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ L 2 so that the drains at 0.5 to 0.8 V match
XMB2  bgb    bgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=8     l=2     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMB3  vref   bgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=8     l=2     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMBD  bgate  bgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=8     l=2     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMOA  ibias_amp  bgate  vdd  vdd  sky130_fd_pr__pfet_01v8      w=8     l=2     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ vref / R3 to the peak comparator's offset

* Bandgap amplifier
* The first stage drives an NMOS whose drain is the mirror's diode, so that the stage output sits where
* its own load puts it at every corner and the amplifier has no systematic offset. A zero-current state
* does not hold, because balanced inputs already turn XMBG on.
XMGT  gtail  pgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA tail
XMGA  gmir   bga    gtail  vdd    sky130_fd_pr__pfet_01v8_lvt  w=8     l=1     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ LVT for the 0.5 V input at 125 C
XMGB  gout   bgb    gtail  vdd    sky130_fd_pr__pfet_01v8_lvt  w=8     l=1     nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XMGL1 gmir   gmir   vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMGL2 gout   gmir   vss    vss    sky130_fd_pr__nfet_01v8      w=2     l=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMBG  bgate  gout   vss    vss    sky130_fd_pr__nfet_01v8      w=8     l=2     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ about XMGL2's density at the branch current
XCG   gout   vss                  sky130_fd_pr__cap_mim_m3_1   w=30    l=30                                                 $ dominant pole, about 1.8 pF
XMGD  gout   en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMBX  bgate  en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Bandgap start
* With the branches off, both amplifier inputs sit at 0 V and only the mirror's mismatch moves gout, which
* took 0.65 us at tt and 2.4 us at ss, 1.71 V, -40 C. XMKI pours a core-mirrored current into gout until
* XMKS, a half-width copy of the branch sources, outpulls XMKL, which happens once the branches carry
* about a third of their current. The amplifier then settles the rest.
XMKS  bgon   bgate  vdd    vdd    sky130_fd_pr__pfet_01v8      w=4     l=2     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ half of XMB1
XMKL  bgon   ngate  vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ about 1.7 uA, the ratio of XMN1
XMKD  bgon   en_b   vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the switch on while en is low
XMKG  gks    bgon   vdd    vdd    sky130_fd_pr__pfet_01v8      w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ L 1: at ff, 125 C a 0.15 um switch leaked 0.1 uA into gout
XMKI  gout   pgate  gks    vdd    sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  $ 20 uA, gout reaches its 0.7 V in about 150 ns

* ----------------------------------------------------------------------------
* Calibration ladder
* ----------------------------------------------------------------------------
* A quiet sense divider holds its tap at vref, and the tapped ladder hangs from the same top, so the taps are
* 0.3 V plus 0.2 V steps whatever vdd is. Tap 7 sits half a step above tap 6 because the supply at 1.71 V
* leaves no room for 1.7 V.
XRK1  tap7   sense2 vss           sky130_fd_pr__res_high_po    w=1.41  l=387.3                                              $ 90 kohm, the ratio of tap 2 at 10 uA
XRK0  sense2 vss    vss           sky130_fd_pr__res_high_po    w=1.41  l=301.0                                              $ 70 kohm
XRL7  tap7   tap6   vss           sky130_fd_pr__res_high_po    w=1.41  l=9.68                                               $ 2.5 kohm, half a step
XRL6  tap6   tap5   vss           sky130_fd_pr__res_high_po    w=1.41  l=20.47                                              $ 5 kohm, 40 uA string
XRL5  tap5   tap4   vss           sky130_fd_pr__res_high_po    w=1.41  l=20.47
XRL4  tap4   tap3   vss           sky130_fd_pr__res_high_po    w=1.41  l=20.47
XRL3  tap3   tap2   vss           sky130_fd_pr__res_high_po    w=1.41  l=20.47
XRL2  tap2   tap1   vss           sky130_fd_pr__res_high_po    w=1.41  l=20.47
XRL1  tap1   tap0   vss           sky130_fd_pr__res_high_po    w=1.41  l=20.47
XRL0  tap0   vss    vss           sky130_fd_pr__res_high_po    w=1.41  l=31.26                                              $ 7.5 kohm, 0.3 V

* Ladder top
* A flipped voltage follower holds tap7 within tens of ohms, so the charge that vcal takes from a tap at a
* code change leaves the top and the sense divider alone. The amplifier below sets its gate slowly.
XMF1  ffx    fgate  tap7   vdd    sky130_fd_pr__pfet_01v8      w=4     l=0.5   nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMF2  tap7   ffx    vdd    vdd    sky130_fd_pr__pfet_01v8      w=40    l=0.5   nf=4  ad=5.8    as=5.8    pd=51.6   ps=51.6   $ 60 uA, in triode at 1.71 V
XMFS  ffx    ngate  vss    vss    sky130_fd_pr__nfet_01v8      w=2.5   l=1     nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ 10 uA
XMFX  ffx    en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XCT   tap7   vss                  sky130_fd_pr__cap_mim_m3_1   w=45    l=45                                                 $ 4 pF holds the top while vcal takes its charge

* Ladder amplifier
XMLT  ltail  ngate  vss    vss    sky130_fd_pr__nfet_01v8      w=1.25  l=1     nf=1  ad=0.3625 as=0.3625 pd=3.08   ps=3.08   $ 5 uA tail
XMLA  lmir   vref   ltail  vss    sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ LVT for the 0.7 V input at ss_hot
XMLB  fgate  sense2 ltail  vss    sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLL1 lmir   lmir   vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMLL2 fgate  lmir   vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=2     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XCL   fgate  vss                  sky130_fd_pr__cap_mim_m3_1   w=30    l=30                                                 $ dominant pole, about 1.8 pF
XMLX  fgate  en     vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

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
CW12  tap2       vss  10f
CW13  tap3       vss  10f
CW14  tap4       vss  10f
CW15  tap5       vss  10f
CW16  tap6       vss  10f
CW17  tap7       vss  10f
CW18  vref       vss  10f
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
CW33  sense2     vss  20f
CW34  fgate      vss  10f
CW35  ffx        vss  10f
CW36  mfoot      vss  5f
CW37  ibias_amp  vss  600f
CW38  bgon       vss  5f
CW39  gks        vss  5f

.ends bias
