Dead-zone PFD edges, replica delay, near window and pump activity

.include ../circuits/pfd_dz.spice
.include ../circuits/charge_pump.spice
.include ../circuits/prescaler.spice
.include ../circuits/div23.spice
.include ../circuits/retime_ff.spice

* ----------------------------------------------------------------------------
* Sweep settings
* ----------------------------------------------------------------------------
.param period  = 2.5n
.param step    = 10p
.param first_c = 3n
.param lead    = 1.1n
.param gap_ec  = 280p
.param gap_cl  = 285p
.param quiet   = 1u
.param amp     = 0.5

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD     vdd      0          {vdd}
VPLAIN  vdd      vdd_plain  0
VDZ     vdd      vdd_dz     0

* ----------------------------------------------------------------------------
* Divider lag, prescaler from a 2.5 GHz tank stand-in
* ----------------------------------------------------------------------------
VOP     src_p    0        sin(0.85 {amp} 2.5e9 0 0 0)
VON     src_n    0        sin(0.85 {amp} 2.5e9 0 0 180)
ROP     src_p    osc_p    50
RON     src_n    osc_n    50
XDIV    osc_p osc_n vdd 0 0 vdd  tap_e tap_c tap_l  vdd 0  prescaler
CTE     tap_e    0        4f                       $ PFD clock input
CTC     tap_c    0        4f
CTL     tap_l    0        4f

* The squarer's self-biased nodes have no converging operating point at ff_cold. The .ic holds them, and
* gmin at 100 pS defines the divider's dynamic nodes, which the held clock leaves floating.
.ic v(xdiv.sa)=0.9 v(xdiv.sb)=0.85
.options gmin=1e-10

* ----------------------------------------------------------------------------
* Vernier clocks
* ----------------------------------------------------------------------------
* The reference period is one step longer than the taps', so the offset of
* ref_rep against div_c grows by one step a cycle from about -360 ps. The
* first run sets the tap gaps and the lead from the prescaler. Each source
* drives an inverter through 50 ohm, so its polarity is inverted.
VREF    ref_src   0   pulse(0 {vdd} {first_c - lead + quiet} 20p 20p {period/2} {period + step})
VDIVE   dive_src  0   pulse({vdd} 0 {first_c - gap_ec + quiet} 20p 20p 1n {period})
VDIVC   divc_src  0   pulse({vdd} 0 {first_c + quiet} 20p 20p 1n {period})
VDIVL   divl_src  0   pulse({vdd} 0 {first_c + gap_cl + quiet} 20p 20p 1n {period})
RREF    ref_src   ref_in   50
RDIVE   dive_src  dive_in  50
RDIVC   divc_src  divc_in  50
RDIVL   divl_src  divl_in  50

.subckt bench_inv a y vdd vss wn=2 wp=4
XP  y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XN  y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends bench_inv

* Drivers as in the loop, trk driver and tap buffers, one set a detector
XIR1    ref_in   ref_1   vdd 0  bench_inv wn=2 wp=5
XIE1    dive_in  dive_1  vdd 0  bench_inv
XIC1    divc_in  divc_1  vdd 0  bench_inv
XIL1    divl_in  divl_1  vdd 0  bench_inv
XIR2    ref_in   ref_2   vdd 0  bench_inv wn=2 wp=5
XIE2    dive_in  dive_2  vdd 0  bench_inv
XIC2    divc_in  divc_2  vdd 0  bench_inv
XIL2    divl_in  divl_2  vdd 0  bench_inv
CR1     ref_1    0   40f                            $ trk route and sampler switches
CR2     ref_2    0   40f
CE1     dive_1   0   10f
CC1     divc_1   0   10f
CL1     divl_1   0   10f
CE2     dive_2   0   10f
CC2     divc_2   0   10f
CL2     divl_2   0   10f

