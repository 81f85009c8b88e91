* ----------------------------------------------------------------------------
* vco.spice   LC oscillator with band bank and tail DAC
* ----------------------------------------------------------------------------

.subckt vco osc_p osc_n vs_p vs_n vctrl band0 band1 band2 amp0 amp1 amp2 amp3 amp_hi ibias vdd_osc vss

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------

* Cross-coupled pairs
XMN1  osc_p   osc_n   vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=60     l=0.25  nf=15 ad=9.28    as=9.28    pd=68.64   ps=68.64    $ lvt at 0.25 um, wide to hold the common mode low
XMN2  osc_n   osc_p   vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=60     l=0.25  nf=15 ad=9.28    as=9.28    pd=68.64   ps=68.64
XMP1  osc_p   osc_n   tail    vdd_osc sky130_fd_pr__pfet_01v8_lvt  w=120    l=0.35  nf=24 ad=17.4    as=18.85   pd=127     ps=137.5    $ lvt, wide for tail headroom at ss_hot
XMP2  osc_n   osc_p   tail    vdd_osc sky130_fd_pr__pfet_01v8_lvt  w=120    l=0.35  nf=24 ad=17.4    as=18.85   pd=127     ps=137.5

* Coil
XL    osc_p   osc_n   vss             coil

* Varactors
* The gates are coupled to the tank and biased from a tap of the ladder, the wells sit on vctrl. Raising
* vctrl depletes them, so the frequency rises. Each section's C-V step lies about 0.32 V below its gate
* bias, and the three taps stagger the steps over the control range so that their sum tunes linearly.
XCVP1 osc_p   vgp1                    sky130_fd_pr__cap_mim_m3_1   w=24.5   l=24.5    $ about 3x the section at its largest
XCVN1 osc_n   vgn1                    sky130_fd_pr__cap_mim_m3_1   w=24.5   l=24.5
XVP1  vgp1    vctrl   vss             sky130_fd_pr__cap_var_lvt    w=5      l=0.5   vm=20  $ fingers of 5 x 0.5 keep the gate resistance low
XVN1  vgn1    vctrl   vss             sky130_fd_pr__cap_var_lvt    w=5      l=0.5   vm=20
XRVP1 vgp1    vbv1    vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=1.7    $ gate bias settles with the same RC in every section
XRVN1 vgn1    vbv1    vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=1.7
XCVP2 osc_p   vgp2                    sky130_fd_pr__cap_mim_m3_1   w=13.4   l=13.4
XCVN2 osc_n   vgn2                    sky130_fd_pr__cap_mim_m3_1   w=13.4   l=13.4
XVP2  vgp2    vctrl   vss             sky130_fd_pr__cap_var_lvt    w=5      l=0.5   vm=6
XVN2  vgn2    vctrl   vss             sky130_fd_pr__cap_var_lvt    w=5      l=0.5   vm=6
XRVP2 vgp2    vbv2    vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=5.7
XRVN2 vgn2    vbv2    vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=5.7
XCVP3 osc_p   vgp3                    sky130_fd_pr__cap_mim_m3_1   w=23.3   l=23.3
XCVN3 osc_n   vgn3                    sky130_fd_pr__cap_mim_m3_1   w=23.3   l=23.3
XVP3  vgp3    vctrl   vss             sky130_fd_pr__cap_var_lvt    w=5      l=0.5   vm=18
XVN3  vgn3    vctrl   vss             sky130_fd_pr__cap_var_lvt    w=5      l=0.5   vm=18
XRVP3 vgp3    vbv3    vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=1.9
XRVN3 vgn3    vbv3    vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=1.9

* Varactor gate bias, a resistor ladder on one diode
* The ladder's source has its own low-overdrive mirror, because the top tap leaves it only 0.2 V.
XMND  pvd     nref    vss     vss     sky130_fd_pr__nfet_01v8      w=26.2   l=4     nf=2  ad=3.8     as=7.6     pd=27.36   ps=54.72    $ long, so the ladder current holds against the supply
XMPD  pvd     pvd     vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=160    l=1     nf=16 ad=23.2    as=24.65   pd=169.5   ps=180.1    $ wide for a low overdrive
XMPV  vbv3    pvd     vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=300    l=1     nf=40 ad=60.32   as=61.8    pd=437     ps=447.6    $ about 130 uA, 0.2 V under the supply at tt
XRL3  vbv3    vbv2    vss             sky130_fd_pr__res_high_po    w=1      l=11
XRL2  vbv2    vbv1    vss             sky130_fd_pr__res_high_po    w=1      l=12.8
XRL1  vbv1    vbm     vss             sky130_fd_pr__res_high_po    w=1      l=7.3
XMV2  vbm     vbm     vss     vss     sky130_fd_pr__nfet_01v8_lvt  w=80     l=1     nf=8  ad=11.6    as=14.5    pd=82.32   ps=102.9
XCVB1 vbv1    vss                     sky130_fd_pr__cap_mim_m3_1   w=10     l=10
XCVB2 vbv2    vss                     sky130_fd_pr__cap_mim_m3_1   w=10     l=10
XCVB3 vbv3    vss                     sky130_fd_pr__cap_mim_m3_1   w=10     l=10

