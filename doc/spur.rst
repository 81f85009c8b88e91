=============================
Dentil reference spur bench
=============================

The spur bench (``benches/spur.py``, library ``dentil/spur.py``) closes the loop on the real loop
filter at N = 25 and estimates the sideband at 100 MHz offset after the bank search and trim. It runs
at ss_hot on every mismatch sample of the ref_spur row and prints ``spur.ref_spur_dbc``. Its devices
are noiseless and its figure comes from one transient, so the spur is an estimate, not a spectrum.

1. Loop under test
==================

The top level of ``circuits/dentil.spice`` is simulated as it stands, with the cells that signoff
gives in ``$SIGNOFF_NETLIST``, so a drawn cell reaches the bench through its layout key. Two cells are
replaced by stand-ins fitted in the same run. The table lists how each block is represented.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Block
     - In the bench
   * - ref_buffer, pulse_gen
     - transistors, fed by a 0.8 Vpp sine through 50 ohm
   * - iso_buffer, sampler
     - transistors, the buffer loaded by the oscillator stand-in on its input
   * - pfd_dz, charge_pump, loop_filter
     - transistors, dead zone armed, pump enabled
   * - bias, cml_buffer
     - transistors, the output into 100 ohm and 200 fF a side
   * - vco
     - behavioural phase integrator (``model/behavioural/vco.spice``) with the band's frequency, slope,
       curvature, swing and common mode measured at the corner
   * - prescaler
     - behavioural divider (``model/behavioural/prescaler.spice``) with its tap lag, tap step and edge
       measured at the corner

Zero-volt sources carry the currents of the sampler and the pump into vctrl and of the tank into each
input of the isolation buffer.

2. Band and trim
================

The oscillator and prescaler are measured on transistors at the corner in runs of the oscillator
deck. The band is the lowest whose frequency at vcal tap 6 reaches 2.5 GHz. Bands 7 and 6 are run
first, because at ss_hot the loop locks in band 7 and two short runs settle it, and the bands below are
otherwise searched by halves. That band gives the highest lock voltage that the count pair of the
logic brackets. One further run holds vctrl on six plateaus (the estimated lock voltage and 0.15 V
either side, then taps 3, 6 and 0, with the taps following vdd). The taps give the counts of the
logic's walk, and the shared trim table (``dentil.trim``, through ``dentil.loop.trims``) turns them
into the Gm and pump codes. A quadratic through the three plateaus about the lock voltage gives the
stand-in's tuning and the slope Kvco at the lock point.

3. Start at the sample's own lock point
=======================================

The mirrors of the sampler and pump move the lock point by tens of picoseconds from sample to sample,
so each sample is started where it locks rather than at a nominal point. The loop starts with `uic`
from the operating points of its oscillator and detector halves (``dentil.start``), with vctrl preset
to the fitted lock voltage through 300 ohm. Two runs keep the preset and set the reference delay for
sampled phases (detector crossing after the trk fall) of 80 and 120 ps. The alignment lands 20 to 30 ps
later than asked, near the nominal lock point of about 131 ps at ss_hot. Each run reads the net
charge into vctrl in its sixth cycle, because in one sample that charge still fell by 1.8 fC from the
third cycle to the sixth. A straight line through the two gives the phase of zero charge, and a second line maps
the phase asked onto the phase found. The closed run then releases the preset 5 ns before its first
counted edge and runs 8 cycles to settle and 8 to read. In the nine runs of the CI at 67ddbb4, read
again over cycles 9 to 16 of their 28, the spur differed from the figure of cycles 21 to 28 by at most
0.02 dB and the sampled phase moved at most 1.19 ps, because each run starts at its own lock point.

The bench fails when the sampled phase moves more than 2 ps over the 8 read cycles or when the pump
fires after the release, because the figure of a loop that has not settled in locked mode is not the
spur.

Some mismatch samples give the oscillator deck no operating point. That deck is then repeated from
ngspice's transient operating point, run for 10 us in 100 ns steps, and the later decks of that sample
start from the same fallback. The bench prints the sum over its decks of the fallback each one took
(``oscillator_fallback_runs``). A band or plateau whose swing stays below 0.1 V fails
the bench.

4. Spur estimate
================

The spur combines two terms, each taken over the 8 read cycles. Their amplitudes are added as if in
phase, which is the worst case.

The ripple term is narrowband FM from vctrl. Vm is the 100 MHz component of vctrl, from a Fourier sum
over the read cycles after a straight line is removed, and the sideband is 20 log(Kvco Vm / 2 fref)
(architecture, section 3) with the slope at the lock point.

The tank term covers what the isolation buffer returns to the tank. The stand-in is an ideal source,
so the current into the buffer does not move its phase in the run and is converted instead. A charge
dq into a tank of differential capacitance C and swing A sin(theta) moves its phase by
dq cos(theta) / (C A). C resonates the coil's series inductance (2 nH, read from the netlist) at
2.5 GHz, and A is the differential swing of the stand-in. The current weighted by cos(theta) is
integrated into a phase, a straight line is removed (the steady load, already in the fitted
frequency), and the 100 MHz component gives a peak phase deviation beta and a sideband of
20 log(beta / 2). This takes in both the charge kicked through the buffer and any change of the
buffer's input capacitance between the sampler's track and hold, which modulates the tank's
frequency.

