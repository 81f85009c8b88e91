Charge pump current, mismatch, leakage, enable and trim range

.include ../circuits/charge_pump.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD     vdd      0        {vdd}
VPUMP   vdd      vdd_cp   0
IBIAS   vdd      ibias    20u                    $ stands in for the bias block mirror output

* ----------------------------------------------------------------------------
* Pump commands
* ----------------------------------------------------------------------------
* Kit inverters stand in for the PFD output stage, so each source is inverted.
* The DC sources set static states for the operating points. The pulse
* sources add five 2 ns up pulses, five dn pulses and five overlapping pairs.
VUPS    up_src   0        1.8
VUPP    up_step  up_src   pwl(0 0 10n 0 10.05n -1.8 12n -1.8 12.05n 0 20n 0 20.05n -1.8 22n -1.8
+ 22.05n 0 30n 0 30.05n -1.8 32n -1.8 32.05n 0 40n 0 40.05n -1.8 42n -1.8 42.05n 0 50n 0 50.05n -1.8
+ 52n -1.8 52.05n 0 110n 0 110.05n -1.8 112n -1.8 112.05n 0 120n 0 120.05n -1.8 122n -1.8 122.05n 0
+ 130n 0 130.05n -1.8 132n -1.8 132.05n 0 140n 0 140.05n -1.8 142n -1.8 142.05n 0 150n 0 150.05n
+ -1.8 152n -1.8 152.05n 0)
RUPS    up_step  up_in    50
XUPI    up_in    0 0 vdd vdd up  sky130_fd_sc_hd__inv_2
VDNS    dn_src   0        1.8
VDNP    dn_step  dn_src   pwl(0 0 60n 0 60.05n -1.8 62n -1.8 62.05n 0 70n 0 70.05n -1.8 72n -1.8
+ 72.05n 0 80n 0 80.05n -1.8 82n -1.8 82.05n 0 90n 0 90.05n -1.8 92n -1.8 92.05n 0 100n 0 100.05n
+ -1.8 102n -1.8 102.05n 0 110n 0 110.05n -1.8 112n -1.8 112.05n 0 120n 0 120.05n -1.8 122n -1.8
+ 122.05n 0 130n 0 130.05n -1.8 132n -1.8 132.05n 0 140n 0 140.05n -1.8 142n -1.8 142.05n 0 150n 0
+ 150.05n -1.8 152n -1.8 152.05n 0)
RDNS    dn_step  dn_in    50
XDNI    dn_in    0 0 vdd vdd dn  sky130_fd_sc_hd__inv_2

* Enable, low only for the off-state current
VPEN    pump_en_src 0     1.8
RPEN    pump_en_src pump_en 1k

* Nominal trim code 16
VT0     trim0_src 0       0
VT1     trim1_src 0       0
VT2     trim2_src 0       0
VT3     trim3_src 0       0
VT4     trim4_src 0       1.8
RT0     trim0_src trim0   1k
RT1     trim1_src trim1   1k
RT2     trim2_src trim2   1k
RT3     trim3_src trim3   1k
RT4     trim4_src trim4   1k

* ----------------------------------------------------------------------------
* Pump and held control voltage
* ----------------------------------------------------------------------------
XDUT    up dn pump_en trim0 trim1 trim2 trim3 trim4 ibias vctrl vdd_cp 0  charge_pump
VCTRL   vctrl    0        0.9

.control
set num_threads=1

* Idle power at vctrl 0.9 V
op
let power = v(vdd) * i(VPUMP) * 1000
set power_mw = "$&power"

