Reference buffer duty, edges and delay at 0.4 and 1.2 Vpp

.include ../circuits/ref_buffer.spice
.include ../circuits/pulse_gen.spice

.param vpp = 0.4

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VLOAD  vload  0      {vdd}
VSS    vss    0      0
VSRC   source 0      dc 0 ac 1 sin(0 {vpp/2} 100meg 0 0 0)
RSRC   source ref_in 50

* ----------------------------------------------------------------------------
* Buffer and its loads (loads on their own supply)
* ----------------------------------------------------------------------------
XDUT   ref_in ref_ck vdd vss  ref_buffer
XPULSE ref_ck trk gm_en vload vss  pulse_gen

* PFD input equivalent, a 2 um inverter plus route
XMPN   pfd_in ref_ck vss   vss    sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  nf=1  ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPP   pfd_in ref_ck vload vload  sky130_fd_pr__pfet_01v8  w=1.35  l=0.15  nf=1  ad=0.3915 as=0.3915 pd=3.28 ps=3.28
CPFD   ref_ck 0      10f
CPFDO  pfd_in 0      5f

* Sampler switch gates on trk, transconductor enable on gm_en
XMT1   0      trk    0    0  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58  m=4
CTRK   trk    0      10f
XMG1   0      gm_en  0    0  sky130_fd_pr__nfet_01v8  w=2     l=0.15  nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58  m=2
CGM    gm_en  0      20f

.control
set num_threads=1

* Noise of s1 at the operating point, which is the switching point
noise v(xdut.s1) VSRC dec 20 10k 20g

foreach amp 0.4 1.2
  alterparam vpp = $amp
  reset
  tran 2p 160n

  * Thresholds
  meas tran vsup avg v(vdd) from=100n to=150n
  meas tran vbias avg v(xdut.bias) from=100n to=150n
  let half = 0.5 * vsup
  let low = 0.2 * vsup
  let high = 0.8 * vsup

  * Duty, edges and delay
  meas tran t_rise when v(ref_ck)=$&half rise=1 td=100n
  meas tran t_fall when v(ref_ck)=$&half fall=1 td=$&t_rise
  meas tran t_next when v(ref_ck)=$&half rise=1 td=$&t_fall
  meas tran rise_s trig v(ref_ck) val=$&low rise=1 td=100n targ v(ref_ck) val=$&high rise=1 td=100n
  meas tran fall_s trig v(ref_ck) val=$&high fall=1 td=100n targ v(ref_ck) val=$&low fall=1 td=100n
  meas tran t_zero when v(source)=0 fall=1 td=100n
  meas tran t_out when v(ref_ck)=$&half fall=1 td=$&t_zero

  * Slopes at the switching point
  let slope_gate = deriv(v(xdut.gate))
  let slope_s1 = deriv(v(xdut.s1))
  meas tran slope find slope_gate when v(xdut.gate)=$&vbias fall=1 td=100n
  meas tran slope1 find slope_s1 when v(xdut.s1)=$&vbias rise=1 td=100n

  meas tran ivdd avg i(VDD) from=100n to=150n

  * The jitter estimate is the rms noise of s1 (10 kHz to 20 GHz) over its slope. It covers the
  * input inverter and its bias network only.
  let duty = 100 * (t_fall - t_rise) / (t_next - t_rise)
  let edge_rise = rise_s * 1e12
  let edge_fall = fall_s * 1e12
  let delay = (t_out - t_zero) * 1e12
  let slew = abs(slope) * 1e-9
  let power = -ivdd * vsup * 1e3
  let jitter = noise2.onoise_total / abs(slope1) * 1e15
  if $amp = 0.4
    echo "duty_pct_04 = $&duty"
    echo "jitter_est_fs_04 = $&jitter"
  else
    echo "duty_pct_12 = $&duty"
    echo "jitter_est_fs_12 = $&jitter"
  end
  echo "edge_rise_ps = $&edge_rise"
  echo "edge_fall_ps = $&edge_fall"
  echo "delay_ps = $&delay"
  echo "slew_v_per_ns = $&slew"
  echo "power_mw = $&power"
end
.endc

.end
