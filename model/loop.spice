* ----------------------------------------------------------------------------
* loop.spice   Behavioural Dentil loop around the fitted oscillator
* ----------------------------------------------------------------------------

.subckt dentil_model en band0 band1 band2 amp0 amp1 amp2 amp3
+ gt0 gt1 gt2 gt3 gt4 ct0 ct1 ct2 ct3 ct4 vc0 vc1 vc2 cal_en dz_en p0 p1 p2 p3 samp_en pump_en
+ ref_ck div_c amp_hi pump_act near
+ vdd_osc fextra vctrl

* ----------------------------------------------------------------------------
* Codes from the logic
* ----------------------------------------------------------------------------
AIN    [en band0 band1 band2 amp0 amp1 amp2 amp3 gt0 gt1 gt2 gt3 gt4 ct0 ct1 ct2 ct3 ct4 vc0 vc1 vc2
+       cal_en dz_en p0 p1 p2 p3 samp_en pump_en]
+      [a_en a_b0 a_b1 a_b2 a_a0 a_a1 a_a2 a_a3 a_g0 a_g1 a_g2 a_g3 a_g4 a_c0 a_c1 a_c2 a_c3 a_c4
+       a_v0 a_v1 a_v2 a_cal a_dz a_p0 a_p1 a_p2 a_p3 a_smp a_pump]  codes_dac

BGM    gmcode   0  V = v(a_g0) + 2*v(a_g1) + 4*v(a_g2) + 8*v(a_g3) + 16*v(a_g4)
BCP    cpcode   0  V = v(a_c0) + 2*v(a_c1) + 4*v(a_c2) + 8*v(a_c3) + 16*v(a_c4)
BVC    vcalcode 0  V = v(a_v0) + 2*v(a_v1) + 4*v(a_v2)
BN     ratio    0  V = 16 + v(a_p0) + 2*v(a_p1) + 4*v(a_p2) + 8*v(a_p3)
BHOLD  hold     0  V = max(v(a_cal), 1 - v(a_en))

* ----------------------------------------------------------------------------
* Reference timing
* ----------------------------------------------------------------------------
* The ramp counts nanoseconds from each falling edge of ref_ck, where trk holds.
VREF   ref      0  PULSE(0 1 0 10p 10p {tref/2 - 10p} {tref})
VRAMP  ramp_raw 0  PULSE(0 {tref*1e9} {tref/2 + 5p} {tref - 2p} 2p 0 {tref})
BRAMP  ramp     0  V = time < tref/2 ? 1e3 : v(ramp_raw)
VWIN   window   0  PULSE(0 1 {tref/2 + 5p} 10p 10p 1n {tref})
VGMEN  gm_en    0  PULSE(0 1 {tref/2 + (tref/2 - duty*tref)/2} 10p 10p {duty*tref - 10p} {tref})
BREFB  refb     0  V = 1 - v(ref)
AREF   [ref]    [ref_ck]  edge_adc

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
NOSC   vctrl vdd_osc a_b0 a_b1 a_b2 a_a0 a_a1 a_a2 a_a3 a_p0 a_p1 a_p2 a_p3 hold fextra
+      phase fdiv peak  dentil_osc_fit
ADIV   fdiv     div_c  divider
BTANK  tank     0  V = v(peak)*v(a_en)
AHI    [amp_raw]  [amp_hi]  level_adc
BHI    amp_raw  0  V = v(tank) > amp_hi_trip_v ? 1 : 0

* Excess phase at the sampling instant, zero at the sampler's lock point
BEXC   excess   0  V = v(phase) + pi*v(ratio) + 2*pi*v(ratio)*fref*smp_offset

* ----------------------------------------------------------------------------
* Sampler
* ----------------------------------------------------------------------------
BVIN   vin      0  V = v(tank)*iso_gain*held_ratio*sin(v(excess))
SHOLD  vin      held  ref 0  track
CHOLD  held     0  1p
BSMP   vctrl    0  I = v(a_smp)*v(gm_en)*pwl(v(gmcode), gm_table)*v(held)