* Hold stage of the replica beside a copy without its resistor and capacitor, which times the stage
XHW3    ref_1    hw3     vdd 0  bench_inv wn=0.42 wp=1
XHW4    hw3      hw4     vdd 0  bench_inv wn=0.42 wp=1
XHW5    hw4      hw5     vdd 0  bench_inv wn=0.42 wp=1
XRHW    hw5      hwh     0      sky130_fd_pr__res_high_po   w=0.35 l=1
XCHW    hwh      0              sky130_fd_pr__cap_mim_m3_1  w=1    l=1
XHW6    hwh      hw6     vdd 0  bench_inv wn=1.26 wp=2.52
XHW7    hw6      hw7     vdd 0  bench_inv
XHB3    ref_1    hb3     vdd 0  bench_inv wn=0.42 wp=1
XHB4    hb3      hb4     vdd 0  bench_inv wn=0.42 wp=1
XHB5    hb4      hb5     vdd 0  bench_inv wn=0.42 wp=1
XHB6    hb5      hb6     vdd 0  bench_inv wn=1.26 wp=2.52
XHB7    hb6      hb7     vdd 0  bench_inv
CHW3    hw3      0   8f
CHW4    hw4      0   8f
CHW5    hw5      0   8f
CHWH    hwh      0   5f
CHW6    hw6      0   5f
CHW7    hw7      0   5f
CHB3    hb3      0   8f
CHB4    hb4      0   8f
CHB5    hb5      0   8f
CHB6    hb6      0   5f
CHB7    hb7      0   5f

* ----------------------------------------------------------------------------
* Detectors, dead zone off and on
* ----------------------------------------------------------------------------
XPLAIN  ref_1 dive_1 divc_1 divl_1 0    up_1 dn_1 act_1 near_1 vdd_plain 0  pfd_dz
XDZ     ref_2 dive_2 divc_2 divl_2 vdd  up_2 dn_2 act_2 near_2 vdd_dz    0  pfd_dz

* ----------------------------------------------------------------------------
* Charge pump loads at the nominal code, control voltage held
* ----------------------------------------------------------------------------
VCTRL   vctrl    0    0.9
IB1     vdd      ib_1     20u                    $ stands in for the bias block mirror output
IB2     vdd      ib_2     20u
XCP1    up_1 dn_1 vdd 0 0 0 0 vdd ib_1 vctrl vdd 0  charge_pump
XCP2    up_2 dn_2 vdd 0 0 0 0 vdd ib_2 vctrl vdd 0  charge_pump

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Divider lag and tap gaps
* ----------------------------------------------------------------------------
tran 5p 22n
let vmid = 0.5 * v(vdd)[0]
meas tran tc when v(tap_c)=$&vmid rise=1
let from_e = tc - 0.6n
meas tran te when v(tap_e)=$&vmid rise=1 from=$&from_e
meas tran tl when v(tap_l)=$&vmid rise=1 from=$&tc
let gap_e = tc - te
let gap_l = tl - tc

* Trace the clocking edge back to the tank crossing, one squarer stage at a time
let tosc = 0.4n
let from_q = tc - 2.5 * tosc
meas tran tq when v(xdiv.qc)=$&vmid rise=1 from=$&from_q
let from_k = tq - 0.9 * tosc
meas tran tk when v(xdiv.ckp)=$&vmid rise=1 from=$&from_k
let t0 = tk - 0.45 * tosc
meas tran t5 when v(xdiv.wa)=$&vmid fall=LAST from=$&t0 to=$&tk
let t0 = t5 - 0.45 * tosc
meas tran t4 when v(xdiv.va)=$&vmid rise=LAST from=$&t0 to=$&t5
let t0 = t4 - 0.45 * tosc
meas tran t3 when v(xdiv.ua)=$&vmid fall=LAST from=$&t0 to=$&t4
let t0 = t3 - 0.45 * tosc
meas tran t2 when v(xdiv.ra)=$&vmid rise=LAST from=$&t0 to=$&t3
let t0 = t2 - 0.45 * tosc
meas tran t1 when v(xdiv.sa)=$&vmid fall=LAST from=$&t0 to=$&t2
let t0 = t1 - 0.45 * tosc
let vdiff = v(osc_p) - v(osc_n)
meas tran tx when vdiff=0 rise=LAST from=$&t0 to=$&t1
let divider_lag = tc - tx
set divider_lag = "$&divider_lag"
set gap_e = "$&gap_e"
set gap_l = "$&gap_l"

