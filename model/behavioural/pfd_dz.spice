* ----------------------------------------------------------------------------
* pfd_dz.spice   Behavioural dead-zone phase-frequency detector
* ----------------------------------------------------------------------------

.subckt pfd_dz ref_ck div_e div_c div_l dz_en up dn pump_act near vdd vss
+ treset=100p tnear=100p tedge=30p cin=5f

* Input bridges
CREF   ref_ck  vss    {cin}
CDE    div_e   vss    {cin}
CDC    div_c   vss    {cin}
CDL    div_l   vss    {cin}
BMID   mid     vss    V = 0.5*v(vdd,vss)
AIN    [%vd(ref_ck mid) %vd(mid ref_ck) %vd(div_e mid) %vd(div_c mid) %vd(div_l mid) %vd(dz_en mid)]
+      [ref reffall dive divc divl dz]  adcin
AONE   one     pullup

* Centre detector, ref_ck against div_c
AFU    one  reffall  NULL  rstc  fu  NULL  dffpfd
AFD    one  divc     NULL  rstc  fd  NULL  dffpfd
ARSTC  [fu fd]  rstc  andreset

* Early detector, ref_ck against div_e
AUE    one  reffall  NULL  rste  ue  NULL  dffpfd
ABE    one  dive     NULL  rste  be  NULL  dffpfd
ARSTE  [ue be]  rste  andreset

* Late detector, div_l against ref_ck
ACL    one  divl     NULL  rstl  cl  NULL  dffpfd
ADL    one  reffall  NULL  rstl  dl  NULL  dffpfd
ARSTL  [cl dl]  rstl  andreset

* Beyond the dead zone
* Only the detector whose first input led passes a pulse. Both flops of a
* detector clear together, so the reset overlap leaves no glitch.
AUDZ   [ue ~be]  updz  and1
ADDZ   [cl ~dl]  dndz  and1
AACT   [updz dndz]  act  or1

* Mode select
AUP1   [dz updz]  upgated   and1
AUP2   [~dz fu]   upplain   and1
AUP    [upgated upplain]  upout  or1
ADN1   [dz dndz]  dngated   and1
ADN2   [~dz fd]   dnplain   and1
ADN    [dngated dnplain]  dnout  or1

* Near flag
* A centre pulse still high tnear after it starts marks the cycle as far. The
* flags are read and cleared at the rising ref_ck edge, half a period away
* from the detector activity.
ANETU  [fu ~fd]  netu  and1
ANETD  [fd ~fu]  netd  and1
ADLYU  netu  netulate  delaynear
ADLYD  netd  netdlate  delaynear
ALONGU netu  netulate  NULL  clear  longu  NULL  dffpfd
ALONGD netd  netdlate  NULL  clear  longd  NULL  dffpfd
AQUIET [longu longd]  quiet  nor1
ANEAR  quiet  ref  NULL  NULL  nearq  NULL  dffpfd
ADLYR  ref   refdelayed  delayclear
ACLR   [ref ~refdelayed]  clear  and1

* Output bridges
AOUT   [upout dnout act nearq]  [upraw dnraw actraw nearraw]  dacout
BUP    up        vss  V = v(vdd,vss)*v(upraw)
BDN    dn        vss  V = v(vdd,vss)*v(dnraw)
BACT   pump_act  vss  V = v(vdd,vss)*v(actraw)
BNEAR  near      vss  V = v(vdd,vss)*v(nearraw)

.model adcin      adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model pullup     d_pullup(load=0)
.model dffpfd     d_dff(clk_delay=1p rise_delay=1p fall_delay=1p set_delay=1p reset_delay=1p ic=0)
.model andreset   d_and(rise_delay={treset-1p} fall_delay=1p)
.model and1       d_and(rise_delay=1p fall_delay=1p)
.model or1        d_or(rise_delay=1p fall_delay=1p)
.model nor1       d_nor(rise_delay=1p fall_delay=1p)
.model delaynear  d_buffer(rise_delay={tnear} fall_delay={tnear})
.model delayclear d_buffer(rise_delay=50p fall_delay=50p)
.model dacout     dac_bridge(out_low=0 out_high=1 t_rise={tedge} t_fall={tedge})

.ends pfd_dz
