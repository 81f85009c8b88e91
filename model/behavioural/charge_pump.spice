* ----------------------------------------------------------------------------
* charge_pump.spice   Behavioural charge pump
* ----------------------------------------------------------------------------

.subckt charge_pump up dn pump_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd vss
+ icp=196u ratio=1.0457 code_nom=15 headroom=0.15 cin=5f

* Trim code
BCODE  code    vss    V = u(v(trim0,vss) - 0.5*v(vdd,vss)) + 2*u(v(trim1,vss) - 0.5*v(vdd,vss))
+                       + 4*u(v(trim2,vss) - 0.5*v(vdd,vss)) + 8*u(v(trim3,vss) - 0.5*v(vdd,vss))
+                       + 16*u(v(trim4,vss) - 0.5*v(vdd,vss))

* Switch inputs
CUP    up      vss    {cin}
CDN    dn      vss    {cin}
BUPS   upramp  vss    V = u2((v(up,vss) - 0.5*v(vdd,vss) + 0.3)/0.6)
BDNS   dnramp  vss    V = u2((v(dn,vss) - 0.5*v(vdd,vss) + 0.3)/0.6)
BUPON  upon    vss    V = v(upramp)**2*(3 - 2*v(upramp))
BDNON  dnon    vss    V = v(dnramp)**2*(3 - 2*v(dnramp))

* Output current
* Each side drops out within headroom of its rail, like a saturating mirror.
BOUT   vss     vctrl  I = {icp}*pow({ratio}, v(code) - {code_nom})*(
+                           v(upon)*0.5*(1 + tanh((v(vdd,vctrl) - {headroom})/0.05))
+                         - v(dnon)*0.5*(1 + tanh((v(vctrl,vss) - {headroom})/0.05)))

* Bias diode
RBIAS  ibias   vss    30k

.ends charge_pump
