Sub-sampling sampler detector curve, held swing, Gm range and tracking, lock point, kick and off state

.include ../circuits/iso_buffer.spice
.include ../circuits/pulse_gen.spice
.include ../circuits/sampler.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* tau is the delay of the oscillator's rising zero crossing after edge, which the
* first run sets to the trk falling edge. The sine starts at a rising zero
* crossing after a delay below one period, so no step reaches the buffer's
* coupling capacitors.
.param code=14 vc=0.9 tau=0 edge=6.6n period=400p sen=1
.param start={edge + tau - period*floor((edge + tau)/period)}
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16)}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD    vdd      0   {vdd}
VAUX   vdd_aux  0   {vdd}
IBIAS  vdd_aux  ibias      20u
IBISO  vdd_aux  ibias_iso  20u

* ----------------------------------------------------------------------------
* Oscillator stand-in and isolation buffer
* ----------------------------------------------------------------------------
* 50 ohm a side stands in for the tank
VOSCP  source_p 0   dc 0.85 sin(0.85 0.5 2.5g {start})
VOSCN  source_n 0   dc 0.85 sin(0.85 -0.5 2.5g {start})
RSRCP  source_p osc_p  50
RSRCN  source_n osc_n  50
XISO   osc_p osc_n vs_p vs_n ibias_iso vdd_aux 0  iso_buffer

* ----------------------------------------------------------------------------
* Reference edge and pulse generator
* ----------------------------------------------------------------------------
* ref_ck is low at the operating point, rises at 1 ns and falls near 6 ns, so trk
* holds once in the run. The run starts in hold because the operating point
* leaves the boost capacitors uncharged in track.
* The driver is sized like the reference buffer output stage.
VREF   ref_source 0  pulse({vdd} 0 1n 50p 50p 4.95n 10n)
RREF   ref_source ref_drive  50
XMRN   ref_ck ref_drive 0       0       sky130_fd_pr__nfet_01v8  w=3    l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
XMRP   ref_ck ref_drive vdd_aux vdd_aux sky130_fd_pr__pfet_01v8  w=7.5  l=0.15  nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58
XPG    ref_ck trk gm_en vdd_aux 0  pulse_gen

* ----------------------------------------------------------------------------
* Sampler, trim code and loop filter node
* ----------------------------------------------------------------------------
VT0    trim0 0  {b0*vdd}
VT1    trim1 0  {b1*vdd}
VT2    trim2 0  {b2*vdd}
VT3    trim3 0  {b3*vdd}
VT4    trim4 0  {b4*vdd}
VSEN   samp_en 0  {sen*vdd}
VCTRL  vctrl 0  {vc}
XDUT   vs_p vs_n trk gm_en samp_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd 0  sampler

* Replica of one hold capacitor for its value at the corner
VCHK   check 0  dc 0 ac 1
XCHK   check 0  sky130_fd_pr__cap_mim_m3_1  w=5.3  l=5.3

* Replica of the loop filter resistor for Gm R
VRES   resistor 0  dc 0.5
XRES   resistor 0 0  sky130_fd_pr__res_high_po  w=1.41  l=59.6

.control
set num_threads=1
save i(VCTRL) i(VDD) v(vdd) v(ref_ck) v(trk) v(gm_en) v(xdut.vh_p) v(xdut.vh_n)

* ----------------------------------------------------------------------------
* Pulse generator delay; the sweep is centred on the trk falling edge
* ----------------------------------------------------------------------------
tran 2p 8n
meas tran t_ref when v(ref_ck)=0.9 fall=1
meas tran t_trk when v(trk)=0.9 fall=1
let trk_delay_ps = (t_trk - t_ref) * 1e12
set trk_delay = $&trk_delay_ps
set edge_time = $&t_trk
destroy all
alterparam edge = $edge_time

