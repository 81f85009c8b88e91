Sub-sampling sampler detector curve, Gm range and kick

.include ../circuits/iso_buffer.spice
.include ../circuits/pulse_gen.spice
.include ../circuits/sampler.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* tau is the delay of the oscillator's rising zero crossing after tnom, close to
* the trk falling edge. The sine starts at a rising zero crossing after a delay
* below one period, so no step reaches the buffer's coupling capacitors.
.param code=14 vc=0.9 tau=0 tnom=5.35n period=400p
.param start={tnom + tau - period*floor((tnom + tau)/period)}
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
* ref_ck falls near 5 ns and rises near 10 ns, so trk holds once in the run
VREF   ref_source 0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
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
VCTRL  vctrl 0  {vc}
XDUT   vs_p vs_n trk gm_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd 0  sampler

* Replica of one hold capacitor for its value at the corner
VCHK   check 0  dc 0 ac 1
XCHK   check 0  sky130_fd_pr__cap_mim_m3_1  w=5.4  l=5.4

.control
set num_threads=1
save i(VCTRL) i(VDD) v(vdd) v(trk) v(gm_en) v(xdut.vh_p) v(xdut.vh_n)

* ----------------------------------------------------------------------------
* Detector curve, 12 delays over one period at the nominal code
* ----------------------------------------------------------------------------
set taus = ( )
set iavg = ( )
set vheld = ( )
set igm = ( )
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let tv = ($k - 6) * 400e-12 / 12
  alterparam tau = $&tv
  reset
  tran 2p 11n
  meas tran t_trk when v(trk)=0.9 fall=1
  meas tran t_rise when v(gm_en)=0.9 rise=1
  meas tran t_fall when v(gm_en)=0.9 fall=1
  meas tran i_cycle avg i(VCTRL) from=1n to=11n
  let vh = v(xdut.vh_p) - v(xdut.vh_n)
  meas tran v_hold avg vh from=t_rise to=t_fall
  meas tran i_window avg i(VCTRL) from=t_rise to=t_fall
  meas tran i_supply avg i(VDD) from=1n to=11n
  let tau_ps = (5.35e-9 + tv - t_trk) * 1e12
  set taus = ( $taus $&tau_ps )
  set iavg = ( $iavg $&i_cycle )
  set vheld = ( $vheld $&v_hold )
  set igm = ( $igm $&i_window )
  let supply_mw = -i_supply * 1e3 * {vdd}
  set power = $&supply_mw
  let trk_ns = t_trk * 1e9
  set trk_ns = $&trk_ns
  destroy all
end
compose taus_ps values $taus
compose iavg_a values $iavg
compose vheld_v values $vheld
compose igm_a values $igm
print taus_ps iavg_a vheld_v igm_a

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
let zero_offset_ps = lock_tau
set lock_ps = $&lock_tau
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
echo "zero_offset_ps = $&zero_offset_ps"
echo "kss_ua_rad = $&kss_ua_rad"
echo "imax_ua = $&imax_ua"
echo "gm_ua_v = $&gm_ua_v"
echo "power_mw = $power"
echo "trk_fall_ns = $trk_ns"

* ----------------------------------------------------------------------------
* Lock point: net and peak charge into vctrl over one reference cycle
* ----------------------------------------------------------------------------
let tv_lock = $lock_ps * 1e-12 - 5.35e-9 + $trk_ns * 1e-9
alterparam tau = $&tv_lock
reset
tran 2p 11n
meas tran i_cycle avg i(VCTRL) from=1n to=11n
let charge = integ(i(VCTRL))
meas tran q_high max charge from=1n to=11n
meas tran q_low min charge from=1n to=11n
let kick_fc = (q_high - q_low) * 1e15
let net_fc = i_cycle * 10e-9 * 1e15
echo "kick_fc = $&kick_fc"
echo "net_charge_fc = $&net_fc"
set tv_lock = $&tv_lock
destroy all

* ----------------------------------------------------------------------------
* Gm at the trim ends, held voltages near +/- 0.5 V
* ----------------------------------------------------------------------------
foreach c 0 31
  set points = ( )
  foreach side -1 1
    let tv = $tv_lock + $side * 50e-12
    alterparam code = $c
    alterparam tau = $&tv
    reset
    tran 2p 11n
    meas tran t_rise when v(gm_en)=0.9 rise=1
    meas tran t_fall when v(gm_en)=0.9 fall=1
    let vh = v(xdut.vh_p) - v(xdut.vh_n)
    meas tran v_hold avg vh from=t_rise to=t_fall
    meas tran i_window avg i(VCTRL) from=t_rise to=t_fall
    set points = ( $points $&v_hold $&i_window )
    destroy all
  end
  compose pair values $points
  let gm_code = -(pair[3] - pair[1]) / (pair[2] - pair[0]) * 1e6
  echo "gm_code{$c}_ua_v = $&gm_code"
  destroy all
end
alterparam code = 14

* ----------------------------------------------------------------------------
* Lock point and Gm at the ends of the vctrl range
* ----------------------------------------------------------------------------
foreach v 0.3 1.5
  set points = ( )
  foreach side -1 1
    let tv = $tv_lock + $side * 50e-12
    alterparam vc = $v
    alterparam tau = $&tv
    reset
    tran 2p 11n
    meas tran t_rise when v(gm_en)=0.9 rise=1
    meas tran t_fall when v(gm_en)=0.9 fall=1
    let vh = v(xdut.vh_p) - v(xdut.vh_n)
    meas tran v_hold avg vh from=t_rise to=t_fall
    meas tran i_window avg i(VCTRL) from=t_rise to=t_fall
    meas tran i_cycle avg i(VCTRL) from=1n to=11n
    set points = ( $points $&v_hold $&i_window $&i_cycle )
    destroy all
  end
  compose pair values $points
  let gm_vc = -(pair[4] - pair[1]) / (pair[3] - pair[0]) * 1e6
  let shift_ps = -100 * pair[2] / (pair[5] - pair[2]) - 50
  let offset_vc = $lock_ps + shift_ps
  set label = high
  if $v < 1
    set label = low
  end
  echo "gm_ua_v_vc_{$label} = $&gm_vc"
  echo "zero_offset_ps_vc_{$label} = $&offset_vc"
  destroy all
end

* ----------------------------------------------------------------------------
* Hold capacitor, a replica of XC1 alone
* ----------------------------------------------------------------------------
alterparam vc = 0.9
reset
ac lin 1 100meg 100meg
let hold_cap_ff = imag(-i(VCHK)) / (2 * pi * 100e6) * 1e15
echo "hold_cap_ff = $&hold_cap_ff"
.endc
.end
