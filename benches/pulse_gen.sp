Pulse generator guards, window duty and track edge

.include ../circuits/pulse_gen.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VDRV   vdrv   0      {vdd}
VSS    vss    0      0
VCM    vcm    0      0.9
VSRC   source 0      pulse(0 {vdd} 0.5n 50p 50p 4.95n 10n)
RSRC   source drive  50

* ref_ck driver, sized like the reference buffer output stage
XMDN   ref_ck drive  vss  vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15  nf=1  ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDP   ref_ck drive  vdrv vdrv  sky130_fd_pr__pfet_01v8  w=7.5  l=0.15  nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58
CREF   ref_ck 0      10f

* ----------------------------------------------------------------------------
* Pulse generator and its loads
* ----------------------------------------------------------------------------
XDUT   ref_ck trk gm_en vdd vss  pulse_gen

* Sampler track switches, four 2/0.15 gates plus route
XMT    vcm  trk   vcm  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58  m=4
CTRK   trk    0      10f

* Transconductor enable, two gates plus 20 fF
XMG    vcm  gm_en vcm  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58  m=2
CGM    gm_en  0      20f

.control
set num_threads=1
tran 1p 60n

meas tran vsup avg v(vdd) from=40n to=50n
let half = 0.5 * vsup
let low = 0.2 * vsup
let high = 0.8 * vsup

* One full cycle after start-up
meas tran t_ref_fall when v(ref_ck)=$&half fall=1 td=40n
meas tran t_trk_fall when v(trk)=$&half fall=1 td=$&t_ref_fall
meas tran t_gm_rise when v(gm_en)=$&half rise=1 td=$&t_ref_fall
meas tran t_gm_fall when v(gm_en)=$&half fall=1 td=$&t_gm_rise
meas tran t_ref_rise when v(ref_ck)=$&half rise=1 td=$&t_ref_fall
meas tran t_trk_rise when v(trk)=$&half rise=1 td=$&t_trk_fall
meas tran t_ref_next when v(ref_ck)=$&half fall=1 td=$&t_ref_rise
meas tran trk_fall_s trig v(trk) val=$&high fall=1 td=40n targ v(trk) val=$&low fall=1 td=40n
meas tran ivdd avg i(VDD) from=40n to=50n

let period = t_ref_next - t_ref_fall
let duty = (t_gm_fall - t_gm_rise) / period
let guard_fall = (t_gm_rise - t_trk_fall) * 1e9
let guard_rise = (t_trk_rise - t_gm_fall) * 1e9
let ref_to_gm = (t_gm_rise - t_ref_fall) * 1e9
let gm_to_ref = (t_ref_rise - t_gm_fall) * 1e9
let trk_delay = (t_trk_fall - t_ref_fall) * 1e12
let trk_fall = trk_fall_s * 1e12
let power = -ivdd * vsup * 1e3

* Guards are taken against trk, the edges that the sampler sees
echo "duty_gm_en = $&duty"
echo "guard_fall_ns = $&guard_fall"
echo "guard_rise_ns = $&guard_rise"
echo "ref_fall_to_gm_en_ns = $&ref_to_gm"
echo "gm_en_fall_to_ref_rise_ns = $&gm_to_ref"
echo "trk_delay_ps = $&trk_delay"
echo "trk_fall_ps = $&trk_fall"
echo "power_mw = $&power"
.endc

.end
