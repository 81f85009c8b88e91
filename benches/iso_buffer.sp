Isolation buffer gain, phase, input capacitance and reverse isolation into the clocked sampler
* ----------------------------------------------------------------------------
* iso_buffer.sp   Isolation buffer into the clocked sampler
* ----------------------------------------------------------------------------

.include ../circuits/bias.spice
.include ../circuits/iso_buffer.spice
.include ../circuits/pulse_gen.spice
.include ../circuits/sampler.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param amp=0.5 inj=0 code=14
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16)}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD    vdd      0   {vdd}
VLOAD  vdd_load 0   {vdd}

* The constant-gm bias feeds the buffer and the sampler as it does in the loop.
* Its other outputs drive diodes like their blocks' own.
VEN    en_source 0  {vdd}
REN    en_source en 1k
XBIAS  en 0 0 0 vcal ibias ibias_load ibias_cp ibias_cml ibias_amp vdd_load 0  bias
XLCP   ibias_cp  ibias_cp  0  0  sky130_fd_pr__nfet_01v8  w=16 l=1  nf=16 ad=2.32  as=2.61  pd=20.64 ps=23.22
XLCML  ibias_cml ibias_cml 0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XLAMP  ibias_amp ibias_amp 0  0  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Tank stand-in and reverse injection
* ----------------------------------------------------------------------------
* 50 ohm a side stands in for the tank
VOSCP  source_p 0   dc 0.85 sin(0.85 {amp} 2.5g)
VOSCN  source_n 0   dc 0.85 sin(0.85 {-amp} 2.5g)
RSRCP  source_p osc_p  50
RSRCN  source_n osc_n  50

* Differential current into vs, off except in the isolation run
IINJP  0 vs_p  sin(0 {inj} 2.5g)
IINJN  0 vs_n  sin(0 {-inj} 2.5g)

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
XDUT   osc_p osc_n vs_p vs_n ibias vdd 0  iso_buffer

* ----------------------------------------------------------------------------
* Sampler load, clocked as in the sampler bench
* ----------------------------------------------------------------------------
* ref_ck is low at the operating point, so the run starts in hold with the boost
* capacitors charged, rises at 1 ns and falls near 6 ns. Every figure is read in
* the last track interval before trk falls.
VREF   ref_source 0  pulse({vdd} 0 1n 50p 50p 4.95n 10n)
RREF   ref_source ref_drive  50
XMRN   ref_ck ref_drive 0        0        sky130_fd_pr__nfet_01v8  w=3    l=0.15  nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
XMRP   ref_ck ref_drive vdd_load vdd_load sky130_fd_pr__pfet_01v8  w=7.5  l=0.15  nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58
XPG    ref_ck trk gm_en vdd_load 0  pulse_gen

VT0    trim0 0  {b0*vdd}
VT1    trim1 0  {b1*vdd}
VT2    trim2 0  {b2*vdd}
VT3    trim3 0  {b3*vdd}
VT4    trim4 0  {b4*vdd}
VSEN   samp_en 0  {vdd}
VCTRL  vctrl 0  0.9
XLOAD  vs_p vs_n trk gm_en samp_en trim0 trim1 trim2 trim3 trim4 ibias_load vctrl vdd_load 0  sampler

.control
set num_threads=1
save v(osc_p) v(osc_n) v(vs_p) v(vs_n) v(source_p) v(trk) i(VDD) v(vdd)

* ----------------------------------------------------------------------------
* Forward run, tank at 1 V differential peak
* ----------------------------------------------------------------------------
* Three periods of 2.5 GHz that end 0.2 ns before trk falls
tran 1p 7.5n
meas tran t_trk when v(trk)=0.9 fall=1
let t_to = t_trk - 0.2e-9
let t_from = t_to - 1.2e-9
let w = 2 * pi * 2.5e9
let c = cos(w * time)
let s = sin(w * time)

let vin = v(osc_p) - v(osc_n)
let vout = v(vs_p) - v(vs_n)
let iin = (v(source_p) - v(osc_p)) / 50
let vin_c = vin * c
let vin_s = vin * s
let vout_c = vout * c
let vout_s = vout * s
let vp_c = v(osc_p) * c
let vp_s = v(osc_p) * s
let ip_c = iin * c
let ip_s = iin * s
meas tran in_c integ vin_c from=t_from to=t_to
meas tran in_s integ vin_s from=t_from to=t_to
meas tran out_c integ vout_c from=t_from to=t_to
meas tran out_s integ vout_s from=t_from to=t_to
meas tran pv_c integ vp_c from=t_from to=t_to
meas tran pv_s integ vp_s from=t_from to=t_to
meas tran pi_c integ ip_c from=t_from to=t_to
meas tran pi_s integ ip_s from=t_from to=t_to

let vcm = (v(vs_p) + v(vs_n)) / 2
meas tran vs_cm_v avg vcm from=t_from to=t_to
meas tran supply_a avg i(VDD) from=t_from to=t_to
meas tran supply_v avg v(vdd) from=t_from to=t_to

* Fundamentals; a phasor a - jb stands for a cos + b sin
let gain = sqrt(out_c^2 + out_s^2) / sqrt(in_c^2 + in_s^2)
let phase_deg = atan((out_s * in_c - out_c * in_s) / (out_c * in_c + out_s * in_s)) * 180 / pi
let input_cap_ff = (pi_c * pv_s - pi_s * pv_c) / (pv_c^2 + pv_s^2) / w * 1e15
let power_mw = -supply_a * supply_v * 1e3
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
echo "input_cap_ff = $&input_cap_ff"
echo "vs_cm_v = $&vs_cm_v"
echo "power_mw = $&power_mw"
destroy all

* ----------------------------------------------------------------------------
* Reverse isolation, 1 mA differential into vs with the tank at rest
* ----------------------------------------------------------------------------
alterparam amp = 0
alterparam inj = 0.5m
reset
tran 1p 7.5n
meas tran t_trk when v(trk)=0.9 fall=1
let t_to = t_trk - 0.2e-9
let t_from = t_to - 1.2e-9
let w = 2 * pi * 2.5e9
let c = cos(w * time)
let s = sin(w * time)
let vin = v(osc_p) - v(osc_n)
let vout = v(vs_p) - v(vs_n)
let vin_c = vin * c
let vin_s = vin * s
let vout_c = vout * c
let vout_s = vout * s
meas tran in_c integ vin_c from=t_from to=t_to
meas tran in_s integ vin_s from=t_from to=t_to
meas tran out_c integ vout_c from=t_from to=t_to
meas tran out_s integ vout_s from=t_from to=t_to
let isolation_db = 20 * log10(sqrt(out_c^2 + out_s^2) / sqrt(in_c^2 + in_s^2))
echo "isolation_db = $&isolation_db"
.endc
.end
