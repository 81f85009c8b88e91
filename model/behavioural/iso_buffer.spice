* ----------------------------------------------------------------------------
* iso_buffer.spice   Behavioural isolation buffer
* ----------------------------------------------------------------------------

.subckt iso_buffer osc_p osc_n vs_p vs_n ibias vdd vss
+ gain=0.75 lag=30p fosc=2.5g vcm=0.9 cin=20f

* The single-pole lag is set to give exactly lag at fosc, and the gain is raised
* by the pole's loss there so that the gain at fosc is exactly gain.
.param angle = {6.283185307179586*fosc*lag}
.param tau   = {tan(angle)/(6.283185307179586*fosc)}

* Input load
CINP   osc_p   vss    {cin}
CINN   osc_n   vss    {cin}

* Gain and lag
EDIFF  diff    vss    osc_p osc_n {gain/cos(angle)}
RLAG   diff    lagged 1k
CLAG   lagged  vss    {tau/1k}

* Outputs
BVSP   vs_p    vss    V = {vcm} + 0.5*v(lagged)
BVSN   vs_n    vss    V = {vcm} - 0.5*v(lagged)

* Bias diode
RBIAS  ibias   vss    30k

.ends iso_buffer
