* ----------------------------------------------------------------------------
* bias.spice   Behavioural bias currents and calibration ladder
* ----------------------------------------------------------------------------

.subckt bias en vcal0 vcal1 vcal2 vcal ibias_iso ibias_smp ibias_cp ibias_cml ibias_amp vdd vss
+ iref=20u iamp=8.3u vlow=0.3 vspan=1.2 rladder=2k headroom=0.2

* Enable
BON    on      vss    V = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/0.05))

* Bias outputs
* Each output drops out within headroom of vdd, like the PMOS mirror it stands
* for, so an open or resistive pin does not run away.
BISO   vdd     ibias_iso  I = {iref}*v(on)*0.5*(1 + tanh((v(vdd,ibias_iso) - {headroom})/0.05))
BSMP   vdd     ibias_smp  I = {iref}*v(on)*0.5*(1 + tanh((v(vdd,ibias_smp) - {headroom})/0.05))
BCP    vdd     ibias_cp   I = {iref}*v(on)*0.5*(1 + tanh((v(vdd,ibias_cp)  - {headroom})/0.05))
BCML   vdd     ibias_cml  I = {iref}*v(on)*0.5*(1 + tanh((v(vdd,ibias_cml) - {headroom})/0.05))
BAMP   vdd     ibias_amp  I = {iamp}*v(on)*0.5*(1 + tanh((v(vdd,ibias_amp) - {headroom})/0.05))

* Calibration ladder
BTAP   tap     vss    V = {vlow} + {vspan}/7*(u(v(vcal0,vss) - 0.5*v(vdd,vss))
+                       + 2*u(v(vcal1,vss) - 0.5*v(vdd,vss)) + 4*u(v(vcal2,vss) - 0.5*v(vdd,vss)))
RTAP   tap     vcal   {rladder}

.ends bias
