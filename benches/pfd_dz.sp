Dead-zone PFD edges, near window, reset delay and pump activity

.include ../circuits/pfd_dz.spice
.include ../circuits/charge_pump.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD     vdd      0        {vdd}
VPLAIN  vdd      vdd_plain 0
VDZ     vdd      vdd_dz    0
VDZ2    vdd      vdd_dz2   0

* ----------------------------------------------------------------------------
* Clock sources
* ----------------------------------------------------------------------------
* The ref_ck period is 20 ps longer than the divider period, so the ref_ck
* fall walks from 1 ns before the div_c rise to 1 ns after it over 101 cycles.
* Each source drives kit inverters through 50 ohm, so its polarity is inverted.
VREF    ref_src  0   pulse(0 1.8 3.98n 50p 50p 5n 10.02n)
VDIVE   dive_src 0   pulse(1.8 0 4.65n 50p 50p 5n 10n)
VDIVC   divc_src 0   pulse(1.8 0 5n    50p 50p 5n 10n)
VDIVL   divl_src 0   pulse(1.8 0 5.35n 50p 50p 5n 10n)
VDIVE2  dive2_src 0  pulse(1.8 0 4.75n 50p 50p 5n 10n)
VDIVL2  divl2_src 0  pulse(1.8 0 5.25n 50p 50p 5n 10n)
RREF    ref_src   ref_in   50
RDIVE   dive_src  dive_in  50
RDIVC   divc_src  divc_in  50
RDIVL   divl_src  divl_in  50
RDIVE2  dive2_src dive2_in 50
RDIVL2  divl2_src divl2_in 50

* One driver set a detector, so every input sees a single kit inverter
XIR1    ref_in   0 0 vdd vdd  ref_1   sky130_fd_sc_hd__inv_2
XIE1    dive_in  0 0 vdd vdd  dive_1  sky130_fd_sc_hd__inv_2
XIC1    divc_in  0 0 vdd vdd  divc_1  sky130_fd_sc_hd__inv_2
XIL1    divl_in  0 0 vdd vdd  divl_1  sky130_fd_sc_hd__inv_2
XIR2    ref_in   0 0 vdd vdd  ref_2   sky130_fd_sc_hd__inv_2
XIE2    dive_in  0 0 vdd vdd  dive_2  sky130_fd_sc_hd__inv_2
XIC2    divc_in  0 0 vdd vdd  divc_2  sky130_fd_sc_hd__inv_2
XIL2    divl_in  0 0 vdd vdd  divl_2  sky130_fd_sc_hd__inv_2
XIR3    ref_in   0 0 vdd vdd  ref_3   sky130_fd_sc_hd__inv_2
XIE3    dive2_in 0 0 vdd vdd  dive_3  sky130_fd_sc_hd__inv_2
XIC3    divc_in  0 0 vdd vdd  divc_3  sky130_fd_sc_hd__inv_2
XIL3    divl2_in 0 0 vdd vdd  divl_3  sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Detectors: plain, dead zone at +/-350 ps, dead zone at +/-250 ps
* ----------------------------------------------------------------------------
XPLAIN  ref_1 dive_1 divc_1 divl_1 0    up_1 dn_1 act_1 near_1 vdd_plain 0  pfd_dz
XDZ     ref_2 dive_2 divc_2 divl_2 vdd  up_2 dn_2 act_2 near_2 vdd_dz    0  pfd_dz
XDZ2    ref_3 dive_3 divc_3 divl_3 vdd  up_3 dn_3 act_3 near_3 vdd_dz2   0  pfd_dz

* ----------------------------------------------------------------------------
* Charge pump loads at the nominal code, control voltage held
* ----------------------------------------------------------------------------
VCTRL   vctrl    0    0.9
IB1     vdd      ib_1     20u
IB2     vdd      ib_2     20u
IB3     vdd      ib_3     20u
XCP1    up_1 dn_1 vdd vdd 0 0 vdd ib_1 vctrl vdd 0  charge_pump
XCP2    up_2 dn_2 vdd vdd 0 0 vdd ib_2 vctrl vdd 0  charge_pump
XCP3    up_3 dn_3 vdd vdd 0 0 vdd ib_3 vctrl vdd 0  charge_pump

.control
set num_threads=1
tran 5p 1030n 0 10p

let vmid = 0.9
let edge_early = -1
let edge_late = 1
let edge_early_250 = -1
let edge_late_250 = 1
let near_early = 0
let near_late = 0
let near_lost_early = 0
let near_lost_late = 0
let up_min = 1
let act_errors = 0
let centre_offset = 0
let balance_last = 0
let offset_last = 0

