Prescaler division, tap spacing and power

.include ../circuits/prescaler.spice
.include ../circuits/div23.spice
.include ../circuits/retime_ff.spice

* ----------------------------------------------------------------------------
* Supplies and program word
* ----------------------------------------------------------------------------
.param fosc = 2.5e9
.param vcm  = 0.85
.param amp  = 0.5
.param pw0  = 1
.param pw1  = 0
.param pw2  = 0
.param pw3  = 1

VDD   vdd    0  {vdd}
VLOAD vload  0  {vdd}
VP0   p0     0  {pw0*vdd}
VP1   p1     0  {pw1*vdd}
VP2   p2     0  {pw2*vdd}
VP3   p3     0  {pw3*vdd}

* ----------------------------------------------------------------------------
* Oscillator stand-in
* ----------------------------------------------------------------------------
* The tank is replaced by a 0.5 V-a-side sinusoid behind 50 ohm a side. The
* rising zero crossing of v(osc_p) - v(osc_n) falls at every multiple of 1/fosc.
VOP   src_p  0  sin({vcm} {amp} {fosc} 0 0 0)
VON   src_n  0  sin({vcm} {amp} {fosc} 0 0 180)
ROP   src_p  osc_p  50
RON   src_n  osc_n  50

* ----------------------------------------------------------------------------
* Device under test and PFD input loads
* ----------------------------------------------------------------------------
XDUT  osc_p osc_n p0 p1 p2 p3 div_e div_c div_l vdd 0 prescaler

* A kit inverter and 3 fF of route on each tap stand in for the PFD input.
CLE   div_e  0  3f
CLC   div_c  0  3f
CLL   div_l  0  3f
XLE   div_e  0  0  vload  vload  ne  sky130_fd_sc_hd__inv_1
XLC   div_c  0  0  vload  vload  nc  sky130_fd_sc_hd__inv_1
XLL   div_l  0  0  vload  vload  nl  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The squarer's self-biased outputs are held off their trip point, because at
* ff_cold the chain behind them has no converging operating point. The clocks
* then sit at the rails and leave the dynamic nodes of the divider with nothing
* but junction leakage, so gmin is raised to 100 pS to define them.
.ic v(xdut.sa)=0.9 v(xdut.sb)=0.85
.options gmin=1e-10

.control
set num_threads=1

* ----------------------------------------------------------------------------
* N = 25 at 2.5 GHz
* ----------------------------------------------------------------------------
tran 5p 50n
let tosc = 1 / 2.5e9
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup

meas tran tc1 when v(div_c)=$&vh rise=1 from=20n
meas tran tc3 when v(div_c)=$&vh rise=3 from=20n
let ratio_n25 = (tc3 - tc1) / 2 / tosc
echo "ratio_n25 = $&ratio_n25"
let pass = abs(ratio_n25 - 25) lt 0.05
set pass25 = "$&pass"

* Tap spacing, from the div_e edge ahead of the first div_c edge
let te_from = tc1 - 0.6 * ratio_n25 * tosc
meas tran te when v(div_e)=$&vh rise=1 from=$&te_from
meas tran tc when v(div_c)=$&vh rise=1 from=$&te
meas tran tl when v(div_l)=$&vh rise=1 from=$&tc
let spacing_ec_ps = (tc - te) * 1e12
let spacing_cl_ps = (tl - tc) * 1e12
let td_ec_ps = spacing_ec_ps - 0.5e12 * tosc
let td_cl_ps = spacing_cl_ps - 0.5e12 * tosc
let td_ps = 0.5 * (td_ec_ps + td_cl_ps)
echo "spacing_ec_ps = $&spacing_ec_ps"
echo "spacing_cl_ps = $&spacing_cl_ps"
echo "td_ec_ps = $&td_ec_ps"
echo "td_cl_ps = $&td_cl_ps"
echo "td_ps = $&td_ps"

* Delay from the oscillator crossing that clocks the div_c flop. The squarer
* takes about one cycle, so the clocking edge is traced back one stage at a
* time (each stage is far shorter than half a cycle) to the rising zero
* crossing of v(osc_p) - v(osc_n) at the prescaler pins.
let tq_from = tc - 2.5 * tosc
meas tran tq when v(xdut.qc)=$&vh rise=1 from=$&tq_from
let tk_from = tq - 0.9 * tosc
meas tran tk when v(xdut.ckp)=$&vh rise=1 from=$&tk_from
let t0 = tk - 0.45 * tosc
meas tran t5 when v(xdut.wa)=$&vh fall=LAST from=$&t0 to=$&tk
let t0 = t5 - 0.45 * tosc
meas tran t4 when v(xdut.va)=$&vh rise=LAST from=$&t0 to=$&t5
let t0 = t4 - 0.45 * tosc
meas tran t3 when v(xdut.ua)=$&vh fall=LAST from=$&t0 to=$&t4
let t0 = t3 - 0.45 * tosc
meas tran t2 when v(xdut.ra)=$&vh rise=LAST from=$&t0 to=$&t3
let t0 = t2 - 0.45 * tosc
meas tran t1 when v(xdut.sa)=$&vh fall=LAST from=$&t0 to=$&t2
let t0 = t1 - 0.45 * tosc
let vdiff = v(osc_p) - v(osc_n)
meas tran tx when vdiff=0 rise=LAST from=$&t0 to=$&t1
let delay_osc_to_divc_ps = (tc - tx) * 1e12
let delay_osc_to_ckp_ps = (tk - tx) * 1e12
echo "delay_osc_to_divc_ps = $&delay_osc_to_divc_ps"
echo "delay_osc_to_ckp_ps = $&delay_osc_to_ckp_ps"

