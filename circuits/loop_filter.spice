* ----------------------------------------------------------------------------
* loop_filter.spice   Loop filter with calibration switch
* ----------------------------------------------------------------------------

.subckt loop_filter vctrl vcal cal_en vss

* Zero and integrator
XR1   vctrl  hold   vss           sky130_fd_pr__res_high_po    w=1.41  l=59.6                                               $ 14.0 kohm, same width as the pump reference
XC1A  hold   vss                  sky130_fd_pr__cap_mim_m3_1   w=63.1  l=63.1                                               $ four of 8.0 pF make C1
XC1B  hold   vss                  sky130_fd_pr__cap_mim_m3_1   w=63.1  l=63.1
XC1C  hold   vss                  sky130_fd_pr__cap_mim_m3_1   w=63.1  l=63.1
XC1D  hold   vss                  sky130_fd_pr__cap_mim_m3_1   w=63.1  l=63.1

* High-frequency pole
* C2 is drawn at the full 2.5 pF. The varactor's share of it has not been taken off yet.
XC2   vctrl  vss                  sky130_fd_pr__cap_mim_m3_1   w=34.85 l=34.85

* Calibration switch
* The filter has no vdd, so the switch is NMOS only (LVT for reach) and passes vcal up to about 1.0 V
* before it turns slow. XSB shorts R while cal_en is high so that C1 charges without the R C1 delay.
XSW   vctrl  cal_en vcal   vss    sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XSB   vctrl  cal_en hold   vss    sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.15  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

* Estimated wire loads
CW1   vctrl  vss  40f
CW2   hold   vss  20f

.ends loop_filter
