=================
Dentil loop model
=================

1. Design
=========

The loop model is a behavioural Dentil in ngspice. The oscillator is a Verilog-A module (model/osc.va)
compiled by OpenVAF and loaded with ``pre_osdi``. The sampler, the dead-zone PFD, the charge pump, the loop
filter, the vcal ladder and the amplitude comparator are B-sources, switches and XSPICE bridges in
model/loop.spice. The SystemVerilog logic runs in d_cosim, compiled from rtl/ and the wrapper
model/logic_cosim.sv by ngspice's vlnggen. Every analog parameter comes from one fit record per corner,
and the trim codes come from the logic. dentil/model.py writes the deck, makes the runs and prints their
figures.

The time step follows the reference, not the oscillator. No node carries the 2.5 GHz waveform: the
oscillator is held as its excess phase, and the sampler and the PFD read that phase at the reference
edges. A cold start of 20 us takes about 35 s of CPU.

2. Oscillator
=============

The frequency is interpolated linearly in the chosen band on a grid of seven points from 0.3 to 1.5 V,
resampled from the fit's measured curve, and extended beyond the grid along its end segments.

.. math::

   f = f_{band}(v_{ctrl}) + K_{push} (v_{dd,osc} - v_{dd}) + f_{extra}

The model integrates only the excess phase over N f_ref, with N = 16 + p from the logic.

.. math::

   \frac{d\theta}{dt} = 2 \pi (f - N f_{ref})

The total phase reaches 2 pi x 5e4 rad in 20 us, and at that size the solver's relative tolerance loses
whole cycles. The excess phase stays within a few radians in lock. It is frozen while cal_en is asserted
or en is low, so a cold start releases the loop at the phase held from reset. The divider's phase at
release is arbitrary in silicon, and the runs start it half a reference period from the reference.
f_extra is a test input that adds a frequency offset or a phase kick (1 GHz for 1 ns moves the phase by
one period).

The divided clock div_c for the calibration counter comes from an XSPICE d_osc at f / N, which schedules
its own edges and needs no analog node at 150 MHz. The tank peak at each amplitude code comes from the
fit's own run of the logic's amplitude search in band 4 on the transistor top level, straight between the
codes that the search read and on along the end segments beyond them, and is scaled from band 4 to the
others by frequency to the power 1.85. That exponent matches the spread of 0.89 to 1.23 V over the bands
at code 8 (osc bench, tt, schematic). amp_hi is asserted while the peak exceeds amp_hi_trip_v. The
transistor comparator senses the swing at vs while the sampler is idle, so the fit sets that trip to the
vs trip over the isolation buffer's gain with the idle sampler as load, and the sampler in lock sees the
tank peak times the gain with the clocked sampler. The loop-gain function of the model and gain benches
(dentil.loop) follows the same search in each band that it judges.

3. Sampler
==========

trk follows ref_ck, which is high in the first half of each 10 ns reference period. The held voltage is
the swing at vs times the held ratio, sampled at the falling edge. The excess phase at the sampling
instant is

.. math::

   \theta_s = \theta + \pi N + 2 \pi N f_{ref} t_{smp}

where t_smp is the fit's sampler_offset_s, so that theta_s = 0 at the sampler's lock point. During the
gm_en window (duty D, centred in the low half) the transconductor draws

.. math::

   i_{smp} = G_m(code) \, A_{tank} \, g_{iso} \, r_{held} \, \sin\theta_s

out of vctrl, which gives K_ss = A Gm D of the loop budget.

4. Dead-zone PFD and pump
=========================

The PFD error x is ref_ck against div_c in reference periods. At the sampler's lock point it equals the
offset delta of the delayed reference against div_c. The PFD's reference passes a replica of the
divider's clock path and a replica of the hold path, and the sampler's lock point lags the trk fall, so
delta is the divider replica's mismatch (dz_offset_s) plus the hold replica's delay (pfd_hold_s) less the
lock point's lag (sampler_offset_s).

.. math::

   x = \frac{\delta}{T_{ref}} + \frac{\theta_s}{2 \pi N}

A tri-state PFD remembers which input led, so that a frequency error keeps its sign through a full
period. The model holds the previous cycle's error and takes, of x wrapped to half a period and its
neighbour one period away, the value nearest that previous error. The error therefore stays within one
period and saws with a fixed sign while the frequencies differ.

The dead zone spans the early half-width below zero and the late half-width above. The table gives the
pulses for each setting of dz_en.

======  ===================================  ================================
dz_en   up pulse width                       dn pulse width
======  ===================================  ================================
0       -x T_ref for x < 0                   x T_ref for x > 0
1       -x T_ref - H_early beyond H_early    x T_ref - H_late beyond H_late
======  ===================================  ================================

