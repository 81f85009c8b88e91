* ----------------------------------------------------------------------------
* sampler.spice   Behavioural sampler and gated transconductor
* ----------------------------------------------------------------------------

.subckt sampler vs_p vs_n trk gm_en samp_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd vss
+ gm=3.8u ratio=1.0457 code_nom=15 ilimit=3u chold=50f ron=200 cin=10f

* Trim code
BCODE  code    vss    V = u(v(trim0,vss) - 0.5*v(vdd,vss)) + 2*u(v(trim1,vss) - 0.5*v(vdd,vss))
+                       + 4*u(v(trim2,vss) - 0.5*v(vdd,vss)) + 8*u(v(trim3,vss) - 0.5*v(vdd,vss))
+                       + 16*u(v(trim4,vss) - 0.5*v(vdd,vss))

* Track and hold
* The switch conductance follows trk smoothly rather than through an S element,
* because an abrupt switch would quantize the hold instant to the time step.
* The ramp is a smoothstep that reaches exactly zero, so the held charge sees
* no leak through the open switch.
CINP   vs_p    vss    {cin}
CINN   vs_n    vss    {cin}
BTRKS  trkramp vss    V = u2((v(trk,vss) - 0.5*v(vdd,vss) + 0.3)/0.6)
BTRK   gate    vss    V = v(trkramp)**2*(3 - 2*v(trkramp))
BSWP   vs_p    vh_p   I = v(gate)*(v(vs_p) - v(vh_p))/{ron}
BSWN   vs_n    vh_n   I = v(gate)*(v(vs_n) - v(vh_n))/{ron}
CHP    vh_p    vss    {chold}
RHP    vh_p    vss    1e12
CHN    vh_n    vss    {chold}
RHN    vh_n    vss    1e12

* Gated transconductor into vctrl
BENS   enramp  vss    V = u2((v(gm_en,vss) - 0.5*v(vdd,vss) + 0.3)/0.6)
BEN    enable  vss    V = v(enramp)**2*(3 - 2*v(enramp))
BGM    vss     vctrl  I = v(enable)*{ilimit}*tanh({gm}*pow({ratio}, v(code) - {code_nom})*(v(vh_n) - v(vh_p))/{ilimit})

* Bias diode
RBIAS  ibias   vss    30k

.ends sampler
