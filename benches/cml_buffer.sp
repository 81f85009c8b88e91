CML output buffer swing, edge, input load and power at 2.5 GHz

.include ../circuits/cml_buffer.spice

.param freq = 2.5g

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VSS    vss    0      0
VSP    src_p  0      sin(0.85 0.5 {freq} 0 0 0)
VSN    src_n  0      sin(0.85 0.5 {freq} 0 0 180)
RSP    src_p  osc_p  50
RSN    src_n  osc_n  50
IBIAS  vdd    ibias  20u

* ----------------------------------------------------------------------------
* Buffer and the external load
* ----------------------------------------------------------------------------
XDUT   osc_p osc_n out_p out_n ibias vdd vss  cml_buffer
RLOAD  out_p  out_n  100
CLP    out_p  0      200f
CLN    out_n  0      200f

.control
set num_threads=1
tran 0.5p 10n

let period = 1 / 2.5e9
let t_start = 6 * period
let t_stop = 22 * period
meas tran vsup avg v(vdd) from=$&t_start to=$&t_stop
meas tran ivdd avg i(VDD) from=$&t_start to=$&t_stop

* Differential swing and 20-80% edges
let vdiff = v(out_p) - v(out_n)
meas tran dmax max vdiff from=$&t_start to=$&t_stop
meas tran dmin min vdiff from=$&t_start to=$&t_stop
let lo = dmin + 0.2 * (dmax - dmin)
let hi = dmin + 0.8 * (dmax - dmin)
meas tran rise_s trig vdiff val=$&lo rise=1 td=$&t_start targ vdiff val=$&hi rise=1 td=$&t_start
meas tran fall_s trig vdiff val=$&hi fall=1 td=$&t_start targ vdiff val=$&lo fall=1 td=$&t_start

* Input load as the share of the input current in phase with dv/dt
let iin = (v(src_p) - v(osc_p)) / 50
let slope = deriv(v(osc_p))
let num = iin * slope
let den = slope * slope
meas tran qnum integ num from=$&t_start to=$&t_stop
meas tran qden integ den from=$&t_start to=$&t_stop

let swing = (dmax - dmin) * 1e3
let edge_rise = rise_s * 1e12
let edge_fall = fall_s * 1e12
let edge = edge_rise
if edge_fall > edge_rise
  let edge = edge_fall
end
let cin = qnum / qden * 1e15
let power = -ivdd * vsup * 1e3
echo "swing_mvpp = $&swing"
echo "edge_ps = $&edge"
echo "edge_rise_ps = $&edge_rise"
echo "edge_fall_ps = $&edge_fall"
echo "input_cap_ff = $&cin"
echo "power_mw = $&power"
.endc

.end
