* ----------------------------------------------------------------------------
* prescaler.spice   Behavioural programmable divider with retimed taps
* ----------------------------------------------------------------------------

.subckt prescaler osc_p osc_n p0 p1 p2 p3 div_e div_c div_l vdd vss
+ tcq=60p tdead=100p period=400p tedge=30p state=13 cin=20f

* The divider is a 5-bit synchronous counter rather than four 2/3 cells. It
* counts up from 15 - p and reloads after 30, so it divides by 16 + p.
* state is the count before the first edge. 13 puts the first div_c rise
* 13 cycles in, near the first falling edge of a 100 MHz reference sine that
* starts at zero phase.

* Input bridges
CINP   osc_p   vss    {cin}
CINN   osc_n   vss    {cin}
BMID   mid     vss    V = 0.5*v(vdd,vss)
AOSC   [%vd(osc_p osc_n) %vd(osc_n osc_p)]  [ck ckb]  adcosc
AP     [%vd(p0 mid) %vd(p1 mid) %vd(p2 mid) %vd(p3 mid)]  [pd0 pd1 pd2 pd3]  adcp

* Count register
AQ0    d0  ck  NULL  NULL  q0  NULL  dffq0
AQ1    d1  ck  NULL  NULL  q1  NULL  dffq1
AQ2    d2  ck  NULL  NULL  q2  NULL  dffq2
AQ3    d3  ck  NULL  NULL  q3  NULL  dffq3
AQ4    d4  ck  NULL  NULL  q4  NULL  dffq4

* Increment
AC01   [q0 q1]       c01    and1
AC012  [c01 q2]      c012   and1
AC0123 [c012 q3]     c0123  and1
AN1    [q0 q1]       n1     xor1
AN2    [q2 c01]      n2     xor1
AN3    [q3 c012]     n3     xor1
AN4    [q4 c0123]    n4     xor1

* Reload with 15 - p after 30
ALOAD  [~q0 q1 q2 q3 q4]  load  and1
AL0    [load ~pd0]   l0     and1
AK0    [~load ~q0]   k0     and1
AD0    [l0 k0]       d0     or1
AL1    [load ~pd1]   l1     and1
AK1    [~load n1]    k1     and1
AD1    [l1 k1]       d1     or1
AL2    [load ~pd2]   l2     and1
AK2    [~load n2]    k2     and1
AD2    [l2 k2]       d2     or1
AL3    [load ~pd3]   l3     and1
AK3    [~load n3]    k3     and1
AD3    [l3 k3]       d3     or1
AD4    [~load n4]    d4     and1

* Divided clock, high for counts 24 to 30
ASLOW  [q3 q4]       slow   and1

* Retimed taps
* div_e is taken one rising edge ahead of div_c and delayed by
* period/2 + tcq - tdead, so its spacing from div_c is exact only at period.
AE     slow   ck   NULL  NULL  early   NULL  dfftap
AC     early  ck   NULL  NULL  centre  NULL  dfftap
AL     centre ckb  NULL  NULL  late    NULL  dfftap
ADE    early   earlyd   delaye
ADC    centre  centred  delayc
ADL    late    lated    delayl

* Output bridges
AOUT   [earlyd centred lated]  [eraw craw lraw]  dacdiv
BDE    div_e   vss    V = v(vdd,vss)*v(eraw)
BDC    div_c   vss    V = v(vdd,vss)*v(craw)
BDL    div_l   vss    V = v(vdd,vss)*v(lraw)

.model adcosc  adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model adcp    adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model dffq0   d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={state-2*floor(state/2)})
.model dffq1   d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(state/2)-2*floor(state/4)})
.model dffq2   d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(state/4)-2*floor(state/8)})
.model dffq3   d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(state/8)-2*floor(state/16)})
.model dffq4   d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic={floor(state/16)-2*floor(state/32)})
.model dfftap  d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model and1    d_and(rise_delay=1p fall_delay=1p)
.model or1     d_or(rise_delay=1p fall_delay=1p)
.model xor1    d_xor(rise_delay=1p fall_delay=1p)
.model delaye  d_buffer(rise_delay={period/2+tcq-tdead-2p-tedge/2} fall_delay={period/2+tcq-tdead-2p-tedge/2})
.model delayc  d_buffer(rise_delay={tcq-2p-tedge/2} fall_delay={tcq-2p-tedge/2})
.model delayl  d_buffer(rise_delay={tcq+tdead-2p-tedge/2} fall_delay={tcq+tdead-2p-tedge/2})
.model dacdiv  dac_bridge(out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})

.ends prescaler
