* ----------------------------------------------------------------------------
* cml_buffer.spice   Behavioural CML output buffer
* ----------------------------------------------------------------------------

.subckt cml_buffer osc_p osc_n out_p out_n ibias vdd vss
+ itail=6.5m rload=100 vslope=0.3 cin=30f cout=100f

* Input load
CINP   osc_p   vss    {cin}
CINN   osc_n   vss    {cin}

* Steered tail
* The current for a high osc_p is drawn from out_n, so out_p follows osc_p.
BTAILP out_n   vss    I = 0.5*{itail}*(1 + tanh(v(osc_p,osc_n)/{vslope}))
BTAILN out_p   vss    I = 0.5*{itail}*(1 - tanh(v(osc_p,osc_n)/{vslope}))

* Loads
RLP    vdd     out_p  {rload}
RLN    vdd     out_n  {rload}
COP    out_p   vss    {cout}
CON    out_n   vss    {cout}

* Bias diode
RBIAS  ibias   vss    30k

.ends cml_buffer
