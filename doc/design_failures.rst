==========================
Dentil design failure notes
==========================

Each note gives the symptom, the cause, the fix and the run that showed it. Runs are schematic
simulations at tt unless the note says otherwise.

1. Loop and benches
===================

1.1 Lock bench pumped every cycle from the first edge
-----------------------------------------------------

:Symptom: With every block behavioural, the locked-mode run fired pump_act in all 100 cycles and vctrl
          fell to 0.13 V.
:Cause: The reference sine started after a delay, so the divider's first div_l edge came with no
        reference edge before it. The dead-zone PFD then paired each div_l with the following reference
        edge, a stable false state of a tri-state PFD, and pumped down for 9.6 ns every cycle.
:Fix: The sine starts at its mean and falls at once (phase 180 degrees), so the first reference fall
      lines up with the divider's first cycle.
:Run: lock bench, all blocks behavioural (benches/lock.py --behavioural all).

1.2 Preset phase error off by 140 ps
------------------------------------

:Symptom: A lock run aimed at a 50 ps phase error started at -90 ps.
:Cause: The reference sine was shifted by its phase parameter, so it started away from its mean. The
        operating point charged the AC-coupling capacitor to that value, which moved the buffer's
        threshold for many cycles.
:Fix: The start is set by the sine's delay, with the sine starting at its mean.
:Run: lock bench, all blocks behavioural.

1.3 Dead zone centred on the wrong edge
---------------------------------------

:Symptom: The pulse_gen bench showed trk falling 0.46 to 0.76 ns after ref_ck over the corners. A PFD
          fed from ref_ck sees the reference edge that much ahead of the sampling instant, which is
          more than the dead zone's margin of T/2 - t_d.
:Cause: The guards of gm_en need delay stages, and trk is taken after them.
:Fix: The PFD's reference input is driven from trk, the edge at which the sampler holds, so the dead
      zone tracks the sampler over the corners.
:Run: pulse_gen bench at tt, ss_hot and ff_cold.

1.4 Behavioural prescaler and PFD one nanosecond late
-----------------------------------------------------

:Symptom: In the first behavioural loop the counter changed about 1 ns after each edge and vctrl ran
          away to 1.66 V.
:Cause: XSPICE d_dff has its own rise and fall delays (1 ns by default) besides the clock delay.
:Fix: Every behavioural flip-flop sets them to 1 ps.
:Run: behavioural loop deck, first short run.

1.5 Behavioural sampler jitter
------------------------------

:Symptom: trk jittered by +/- 2 ps while ref_ck moved by 0.05 ps.
:Cause: A 20 mV wide tanh comparator gives a near step that 5 to 8 ps time steps sample unevenly.
:Fix: A smooth step several time steps wide, which also reaches exactly zero when a gate is off, so
      the hold capacitor does not leak.
:Run: behavioural loop deck.

2. Blocks
=========

2.1 Bias current with en low
----------------------------

:Symptom: The bias block drew 12.5 uA with en low.
:Cause: The wells of the LVT input pair of the V/R amplifier were tied to its tail. With the amplifier
        output at vdd a drain junction was forward biased and fed the NMOS mirror.
:Fix: The wells are tied to vdd.
:Run: bias bench, off_ua 12.5 uA before, 0.3 nA after.

2.2 Start-up device out of its model bin
----------------------------------------

:Symptom: ngspice stopped with a negative Pclm on the bias start-up pull-up (W 0.42, L 20) at ss, 125 C
          and low resistors.
:Cause: A weak model bin for that length at ss.
:Fix: L = 8.
:Run: bias crossing deck, ss, 125 C, low resistors (outside sign-off).

2.3 Calibration switch too slow
-------------------------------

:Symptom: vctrl did not settle within 1 mV of vcal in 10 us through the NMOS switch.
:Cause: The NMOS switch is near cut-off at 1 V, and the minimum-size ladder gates are resistive at
        mid-rail.
:Fix: LVT switches, four times wider ladder gates, and a second switch that shorts the filter resistor
      during calibration. Settling is still 4.0 us at tt against 200 ns, which stays open.
:Run: loop_filter bench.

2.4 Reference buffer duty cycle
-------------------------------

:Symptom: 54.4% duty at 0.4 Vpp.
:Cause: The bias replica (1 um) and the first inverter (4 um, one finger) had different trip points,
        because the kit bins threshold by width.
:Fix: One unit device for both, with m = 16 on the first inverter. Duty 49.9%.
:Run: ref_buffer bench.

2.5 Pulse generator guards
--------------------------

:Symptom: Guards of 0.70 and 0.64 ns (D = 0.365), then 0.33 and 0.26 ns.
:Cause: Minimum-size inverters driving the RC delays, so gate delay dominated; then one more gate in the
        gm_en rising path than in the falling one.
:Fix: Stronger drivers, a smaller resistor and a 3 um x 3 um MIM; unequal resistors for the two guards.
:Run: pulse_gen bench.

2.6 CML output swing
--------------------

:Symptom: 382 mVpp differential.
:Cause: The pre-driver tail mirror was in triode (0.6 mA instead of 1 mA) with a standard-threshold pair
        at 0.85 V common mode; then the output tail sat at 0.23 to 0.30 V.
:Fix: A 12 um LVT pair, and the shared load drop lowered from 450 to 250 ohm. 461 mVpp.
:Run: cml_buffer bench.