* ----------------------------------------------------------------------------
* Dead-zone PFD
* ----------------------------------------------------------------------------
* x is ref_ck against div_c in reference periods, dz_offset at the sampler's
* lock point. The tri-state memory picks the wrap of x nearest the previous
* cycle's value, so a frequency error keeps its sign through a full period.
BX     x        0  V = dz_offset/tref + v(excess)/(2*pi*v(ratio))
BWRAP  wrapped  0  V = v(x) - floor(v(x) + 0.5)
BALT   other    0  V = v(wrapped) < 0 ? v(wrapped) + 1 : v(wrapped) - 1
BNEXT  next     0  V = abs(v(other) - v(previous)) < abs(v(wrapped) - v(previous)) ? v(other) : v(wrapped)
SNOW   next     now       ref 0      track
CNOW   now      0  1p
SPREV  now      previous  refb 0     track
CPREV  previous 0  1p

* Pulse widths in ns from the falling edge, gated by the dead zone
BUPW   up_w     0  V = 1e9*tref*max(-v(now) - v(a_dz)*dead_zone_early/tref, 0)
BDNW   dn_w     0  V = 1e9*tref*max(v(now) - v(a_dz)*dead_zone_late/tref, 0)

* Flags from the held cycle, steady across the rising edge where the logic reads them
BACT   act_raw  0  V = (v(previous) < -dead_zone_early/tref) || (v(previous) > dead_zone_late/tref) ? 1 : 0
BNEAR  near_raw 0  V = abs(v(previous)) < near_window/tref ? 1 : 0
AFLAG  [act_raw near_raw]  [pump_act near]  level_adc

* ----------------------------------------------------------------------------
* Charge pump
* ----------------------------------------------------------------------------
* A pulse shorter than 1 ns is delivered as the window of 1.01 ns area with
* the same charge, because the time step cannot follow a short pulse's end
* and would quantize its charge.
BUP    up       0  V = v(up_w) < 1 ? v(up_w)/1.01*v(window) : min(max((v(up_w) - v(ramp))/0.002, 0), 1)
BDN    dn       0  V = v(dn_w) < 1 ? v(dn_w)/1.01*v(window) : min(max((v(dn_w) - v(ramp))/0.002, 0), 1)
* Each side drops out within 0.15 V of its rail, so long pulses cannot drive
* vctrl past the supplies.
BPUMP  vctrl    0  I = -v(a_pump)*pwl(v(cpcode), icp_table)*(
+                      v(up)*0.5*(1 + tanh((supply - v(vctrl) - 0.15)/0.05))
+                    - v(dn)*0.5*(1 + tanh((v(vctrl) - 0.15)/0.05)))
* Edge charge of each pulse beyond Icp times its width. With the dead zone off
* the PFD fires both pulses every cycle, so the pair's net charge is added.
BEDGE  vctrl    0  I = -v(a_pump)*v(window)/1.01n*((1 - v(a_dz))*edge_both
+                    + v(a_dz)*(edge_up*(v(up_w) > 0 ? 1 : 0) - edge_dn*(v(dn_w) > 0 ? 1 : 0)))

* ----------------------------------------------------------------------------
* Loop filter and calibration path
* ----------------------------------------------------------------------------
RZERO  vctrl    vz      {filter_r}
CZERO  vz       0       {filter_c1}
CPOLE  vctrl    0       {filter_c2}

* The buffer drives C1 and C2 together, R being bypassed while calibrating, at
* the time constant and slew fitted from the loop_filter bench, toward the
* static vctrl that the bench reads at each tap.
BVCAL  vcal     0  V = pwl(v(vcalcode), vcal_table)
BCAL   0        vctrl  I = v(a_cal)*(filter_c1 + filter_c2)*
+                      max(min((v(vcal) - v(vctrl))/cal_tau, cal_slew), -cal_slew)
SBYP   vctrl    vz      a_cal 0  bypass

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
.model codes_dac   dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p input_load=0)
.model edge_adc    adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model level_adc   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model divider     d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model track       sw(vt=0.5 vh=0.01 ron=1 roff=1e15)
.model bypass      sw(vt=0.5 vh=0.01 ron=10 roff=1e15)

.ends dentil_model
