* ----------------------------------------------------------------------------
* div23.spice   TSPC divide-by-2/3 cell, modular chain
* ----------------------------------------------------------------------------

.subckt div23 ck p modin fo modout vdd vss

* Toggle flop, held low one extra cycle while m and p are high
XM1    t1     ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58         $ precharge stack sets the toggle rate
XM2    x1     qb     t1     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3    x1     qb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XM4    y1     ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58         $ y1 must precharge fully in half a cycle
XM5    y1     x1     t2     vss  sky130_fd_pr__nfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94       $ fast y1 discharge keeps the qb glitch short
XM6    y1     m      t3     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26       $ swallow branch
XM7    t3     p      t2     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XM8    t2     ck     vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9    qb     y1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58
XM10   qb     ck     t4     vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XM11   t4     y1     vss    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1

* Output clock
XM12   fo     qb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.5  l=0.15 nf=1  ad=0.725 as=0.725 pd=5.58 ps=5.58       $ drives the next cell's clock
XM13   fo     qb     vss    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1

* Mode input, sampled on the falling edge of fo
XM14   x3     modin  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26       $ modin arrives late in the fo high phase
XM15   x3     modin  t5     vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XM16   t5     fo     vss    vss  sky130_fd_pr__nfet_01v8  w=1.26 l=0.15 nf=1  ad=0.365 as=0.365 pd=3.1 ps=3.1
XM17   t6     fo     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM18   y3     x3     t6     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM19   y3     fo     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XM20   t7     fo     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM21   eb     y3     t7     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM22   eb     y3     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XM23   e      eb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM24   e      eb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26

* Mode flop, modout = e and fo before the edge
XM25   t8     ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM26   x2     qb     t8     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM27   x2     qb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XM28   y2     ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94
XM29   y2     x2     t9     vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58         $ must discharge before x2 falls
XM30   t9     ck     t10    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM31   t10    e      vss    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XM32   modout y2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94       $ modout rise is the chain's critical path
XM33   modout ck     t11    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XM34   t11    y2     vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* Swallow enable
XM35   mb     modout vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26       $ two stages of hold margin on m
XM36   mb     modout vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42
XM37   m      mb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26 ps=2.26
XM38   m      mb     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42 ps=1.42

* Estimated wire loads
CW1   x1      vss  5f
CW2   y1      vss  5f
CW3   qb      vss  5f
CW4   fo      vss  8f
CW5   x3      vss  5f
CW6   y3      vss  5f
CW7   eb      vss  5f
CW8   e       vss  5f
CW9   x2      vss  5f
CW10  y2      vss  5f
CW11  modout  vss  5f
CW12  mb      vss  5f
CW13  m       vss  5f

.ends div23
