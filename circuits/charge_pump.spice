* ----------------------------------------------------------------------------
* charge_pump.spice   Current-steering charge pump with replica loop
* ----------------------------------------------------------------------------

.subckt charge_pump up dn pump_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd vss

* Reference and bias
XMREF   ibias    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=16    l=1     nf=16  ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 20 uA in 16 unit fingers, l=1 for matching
XMBN    pbias    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=1     nf=4   ad=0.58 as=0.87 pd=5.16 ps=7.74
XMBP    pbias    pbias    vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=1     nf=4   ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA PMOS bias diode

* Trim gate switches
XTI0    trimb0   trim0    vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTJ0    trimb0   trim0    vdd      vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN0    gate0    trim0    ibias    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP0    gate0    trimb0   ibias    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTD0    gate0    trimb0   vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI1    trimb1   trim1    vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTJ1    trimb1   trim1    vdd      vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN1    gate1    trim1    ibias    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP1    gate1    trimb1   ibias    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTD1    gate1    trimb1   vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI2    trimb2   trim2    vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTJ2    trimb2   trim2    vdd      vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN2    gate2    trim2    ibias    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP2    gate2    trimb2   ibias    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTD2    gate2    trimb2   vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI3    trimb3   trim3    vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTJ3    trimb3   trim3    vdd      vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN3    gate3    trim3    ibias    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP3    gate3    trimb3   ibias    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTD3    gate3    trimb3   vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI4    trimb4   trim4    vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTJ4    trimb4   trim4    vdd      vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  nf=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN4    gate4    trim4    ibias    vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP4    gate4    trimb4   ibias    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTD4    gate4    trimb4   vss      vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  nf=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sink DAC, offset plus binary segments
XMNO    ntail    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=92    l=1     nf=92  ad=13.34 as=13.63 pd=118.7 ps=121.3 $ 115 uA offset, 5 uA LSB, 4.3% largest step
XMN0    ntail    gate0    vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=1     nf=4   ad=0.58 as=0.87 pd=5.16 ps=7.74
XMN1    ntail    gate1    vss      vss   sky130_fd_pr__nfet_01v8  w=8     l=1     nf=8   ad=1.16 as=1.45 pd=10.32 ps=12.9
XMN2    ntail    gate2    vss      vss   sky130_fd_pr__nfet_01v8  w=16    l=1     nf=16  ad=2.32 as=2.61 pd=20.64 ps=23.22
XMN3    ntail    gate3    vss      vss   sky130_fd_pr__nfet_01v8  w=32    l=1     nf=32  ad=4.64 as=4.93 pd=41.28 ps=43.86
XMN4    ntail    gate4    vss      vss   sky130_fd_pr__nfet_01v8  w=64    l=1     nf=64  ad=9.28 as=9.57 pd=82.56 ps=85.14

* Replica sink at a quarter scale
XMRO    rtail    ibias    vss      vss   sky130_fd_pr__nfet_01v8  w=23    l=1     nf=23  ad=3.48 as=3.48 pd=30.96 ps=30.96
XMR0    rtail    gate0    vss      vss   sky130_fd_pr__nfet_01v8  w=1     l=1     nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1    rtail    gate1    vss      vss   sky130_fd_pr__nfet_01v8  w=2     l=1     nf=2   ad=0.29 as=0.58 pd=2.58 ps=5.16
XMR2    rtail    gate2    vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=1     nf=4   ad=0.58 as=0.87 pd=5.16 ps=7.74
XMR3    rtail    gate3    vss      vss   sky130_fd_pr__nfet_01v8  w=8     l=1     nf=8   ad=1.16 as=1.45 pd=10.32 ps=12.9
XMR4    rtail    gate4    vss      vss   sky130_fd_pr__nfet_01v8  w=16    l=1     nf=16  ad=2.32 as=2.61 pd=20.64 ps=23.22

* Source and its replica
XMP     ptail    pgate    vdd      vdd   sky130_fd_pr__pfet_01v8  w=480   l=0.5   nf=48  ad=69.6 as=72.5 pd=493.9 ps=514.5 $ gate set by the replica loop
XMPR    rsrc     pgate    vdd      vdd   sky130_fd_pr__pfet_01v8  w=120   l=0.5   nf=12  ad=17.4 as=20.3 pd=123.5 ps=144.1

* Steering switches
XSN1    vctrl    dnp      ntail    vss   sky130_fd_pr__nfet_01v8  w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74
XSN2    vdump    dnn      ntail    vss   sky130_fd_pr__nfet_01v8  w=16    l=0.15  nf=4   ad=2.32 as=3.48 pd=17.16 ps=25.74
XSP1    vctrl    upn      ptail    vdd   sky130_fd_pr__pfet_01v8  w=32    l=0.15  nf=4   ad=4.64 as=6.96 pd=33.16 ps=49.74
XSP2    vdump    upp      ptail    vdd   sky130_fd_pr__pfet_01v8  w=32    l=0.15  nf=4   ad=4.64 as=6.96 pd=33.16 ps=49.74
XRSN    vrep     vdd      rtail    vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of a closed switch
XRSP    vrep     vss      rsrc     vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Switch drivers
* The first stage of each side is a NAND with pump_en, so a low pump_en steers both currents to the dump.
* A pass gate matches the inverter's delay, so the two switches of a side cross together.
* The up NAND has a weak pull-up, so the source switch lets go later. The PMOS switch conducts only below
* about 0.57 V and would otherwise deliver 17 fC less per pulse than the sink (charge_pump bench, tt).
XDU1    upx      up       upser    vss   sky130_fd_pr__nfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the inverter's, two in series
XDU5    upser    pump_en  vss      vss   sky130_fd_pr__nfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDU2    upx      up       vdd      vdd   sky130_fd_pr__pfet_01v8  w=1.6   l=0.15  nf=1   ad=0.464 as=0.464 pd=3.78 ps=3.78 $ late release of the source switch
XDU6    upx      pump_en  vdd      vdd   sky130_fd_pr__pfet_01v8  w=1.6   l=0.15  nf=1   ad=0.464 as=0.464 pd=3.78 ps=3.78
XDU3    upp      upx      vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDU4    upp      upx      vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDU7    upn      vdd      upx      vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDU8    upn      vss      upx      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDD1    dnx      dn       dnser    vss   sky130_fd_pr__nfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDD5    dnser    pump_en  vss      vss   sky130_fd_pr__nfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDD2    dnx      dn       vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDD6    dnx      pump_en  vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDD3    dnp      dnx      vss      vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD4    dnp      dnx      vdd      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XDD7    dnn      vdd      dnx      vss   sky130_fd_pr__nfet_01v8  w=4     l=0.15  nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XDD8    dnn      vss      dnx      vdd   sky130_fd_pr__pfet_01v8  w=8     l=0.15  nf=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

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
CW15    gate0    vss      5f
CW16    gate1    vss      5f
CW17    gate2    vss      5f
CW18    gate3    vss      5f
CW19    gate4    vss      5f
CW20    trimb0   vss      5f
CW21    trimb1   vss      5f
CW22    trimb2   vss      5f
CW23    trimb3   vss      5f
CW24    trimb4   vss      5f
CW25    lntail   vss      5f
CW26    lnmir    vss      5f
CW27    lptail   vss      5f
CW28    lpmir    vss      5f
CW29    bntail   vss      5f
CW30    bnmir    vss      5f
CW31    bptail   vss      5f
CW32    bpmir    vss      5f
CW33    upser    vss      5f
CW34    dnser    vss      5f
CW35    pump_en  vss      5f
CW36    upx      vss      5f
CW37    dnx      vss      5f

.ends charge_pump