* ----------------------------------------------------------------------------
* Detector curve, 12 delays over one period at the nominal code
* ----------------------------------------------------------------------------
let taus_ps = vector(12)
let iavg_a = vector(12)
let vheld_v = vector(12)
let igm_a = vector(12)
let swing_v = vector(12)
let power_mw = 0
let trk_ns = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let tv = ($k - 6) * 400e-12 / 12
  set tv = $&tv
  alterparam tau = $tv
  reset
  tran 2p 12n
  meas tran t_trk when v(trk)=0.9 fall=1
  meas tran t_rise when v(gm_en)=0.9 rise=1
  meas tran t_fall when v(gm_en)=0.9 fall=2
  meas tran i_cycle avg i(VCTRL) from=2n to=12n
  let vh = v(xdut.vh_p) - v(xdut.vh_n)
  meas tran v_hold avg vh from=t_rise to=t_fall
  meas tran i_window avg i(VCTRL) from=t_rise to=t_fall
  let vd = v(vs_p) - v(vs_n)
  let vd_cos = vd * cos(2 * pi * 2.5e9 * time)
  let vd_sin = vd * sin(2 * pi * 2.5e9 * time)
  let t_from = t_trk - 1.0e-9
  let t_to = t_trk - 0.2e-9
  meas tran c_int integ vd_cos from=t_from to=t_to
  meas tran s_int integ vd_sin from=t_from to=t_to
  meas tran i_supply avg i(VDD) from=2n to=12n
  meas tran v_supply avg v(vdd) from=2n to=12n
  let const.taus_ps[$k] = ($edge_time + $tv - t_trk) * 1e12
  let const.iavg_a[$k] = i_cycle
  let const.vheld_v[$k] = v_hold
  let const.igm_a[$k] = i_window
  let const.swing_v[$k] = sqrt(c_int^2 + s_int^2) * 2 / 0.8e-9
  let const.power_mw = -i_supply * v_supply * 1e3
  let const.trk_ns = t_trk * 1e9
  destroy all
end
print taus_ps iavg_a vheld_v igm_a

* Held swing: fundamental of the held curve over the fundamental at vs
* Both are fundamentals because the buffer flattens the peaks of vs.
let held_cos = 0
let held_sin = 0
let k = 0
while k < 12
  let held_cos = held_cos + vheld_v[k] * cos(2 * pi * (k - 6) / 12)
  let held_sin = held_sin + vheld_v[k] * sin(2 * pi * (k - 6) / 12)
  let k = k + 1
end
let held_v = sqrt(held_cos^2 + held_sin^2) / 6
let vs_swing_v = mean(swing_v)
let held_ratio = held_v / vs_swing_v

* Lock point: the zero crossing of the average current with a positive slope
let lock_tau = 0
let kss = 0
let k = 0
while k < 11
  let i0 = iavg_a[k]
  let i1 = iavg_a[k + 1]
  if i0 < 0
    if i1 >= 0
      let lock_tau = taus_ps[k] + (taus_ps[k + 1] - taus_ps[k]) * (-i0) / (i1 - i0)
      let kss = (i1 - i0) / ((taus_ps[k + 1] - taus_ps[k]) * 1e-12 * 2 * pi * 2.5e9)
    end
  end
  let k = k + 1
end
if iavg_a[11] < 0
  if iavg_a[0] >= 0
    let lock_tau = taus_ps[11] + (taus_ps[0] + 400 - taus_ps[11]) * (-iavg_a[11]) / (iavg_a[0] - iavg_a[11])
    let kss = (iavg_a[0] - iavg_a[11]) / ((taus_ps[0] + 400 - taus_ps[11]) * 1e-12 * 2 * pi * 2.5e9)
  end
end
let zero_offset_ps = lock_tau
let kss_ua_rad = kss * 1e6
let imax_ua = vecmax(abs(iavg_a)) * 1e6

* Gm by least squares over held voltages within +/- 0.5 V
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let n = 0
let k = 0
while k < 12
  let x = vheld_v[k]
  let y = igm_a[k]
  if abs(x) <= 0.5
    let sx = sx + x
    let sy = sy + y
    let sxx = sxx + x * x
    let sxy = sxy + x * y
    let n = n + 1
  end
  let k = k + 1
end
let gm_ua_v = -(n * sxy - sx * sy) / (n * sxx - sx * sx) * 1e6

echo "held_ratio = $&held_ratio"
echo "held_swing_v = $&held_v"
echo "vs_swing_v = $&vs_swing_v"
echo "zero_offset_ps = $&zero_offset_ps"
echo "kss_ua_rad = $&kss_ua_rad"
echo "imax_ua = $&imax_ua"
echo "gm_ua_v = $&gm_ua_v"
echo "power_mw = $&power_mw"
let lock_from_ref_ps = $trk_delay + zero_offset_ps
echo "trk_delay_ps = $trk_delay"
echo "lock_from_ref_ps = $&lock_from_ref_ps"

