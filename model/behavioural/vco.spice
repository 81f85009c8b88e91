* ----------------------------------------------------------------------------
* vco.spice   Behavioural LC oscillator as a phase integrator
* ----------------------------------------------------------------------------

.subckt vco osc_p osc_n vs_p vs_n vctrl band0 band1 band2 amp0 amp1 amp2 amp3 amp_hi ibias vdd_osc vss
+ fbase=2.22g fstep=68.6meg kvco=80meg kvco2=0 vmid=0.9 kpush=30meg vnom=1.8
+ vcm=0.85 amplitude=1.0 amp_code=8 amp_step=0.05 amp_ref=1.0

* Codes
BBAND  band    vss    V = u(v(band0,vss) - 0.5*v(vdd_osc,vss)) + 2*u(v(band1,vss) - 0.5*v(vdd_osc,vss))
+                       + 4*u(v(band2,vss) - 0.5*v(vdd_osc,vss))
BAMP   ampcode vss    V = u(v(amp0,vss) - 0.5*v(vdd_osc,vss)) + 2*u(v(amp1,vss) - 0.5*v(vdd_osc,vss))
+                       + 4*u(v(amp2,vss) - 0.5*v(vdd_osc,vss)) + 8*u(v(amp3,vss) - 0.5*v(vdd_osc,vss))
BPEAK  peak    vss    V = {amplitude} + {amp_step}*(v(ampcode) - {amp_code})

* Phase in cycles
* The node holds the phase in whole cycles (1 V a cycle), about 2500 V after a
* microsecond. The leak only gives the operating point a path, and it moves
* the frequency by less than 0.1 ppm over a 20 us run.
BFREQ  vss     phase  I = 1p*({fbase} + {fstep}*v(band) + {kvco}*(v(vctrl,vss) - {vmid})
+                              + {kvco2}*(v(vctrl,vss) - {vmid})*(v(vctrl,vss) - {vmid})
+                              + {kpush}*(v(vdd_osc,vss) - {vnom}))
CPHASE phase   vss    1p
RLEAK  phase   vss    1e15

* Tank voltages
BOSCP  osc_p   vss    V = {vcm} + 0.5*v(peak)*sin(6.283185307179586*v(phase))
BOSCN  osc_n   vss    V = {vcm} - 0.5*v(peak)*sin(6.283185307179586*v(phase))

* Peak comparator
BHI    amp_hi  vss    V = v(vdd_osc,vss)*u(v(peak) - {amp_ref})
RBIAS  ibias   vss    70k

.ends vco