meas tran ivdd avg i(VDD) from=20n to=50n
let power_mw = -ivdd * vsup * 1e3
echo "power_mw = $&power_mw"

* ----------------------------------------------------------------------------
* N = 16 at 2.5 GHz
* ----------------------------------------------------------------------------
alterparam pw0 = 0
alterparam pw3 = 0
reset
tran 5p 40n
let tosc = 1 / 2.5e9
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
meas tran tc1 when v(div_c)=$&vh rise=1 from=20n
meas tran tc3 when v(div_c)=$&vh rise=3 from=20n
let ratio_n16 = (tc3 - tc1) / 2 / tosc
echo "ratio_n16 = $&ratio_n16"

* ----------------------------------------------------------------------------
* First-cell speed, N = 25 at 3.0 and 3.5 GHz
* ----------------------------------------------------------------------------
alterparam pw0 = 1
alterparam pw3 = 1
alterparam fosc = 3.0e9
reset
tran 5p 44n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup

* A divider that stops toggling would leave the measures empty, so a 2 GHz
* square wave is spliced in after 42 ns and the ratio check then fails.
let tail = vsup * (time gt 42n) * (sin(4e9 * pi * time) gt 0)
let divc_f = v(div_c) * (time le 42n) + tail
meas tran tc1 when divc_f=$&vh rise=1 from=14n
meas tran tc3 when divc_f=$&vh rise=3 from=14n
let ratio_f30 = (tc3 - tc1) / 2 * 3.0e9
echo "ratio_f30 = $&ratio_f30"
let pass = abs(ratio_f30 - 25) lt 0.05
set pass30 = "$&pass"

alterparam fosc = 3.5e9
reset
tran 4p 44n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
let tail = vsup * (time gt 42n) * (sin(4e9 * pi * time) gt 0)
let divc_f = v(div_c) * (time le 42n) + tail
meas tran tc1 when divc_f=$&vh rise=1 from=14n
meas tran tc3 when divc_f=$&vh rise=3 from=14n
let ratio_f35 = (tc3 - tc1) / 2 * 3.5e9
echo "ratio_f35 = $&ratio_f35"
let pass = abs(ratio_f35 - 25) lt 0.05
set pass35 = "$&pass"

* ----------------------------------------------------------------------------
* Division over the input range, N = 25 at 2.4 and 2.7 GHz
* ----------------------------------------------------------------------------
alterparam fosc = 2.4e9
reset
tran 5p 44n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
let tail = vsup * (time gt 42n) * (sin(4e9 * pi * time) gt 0)
let divc_f = v(div_c) * (time le 42n) + tail
meas tran tc1 when divc_f=$&vh rise=1 from=14n
meas tran tc3 when divc_f=$&vh rise=3 from=14n
let ratio_f24 = (tc3 - tc1) / 2 * 2.4e9
echo "ratio_f24 = $&ratio_f24"
let pass = abs(ratio_f24 - 25) lt 0.05
set pass24 = "$&pass"

alterparam fosc = 2.7e9
reset
tran 5p 44n
meas tran vsup avg v(vdd) from=1n to=2n
let vh = 0.5 * vsup
let tail = vsup * (time gt 42n) * (sin(4e9 * pi * time) gt 0)
let divc_f = v(div_c) * (time le 42n) + tail
meas tran tc1 when divc_f=$&vh rise=1 from=14n
meas tran tc3 when divc_f=$&vh rise=3 from=14n
let ratio_f27 = (tc3 - tc1) / 2 * 2.7e9
echo "ratio_f27 = $&ratio_f27"
let pass = abs(ratio_f27 - 25) lt 0.05
set pass27 = "$&pass"

* Steps of 2.4 to 3.0 GHz that fail to divide by 25
let div_fail_count = 4 - $pass24 - $pass25 - $pass27 - $pass30
echo "div_fail_count = $&div_fail_count"

* Highest stepped frequency up to which every step divides by exactly 25
let fmax_first_ghz = 0
if $pass25 > 0
  let fmax_first_ghz = 2.5
  if $pass30 > 0
    let fmax_first_ghz = 3.0
    if $pass35 > 0
      let fmax_first_ghz = 3.5
    end
  end
end
echo "fmax_first_ghz = $&fmax_first_ghz"
.endc
.end