* ----------------------------------------------------------------------------
* Vernier sweep at the measured tap gaps
* ----------------------------------------------------------------------------
* The lead allows 80 ps for the hold stage, which the first run does not time.
let lead_new = divider_lag + 440p
alterparam gap_ec = $&gap_e
alterparam gap_cl = $&gap_l
alterparam lead = $&lead_new
alterparam quiet = 0
alterparam amp = 0
reset
save v(ref_2) v(xdz.ref_rep) v(hw6) v(hb6) v(divc_2) v(up_1) v(dn_1) v(up_2) v(dn_2) v(act_1) v(act_2) v(near_1) v(near_2) v(vdd) i(VPLAIN) i(VDZ)
tran 5p 186n 0 100p
let vmid = 0.5 * v(vdd)[0]
let cycles = 73

let offsets = vector(cycles)
let fired_list = vector(cycles)
let act_list = vector(cycles)
let near_list = vector(cycles)
let peaks = vector(cycles)
let replica = 0
let hold = 0
let up_min = 1
let centre_offset = 0
let balance_last = 0
let offset_last = 0
let energy_plain = 0
let energy_dz = 0
let energy_count = 0

* Cycle k holds the div_c rise at 3 ns + k * 2.5 ns
let cycle = 0
while cycle < cycles
  let start = 3n + cycle * 2.5n - 1.4n
  let sample = start + 2.45n
  meas tran t_ck when v(ref_2)=$&vmid fall=1 from=$&start to=$&sample
  meas tran t_rep when v(xdz.ref_rep)=$&vmid rise=1 from=$&start to=$&sample
  meas tran t_div when v(divc_2)=$&vmid rise=1 from=$&start to=$&sample
  let offset = t_rep - t_div
  let offsets[cycle] = offset
  let replica = replica + (t_rep - t_ck) / cycles
  meas tran t_with when v(hw6)=$&vmid fall=1 from=$&t_ck to=$&sample
  meas tran t_without when v(hb6)=$&vmid fall=1 from=$&t_ck to=$&sample
  let hold = hold + (t_with - t_without) / cycles

  * dead-zone pulses and pump activity in both modes
  meas tran up_dz_peak max v(up_2) from=$&start to=$&sample
  meas tran dn_dz_peak max v(dn_2) from=$&start to=$&sample
  meas tran act_plain find v(act_1) at=$&sample
  meas tran act_dz find v(act_2) at=$&sample
  let fired_list[cycle] = (up_dz_peak gt vmid) | (dn_dz_peak gt vmid)
  let act_list[cycle] = (act_plain gt vmid) + 2 * (act_dz gt vmid)
  let peaks[cycle] = max(up_dz_peak, dn_dz_peak)

  * plain pulse widths and the balance point
  meas tran up_area integ v(up_1) from=$&start to=$&sample
  meas tran dn_area integ v(dn_1) from=$&start to=$&sample
  let up_width = up_area / v(vdd)[0]
  let dn_width = dn_area / v(vdd)[0]
  if up_width < up_min
    let up_min = up_width
  end
  let balance = up_width - dn_width
  if (cycle > 0) & (balance_last > 0) & (balance <= 0)
    let centre_offset = offset_last + (offset - offset_last) * balance_last / (balance_last - balance)
  end
  let balance_last = balance
  let offset_last = offset

  * supply energy of the cycles near lock
  if abs(offset) < 50p
    meas tran i_plain avg i(VPLAIN) from=$&start to=$&sample
    meas tran i_dz avg i(VDZ) from=$&start to=$&sample
    let energy_plain = energy_plain + i_plain * 2.45n
    let energy_dz = energy_dz + i_dz * 2.45n
    let energy_count = energy_count + 1
  end

  meas tran near_plain find v(near_1) at=$&sample
  meas tran near_dz find v(near_2) at=$&sample
  let near_list[cycle] = (near_plain gt vmid) & (near_dz gt vmid)
  let cycle = cycle + 1
end