pump_act is asserted for the cycle when the error lies beyond either edge of the dead zone, whatever
dz_en. near is asserted when the magnitude of x T_ref is below near_s. Both are taken from the held
error, so they are steady across the rising edge where the logic samples them. The pump drives Icp(code)
for the pulse width, starting at the falling edge. A pulse shorter than 1 ns is delivered as a 1 ns
window of the same charge, because the time step cannot follow a short pulse's end and would quantize its
charge. Each side of the pump drops out within 0.15 V of its rail.

Every pulse also carries an edge charge beyond Icp times its width. It is taken from the charge_pump
bench's 2 ns pulses (pump_charge_c) as the pulse charge less the static current times 2 ns, for up and
dn alone. With the dead zone off the PFD fires both pulses every cycle, so the net charge of equal pulses
together (both) is added in each cycle. With the dead zone armed only the side that fires adds its own.
The edge charge is delivered over the same 1 ns window. pump_en and samp_en gate the pump and
the sampler.

5. Filter, calibration and codes
================================

The filter is R in series with C1, in parallel with C2, at the corner's values. C2 is the whole
capacitance on vctrl, not the drawn capacitor. The varactor wells, the pump and the sampler add 0.6 to
1.8 pF to the 2.5 pF drawn, most at the low end of the control range (small-signal run of the filter
with the oscillator, pump and sampler on vctrl, dentil.vctrl_load, schematic). The model takes C2 from
the fit's c2_at_vctrl at the run's lock voltage: the start vctrl of a lock step, and for a cold start
the lock voltage of the band whose frequency at 0.9 V lies nearest N f_ref.

While cal_en is asserted, R is bypassed and a buffer drives C1 and C2 together toward the static vctrl
that the fit reads at the logic's tap. Its current is the total capacitance times the error over the
fitted time constant, limited to the fitted slew.

.. math::

   i_{cal} = (C_1 + C_2) \, \mathrm{clip}\!\left(\frac{v_{tap} - v_{ctrl}}{\tau_{cal}},\; \pm S_{cal}\right)

The time constant, slew and static tap voltages come from a run of the bias ladder and the loop filter
with the calibration path closed and the blocks' share of C2 at 0.9 V as a capacitor, with vcal
stepped through the logic's moves and then every tap (dentil.vctrl_load). The model has no ideal
switch. The Gm and Icp tables are indexed by the logic's codes.

The logic's ports are mapped onto one input and one output vector of the wrapper. The table gives the
bit map.

=========  ===================================================================================
Vector     Bits
=========  ===================================================================================
din        [0] ref_ck, [1] rst_n, [2] div_c, [3] amp_hi, [4] pump_act, [5] near, [6] reg_we,
           [10:7] reg_addr, [18:11] reg_wdata
dout       [0] en, [3:1] band, [7:4] amp, [12:8] gm_trim, [17:13] cp_trim, [20:18] vcal,
           [21] cal_en, [22] dz_en, [26:23] p, [27] samp_en, [28] pump_en, [29] lock, [30] lol,
           [31] range_err, [32] cal_done, [33] req_err, [41:34] reg_rdata
=========  ===================================================================================

Note that vlnggen's shim tests port bits with an int mask, so bits 31 and above of a wide port read wrong.
The build places a copy of the installed shim with 64-bit masks in its own folder, where vlnggen looks
first.

A run writes N to the ratio register and then starts the logic in locked mode with auto-relock. Between
writes the address alternates between the two bytes of the Kvco count step, so the step can be read at
any reference cycle.

6. Fit record
=============

The model reads one JSON record per corner and fails on a missing file, a record that is not JSON, or a
missing or malformed key. The table lists the keys.

=====================  ====================================================================
Key                    Content
=====================  ====================================================================
corner, vdd, temp      corner name, supply (V), temperature (C)
bands                  8 entries of band, vctrl (V) and freq_hz, with points at 0.3, 0.9, 1.5 V
amp_code               amplitude code at which the bands were measured
amplitude_v            codes that the amplitude search read, band, peak_v (differential peak at the
                       tank), vs_v (at vs, sampler idle) and high (amp_hi)
amp_hi_trip_v          tank peak at which amp_hi trips during the search (amp_hi_trip_vs_v over
                       iso_gain_search)