let cycle = 1
while cycle <= 101
  let start = cycle * 10n + 2n
  let sample = cycle * 10n + 9n
  meas tran t_ref when v(ref_2)=0.9 fall=1 td=$&start
  meas tran t_div when v(divc_2)=0.9 rise=1 td=$&start
  let offset = t_ref - t_div

  * dead-zone detectors
  meas tran up_dz_peak max v(up_2) from=$&start to=$&sample
  meas tran dn_dz_peak max v(dn_2) from=$&start to=$&sample
  meas tran up_dz2_peak max v(up_3) from=$&start to=$&sample
  meas tran dn_dz2_peak max v(dn_3) from=$&start to=$&sample
  let fired = (up_dz_peak > vmid) | (dn_dz_peak > vmid)
  if (up_dz_peak > vmid) & (offset > edge_early)
    let edge_early = offset
  end
  if (dn_dz_peak > vmid) & (offset < edge_late)
    let edge_late = offset
  end
  if (up_dz2_peak > vmid) & (offset > edge_early_250)
    let edge_early_250 = offset
  end
  if (dn_dz2_peak > vmid) & (offset < edge_late_250)
    let edge_late_250 = offset
  end

  * pump activity in both modes against the dead-zone pulses
  meas tran act_plain find v(act_1) at=$&sample
  meas tran act_dz find v(act_2) at=$&sample
  if ((act_plain > vmid) ne fired) | ((act_dz > vmid) ne fired)
    let act_errors = act_errors + 1
    echo "pump_act mismatch at offset $&offset"
  end

  * plain detector pulse widths and near
  meas tran up_area integ v(up_1) from=$&start to=$&sample
  meas tran dn_area integ v(dn_1) from=$&start to=$&sample
  let up_width = up_area / v(vdd)[0]
  let dn_width = dn_area / v(vdd)[0]
  if up_width < up_min
    let up_min = up_width
  end
  let balance = up_width - dn_width
  if (cycle > 1) & (balance_last > 0) & (balance <= 0)
    let centre_offset = offset_last + (offset - offset_last) * balance_last / (balance_last - balance)
  end
  let balance_last = balance
  let offset_last = offset
  meas tran near_level find v(near_1) at=$&sample
  if near_level > vmid
    if (offset < 0) & (offset < near_early) & (near_lost_early = 0)
      let near_early = offset
    end
    if (offset > 0) & (offset > near_late)
      let near_late = offset
    end
  else
    if offset < 0
      let near_early = 0
    else
      if near_late > 0
        let near_lost_late = 1
      end
    end
  end
  echo "offset $&offset  up_dz $&up_dz_peak  dn_dz $&dn_dz_peak  act $&act_dz  up_ps $&up_width  dn_ps $&dn_width  near $&near_level"
  let cycle = cycle + 1
end

* Power over the whole sweep
meas tran i_plain avg i(VPLAIN) from=10n to=1020n
meas tran i_dz avg i(VDZ) from=10n to=1020n
let power_plain = i_plain * v(vdd)[0] * 1000
let power_dz = i_dz * v(vdd)[0] * 1000

let dz_edge_early_ps = edge_early * 1e12
let dz_edge_late_ps = edge_late * 1e12
let dz_edge_early_250_ps = edge_early_250 * 1e12
let dz_edge_late_250_ps = edge_late_250 * 1e12
let near_early_ps = -near_early * 1e12
let near_late_ps = near_late * 1e12
let near_window_ps = min(near_early_ps, near_late_ps)
let up_min_ps = up_min * 1e12
let pump_act_ok = act_errors = 0
let centre_offset_ps = centre_offset * 1e12
let power_mw = max(power_plain, power_dz)
echo "dz_edge_early_ps = $&dz_edge_early_ps"
echo "dz_edge_late_ps = $&dz_edge_late_ps"
echo "dz_edge_early_250_ps = $&dz_edge_early_250_ps"
echo "dz_edge_late_250_ps = $&dz_edge_late_250_ps"
echo "near_window_ps = $&near_window_ps"
echo "near_early_ps = $&near_early_ps"
echo "near_late_ps = $&near_late_ps"
echo "up_min_ps = $&up_min_ps"
echo "pump_act_ok = $&pump_act_ok"
echo "pump_act_errors = $&act_errors"
echo "centre_offset_ps = $&centre_offset_ps"
echo "power_plain_mw = $&power_plain"
echo "power_mw = $&power_mw"
.endc
.end