* ----------------------------------------------------------------------------
* Edges, windows and pump activity
* ----------------------------------------------------------------------------
* An edge lies halfway between the last cycle that fires and the first quiet one.
let edge_early = offsets[0]
let edge_late = offsets[cycles - 1]
let near_early = 0
let near_late = 0
let lock_peak = 0
let cycle = 1
while cycle < cycles
  let inner = offsets[cycle]
  let outer = offsets[cycle - 1]
  if (inner < 0) & (fired_list[cycle - 1] > 0) & (fired_list[cycle] = 0)
    let edge_early = 0.5 * (inner + outer)
  end
  if (inner > 0) & (fired_list[cycle - 1] = 0) & (fired_list[cycle] > 0) & (edge_late = offsets[cycles - 1])
    let edge_late = 0.5 * (inner + outer)
  end
  if (inner < 0) & (near_list[cycle - 1] = 0) & (near_list[cycle] > 0)
    let near_early = 0.5 * (inner + outer)
  end
  if (inner > 0) & (near_list[cycle - 1] > 0) & (near_list[cycle] = 0) & (near_late = 0)
    let near_late = 0.5 * (inner + outer)
  end
  let cycle = cycle + 1
end

* pump_act in both modes against the dead-zone pulses, every cycle counted
let act_errors = 0
let cycle = 0
while cycle < cycles
  let expected = 3 * fired_list[cycle]
  if act_list[cycle] ne expected
    let act_errors = act_errors + 1
  end
  if (offsets[cycle] > edge_early + 20p) & (offsets[cycle] < edge_late - 20p)
    let lock_peak = max(lock_peak, peaks[cycle])
  end
  let offset_ps = offsets[cycle] * 1e12
  let fired = fired_list[cycle]
  let act = act_list[cycle]
  let near = near_list[cycle]
  echo "cycle $&cycle offset_ps $&offset_ps fired $&fired act $&act near $&near"
  let cycle = cycle + 1
end

let power_plain = energy_plain / energy_count * 100e6 * v(vdd)[0] * 1000
let power_dz = energy_dz / energy_count * 100e6 * v(vdd)[0] * 1000

let replica_delay_ps = replica * 1e12
let divider_lag = $divider_lag
let gap_e = $gap_e
let gap_l = $gap_l
let divider_delay_ps = divider_lag * 1e12
let hold_delay_ps = hold * 1e12
let dz_centre_offset_ps = replica_delay_ps - hold_delay_ps - divider_delay_ps
let tap_gap_early_ps = gap_e * 1e12
let tap_gap_late_ps = gap_l * 1e12
let dz_edge_early_ps = edge_early * 1e12
let dz_edge_late_ps = edge_late * 1e12
let centre_offset_ps = centre_offset * 1e12
let dz_half_early_ps = (centre_offset - edge_early) * 1e12
let dz_half_late_ps = (edge_late - centre_offset) * 1e12
let lock_margin_early_ps = dz_centre_offset_ps - dz_edge_early_ps
let lock_margin_late_ps = dz_edge_late_ps - dz_centre_offset_ps
let near_early_ps = (centre_offset - near_early) * 1e12
let near_late_ps = (near_late - centre_offset) * 1e12
let near_window_ps = min(near_early_ps, near_late_ps)
let reset_width_ps = up_min * 1e12
let dz_lock_peak_v = lock_peak
let pump_act_ok = act_errors eq 0
let power_mw = max(power_plain, power_dz)
echo "replica_delay_ps = $&replica_delay_ps"
echo "divider_delay_ps = $&divider_delay_ps"
echo "hold_delay_ps = $&hold_delay_ps"
echo "dz_centre_offset_ps = $&dz_centre_offset_ps"
echo "tap_gap_early_ps = $&tap_gap_early_ps"
echo "tap_gap_late_ps = $&tap_gap_late_ps"
echo "dz_edge_early_ps = $&dz_edge_early_ps"
echo "dz_edge_late_ps = $&dz_edge_late_ps"
echo "centre_offset_ps = $&centre_offset_ps"
echo "dz_half_early_ps = $&dz_half_early_ps"
echo "dz_half_late_ps = $&dz_half_late_ps"
echo "lock_margin_early_ps = $&lock_margin_early_ps"
echo "lock_margin_late_ps = $&lock_margin_late_ps"
echo "near_early_ps = $&near_early_ps"
echo "near_late_ps = $&near_late_ps"
echo "near_window_ps = $&near_window_ps"
echo "reset_width_ps = $&reset_width_ps"
echo "dz_lock_peak_v = $&dz_lock_peak_v"
echo "pump_act_ok = $&pump_act_ok"
echo "pump_act_errors = $&act_errors"
echo "power_mw = $&power_mw"
.endc
.end