* Fixed capacitance
XCF1  osc_p   osc_n                   sky130_fd_pr__cap_mim_m3_1   w=17.8   l=17.8   $ anti-parallel pair keeps the plates symmetric
XCF2  osc_n   osc_p                   sky130_fd_pr__cap_mim_m3_1   w=17.8   l=17.8

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------

* A low band bit turns its capacitor on, so code 7 has the whole bank off. The switch nodes are biased
* from the band bit itself, to vss when on and to the bit's high level when off, so the junctions stay reversed.

* Bit 0, 1x
XMIP0 sw0     band0   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ gate driver
XMIN0 sw0     band0   vss     vss     sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58
XCB0P osc_p   bk0p                    sky130_fd_pr__cap_mim_m3_1   w=9.3    l=9.3
XCB0N osc_n   bk0n                    sky130_fd_pr__cap_mim_m3_1   w=9.3    l=9.3
XMS0  bk0p    sw0     bk0n    vss     sky130_fd_pr__nfet_01v8      w=32     l=0.15  nf=2  ad=4.64    as=9.28    pd=32.58   ps=65.16    $ wide, the bank on-resistance set the band-0 amplitude
XRB0P bk0p    band0   vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=17.5   $ about 100 kohm, negligible tank loss
XRB0N bk0n    band0   vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=17.5

* Bit 1, 2x
XMIP1 sw1     band1   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ gate driver
XMIN1 sw1     band1   vss     vss     sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58
XCB1P osc_p   bk1p                    sky130_fd_pr__cap_mim_m3_1   w=18.6   l=9.3
XCB1N osc_n   bk1n                    sky130_fd_pr__cap_mim_m3_1   w=18.6   l=9.3
XMS1  bk1p    sw1     bk1n    vss     sky130_fd_pr__nfet_01v8      w=64     l=0.15  nf=4  ad=9.28    as=13.92   pd=65.16   ps=97.74
XRB1P bk1p    band1   vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=17.5
XRB1N bk1n    band1   vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=17.5

* Bit 2, 4x
XMIP2 sw2     band2   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58     $ gate driver
XMIN2 sw2     band2   vss     vss     sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58
XCB2P osc_p   bk2p                    sky130_fd_pr__cap_mim_m3_1   w=18.6   l=18.6
XCB2N osc_n   bk2n                    sky130_fd_pr__cap_mim_m3_1   w=18.6   l=18.6
XMS2  bk2p    sw2     bk2n    vss     sky130_fd_pr__nfet_01v8      w=128    l=0.15  nf=8  ad=18.56   as=23.2    pd=130.3   ps=162.9
XRB2P bk2p    band2   vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=17.5
XRB2N bk2n    band2   vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=17.5

* ----------------------------------------------------------------------------
* Tail current DAC
* ----------------------------------------------------------------------------

* Constant-gm core
XMG1  ngate   ngate   vss     vss     sky130_fd_pr__nfet_01v8      w=5      l=1     nf=1  ad=1.45    as=1.45    pd=10.58   ps=10.58    $ gm/ID 10 at L 1
XMG2  pgate   ngate   degen   vss     sky130_fd_pr__nfet_01v8      w=20     l=1     nf=4  ad=2.9     as=4.35    pd=21.16   ps=31.74    $ K = 4
XRG   degen   vss     vss             sky130_fd_pr__res_high_po    w=0.69   l=7.58   $ gm1 = 1/RS, 20 uA a branch
XMG3  ngate   pgate   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=16     l=1     nf=2  ad=2.32    as=4.64    pd=16.58   ps=33.16
XMG4  pgate   pgate   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=16     l=1     nf=2  ad=2.32    as=4.64    pd=16.58   ps=33.16

* Start-up
* XMSP is a weak, always-on pull-up. It loses to XMSS once the core runs, so XMSK only acts at power-up.
XMSP  kick    vss     vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=0.42   l=8     nf=1  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMSS  kick    ngate   vss     vss     sky130_fd_pr__nfet_01v8      w=4      l=1     nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58
XMSK  pgate   kick    vss     vss     sky130_fd_pr__nfet_01v8      w=1      l=0.5   nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58

