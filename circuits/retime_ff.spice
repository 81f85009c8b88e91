* ----------------------------------------------------------------------------
* retime_ff.spice   TSPC flip-flop on the oscillator clock
* ----------------------------------------------------------------------------

.subckt retime_ff d ck q vdd vss

* Input stage, transparent while ck low
XM1    t1     d      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58         $ settles within half a cycle at ss_hot
XM2    x      ck     t1     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3    x      d      vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26

* Evaluate and output stages
XM4    y      ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58         $ full precharge in half a cycle
XM5    y      x      t2     vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM6    t2     ck     vss    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM7    qb     y      vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58
XM8    qb     ck     t3     vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM9    t3     y      vss    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94

* Output inverter
XM10   q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 nf=1  ad=0.974 as=0.974 pd=7.3 ps=7.3         $ next flop and a tap delay, half a cycle away
XM11   q      qb     vss    vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94

* Estimated wire loads
CW1   x       vss  5f
CW2   y       vss  5f
CW3   qb      vss  5f
CW4   q       vss  5f

.ends retime_ff