amp_hi_trip_vs_v       differential peak at vs at which amp_hi trips
iso_gain_search        swing at vs over the tank with the sampler idle
pushing_hz_per_v       frequency change per volt of vdd_osc
iso_gain, held_ratio   swing at vs over the tank with the sampler clocked, held swing over the swing at vs
gm_a_per_v, icp_a      32 values each, by trim code
duty                   gm_en share of the reference period
sampler_offset_s       sampler's lock point after the trk fall
dead_zone_s            early and late half-widths
dz_offset_s, near_s    divider replica's centre offset, near window
pfd_hold_s             delay of the PFD's hold replica
pump_charge_c          up, dn and both (C) of 2 ns pulses, width_s, icp_up_a and icp_dn_a
filter                 r_ohm, c1_f, c2_f (c2_f is the drawn filter's own)
vcal_v                 8 tap voltages of the ladder
c2_at_vctrl            vctrl_v (V) and c_f (F): whole capacitance on vctrl against vctrl
cal_path               tau_s (s), slew_v_per_s (V/s), settle_s (s, slowest settling to 1 mV
                       of vctrl's own final value), vctrl_v (8 static vctrl values, V) and
                       error_v (8 values, vctrl less the ladder tap, V)
=====================  ====================================================================

A record without c2_at_vctrl or cal_path is refused. The one exception is the record of the lock
bench's comparison, whose runs hold fixed codes with cal_en low. It carries no cal_path, the buffer then
carries no current, and a run of the logic on it is refused.

7. Runs and figures
===================

dentil/model.py makes each run in its own folder and prints every figure as ``name = number``. The
table lists the runs.

=============  ===================================================================  ================================
Run            Case                                                                 Figures
=============  ===================================================================  ================================
cold start     reset, N written, start; at N = 25 for 21 us, then on into the       lock_time_us (the worse N),
               ripple and the slips; at N = 24 until three reference cycles         band, amp, gm_trim, cp_trim,
               after lock                                                           kvco_count, lock_voltage
ripple         the N = 25 run from 21 us: 20 mV peak at 1 MHz on vdd_osc for        ripple_slips, ripple_lol_flags
               10.5 periods, then cancelled
slip           the same run after the ripple: kicks of +1 and -1 oscillator         slip_case_failures
               period 5 us apart, lol cleared 0.3 us before each
range error    cold starts at N = 20 and N = 30, each ended at its flag             range_error_flag
lock step      fixed codes in locked mode from a given vctrl, phase error and       sampled phase per cycle
               frequency offset
=============  ===================================================================  ================================

Slips are counted from the sampled phase, not from pump_act. Each sample is assigned the nearest
multiple of 2 pi as its lock point, and every change of that lock point counts one slip. A slip case
fails unless lol is asserted, lock drops and returns, and the final sampled phase sits at the lock point
that it had before the kick, and also when lol was already set before its kick. The ripple and the slips
are judged only once the N = 25 run has locked. The N = 25 run logs ngspice's analysis time at the start
of the ripple and of the slips, so its CPU is printed for each part. model_cpu_s is the CPU time of all
runs of one corner together.

The figures below were printed by one run of all cases on a tt record of the present circuits: the
gain bench's fit at tt (signoff sim at f0644b3, schematic) with the pump and the dead zone from the fit
at tt and the calibration path at its budget (25 ns, 15 V/us, no static error), because the present
filter's path cannot be fitted (design failure note 17.4). The runs took 3.56 CPU minutes
(benches/model.py with that record, logic at 483ee39). The table gives them.

=================================================  =====================================
Figure                                             Value
=================================================  =====================================
lock_time_us, N = 25 / N = 24                      17.47 / 17.49 us
band, amp, gm_trim, cp_trim at N = 25              5, 5, 13, 16
Kvco count step, lock voltage at N = 25            16 counts, 0.866 V
band, amp, gm_trim, cp_trim at N = 24              3, 6, 13, 14
Kvco count step, lock voltage at N = 24            16 counts, 0.795 V
bandwidth, worst kept band                         2.98 MHz (band 3, N = 24, 0.795 V)
phase margin, worst kept band                      50.69 deg (band 3, N = 24, 0.795 V)
C2 on vctrl at 0.3, 0.9, 1.5 V                     4.19, 3.52, 3.05 pF
ripple_slips / ripple_lol_flags                    0 / 0
sampled phase under ripple, peak to peak           35.2 ps
slip_case_failures (forward and backward kicks)    0
range_error_flag (N = 20 and N = 30)               1
jitter_ps (noise budget, estimate)                 0.298 ps
=================================================  =====================================

The ladder of that record is the present one (0.17 V steps), so the count pair spans taps 3 and 6 at
0.81 and 1.33 V. The model bench runs the same cases on the fit record that it measures at each
corner, and the README gives its figures.

8. Limits of the model
======================

The model has no device noise; the jitter estimate comes from the noise budget, which the model bench runs beside it. The sampler's lock point does not move with vctrl,
and the pump has no mismatch or leakage. Its 0.15 V dropout is assumed, not fitted. The divided clock that the counter sees and the PFD error are
computed from the same frequency but through separate integrators, which agree to within a count over a
512-cycle window. The near window is one figure for both sides, where the pfd_dz bench measures two.
