* ----------------------------------------------------------------------------
* ref_buffer.spice   Behavioural reference squarer
* ----------------------------------------------------------------------------

.subckt ref_buffer ref_in ref_ck vdd vss
+ cin=0.5p rbias=20meg sharpness=2m rout=100 cout=100f

* AC coupling to mid-supply
* The 10 us coupling time constant keeps the start-up drift of the threshold
* below 1 ps over a 1 us run.
CIN    ref_in  acin   {cin}
RBIAS  acin    mid    {rbias}
BMID   mid     vss    V = 0.5*v(vdd,vss)

* Comparator
BCMP   raw     vss    V = 0.5*v(vdd,vss)*(1 + tanh((v(acin) - v(mid))/{sharpness}))

* Output edge
ROUT   raw     ref_ck {rout}
COUT   ref_ck  vss    {cout}

.ends ref_buffer
