Bias currents, vcal ladder and its errors, start-up and power

.include ../circuits/bias.spice
.include ../circuits/loop_filter.spice

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
VDD    vdd     0  {vdd}
VEN    en_src  0  pwl(0 0 1u 0 1.001u {vdd})
REN    en_src  en 1k

* Code bits step 0 to 7, 3 us a code from 4 us
VB0    b0_src  0  pulse(0 {vdd} 7u  1n 1n 3u   6u)
VB1    b1_src  0  pulse(0 {vdd} 10u 1n 1n 6u   12u)
VB2    b2_src  0  pulse(0 {vdd} 16u 1n 1n 20u  40u)
RB0    b0_src  vcal0  1k
RB1    b1_src  vcal1  1k
RB2    b2_src  vcal2  1k

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
XDUT   en vcal0 vcal1 vcal2 vcal iso smp cp cml amp vdd 0 bias

* Each pin drives an NMOS diode to vss behind a 0 V ammeter. The pump's diode is drawn as in charge_pump,
* the others stand in for the blocks' own diodes.
VMISO  iso  load_iso  0
VMSMP  smp  load_smp  0
VMCP   cp   load_cp   0
VMCML  cml  load_cml  0
VMAMP  amp  load_amp  0
XLISO  load_iso  load_iso  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLSMP  load_smp  load_smp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLCP   load_cp   load_cp   0  0  sky130_fd_pr__nfet_01v8  w=16 l=1  nf=16 ad=2.32  as=2.61  pd=20.64 ps=23.22
XLCML  load_cml  load_cml  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLAMP  load_amp  load_amp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Loop filter with its calibration path off
XLF    vctrl  vcal  0  vdd  0  loop_filter

* ----------------------------------------------------------------------------
* Start-up copy on a supply ramp
* ----------------------------------------------------------------------------
* The supply rises from 0 V over 10 us with en tied high, so the core must leave its zero-current state unaided.
VRAMP  vdd_ramp  0  pwl(0 0 10u {vdd})
RENR   vdd_ramp  en_ramp  1k
XRAMP  en_ramp 0 0 0 vcal_ramp iso_ramp smp_ramp cp_ramp cml_ramp amp_ramp vdd_ramp 0 bias
VMRAMP iso_ramp  load_ramp  0
XLRAMP load_ramp load_ramp  0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLRSMP smp_ramp  smp_ramp   0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLRCP  cp_ramp   cp_ramp    0  0  sky130_fd_pr__nfet_01v8  w=16 l=1  nf=16 ad=2.32  as=2.61  pd=20.64 ps=23.22
XLRCML cml_ramp  cml_ramp   0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLRBG  amp_ramp  amp_ramp   0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

.control
set num_threads=1
tran 2n 28u

* Disabled
meas tran off_a         avg i(VDD)    from=0.5u to=0.9u
let off_ua = -1e6 * off_a

* Currents at code 0
meas tran iso_a         avg i(VMISO)  from=5u to=6.8u
meas tran smp_a         avg i(VMSMP)  from=5u to=6.8u
meas tran cp_a          avg i(VMCP)   from=5u to=6.8u
meas tran cml_a         avg i(VMCML)  from=5u to=6.8u
meas tran amp_a         avg i(VMAMP)  from=5u to=6.8u
meas tran supply        avg i(VDD)    from=5u to=6.8u
let ibias_iso_ua = 1e6 * iso_a
let ibias_smp_ua = 1e6 * smp_a
let ibias_cp_ua  = 1e6 * cp_a
let ibias_cml_ua = 1e6 * cml_a
let ibias_amp_ua = 1e6 * amp_a
let power_mw = -1e3 * supply * v(vdd)[0]

* Ladder taps
meas tran code0_v       find v(vcal) at=6.8u
meas tran code1_v       find v(vcal) at=9.8u
meas tran code2_v       find v(vcal) at=12.8u
meas tran code3_v       find v(vcal) at=15.8u
meas tran code4_v       find v(vcal) at=18.8u
meas tran code5_v       find v(vcal) at=21.8u
meas tran code6_v       find v(vcal) at=24.8u
meas tran code7_v       find v(vcal) at=27.8u
meas tran settle_at      when v(vcal)=code1_v-1m cross=last from=7u to=9.8u

* Start-up
meas tran ramp_a        avg i(VMRAMP) from=20u to=27u
let ramp_iso_ua = 1e6 * ramp_a
let startup_ok = ramp_iso_ua gt 0.5 * ibias_iso_ua
let vcal_settle_ns = 1e9 * (settle_at - 7u)

echo "ibias_iso_ua = $&ibias_iso_ua"
echo "ibias_smp_ua = $&ibias_smp_ua"
echo "ibias_cp_ua = $&ibias_cp_ua"
echo "ibias_cml_ua = $&ibias_cml_ua"
echo "ibias_amp_ua = $&ibias_amp_ua"
echo "off_ua = $&off_ua"
echo "power_mw = $&power_mw"
echo "vcal_code0_v = $&code0_v"
echo "vcal_code1_v = $&code1_v"
echo "vcal_code2_v = $&code2_v"
echo "vcal_code3_v = $&code3_v"
echo "vcal_code4_v = $&code4_v"
echo "vcal_code5_v = $&code5_v"
echo "vcal_code6_v = $&code6_v"
echo "vcal_code7_v = $&code7_v"
echo "vcal_settle_ns = $&vcal_settle_ns"

* Tap errors against 0.3 V plus 0.2 V steps, and 1.6 V at code 7
compose nominal values 0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.6
compose measured values $&code0_v $&code1_v $&code2_v $&code3_v $&code4_v $&code5_v $&code6_v $&code7_v
let error_mv = (measured - nominal)*1e3
let error_max_mv = vecmax(abs(error_mv))
let e = error_mv[0]
echo "vcal_error0_mv = $&e"
let e = error_mv[1]
echo "vcal_error1_mv = $&e"
let e = error_mv[2]
echo "vcal_error2_mv = $&e"
let e = error_mv[3]
echo "vcal_error3_mv = $&e"
let e = error_mv[4]
echo "vcal_error4_mv = $&e"
let e = error_mv[5]
echo "vcal_error5_mv = $&e"
let e = error_mv[6]
echo "vcal_error6_mv = $&e"
let e = error_mv[7]
echo "vcal_error7_mv = $&e"
echo "vcal_error_max_mv = $&error_max_mv"
echo "ramp_iso_ua = $&ramp_iso_ua"
echo "startup_ok = $&startup_ok"
.endc
.end
