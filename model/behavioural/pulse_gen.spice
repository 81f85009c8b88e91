* ----------------------------------------------------------------------------
* pulse_gen.spice   Behavioural track and gate pulse generator
* ----------------------------------------------------------------------------

.subckt pulse_gen ref_ck trk gm_en vdd vss
+ tlag=2p tedge=10p guard=0.3n period=10n

* Input load
CIN    ref_ck  vss    5f
BMID   mid     vss    V = 0.5*v(vdd,vss)

* Track clock
* trk stays analog end to end, so its falling edge (the sampling instant) has
* no event-timing jitter. The comparator is a smoothstep several time steps
* wide, because a sharper one puts step-size noise on the edge.
BIN    lagin   vss    V = v(ref_ck,vss)
RLAG   lagin   lagged 1k
CLAG   lagged  vss    {tlag/1k}
BTRKS  trkramp vss    V = u2((v(lagged) - v(mid) + 0.5)/1.0)
BTRK   trkraw  vss    V = v(vdd,vss)*v(trkramp)**2*(3 - 2*v(trkramp))
RTRK   trkraw  trk    1k
CTRK   trk     vss    {tedge/1k}

* Gate window
AREF   [%vd(ref_ck mid)]  [refd]     adcref
AOPEN  refd     opened    delopen
ACLOSE refd     closed    delclose
AWIN   [~opened closed]   window     andwin
ADAC   [window] [gmraw]   dacgm
BGM    gm_en    vss       V = v(vdd,vss)*v(gmraw)

.model adcref   adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model delopen  d_buffer(rise_delay={guard-22p} fall_delay={guard-22p})
.model delclose d_buffer(rise_delay={period/2-guard-22p} fall_delay={period/2-guard-22p})
.model andwin   d_and(rise_delay=1p fall_delay=1p)
.model dacgm    dac_bridge(out_low=0 out_high=1 t_rise=40p t_fall=40p)

.ends pulse_gen