* ----------------------------------------------------------------------------
* Lock point: net and peak charge into vctrl over one reference cycle
* ----------------------------------------------------------------------------
let tv_lock = lock_tau * 1e-12 - $edge_time + trk_ns * 1e-9
set tv_lock = $&tv_lock
alterparam tau = $tv_lock
reset
tran 2p 12n
meas tran i_cycle avg i(VCTRL) from=2n to=12n
let charge = integ(i(VCTRL))
meas tran q_high max charge from=2n to=12n
meas tran q_low min charge from=2n to=12n
let kick_fc = (q_high - q_low) * 1e15
let net_charge_fc = i_cycle * 10e-9 * 1e15
echo "kick_fc = $&kick_fc"
echo "net_charge_fc = $&net_charge_fc"
meas tran t_rise when v(gm_en)=0.9 rise=1
meas tran t_fall when v(gm_en)=0.9 fall=2
meas tran t_trk when v(trk)=0.9 fall=1
let t_mid = (t_rise + t_fall) / 2
let vh = v(xdut.vh_p) - v(xdut.vh_n)
meas tran v_mid find vh at=t_mid
let held_at_lock_mv = v_mid * 1e3
echo "held_at_lock_mv = $&held_at_lock_mv"
let vd = v(vs_p) - v(vs_n)
let t_from = t_trk - 1.2e-9
meas tran vs_peak max vd from=t_from to=t_trk
echo "vs_peak_v = $&vs_peak"
set vs_peak = $&vs_peak
destroy all

* ----------------------------------------------------------------------------
* Gm at the lock point and the held slope as the lock bench reads it
* ----------------------------------------------------------------------------
* Runs at 15 ps either side of the lock point give the window Gm for small held
* voltages, as in lock. The held slope is a straight line through the held
* voltage 15 to 36 ps from the lock point, the span of the loop's run on
* transistors, over the slope of a sine of the peak of vs.
let near_offsets = vector(4)
let near_held = vector(4)
let near_window = vector(4)
let near_offsets[0] = -15e-12
let near_offsets[1] = 15e-12
let near_offsets[2] = 25.5e-12
let near_offsets[3] = 36e-12
foreach point 0 1 2 3
  let tv = $tv_lock + near_offsets[$point]
  set tv = $&tv
  alterparam tau = $tv
  reset
  tran 2p 12n
  meas tran t_rise when v(gm_en)=0.9 rise=1
  meas tran t_fall when v(gm_en)=0.9 fall=2
  let t_mid = (t_rise + t_fall) / 2
  let vh = v(xdut.vh_p) - v(xdut.vh_n)
  meas tran v_mid find vh at=t_mid
  meas tran v_hold avg vh from=t_rise to=t_fall
  meas tran i_window avg i(VCTRL) from=t_rise to=t_fall
  let const.near_held[$point] = v_mid
  let const.near_window[$point] = i_window
  if $point = 0
    set held_early = $&v_hold
  end
  if $point = 1
    set held_late = $&v_hold
  end
  destroy all
end
let gm_lock_ua_v = -(near_window[1] - near_window[0]) / ($held_late - $held_early) * 1e6
echo "gm_lock_ua_v = $&gm_lock_ua_v"
set gm_lock = $&gm_lock_ua_v
let x_mean = (near_offsets[1] + near_offsets[2] + near_offsets[3]) / 3
let y_mean = (near_held[1] + near_held[2] + near_held[3]) / 3
let sxy = 0
let sxx = 0
let k = 1
while k < 4
  let sxy = sxy + (near_offsets[k] - x_mean) * (near_held[k] - y_mean)
  let sxx = sxx + (near_offsets[k] - x_mean)^2
  let k = k + 1
end
let held_slope_ratio = abs(sxy / sxx) / ($vs_peak * 2 * pi * 2.5e9)
echo "held_slope_ratio = $&held_slope_ratio"

