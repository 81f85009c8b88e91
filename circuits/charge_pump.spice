* ----------------------------------------------------------------------------
* charge_pump.spice   Current-steering charge pump with replica loop
* ----------------------------------------------------------------------------

.subckt charge_pump up dn trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd vss

* Reference and bias
* Every sink mirror is built from one 0.7 um unit, repeated by m. The kit scales
* its corner shift of threshold with 1/w of each instance, so devices of other
* widths would change their ratio, and so the trim steps, from corner to corner.
* Each fine step takes one finger out of the diode, which raises every mirror on
* ibias by 4.6%, the amplifier tails included.
XMREF   ibias    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=21 $ 20 uA with the fine fingers in, l=1 for matching
XMF1    fine1    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=0.835 nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 1.08 units by its length, out from fine code 1
XMF2    fine2    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=0.93  nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 1.03 units, out from fine code 2
XMF3    fine3    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1.04  nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.99 units, out at fine code 3
XSF1    ibias    keep1    fine1    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes under 1 uA
XSF2    ibias    keep2    fine2    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF3    ibias    keep3    fine3    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN    pbias    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=1     nf=4   ad=0.58 as=0.87 pd=5.16 ps=7.74
XMBP    pbias    pbias    vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=1     nf=4   ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA PMOS bias diode

* Trim decode
XUF1    trim0 trim1        vss vss vdd vdd  keep1    sky130_fd_sc_hd__nor2_1
XUF2    trim1              vss vss vdd vdd  keep2    sky130_fd_sc_hd__inv_1
XUF3    trim0 trim1        vss vss vdd vdd  keep3    sky130_fd_sc_hd__nand2_1
XUC1    trim4 trim3 trim2  vss vss vdd vdd  therm1   sky130_fd_sc_hd__or3_1
XUC2    trim4 trim3        vss vss vdd vdd  therm2   sky130_fd_sc_hd__or2_1
XUC3    trim3 trim2 trim4  vss vss vdd vdd  therm3   sky130_fd_sc_hd__a21o_1
XUC5    trim3 trim2 trim4  vss vss vdd vdd  therm5   sky130_fd_sc_hd__o21a_1
XUC6    trim4 trim3        vss vss vdd vdd  therm6   sky130_fd_sc_hd__and2_1
XUC7    trim4 trim3 trim2  vss vss vdd vdd  therm7   sky130_fd_sc_hd__and3_1

* Sink DAC, base plus thermometer segments
* The replica loop sets the up current from the replica sink, so the replica's
* integer counts (25, 30, 36, 43, 51, 61, 73, 87 by coarse code) fix the coarse
* steps of 1.19 to 1.20. The main sink is exactly four times the replica.
XMNO    nbase    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=100 $ 84.7 uA at code 0
XMN1    nseg1    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=20
XMN2    nseg2    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=24
XMN3    nseg3    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=28
XMN4    nseg4    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=32
XMN5    nseg5    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=40
XMN6    nseg6    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=48
XMN7    nseg7    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=56
XSNO    ntail    vdd      nbase    vss   sky130_fd_pr__nfet_01v8  w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74 $ always on, matches the segment drops
XSN01   ntail    therm1   nseg1    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 10 mV at the largest segment
XSN02   ntail    therm2   nseg2    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN03   ntail    therm3   nseg3    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN04   ntail    trim4    nseg4    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN05   ntail    therm5   nseg5    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN06   ntail    therm6   nseg6    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN07   ntail    therm7   nseg7    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

* Replica sink at a quarter scale
XMRO    rbase    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=25
XMR1    rseg1    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=5
XMR2    rseg2    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=6
XMR3    rseg3    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=7
XMR4    rseg4    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=8
XMR5    rseg5    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=10
XMR6    rseg6    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=12
XMR7    rseg7    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=0.7   l=1     nf=1   ad=0.203 as=0.203 pd=1.98 ps=1.98 m=14
XSRO    rtail    vdd      rbase    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of the main switches
XSR01   rtail    therm1   rseg1    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR02   rtail    therm2   rseg2    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR03   rtail    therm3   rseg3    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR04   rtail    trim4    rseg4    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR05   rtail    therm5   rseg5    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR06   rtail    therm6   rseg6    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR07   rtail    therm7   rseg7    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source and its replica
XMP     ptail    pgate    vdd      vdd   sky130_fd_pr__pfet_01v8  w=600   l=0.5   nf=60  ad=87 as=89.9 pd=617.4 ps=638 $ 339 uA at code 31 and vctrl 1.5 V, gate set by the replica loop
XMPR    rsrc     pgate    vdd      vdd   sky130_fd_pr__pfet_01v8  w=150   l=0.5   nf=15  ad=23.2 as=23.2 pd=164.6 ps=164.6

