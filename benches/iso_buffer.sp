Isolation buffer gain, phase, input capacitance and reverse isolation

.include ../circuits/iso_buffer.spice
.include ../circuits/sampler.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param amp=0.5

VDD    vdd      0   {vdd}
VLOAD  vdd_load 0   {vdd}
IBIAS  vdd_load ibias      20u
IBLOAD vdd_load ibias_load 20u

* Tank stand-in, 50 ohm a side
VOSCP  source_p 0   dc 0.85 sin(0.85 {amp} 2.5g) ac 0.5
VOSCN  source_n 0   dc 0.85 sin(0.85 {-amp} 2.5g) ac 0.5 180
RSRCP  source_p osc_p  50
RSRCN  source_n osc_n  50

* Reverse injection, off except in the isolation run
IINJP  0 vs_p  dc 0 ac 0 0
IINJN  0 vs_n  dc 0 ac 0 0

* ----------------------------------------------------------------------------
* Buffer and its load
* ----------------------------------------------------------------------------
XDUT   osc_p osc_n vs_p vs_n ibias vdd 0  iso_buffer

* The sampler is held in track, its heaviest load on vs
XLOAD  vs_p vs_n vdd_load 0 vdd_load 0 0 0 0 0 ibias_load vctrl vdd_load 0  sampler
VCTRL  vctrl 0  0.9

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Large signal at 2.5 GHz
* ----------------------------------------------------------------------------
tran 1p 6n

let vin = v(osc_p) - v(osc_n)
let vout = v(vs_p) - v(vs_n)
let vcm = (v(vs_p) + v(vs_n)) / 2
meas tran in_max max vin from=4n to=6n
meas tran in_min min vin from=4n to=6n
meas tran out_max max vout from=4n to=6n
meas tran out_min min vout from=4n to=6n
meas tran t_in when vin=0 rise=1 td=4n
meas tran t_out when vout=0 rise=1 td=$&t_in
meas tran vs_cm_v avg vcm from=4n to=6n
meas tran supply_a avg i(VDD) from=4n to=6n
meas tran supply_v avg v(vdd) from=4n to=6n

let gain = (out_max - out_min) / (in_max - in_min)
let phase_deg = (t_out - t_in) * 2.5e9 * 360
let power_mw = -supply_a * supply_v * 1e3
fourier 2.5g vout
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
echo "vs_cm_v = $&vs_cm_v"
echo "power_mw = $&power_mw"

* ----------------------------------------------------------------------------
* Small signal: input capacitance and forward gain
* ----------------------------------------------------------------------------
ac lin 1 2.5g 2.5g
let input_cap_ff = imag(-i(VOSCP) / v(osc_p)) / (2 * pi * 2.5e9) * 1e15
let gain_small = mag((v(vs_p) - v(vs_n)) / (v(osc_p) - v(osc_n)))
print input_cap_ff
print gain_small

* ----------------------------------------------------------------------------
* Reverse isolation: 1 mA differential into vs, osc_p - osc_n read back
* ----------------------------------------------------------------------------
alter @VOSCP[acmag] = 0
alter @VOSCN[acmag] = 0
alter @IINJP[acmag] = 0.5m
alter @IINJN[acmag] = 0.5m
alter @IINJN[acphase] = 180
ac lin 1 2.5g 2.5g
let isolation_db = db(mag((v(vs_p) - v(vs_n)) / (v(osc_p) - v(osc_n))))
print isolation_db
.endc
.end
