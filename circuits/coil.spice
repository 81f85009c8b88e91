* ----------------------------------------------------------------------------
* coil.spice   Differential tank inductor, pi model
* ----------------------------------------------------------------------------

.subckt coil osc_p osc_n vss

* Series branch
* 3.08 ohm gives Q = wL/R = 10 at 2.45 GHz for the whole 2 nH.
LS    osc_p  mid    2n
RS    mid    osc_n  3.08

* Shunt branches
* Estimates for a two-turn octagon of about 200 um in the top metal: 120 fF of oxide capacitance in all,
* half at each end, over 400 ohm of substrate spreading resistance.
COXP  osc_p  subp   60f
RSBP  subp   vss    400
COXN  osc_n  subn   60f
RSBN  subn   vss    400

.ends coil
