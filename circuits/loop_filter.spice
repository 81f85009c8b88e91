* ----------------------------------------------------------------------------
* loop_filter.spice   Loop filter with buffered calibration path
* ----------------------------------------------------------------------------

.subckt loop_filter vctrl vcal cal_en vdd vss

* Zero and integrator
XR1   vctrl  hold   vss           sky130_fd_pr__res_high_po    w=1.41  l=59.6                                               $ 14.0 kohm, same width as the pump reference
XC1A  hold   vss                  sky130_fd_pr__cap_mim_m3_1   w=63.1  l=63.1                                               $ four of 8.0 pF make C1
XC1B  hold   vss                  sky130_fd_pr__cap_mim_m3_1   w=63.1  l=63.1
XC1C  hold   vss                  sky130_fd_pr__cap_mim_m3_1   w=63.1  l=63.1
XC1D  hold   vss                  sky130_fd_pr__cap_mim_m3_1   w=63.1  l=63.1

* High-frequency pole
* C2 is 2.5 pF at vctrl less the 1.36 pF that the oscillator, sampler and pump put there at 0.9 V (tt,
* fit's capacitance run on vctrl). It must be read again whenever the varactor changes.
XC2   vctrl  vss                  sky130_fd_pr__cap_mim_m3_1   w=23.0  l=23.0                                                $ 1.14 pF

* ----------------------------------------------------------------------------
* Calibration buffer
* ----------------------------------------------------------------------------
* Constant-gm bias, so that the pairs' gm and the settling follow only R
XCI1  cal_b  cal_en vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XCI2  cal_b  cal_en vdd    vdd    sky130_fd_pr__pfet_01v8      w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMB1  nref   nref   vss    vss    sky130_fd_pr__nfet_01v8      w=5     l=1     nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ as the bias block's core, 20 uA
XMB2  pref   nref   degen  vss    sky130_fd_pr__nfet_01v8      w=20    l=1     nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  $ K = 4
XRS   degen  vss    vss           sky130_fd_pr__res_high_po    w=0.69  l=7.58
XMB3  nref   pref   vdd    vdd    sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
XMB4  pref   pref   vdd    vdd    sky130_fd_pr__pfet_01v8      w=16    l=1     nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16

* Shut-down clamps and start-up
XMBX  pref   cal_en vdd    vdd    sky130_fd_pr__pfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMBY  nref   cal_b  vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMSP  kick   cal_b  vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=8     nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, as in the bias block
XMSS  kick   nref   vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMSD  kick   cal_b  vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMSK  pref   kick   vss    vss    sky130_fd_pr__nfet_01v8      w=1     l=0.5   nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* NMOS input pair
* Each side's current is mirrored eight times to the output, so the small pairs load vcal lightly.
XMNT  ntail  nref   vss    vss    sky130_fd_pr__nfet_01v8      w=10     l=1     nf=2   ad=1.45    as=1.45    pd=12.9    ps=12.9      $ 40 uA
XMN1  npa    vcal   ntail  vss    sky130_fd_pr__nfet_01v8_lvt  w=10     l=0.15  nf=2   ad=1.45    as=1.45    pd=12.9    ps=12.9    $ short, for 0.1 pF on vcal
XMN2  npb    bout   ntail  vss    sky130_fd_pr__nfet_01v8_lvt  w=10     l=0.15  nf=2   ad=1.45    as=1.45    pd=12.9    ps=12.9
XMPA  npa    npa    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=20     l=1     nf=2   ad=2.9     as=2.9     pd=25.8    ps=25.8       $ LVT keeps XMN1 saturated at 1.5 V
XMPB  npb    npb    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=20     l=1     nf=2   ad=2.9     as=2.9     pd=25.8    ps=25.8   
XMPO  bout   npa    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=160    l=1     nf=16  ad=23.2    as=23.2    pd=206.4   ps=206.4     $ B = 8
XMPC  nmc    npb    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=160    l=1     nf=16  ad=23.2    as=23.2    pd=206.4   ps=206.4  
XMNC  nmc    nmc    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=64     l=1     nf=8   ad=9.28    as=9.28    pd=82.56   ps=82.56  
XMNO  bout   nmc    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=64     l=1     nf=8   ad=9.28    as=9.28    pd=82.56   ps=82.56  

* PMOS input pair
XMPT  ptail  pref   vdd    vdd    sky130_fd_pr__pfet_01v8      w=32     l=1     nf=4   ad=4.64    as=4.64    pd=41.28   ps=41.28     $ 40 uA
XMP1  pna    vcal   ptail  vdd    sky130_fd_pr__pfet_01v8_lvt  w=20     l=0.35  nf=2   ad=2.9     as=2.9     pd=25.8    ps=25.8    $ LVT for headroom at 0.9 V and 1.71 V supply
XMP2  pnb    bout   ptail  vdd    sky130_fd_pr__pfet_01v8_lvt  w=20     l=0.35  nf=2   ad=2.9     as=2.9     pd=25.8    ps=25.8
XMNA  pna    pna    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=8      l=1     nf=1   ad=1.16    as=3.48    pd=16.58   ps=16.58  
XMNB  pnb    pnb    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=8      l=1     nf=1   ad=1.16    as=3.48    pd=16.58   ps=16.58  
XMNP  bout   pna    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=64     l=1     nf=8   ad=9.28    as=9.28    pd=82.56   ps=82.56     $ B = 8
XMND  pmd    pnb    vss    vss    sky130_fd_pr__nfet_01v8_lvt  w=64     l=1     nf=8   ad=9.28    as=9.28    pd=82.56   ps=82.56  
XMPE  pmd    pmd    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=160    l=1     nf=16  ad=23.2    as=23.2    pd=206.4   ps=206.4  
XMPF  bout   pmd    vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=160    l=1     nf=16  ad=23.2    as=23.2    pd=206.4   ps=206.4  

* Output gates to vctrl and C1
XTGN  vctrl  cal_en bout   vss    sky130_fd_pr__nfet_01v8_lvt  w=20     l=0.15  nf=4   ad=2.9     as=2.9     pd=25.8    ps=25.8    $ vctrl alone, 5 ns into its 3.4 pF
XTGP  vctrl  cal_b  bout   vdd    sky130_fd_pr__pfet_01v8      w=40     l=0.15  nf=4   ad=5.8     as=5.8     pd=51.6    ps=51.6
XSBN  hold   cal_en bout   vss    sky130_fd_pr__nfet_01v8_lvt  w=80     l=0.15  nf=8   ad=11.6    as=11.6    pd=103.2   ps=103.2   $ C1 follows bout beside vctrl, not through R
XSBP  hold   cal_b  bout   vdd    sky130_fd_pr__pfet_01v8      w=160    l=0.15  nf=16  ad=23.2    as=23.2    pd=206.4   ps=206.4  

* Estimated wire loads
CW1   vctrl  vss  40f
CW2   hold   vss  20f
CW3   bout   vss  20f
CW4   npa    vss  10f
CW5   pna    vss  10f
CW6   npb    vss  10f
CW7   pnb    vss  10f
CW8   nmc    vss  10f
CW9   pmd    vss  10f
CW10  ntail  vss  10f
CW11  ptail  vss  10f
CW12  nref   vss  20f
CW13  pref   vss  30f
CW14  cal_b  vss  5f
CW15  degen  vss  5f
CW16  kick   vss  5f

.ends loop_filter
