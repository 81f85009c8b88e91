Loop filter values, calibration settling, tap errors and leakage

.include ../circuits/bias.spice
.include ../circuits/loop_filter.spice

* ----------------------------------------------------------------------------
* Supply, bias block and codes
* ----------------------------------------------------------------------------
VDD    vdd     0       {vdd}
VDDLF  vdd     vdd_lf  0
VDDOFF vdd     vdd_off 0
REN    vdd     en      1k

* Taps 3 0 6 0 3 6 3 1 2 4 5 7 0 7 3, one each 400 ns
VB0    b0_src  0  pwl(0 {vdd} 400n {vdd} 401n 0 1600n 0 1601n {vdd} 2000n {vdd} 2001n 0 2400n 0 2401n {vdd}
+                     3200n {vdd} 3201n 0 4000n 0 4001n {vdd} 4800n {vdd} 4801n 0 5200n 0 5201n {vdd})
VB1    b1_src  0  pwl(0 {vdd} 400n {vdd} 401n 0 800n 0 801n {vdd} 1200n {vdd} 1201n 0 1600n 0 1601n {vdd}
+                     2800n {vdd} 2801n 0 3200n 0 3201n {vdd} 3600n {vdd} 3601n 0 4400n 0 4401n {vdd}
+                     4800n {vdd} 4801n 0 5200n 0 5201n {vdd})
VB2    b2_src  0  pwl(0 0 800n 0 801n {vdd} 1200n {vdd} 1201n 0 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0
+                     3600n 0 3601n {vdd} 4800n {vdd} 4801n 0 5200n 0 5201n {vdd} 5600n {vdd} 5601n 0)
RB0    b0_src  vcal0  1k
RB1    b1_src  vcal1  1k
RB2    b2_src  vcal2  1k

XBIAS  en vcal0 vcal1 vcal2 vcal iso smp cp cml amp vdd 0 bias
XLISO  iso  iso  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLSMP  smp  smp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLCP   cp   cp   0  0  sky130_fd_pr__nfet_01v8  w=16 l=1  nf=16 ad=2.32  as=2.61  pd=20.64 ps=23.22
XLCML  cml  cml  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLAMP  amp  amp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Filter under calibration
* ----------------------------------------------------------------------------
* cal_en rises at 50 ns and stays high. The wells are the oscillator's largest share of C2.
VCAL   cal_src 0  pwl(0 0 50n 0 51n {vdd})
RCAL   cal_src cal_en 1k
XLF    vctrl vcal cal_en vdd_lf 0 loop_filter
CWELL  vctrl 0  1.64p

* ----------------------------------------------------------------------------
* Impedance copy
* ----------------------------------------------------------------------------
* The buffer is off here, so vcal reaches this copy only through its open gates.
IAC    0  zin  dc 0  ac 1
XAC    zin vcal 0 vdd 0 loop_filter

* ----------------------------------------------------------------------------
* Leakage copies
* ----------------------------------------------------------------------------
* Held at the ends of the vctrl range while vcal sits at the other end.
VHLOW  hold_low   0  0.3
VHHIGH hold_high  0  1.5
XLKLOW  hold_low  vcal 0 vdd_off 0 loop_filter
XLKHIGH hold_high vcal 0 vdd_off 0 loop_filter

.control
set num_threads=1

* Impedance
ac dec 20 1k 10g
let y      = 1/v(zin)
let omega  = 2*pi*frequency
let cshunt = imag(y)/omega
meas ac c2_f find cshunt at=1e9
let series = 1/(y - j(omega)*c2_f)
let rseries = real(series)
let cseries = -1/(omega*imag(series))
meas ac r_ohm find rseries at=1e6
meas ac c1_f  find cseries at=1e6
let r_kohm   = r_ohm/1e3
let c1_pf    = c1_f*1e12
let c2_pf    = c2_f*1e12
let zero_mhz = 1/(2*pi*r_ohm*c1_f)/1e6
let pole_mhz = (c1_f + c2_f)/(2*pi*r_ohm*c1_f*c2_f)/1e6
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "zero_mhz = $&zero_mhz"
echo "pole_mhz = $&pole_mhz"

* Settling of each tap move and static error of each tap
tran 0.2n 6u
compose taps values 3 0 6 0 3 6 3 1 2 4 5 7 0 7 3
let errors  = vector(8)*0
let settle  = 0
let settle7 = 0
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let start = $index*400n
  if $index = 0
    let start = 50n
  end
  let stop = $index*400n + 398n
  meas tran final find v(vctrl) at=$&stop
  meas tran tap   find v(vcal)  at=$&stop
  * The distance from the final value is raised by 1 V before the window, so it crosses 1 mV at least once
  let distance = abs(v(vctrl) - final) + (time lt start)
  let before = start - 2n
  meas tran settled_at when distance=1m cross=last from=$&before to=$&stop
  let took = (settled_at - start)*1e9
  let code = taps[$index]
  let errors[code] = (final - tap)*1e3
  if $index = 0
    let cal_start_ns = took
  else
    let previous = taps[$index - 1]
    echo "tap $&previous to $&code  $&took ns"
    if (code < 7) & (previous < 7)
      if took > settle
        let settle = took
      end
    else
      if took > settle7
        let settle7 = took
      end
    end
  end
end
let code7_short_mv = -errors[7]

* Power while calibrating and leakage when off
meas tran lf_a      avg i(VDDLF)  from=400n to=5.6u
meas tran off_a     avg i(VDDOFF) from=400n to=5.6u
meas tran leak_low  avg i(VHLOW)  from=1000n to=1198n
meas tran leak_high avg i(VHHIGH) from=1400n to=1598n
let cal_power_mw  = lf_a*v(vdd)[0]*1e3
let off_supply_na = abs(off_a)/2*1e9
let leak_low_na   = abs(leak_low)*1e9
let leak_high_na  = abs(leak_high)*1e9
let leak_na = leak_low_na
if leak_high_na gt leak_low_na
  let leak_na = leak_high_na
end

echo "cal_start_ns = $&cal_start_ns"
echo "cal_settle_ns = $&settle"
echo "cal_settle_tap7_ns = $&settle7"
let e = errors[0]
echo "tap_error0_mv = $&e"
let e = errors[1]
echo "tap_error1_mv = $&e"
let e = errors[2]
echo "tap_error2_mv = $&e"
let e = errors[3]
echo "tap_error3_mv = $&e"
let e = errors[4]
echo "tap_error4_mv = $&e"
let e = errors[5]
echo "tap_error5_mv = $&e"
let e = errors[6]
echo "tap_error6_mv = $&e"
let e = errors[7]
echo "tap_error7_mv = $&e"
echo "code7_short_mv = $&code7_short_mv"
echo "cal_power_mw = $&cal_power_mw"
echo "off_supply_na = $&off_supply_na"
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"
echo "leak_na = $&leak_na"
.endc
.end
