Loop filter values, calibration settling and leakage

.include ../circuits/bias.spice
.include ../circuits/loop_filter.spice

* ----------------------------------------------------------------------------
* Supply, bias block and codes
* ----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
REN    vdd     en 1k

* Code 4 (0.99 V) at the start, code 0 (0.3 V) from 1 us, code 4 from 11 us, code 7 (1.5 V) from 21 us
VB0    b0_src  0  pwl(0 0 21u 0 21.001u {vdd})
VB1    b1_src  0  pwl(0 0 21u 0 21.001u {vdd})
VB2    b2_src  0  pwl(0 {vdd} 1u {vdd} 1.001u 0 11u 0 11.001u {vdd})
RB0    b0_src  vcal0  1k
RB1    b1_src  vcal1  1k
RB2    b2_src  vcal2  1k

XBIAS  en vcal0 vcal1 vcal2 vcal iso smp cp cml vdd 0 bias
XLISO  iso  iso  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLSMP  smp  smp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLCP   cp   cp   0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLCML  cml  cml  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Filter under calibration
* ----------------------------------------------------------------------------
VCAL   cal_src 0  {vdd}
RCAL   cal_src cal_en 1k
XLF    vctrl vcal cal_en 0 loop_filter

* ----------------------------------------------------------------------------
* Impedance copy
* ----------------------------------------------------------------------------
* The switch is off here, so vcal reaches this copy only through its off switch.
IAC    0  zin  dc 0  ac 1
XAC    zin vcal 0 0 loop_filter

* ----------------------------------------------------------------------------
* Leakage copies
* ----------------------------------------------------------------------------
* Held at the ends of the vctrl range while vcal sits at the other end.
VHLOW  hold_low   0  0.3
VHHIGH hold_high  0  1.5
XLKLOW  hold_low  vcal 0 0 loop_filter
XLKHIGH hold_high vcal 0 0 loop_filter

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

* Settling and leakage
tran 2n 31u
meas tran tap0_v find v(xbias.tap0) at=10.9u
meas tran tap4_v find v(xbias.tap4) at=20.9u
meas tran tap7_v find v(xbias.tap7) at=30.9u
meas tran end7_v find v(vctrl)      at=30.9u
let band_down = tap0_v + 1m
let band_up   = tap4_v - 1m
meas tran down_at when v(vctrl)=$&band_down cross=last from=1u  to=10.9u
meas tran up_at   when v(vctrl)=$&band_up   cross=last from=11u to=20.9u
let settle_down_ns = (down_at - 1u)*1e9
let settle_up_ns   = (up_at - 11u)*1e9
let cal_settle_ns  = settle_down_ns
if settle_up_ns gt settle_down_ns
  let cal_settle_ns = settle_up_ns
end
let code7_short_mv = (tap7_v - end7_v)*1e3

meas tran leak_low  avg i(VHLOW)  from=27u to=30.9u
meas tran leak_high avg i(VHHIGH) from=7u  to=10.9u
let leak_low_na  = abs(leak_low)*1e9
let leak_high_na = abs(leak_high)*1e9
let leak_na = leak_low_na
if leak_high_na gt leak_low_na
  let leak_na = leak_high_na
end

echo "settle_down_ns = $&settle_down_ns"
echo "settle_up_ns = $&settle_up_ns"
echo "cal_settle_ns = $&cal_settle_ns"
echo "code7_short_mv = $&code7_short_mv"
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"
echo "leak_na = $&leak_na"
.endc
.end
