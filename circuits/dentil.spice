* ----------------------------------------------------------------------------
* dentil.spice   Sub-sampling PLL top level
* ----------------------------------------------------------------------------

.subckt dentil ref_in out_p out_n vctrl en dz_en cal_en samp_en pump_en
+ band0 band1 band2 amp0 amp1 amp2 amp3
+ gm_trim0 gm_trim1 gm_trim2 gm_trim3 gm_trim4 cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4
+ p0 p1 p2 p3 vcal0 vcal1 vcal2 amp_hi pump_act near vdd vdd_osc vss

* Reference path
XREF   ref_in ref_ck vdd vss                                        ref_buffer
XPULSE ref_ck trk gm_en vdd vss                                     pulse_gen

* Sub-sampling detector
XISO   osc_p osc_n vs_p vs_n ibias_iso vdd vss                      iso_buffer
XSMP   vs_p vs_n trk gm_en samp_en gm_trim0 gm_trim1 gm_trim2 gm_trim3 gm_trim4 ibias_smp vctrl vdd vss  sampler

* Frequency path
* The PFD takes trk, the edge at which the sampler holds, so that the dead zone
* stays centred on the sampler's lock point over the corners (trk lags ref_ck by
* 0.46 to 0.76 ns).
XDIV   osc_p osc_n p0 p1 p2 p3 div_e div_c div_l vdd vss            prescaler
XPFD   trk div_e div_c div_l dz_en up dn pump_act near vdd vss      pfd_dz
XCP    up dn pump_en cp_trim0 cp_trim1 cp_trim2 cp_trim3 cp_trim4 ibias_cp vctrl vdd vss  charge_pump

* Filter and oscillator
XLF    vctrl vcal cal_en vdd vss                                    loop_filter
XVCO   osc_p osc_n vs_p vs_n vctrl band0 band1 band2 amp0 amp1 amp2 amp3 amp_hi ibias_amp vdd_osc vss  vco

* Bias and output
XBIAS  en vcal0 vcal1 vcal2 vcal ibias_iso ibias_smp ibias_cp ibias_cml ibias_amp vdd vss  bias
XOUT   osc_p osc_n out_p out_n ibias_cml vdd vss                    cml_buffer

* Estimated wire loads between blocks
CWREF  ref_ck  vss  40f
CWTRK  trk     vss  30f
CWGM   gm_en   vss  30f
CWVSP  vs_p    vss  20f
CWVSN  vs_n    vss  20f
CWDE   div_e   vss  20f
CWDC   div_c   vss  20f
CWDL   div_l   vss  20f
CWUP   up      vss  10f
CWDN   dn      vss  10f
CWVC   vctrl   vss  60f
CWOP   osc_p   vss  30f
CWON   osc_n   vss  30f

.ends dentil