* ----------------------------------------------------------------------------
* Off state, samp_en low at the lock point
* ----------------------------------------------------------------------------
* Average over one whole reference cycle, so that the edges' displacement
* currents cancel
alterparam tau = $tv_lock
alterparam sen = 0
reset
tran 2p 12n
meas tran i_cycle avg i(VCTRL) from=2n to=12n
let off_current_na = abs(i_cycle) * 1e9
echo "off_current_na = $&off_current_na"
destroy all
alterparam sen = 1

* ----------------------------------------------------------------------------
* Gm at the trim ends and lock point over the vctrl range
* ----------------------------------------------------------------------------
* Each case runs 50 ps either side of the lock point, held voltages near +/- 0.5 V
let held = vector(2)
let window = vector(2)
let cycle = vector(2)
let lock_offsets = vector(3)
foreach case 1 2 3 4 5 6 7 8
  foreach side 0 1
    let tv = $tv_lock + (2 * $side - 1) * 50e-12
    set tv = $&tv
    alterparam tau = $tv
    alterparam code = 14
    alterparam vc = 0.9
    if $case = 1
      alterparam code = 0
    end
    if $case = 2
      alterparam code = 31
    end
    if $case = 3
      alterparam vc = 0.3
    end
    if $case = 5
      alterparam vc = 1.5
    end
    if $case = 6
      alterparam code = 8
    end
    if $case = 7
      alterparam code = 16
    end
    if $case = 8
      alterparam code = 24
    end
    reset
    tran 2p 12n
    meas tran t_rise when v(gm_en)=0.9 rise=1
    meas tran t_fall when v(gm_en)=0.9 fall=2
    let vh = v(xdut.vh_p) - v(xdut.vh_n)
    meas tran v_hold avg vh from=t_rise to=t_fall
    meas tran i_window avg i(VCTRL) from=t_rise to=t_fall
    meas tran i_cycle avg i(VCTRL) from=2n to=12n
    let const.held[$side] = v_hold
    let const.window[$side] = i_window
    let const.cycle[$side] = i_cycle
    destroy all
  end
  let gm_case = -(window[1] - window[0]) / (held[1] - held[0]) * 1e6
  let offset_case = lock_tau - 50 - 100 * cycle[0] / (cycle[1] - cycle[0])
  if $case = 1
    echo "gm_code0_ua_v = $&gm_case"
  end
  if $case = 2
    echo "gm_code31_ua_v = $&gm_case"
  end
  if $case = 3
    echo "gm_ua_v_vctrl_low = $&gm_case"
    echo "lock_offset_03_ps = $&offset_case"
    let lock_offsets[0] = offset_case
  end
  if $case = 4
    echo "lock_offset_09_ps = $&offset_case"
    let lock_offsets[1] = offset_case
  end
  if $case = 6
    echo "gm_code8_ua_v = $&gm_case"
  end
  if $case = 7
    echo "gm_code16_ua_v = $&gm_case"
  end
  if $case = 8
    echo "gm_code24_ua_v = $&gm_case"
  end
  if $case = 5
    echo "gm_ua_v_vctrl_high = $&gm_case"
    echo "lock_offset_15_ps = $&offset_case"
    let lock_offsets[2] = offset_case
  end
end
let lock_offset_spread_ps = vecmax(lock_offsets) - vecmin(lock_offsets)
echo "lock_offset_spread_ps = $&lock_offset_spread_ps"

* ----------------------------------------------------------------------------
* Hold capacitor, a replica of XC1 alone
* ----------------------------------------------------------------------------
alterparam vc = 0.9
reset
ac lin 1 100meg 100meg
let hold_cap_ff = imag(-i(VCHK)) / (2 * pi * 100e6) * 1e15
echo "hold_cap_ff = $&hold_cap_ff"
destroy all

* ----------------------------------------------------------------------------
* Gm R against the filter resistor's replica
* ----------------------------------------------------------------------------
* Gm at the lock point times the replica's resistance. The nominal is the
* typical corner's figure.
op
let resistor_ohm = -0.5 / i(VRES)
let k_ss_r = $gm_lock * 1e-6 * resistor_ohm
let k_ss_r_error_pct = (k_ss_r / 0.0493 - 1) * 100
let filter_r_kohm = resistor_ohm / 1e3
echo "filter_r_kohm = $&filter_r_kohm"
echo "k_ss_r = $&k_ss_r"
echo "k_ss_r_error_pct = $&k_ss_r_error_pct"
.endc
.end