The estimate leaves out the tank's own response to the kick (its amplitude and the transistor
oscillator's impulse sensitivity), mismatch in the oscillator and prescaler, whose stand-ins have none,
and every noise source.

5. Figures
==========

The bench prints the figures below, besides the band, the codes, the count step and the CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Figure
     - Unit
     - Meaning
   * - ref_spur_dbc
     - dBc
     - worst-case sum of the two terms, judged by ref_spur and ref_spur_stretch
   * - ripple_spur_dbc
     - dBc
     - ripple term
   * - kick_spur_dbc
     - dBc
     - tank term
   * - ripple_mv
     - mV
     - peak 100 MHz component of vctrl
   * - kick_fc, net_charge_fc
     - fC
     - peak-to-peak charge within a cycle and net charge a cycle into vctrl, sampler and pump together
   * - sampler_kick_fc, sampler_net_fc
     - fC
     - the same for the sampler alone
   * - tank_kick_fc
     - fC
     - peak-to-peak differential charge into the tank within a cycle, averaged over each oscillator period
   * - tank_phase_mrad
     - mrad
     - beta of the tank term
   * - tank_load_ff, tank_load_step_ff
     - fF
     - differential load that the buffer puts on the tank, and its peak-to-peak change within a cycle
   * - lock_vctrl_v, kvco_lock_mhz_v
     - V, MHz/V
     - mean vctrl over the read cycles, and the fitted slope there
   * - lock_phase_ps, phase_drift_ps
     - ps
     - sampled phase over the read cycles and its move across them
   * - start_phase_ps, probe0/1
     - ps, fC
     - lock phase from the held runs and their two points
   * - oscillator_fallback_runs
     - runs
     - oscillator decks run from a fallback operating point, each counted by its fallback's number

6. Results
==========

The table gives the nominal run and the 8 mismatch samples at ss_hot (signoff in ``.ci/run`` at
d143f28, with 20 settling cycles, the pulse generator and the isolation buffer extracted and the sampler, PFD, pump and
filter on their schematics). The ref_spur row is met in every sample (worst -50.6 dBc, sample 7) and
the stretch row on the nominal run (-51.1 dBc). Sample 3 took 5 oscillator decks from the transient
operating point. Every sample took band 7, gm_trim 26 and cp_trim 27, and none raised pump_act after the
release. The tank term sets the spur in every sample, and it comes almost wholly from the isolation
buffer's input load, which steps by 1.77 to 1.87 fF (differential) between the sampler's track and
hold. The charge kicked through the buffer is 0.55 to 0.67 fC, against 10 fC in the architecture's
budget. With the schematic buffer of the earlier design the samples gave -50.2 to -49.7 dBc (signoff sim
at f9b8626).

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 11 11 12 10 10

   * - Run
     - ref_spur (dBc)
     - ripple term (dBc)
     - tank term (dBc)
     - ripple (mV)
     - kick / net (fC)
     - lock vctrl (V), Kvco (MHz/V)
     - phase drift (ps)
     - CPU (min)
   * - nominal
     - -51.1
     - -77.5
     - -51.6
     - 0.40
     - 1.37 / 0.04
     - 1.199, 66.0
     - -0.05
     - 7.6
   * - sample 1
     - -51.5
     - -76.5
     - -52.0
     - 0.49
     - 1.39 / -0.37
     - 1.248, 61.1
     - 0.68
     - 7.7
   * - sample 2
     - -50.9
     - -77.5
     - -51.4
     - 0.42
     - 1.21 / -0.36
     - 1.214, 63.7
     - 0.72
     - 8.1
   * - sample 3
     - -51.2
     - -78.0
     - -51.7
     - 0.37
     - 1.29 / 0.07
     - 1.204, 67.6
     - -0.09
     - 14.8
   * - sample 4
     - -51.0
     - -76.8
     - -51.5
     - 0.48
     - 1.58 / 0.04
     - 1.249, 60.4
     - -0.03
     - 7.5
   * - sample 5
     - -51.5
     - -81.7
     - -51.7
     - 0.22
     - 0.92 / 0.00
     - 1.082, 74.7
     - -0.06
     - 7.0
   * - sample 6
     - -51.2
     - -76.5
     - -51.7
     - 0.47
     - 1.57 / -0.00
     - 1.207, 63.7
     - -0.02
     - 7.3
   * - sample 7
     - -50.6
     - -74.1
     - -51.2
     - 0.69
     - 1.98 / -0.37
     - 1.304, 57.3
     - 0.68
     - 7.5
   * - sample 8
     - -51.4
     - -76.6
     - -51.9
     - 0.46
     - 1.31 / -0.31
     - 1.243, 64.0
     - 0.74
     - 7.8