* Steering switches
XSN1    vctrl    dnp      ntail    vss   sky130_fd_pr__nfet_01v8  w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74
XSN2    vdump    dnn      ntail    vss   sky130_fd_pr__nfet_01v8  w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74
XSP1    vctrl    upn      ptail    vdd   sky130_fd_pr__pfet_01v8  w=32    l=0.15  nf=4   ad=4.64 as=6.96 pd=33.16 ps=49.74
XSP2    vdump    upp      ptail    vdd   sky130_fd_pr__pfet_01v8  w=32    l=0.15  nf=4   ad=4.64 as=6.96 pd=33.16 ps=49.74
XRSN    vrep     vdd      rtail    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of a closed switch
XRSP    vrep     vss      rsrc     vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Switch drivers
XDU1    upn      up       vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDU2    upn      up       vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDU3    upp      upn      vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDU4    upp      upn      vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDD1    dnn      dn       vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD2    dnn      dn       vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDD3    dnp      dnn      vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD4    dnp      dnn      vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Replica loop amplifier, both input pairs
XLNT    lntail   ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=1     nf=4   ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 5 uA a pair
XLN1    lnmir    vrep     lntail   vss   sky130_fd_pr__nfet_01v8  w=2     l=0.5   nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2    pgate    vctrl    lntail   vss   sky130_fd_pr__nfet_01v8  w=2     l=0.5   nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN3    lnmir    lnmir    vdd      vdd   sky130_fd_pr__pfet_01v8  w=4     l=0.5   nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN4    pgate    lnmir    vdd      vdd   sky130_fd_pr__pfet_01v8  w=4     l=0.5   nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPT    lptail   pbias    vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=1     nf=4   ad=1.16 as=1.74 pd=9.16 ps=13.74
XLP1    lpmir    vrep     lptail   vdd   sky130_fd_pr__pfet_01v8  w=4     l=0.5   nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP2    pgate    vctrl    lptail   vdd   sky130_fd_pr__pfet_01v8  w=4     l=0.5   nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP3    lpmir    lpmir    vss      vss   sky130_fd_pr__nfet_01v8  w=2     l=0.5   nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP4    pgate    lpmir    vss      vss   sky130_fd_pr__nfet_01v8  w=2     l=0.5   nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC     pgate    vrep     sky130_fd_pr__cap_mim_m3_1  w=22 l=22                                                    $ Miller, 1 pF

* Dump buffer, both input pairs
XBNT    bntail   ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=80    l=1     nf=80  ad=11.6 as=11.89 pd=103.2 ps=105.8 $ 100 uA a pair
XBN1    bnmir    vctrl    bntail   vss   sky130_fd_pr__nfet_01v8  w=40    l=0.5   nf=10  ad=5.8 as=6.96 pd=42.9 ps=51.48
XBN2    vdump    vdump    bntail   vss   sky130_fd_pr__nfet_01v8  w=40    l=0.5   nf=10  ad=5.8 as=6.96 pd=42.9 ps=51.48
XBN3    bnmir    bnmir    vdd      vdd   sky130_fd_pr__pfet_01v8  w=80    l=0.5   nf=10  ad=11.6 as=13.92 pd=82.9 ps=99.48
XBN4    vdump    bnmir    vdd      vdd   sky130_fd_pr__pfet_01v8  w=80    l=0.5   nf=10  ad=11.6 as=13.92 pd=82.9 ps=99.48
XBPT    bptail   pbias    vdd      vdd   sky130_fd_pr__pfet_01v8  w=160   l=1     nf=80  ad=23.2 as=23.78 pd=183.2 ps=187.8
XBP1    bpmir    vctrl    bptail   vdd   sky130_fd_pr__pfet_01v8  w=80    l=0.5   nf=10  ad=11.6 as=13.92 pd=82.9 ps=99.48
XBP2    vdump    vdump    bptail   vdd   sky130_fd_pr__pfet_01v8  w=80    l=0.5   nf=10  ad=11.6 as=13.92 pd=82.9 ps=99.48
XBP3    bpmir    bpmir    vss      vss   sky130_fd_pr__nfet_01v8  w=40    l=0.5   nf=10  ad=5.8 as=6.96 pd=42.9 ps=51.48
XBP4    vdump    bpmir    vss      vss   sky130_fd_pr__nfet_01v8  w=40    l=0.5   nf=10  ad=5.8 as=6.96 pd=42.9 ps=51.48
XCD     vdump    vss      sky130_fd_pr__cap_mim_m3_1  w=50 l=50                                                    $ 5 pF holds the dump through a pulse

* Estimated wire loads
CW1     vctrl    vss      20f
CW2     vdump    vss      15f
CW3     ntail    vss      10f
CW4     ptail    vss      15f
CW5     rtail    vss      5f
CW6     rsrc     vss      5f
CW7     vrep     vss      10f
CW8     pgate    vss      20f
CW9     ibias    vss      20f
CW10    pbias    vss      10f
CW11    upn      vss      5f
CW12    upp      vss      5f
CW13    dnn      vss      5f
CW14    dnp      vss      5f
CW15    lntail   vss      5f
CW16    lnmir    vss      5f
CW17    lptail   vss      5f
CW18    lpmir    vss      5f
CW19    bntail   vss      5f
CW20    bnmir    vss      5f
CW21    bptail   vss      5f
CW22    bpmir    vss      5f
CW23    nbase    vss      10f
CW24    nseg1    vss      5f
CW25    nseg2    vss      5f
CW26    nseg3    vss      5f
CW27    nseg4    vss      5f
CW28    nseg5    vss      5f
CW29    nseg6    vss      5f
CW30    nseg7    vss      5f
CW31    rbase    vss      5f
CW32    rseg1    vss      5f
CW33    rseg2    vss      5f
CW34    rseg3    vss      5f
CW35    rseg4    vss      5f
CW36    rseg5    vss      5f
CW37    rseg6    vss      5f
CW38    rseg7    vss      5f
CW39    fine1    vss      5f
CW40    fine2    vss      5f
CW41    fine3    vss      5f
CW42    keep1    vss      5f
CW43    keep2    vss      5f
CW44    keep3    vss      5f
CW45    therm1   vss      5f
CW46    therm2   vss      5f
CW47    therm3   vss      5f
CW48    therm5   vss      5f
CW49    therm6   vss      5f
CW50    therm7   vss      5f

.ends charge_pump