* Up, down and idle currents at three control voltages
set mismatch_max = 0
set leak_max = 0
set off_max = 0
foreach vc 0.3 0.9 1.5
  alter VCTRL dc = $vc
  alter VUPS dc = 0
  alter VDNS dc = 1.8
  op
  let iup = i(VCTRL) * 1e6
  set iup_now = "$&iup"
  alter VUPS dc = 1.8
  alter VDNS dc = 0
  op
  let idn = -i(VCTRL) * 1e6
  set idn_now = "$&idn"
  alter VDNS dc = 1.8
  op
  let leak = abs(i(VCTRL)) * 1e9
  let mismatch = 200 * abs($iup_now - $idn_now) / ($iup_now + $idn_now)
  echo "vctrl $vc V  up $iup_now uA  dn $idn_now uA  mismatch $&mismatch %  leak $&leak nA"
  if $vc = 0.9
    set iup_mid = "$iup_now"
    set idn_mid = "$idn_now"
  end
  if mismatch > $mismatch_max
    set mismatch_max = "$&mismatch"
  end
  if leak > $leak_max
    set leak_max = "$&leak"
  end

  * pump_en low with up (1), dn (2) and both (3) commanded
  alter VPEN dc = 0
  set off_now = 0
  foreach command 1 2 3
    if $command = 1
      alter VUPS dc = 0
      alter VDNS dc = 1.8
    end
    if $command = 2
      alter VUPS dc = 1.8
      alter VDNS dc = 0
    end
    if $command = 3
      alter VUPS dc = 0
      alter VDNS dc = 0
    end
    op
    let off = abs(i(VCTRL)) * 1e9
    if off > $off_now
      set off_now = "$&off"
    end
  end
  alter VPEN dc = 1.8
  alter VUPS dc = 1.8
  alter VDNS dc = 1.8
  echo "vctrl $vc V  pump_en low  $off_now nA"
  if $off_now > $off_max
    set off_max = "$off_now"
  end
end

* Trim sweep on the up current at vctrl 0.9 V
alter VCTRL dc = 0.9
alter VUPS dc = 0
set step_max = 0
set icp_last = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = 1.8 * ($code % 2)
  let bit1 = 1.8 * (floor($code / 2) % 2)
  let bit2 = 1.8 * (floor($code / 4) % 2)
  let bit3 = 1.8 * (floor($code / 8) % 2)
  let bit4 = 1.8 * (floor($code / 16) % 2)
  alter VT0 dc = bit0
  alter VT1 dc = bit1
  alter VT2 dc = bit2
  alter VT3 dc = bit3
  alter VT4 dc = bit4
  op
  let icp = i(VCTRL) * 1e6
  if $code = 0
    set icp_code0 = "$&icp"
  else
    let step = 100 * (icp - $icp_last) / $icp_last
    if step > $step_max
      set step_max = "$&step"
    end
    if step < 0
      echo "trim not monotonic at code $code"
    end
  end
  set icp_last = "$&icp"
end
set icp_code31 = "$icp_last"

* Pulse charge at the nominal code, 2 ns pulses
alter VT0 dc = 0
alter VT1 dc = 0
alter VT2 dc = 0
alter VT3 dc = 0
alter VT4 dc = 1.8
alter VUPS dc = 1.8
tran 5p 160n
meas tran qsum_up_coulomb integ i(VCTRL) from=5n to=55n
meas tran qsum_dn_coulomb integ i(VCTRL) from=55n to=105n
meas tran qsum_both_coulomb integ i(VCTRL) from=105n to=160n
meas tran dump_max_v max v(xdut.vdump) from=5n to=160n
meas tran dump_min_v min v(xdut.vdump) from=5n to=160n
let q_up_fc = qsum_up_coulomb / 5 * 1e15
let q_dn_fc = -qsum_dn_coulomb / 5 * 1e15
let q_both_fc = qsum_both_coulomb / 5 * 1e15
let q_sum_fc = q_up_fc - q_dn_fc
let dump_swing_mv = (dump_max_v - dump_min_v) * 1000

echo "icp_up_ua = $iup_mid"
echo "icp_dn_ua = $idn_mid"
echo "mismatch_max_pct = $mismatch_max"
echo "leak_na = $leak_max"
echo "off_current_na = $off_max"
echo "icp_code0_ua = $icp_code0"
echo "icp_code31_ua = $icp_code31"
echo "step_max_pct = $step_max"
echo "code_nominal = 16"
echo "power_mw = $power_mw"
echo "q_up_fc = $&q_up_fc"
echo "q_dn_fc = $&q_dn_fc"
echo "q_both_fc = $&q_both_fc"
echo "q_sum_fc = $&q_sum_fc"
echo "dump_swing_mv = $&dump_swing_mv"
.endc
.end