* Reference into the tail geometry
XMGO  nref    pgate   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=39     l=1     nf=5  ad=6.786   as=6.786   pd=48.54   ps=48.54    $ 2.5x the core current
XMRN  nref    nref    vss     vss     sky130_fd_pr__nfet_01v8      w=10     l=1     nf=2  ad=1.45    as=2.9     pd=10.58   ps=21.16
XMRS  pbias   nref    vss     vss     sky130_fd_pr__nfet_01v8      w=10     l=1     nf=2  ad=1.45    as=2.9     pd=10.58   ps=21.16
XMPR  pbias   pbias   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=23     l=0.5   nf=1  ad=6.67    as=6.67    pd=46.58   ps=46.58    $ one quarter of a unit
XCPB  pbias   vdd_osc                 sky130_fd_pr__cap_mim_m3_1   w=20     l=20     $ holds the mirror gates quiet

* Fixed part, 8 units
XMT   tail    pbias   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=736    l=0.5   nf=64 ad=106.7   as=110.1   pd=754.6   ps=778.1    $ 0.5 um, its output resistance sets the pushing

* Bit 0, 1 unit
XMA0I ab0     amp0    vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA0J ab0     amp0    vss     vss     sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMA0N pbias   amp0    gt0     vss     sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA0P pbias   ab0     gt0     vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA0U gt0     amp0    vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMT0  tail    gt0     vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=92     l=0.5   nf=8  ad=13.34   as=16.67   pd=94.32   ps=117.9

* Bit 1, 2 units
XMA1I ab1     amp1    vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA1J ab1     amp1    vss     vss     sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMA1N pbias   amp1    gt1     vss     sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA1P pbias   ab1     gt1     vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA1U gt1     amp1    vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMT1  tail    gt1     vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=184    l=0.5   nf=16 ad=26.68   as=30.01   pd=188.6   ps=212.2

* Bit 2, 4 units
XMA2I ab2     amp2    vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA2J ab2     amp2    vss     vss     sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMA2N pbias   amp2    gt2     vss     sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA2P pbias   ab2     gt2     vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA2U gt2     amp2    vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMT2  tail    gt2     vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=368    l=0.5   nf=32 ad=53.36   as=56.69   pd=377.3   ps=400.9

* Bit 3, 8 units
XMA3I ab3     amp3    vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA3J ab3     amp3    vss     vss     sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  nf=1  ad=0.145   as=0.145   pd=1.58    ps=1.58
XMA3N pbias   amp3    gt3     vss     sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA3P pbias   ab3     gt3     vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMA3U gt3     amp3    vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58
XMT3  tail    gt3     vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=736    l=0.5   nf=64 ad=106.7   as=110.1   pd=754.6   ps=778.1

* Tail decoupling
XCT   tail    vss                     sky130_fd_pr__cap_mim_m3_1   w=20     l=20     $ shunts tail noise at 2f

* ----------------------------------------------------------------------------
* Peak comparator
* ----------------------------------------------------------------------------

* The swing at vs is coupled onto follower gates that rest at vb, so the comparator keeps its operating
* point while the common mode of vs moves from 0.80 to 1.13 V over the corners. The follower pair holds the
* larger peak on XCPK, and XROFF drops it by half the bias block's bandgap current, which gives an offset
* of a resistor ratio times the bandgap voltage. The replica runs at three times the followers' mean current
* density, which matches the extra drop of their pulsed conduction at every corner. amp_hi rises near 0.75 V
* differential peak at vs.

* Gate bias and coupling
XRV1  vdd_osc vb      vss             sky130_fd_pr__res_high_po    w=0.35   l=79     $ vb at 0.55 of vdd_osc, headroom for the sinks below and the pair above
XRV2  vb      vss     vss             sky130_fd_pr__res_high_po    w=0.35   l=97
XCVB  vb      vss                     sky130_fd_pr__cap_mim_m3_1   w=10     l=10
XCCP  vs_p    gp                      sky130_fd_pr__cap_mim_m3_1   w=8      l=8      $ about 30 times the gate side, so the corners barely move the coupled share
XCCN  vs_n    gn                      sky130_fd_pr__cap_mim_m3_1   w=8      l=8
XRBP  gp      vb      vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=8.75   $ about 50 kohm, so the gates settle within 10 ns of a code change
XRBN  gn      vb      vss             sky130_fd_pr__res_xhigh_po   w=0.35   l=8.75

* Bandgap current into the offset and replica sinks
XMNA  ibias   ibias   vss     vss     sky130_fd_pr__nfet_01v8      w=32     l=4     nf=2  ad=4.64    as=9.28    pd=32.58   ps=65.16    $ 4 um, so the sinks hold their ratio at 0.4 V
XMNK  pkd     ibias   vss     vss     sky130_fd_pr__nfet_01v8      w=16     l=4     nf=1  ad=4.64    as=4.64    pd=32.58   ps=32.58    $ half the bandgap current
XMNQ  rc      ibias   vss     vss     sky130_fd_pr__nfet_01v8      w=48     l=4     nf=3  ad=6.96    as=9.28    pd=49.74   ps=66.32

* Peak follower and replica
XMD1  vdd_osc gp      pk      vss     sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMD2  vdd_osc gn      pk      vss     sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
XCPK  pk      vss                     sky130_fd_pr__cap_mim_m3_1   w=10     l=10
XROFF pk      pkd     vss             sky130_fd_pr__res_high_po    w=1.41   l=284    $ the bandgap's own width, offset 0.28 V
XMR   vdd_osc vb      rc      vss     sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.15  nf=2  ad=0.58    as=1.16    pd=4.58    ps=9.16     $ three times the followers' mean current density

* Comparator
XMPC  ctail   pbias   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=6      l=0.5   nf=1  ad=1.74    as=1.74    pd=12.58   ps=12.58    $ about 13 uA, so a decision 5 mV past the trip settles within a few ns
XMCA  ca      pkd     ctail   vdd_osc sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.5   nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58     $ lvt, so the tail keeps its headroom at 1.71 V
XMCB  cb      rc      ctail   vdd_osc sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.5   nf=1  ad=1.16    as=1.16    pd=8.58    ps=8.58
XMLA  ca      ca      vss     vss     sky130_fd_pr__nfet_01v8      w=2      l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMLB  cb      ca      vss     vss     sky130_fd_pr__nfet_01v8      w=2      l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMOP  cbn     pbias   vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=3      l=0.5   nf=1  ad=0.87    as=0.87    pd=6.58    ps=6.58     $ half the tail current
XMON  cbn     cb      vss     vss     sky130_fd_pr__nfet_01v8      w=2      l=0.5   nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58     $ XMLB's twin, so the second stage flips where the pair balances
XMHP  amp_hi  cbn     vdd_osc vdd_osc sky130_fd_pr__pfet_01v8      w=2      l=0.15  nf=1  ad=0.58    as=0.58    pd=4.58    ps=4.58
XMHN  amp_hi  cbn     vss     vss     sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1  ad=0.29    as=0.29    pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CWNGATE  ngate   vss     5f
CWPGATE  pgate   vss     10f
CWDEGEN  degen   vss     5f
CWKICK   kick    vss     5f
CWNREF   nref    vss     5f
CWOSCP   osc_p   vss     30f
CWOSCN   osc_n   vss     30f
CWVCTRL  vctrl   vss     20f
CWVGP1   vgp1    vss     10f
CWVGN1   vgn1    vss     10f
CWVGP2   vgp2    vss     5f
CWVGN2   vgn2    vss     5f
CWVGP3   vgp3    vss     10f
CWVGN3   vgn3    vss     10f
CWVBV1   vbv1    vss     5f
CWVBV2   vbv2    vss     5f
CWVBV3   vbv3    vss     5f
CWPVD    pvd     vss     10f
CWVBM    vbm     vss     5f
CWTAIL   tail    vss     40f
CWPBIAS  pbias   vss     40f
CWSW0    sw0     vss     5f
CWSW1    sw1     vss     5f
CWSW2    sw2     vss     5f
CWBK0P   bk0p    vss     5f
CWBK0N   bk0n    vss     5f
CWBK1P   bk1p    vss     5f
CWBK1N   bk1n    vss     5f
CWBK2P   bk2p    vss     5f
CWBK2N   bk2n    vss     5f
CWAB0    ab0     vss     5f
CWAB1    ab1     vss     5f
CWAB2    ab2     vss     5f
CWAB3    ab3     vss     5f
CWGT0    gt0     vss     10f
CWGT1    gt1     vss     10f
CWGT2    gt2     vss     10f
CWGT3    gt3     vss     10f
CWVB     vb      vss     5f
CWGP     gp      vss     2f
CWGN     gn      vss     2f
CWCTAIL  ctail   vss     5f
CWIBIAS  ibias   vss     20f
CWPK     pk      vss     5f
CWPKD    pkd     vss     5f
CWRC     rc      vss     5f
CWCA     ca      vss     5f
CWCB     cb      vss     5f
CWCBN    cbn     vss     5f
CWAMPHI  amp_hi  vss     20f

.ends vco
