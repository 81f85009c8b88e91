===========================
Dentil design failure notes
===========================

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

1.6 Preset of vctrl missed the target
-------------------------------------

:Symptom: The whole-loop lock run at tt stopped after three open-loop runs that left the oscillator
          1.1 MHz from 2.5 GHz.
:Cause: The secant steps used the slope from the early band sweep (about 130 MHz/V) where the settled
        slope was 161 MHz/V, and the whole loop ran 9 MHz below the oscillator bench's deck.
:Fix: The steps take their slope from their own runs, and after three runs the closest one is used.
      The bench prints its remaining error as start_offset_mhz beside the start state.
:Run: lock bench at tt (signoff sim), open_refine0 to open_refine2.

1.7 No operating point at ff_cold
---------------------------------

:Symptom: The oscillator bench and the lock bench ran out of time at ff_cold.
:Cause: The prescaler has no converging operating point at ff_cold, alone or with the oscillator.
        Newton, gmin stepping and source stepping fail, and with the oscillator the varactor model then
        overflows its cosh. Guesses on the squarer nodes, a shunt conductance on every node and a larger
        gmin did not help. Holding the squarer's self-biased nodes (sa at 1.0 V, sb at 0.8 V, about
        0.1 V either side of their 0.88 V trip point) by .ic does not help either. Newton, gmin
        stepping and source stepping still fail, and ngspice's transient operating point, which then
        finds a solution, does not honour the .ic and leaves both nodes at the trip point. At tt the
        same .ic makes Newton and gmin stepping fail, and source stepping recovers.
:Fix: The decks of the osc, prescaler and lock benches shorten ngspice's transient operating point to
      5 ns (``optran 1 1 1 100p 5n 0``). From the initial guess that short transient settles the squarer
      at its trip point, and the default of 10 us, which ran for many minutes with the oscillator, is
      never reached. The operating point is still kept, with no ``uic``. The .ic on the squarer nodes
      was dropped because it changed nothing at ff_cold and made tt harder.
:Run: operating-point decks of the oscillator, the prescaler and both, at ff_cold (outside sign-off).
      With the .ic, prescaler bench at ff_cold (signoff sim, 140 s of CPU) gave N = 25 and 16, 25 at
      3.0 and 3.5 GHz, t_d 65 ps and 3.54 mW, and the osc bench at ff_cold ran over 15 minutes. With
      the short transient, the osc bench at ff_cold (signoff sim, 544 s) gave 2.353 to 2.790 GHz and
      64.0% overlap, and the prescaler bench divided by 25 and 16.

1.8 Lock run longer than 30 minutes
-----------------------------------

:Symptom: The 100-cycle whole-loop run needs about an hour of CPU time at tt.
:Cause: About 1200 MOSFETs at 8 ps steps and 3.3 Newton iterations a point. The PFD made of kit
        standard cells holds about 370 of them; swapping it in took the stand-in loop from 4 to 25
        minutes. KLU, device bypass and looser tolerances were no faster.
:Fix: The PFD was rebuilt from 115 custom devices (note 2.17 onwards), and the lock bench takes two
      runs instead of one long one. The settling run keeps every block on transistors but the
      oscillator and the prescaler, which are stand-ins fitted to measurements that the bench makes at
      its corner. The run on transistors alone starts in lock and lasts twelve reference cycles, each
      judged by the sampler's own action. The 100-cycle run on transistors alone is ``make lock-long``.
:Run: swap runs 6 and 7, and 10 ns runs of the whole loop with each solver setting; lock bench at tt
      and ss_hot in two runs (signoff sim), CPU time in section 1 of the README's lock results.

1.9 Sampler step hidden by ripple on vctrl
------------------------------------------

:Symptom: The first transistor lock run read vctrl steps of 2 to 9 mV across the gm_en window, 3 to 14
          times more than the held voltage and the transconductance can give, with no pattern in sign.
:Cause: vctrl carries about 27 mV peak to peak at the oscillator frequency and its harmonics, coupled
        from the tank through the varactor wells. Point samples at the window edges, and a slope
        taken over 1 ns before the window, picked up that ripple.
:Fix: vctrl is averaged over four oscillator periods just before and just after the window, and the
      relaxation of the filter is taken from the average over the four periods before that. The steps
      then follow the held voltage (about 2.5 uV per mV at tt), with an offset of about -0.13 mV a
      cycle from the switching charge.
:Run: lock bench at tt, run on transistors alone with the standard-cell PFD (scratch run).

1.10 Transistor preset started at the wrong phase
-------------------------------------------------

:Symptom: A transistor run aimed at a 35 ps phase error started at 3 ps.
:Cause: The open run found the whole loop 6.3 MHz above the oscillator bench's deck with the top-level
        wire loads, so the preset was moved by 38 mV and the phase at the release predicted from the
        move. The frequency of the open run was read over a window 8 ns later than the hold window of
        the closed run, while the oscillator still drifts by about 0.1 MHz a nanosecond there, and the
        move used the slope of the fitted curve. The prediction missed by 1.3 MHz over 64 ns.
:Fix: The open runs repeat, with the slope taken from their own results, until the oscillator sits
      within 0.5 MHz of the target over the last 12 ns of the pre-roll, where the release falls, and
      the first counted edge is sought in that span too. The phase error is taken from the sampler's
      lock point, which the settling run finds, because the bootstrapped sampler's effective instant
      lags the trk fall by about 106 ps at tt.
:Run: lock bench at tt, transistor_open runs (scratch run).

1.11 Oscillator left off at ff_cold with the supply stepped
-----------------------------------------------------------

:Symptom: At ff_cold the pushing pair of the osc bench (vdd_osc 1.84 and 1.94 V) gave 401 MHz/V. The
          tank swung 20 uV and 0.4 mV, so the frequency was read from noise.
:Cause: Not found yet. The tail reference of the oscillator is a constant-gm core with a weak start-up
        device, and the operating point found by the short transient at those supplies is likely its
        zero-current state.
:Fix: Not done. The osc bench now fails when a run of the bands does not start, and prints
      push_start_failures instead of the pushing figure when a pushing run does not start. Pushing at
      ff_cold stands on the pending list.
:Run: osc bench at ff_cold (signoff sim).

1.12 Cosh overflow voided a recovered operating point
-----------------------------------------------------

:Symptom: The lock bench stopped at ff_cold on its first open run on transistors, although ngspice had
          finished the run.
:Cause: Gmin and source stepping strayed far enough for the varactor model to overflow a cosh. ngspice
        printed an error for each attempt, threw the attempts away and reached the operating point by
        its short transient. The bench took any error line as fatal.
:Fix: An overflow of the cosh no longer voids a run whose log shows that a later method reached the
      operating point. Any other error, or an overflow with no operating point after it, still does.
:Run: lock bench at ff_cold (signoff sim), transistor_open0.

1.13 Phase error runs away on transistors alone
-----------------------------------------------

:Symptom: In the run on transistors alone at tt the first seven cycles count 25 and correct with steps
          of 0.6 to 1.4 times K_ss phi Tref / C2, but the phase error then grows by about 13 ps a cycle,
          from 20 to 150 ps. The oscillator ran 0.97 MHz fast in the hold window before the release and
          about 3 MHz slow over the last cycles.
:Cause: Not found. Candidates are the oscillator's own drift after start, which is still about 0.1 MHz
        a nanosecond at 60 ns, and the ripple on vctrl, which the 1 ohm preset switch holds down before
        the release and not after it.
:Fix: Not done. Both transistor-lock rows stand on the pending list with their figures.
:Run: lock bench at tt and ss_hot (signoff sim).

1.14 No reference edge on transistors alone at ff_cold
------------------------------------------------------

:Symptom: At ff_cold the lock bench's settling run held 55 cycles, but in its open runs on transistors
          alone ref_ck and trk stayed low for the whole 61 ns, so the bench stopped.
:Cause: With the transistor prescaler in the deck, Newton, gmin and source stepping fail at ff_cold and
        the operating point comes from the 5 ns transient of note 1.7. The reference buffer's
        AC-coupled input is biased through about 870 kohm and settles with about 1.6 us, so 5 ns leaves
        it far from its trip point. The settling run has the prescaler as a stand-in and converges by
        gmin stepping, with the bias settled.
:Fix: Not done. lock_corners and lock_transistor_corners stand on the pending list for ff_cold.
:Run: lock bench at ff_cold (signoff sim), transistor_open0 to transistor_open2.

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

2.7 Oscillator frequency drift after start
------------------------------------------

:Symptom: At a fixed vctrl the oscillator's frequency fell by 8.8 MHz between 10 ns and 300 ns after
          start, and by 22 MHz at the lock voltage of band 5 against the early reading.
:Cause: The varactor gates are AC coupled to the tank and biased through resistors from a diode
        stack fed with 3 uA. The varactors' rectified current charged the 2 pF coupling capacitors
        through that high impedance with a time constant of a few hundred nanoseconds.
:Fix: Bias resistors of about 6 kohm instead of 115 kohm, and 65 uA into diodes twenty times as wide,
      which keeps the bias voltage and cuts its impedance twenty times. The drift now settles with about
      20 ns. The lock bench measures its preset after 100 ns.
:Run: oscillator alone, band 3, 0.9 V, frequency in 20 ns windows over 300 ns (outside sign-off), tt.

2.8 Oscillator tail headroom and gain
-------------------------------------

:Symptom: The oscillator did not start at 0.77 mA with the tail node at 1.74 V; later the tail was in
          triode at ss_hot; pushing was -57 MHz/V.
:Cause: Standard-threshold PMOS left no headroom; the tail reference was resistor-defined, so its
        current followed vdd.
:Fix: LVT cross-coupled pairs, wider for a lower common mode, and a constant-gm tail reference with
      its own start-up. Pushing is 10 MHz/V at tt.
:Run: oscillator scratch runs and the osc bench at tt and ss_hot.

2.9 No tuning over the control range
------------------------------------

:Symptom: A single wide varactor gave almost no tuning, then tuning bunched below 0.9 V.
:Cause: The varactor model's gate resistance grows with W/L; the C-V step lay at +0.3 V gate to well
        while the tank common mode is about 0.7 V.
:Fix: Fingers of 5 um x 0.5 um, and gates AC coupled to the tank with a diode bias near 1.15 V.
:Run: oscillator scratch runs at tt.

2.10 Prescaler division errors
------------------------------

:Symptom: N = 26, then N = 24, then division by 3 or 4 in the first cell at ss_hot.
:Cause: The mode input from the next cell arrived at the clock edge; the swallow signal through a NAND
        came one edge late; the precharge device of the first cell could not finish in half a cycle.
:Fix: The mode input is captured on the falling edge of the next cell's output; the swallow branch sits
      in the second-stage pull-down gated by modout; wider precharge and discharge devices.
:Run: chain bench in scratch at tt and ss_hot, then the prescaler bench.

2.11 Retimed taps one cycle late at ss_hot
------------------------------------------

:Symptom: div_c to div_l spacing of 599 ps at ss_hot.
:Cause: The div_e flop took about 195 ps from clock to output against a 200 ps half cycle.
:Fix: A stronger flop output stage; t_d is now 110 ps there.
:Run: prescaler bench at ss_hot.

2.12 Squarer latch-up at 3 GHz
------------------------------

:Symptom: ckp stuck low and ckn stuck high at 3 GHz.
:Cause: A cross-coupled inverter pair between the squarer halves latched.
:Fix: The pair was removed; the squarer has six stages so the clocks reach the rails at ss_hot.
:Run: prescaler bench at tt, 3 GHz input.

2.13 Charge-pump mismatch and dump node
---------------------------------------

:Symptom: Single-device sources gave 6 to 10% up/dn mismatch over vctrl; the dump node swung from 0.62 to
          1.41 V during 2 ns pulses.
:Cause: Channel-length modulation of the sources; a dump buffer that could not carry the full Icp.
:Fix: A replica loop sets the source gate (0.06% mismatch at tt); a 5 pF MIM holds the dump node
      (156 mV swing).
:Run: device sweeps in scratch, then the charge_pump bench.

2.14 PFD pulses lost at the dead-zone edges
-------------------------------------------

:Symptom: The dead-zone edges sat 80 to 180 ps outside the taps, and pump_act missed marginal cycles.
:Cause: The first-edge pulse is only as wide as the error beyond the tap, so it dies in the gates, and
        and2b_1 narrows it further through its inner inverter.
:Fix: and2_1 with an outer inverter and a later latch clear narrowed the miss from -613/+436 ps to
      -513/+364 ps. The rest is not fixed and stands on the pending list.
:Run: pfd_dz bench at tt, versions 2 to 6.

2.15 Sampler held amplitude and transconductance
------------------------------------------------

:Symptom: The held swing was +/- 0.25 V against +/- 0.75 V on vs; the transient Gm was 1.88 uA/V against
          3.72 uA/V in DC; the output mirror offset was -485 nA.
:Cause: Standard-threshold transmission gates at a 1.17 V common mode; a 2 ns pole of the PMOS diode
        loads against the 4.4 ns gm_en window; channel-length modulation at L = 0.5.
:Fix: LVT gates (held amplitude still 0.48 V, which stays open), loads at L = 1 with half the width
      (3.68 uA/V), output mirrors at L = 1 (-98 nA).
:Run: sampler bench at tt.

2.16 Isolation buffer compression
---------------------------------

:Symptom: A DC-coupled pair gave a peak-ratio gain of 0.82 against 1.45 small-signal, with 10 to 18% third
          harmonic.
:Cause: 0.5 V a side at 0.85 V common mode put the tails in triode.
:Fix: MIM series divider with AC-coupled gates at about 0.97 V; then a larger tail current once the
      stronger sampler switches loaded it (3.9 mW, on the pending list).
:Run: iso_buffer bench at tt.

2.17 Dead-zone flop blind to div_l in lock
------------------------------------------

:Symptom: In the first custom-gate PFD the late flag never changed, and dn in the dead-zone mode never
          fired on the late side.
:Cause: The div_l flop shared the centre reset. In lock the reset pulse lasts about 300 ps after div_c,
        so it still held the flop's set node low when div_l arrived T/2 + t_d later.
:Fix: The div_l flop was removed. The late flag samples dn_c without up_c on a buffered copy of div_l,
      and the late dn pulse is dn_c gated by the flag and by that copy.
:Run: scratch deck of the PFD alone at fixed offsets, then the pfd_dz bench at tt.

2.18 Dead-zone edges set by the flag flops
------------------------------------------

:Symptom: The edges sat at -382 and +360 ps, then at -262 and +188 ps, against tap gaps of 277 and
          287 ps.
:Cause: Each edge is the point where a flag flop samples a detector output. The setup of the early flag
        and the hold of the late flag added to the gaps, and the series PMOS of the flags' input stages
        charged too slowly within a tap gap.
:Fix: Wider input stages, a long-channel inverter on the early flag's clock and two inverters on the
      late flag's clock. The edges are now -269 and +289 ps.
:Run: pfd_dz bench at tt, five sizing runs.

2.19 Dead-zone pulses below half supply
---------------------------------------

:Symptom: With pump_act set, up and dn in the dead-zone mode peaked at 0.6 to 1.2 V.
:Cause: The output AOI and OAI gates drive the pump's switch drivers through two PMOS in series, and
        the gate that enables the late dn pulse had three small NMOS in series.
:Fix: 10 um output PMOS and a wider enabling gate. The late dn pulse still peaks at 1.3 to 1.5 V in
      its first cycles beyond the edge.
:Run: pfd_dz bench at tt.

2.20 Centre offset from a slow replica edge
-------------------------------------------

:Symptom: The up and dn widths of the centre detector balanced 38 ps after ref_rep met div_c.
:Cause: The replica ended in a small inverter, so ref_rep rose in 74 ps against 20 ps for div_c, and
        the reference flop switched later.
:Fix: The last two replica stages copy the sizes of the divider's tap buffer and div_c buffer. The
      balance point is now -4 ps.
:Run: pfd_dz bench at tt.

2.21 Near window uneven at tt
-----------------------------

:Symptom: near holds from 44 ps before the centre to 100 ps after it at tt (78 / 150 ps at ss_hot,
          51 / 53 ps at ff_cold), against 50 to 160 ps.
:Cause: The near flag samples the first-arrival NAND at the rise of the reset NOR. The NOR's series
        PMOS rise faster when up_cb falls last than when dn_cb falls last, and the two NAND inputs
        were sized to offset that by hand.
:Fix: Not done. Equal NOR timing on both inputs (a split or symmetric pull-up) is the next step.
:Run: pfd_dz bench at tt, ss_hot and ff_cold.

2.22 pump_act one step off at the edges
---------------------------------------

:Symptom: One or two of the 73 cycles disagree between pump_act and the dead-zone pulses (2 at tt,
          1 at ss_hot, 2 at ff_cold), always the cycle at an edge.
:Cause: The dead-zone pulses are gated by the flag of the previous cycle until the divider flop
        samples the new one, so a cycle that re-enters the zone passes part of a pulse. The plain and
        dead-zone detectors also load up_cb differently, which moves their flag edges by one step.
:Fix: Not done.
:Run: pfd_dz bench at tt, ss_hot and ff_cold.

2.23 Sampler held swing over the corners
----------------------------------------

:Symptom: The held swing was 0.64 of the swing at vs at tt, so K_ss was 0.82 uA/rad at tt, 0.47 at ss_hot
          and 1.18 at ff_cold. In the whole loop at tt it was 0.42.
:Cause: At the buffer's 1.1 V output common mode the LVT NMOS of each transmission gate had about 0.7 V
        of gate drive before its body effect, and the PMOS, with its body at vdd, was weak as well. The
        gate's resistance with the 60 fF hold capacitor and the parasitics put the track pole near
        2.5 GHz.
:Fix: Bootstrapped NMOS switches, whose gates ride a 128 fF capacitor precharged to vdd, replace the
      transmission gates. The held swing then came out 1.05 of vs at ff_cold, because the channel
      charge left at the sampling edge falls as vs rises. A dummy on each hold node, wider than the
      switch, brings it to 0.92 to 1.00 over the corners. The hold capacitor is unchanged.
:Run: sampler bench at tt, ss_hot and ff_cold.

2.24 Boost capacitors empty at the operating point
--------------------------------------------------

:Symptom: With the bootstrapped switches the first sample of the sampler bench held 0.17 of vs.
:Cause: The bench started in track. The operating point gives a floating capacitor no charge, so the
        switch gates had no boost until the first hold phase.
:Fix: The bench starts in hold. ref_ck is low at the operating point, which holds each boost capacitor
      at vdd, and rises at 1 ns. A start in track with a 1 ns hold before it read a held swing of 0.91
      at tt, because the precharge takes about 2 ns. In the loop each hold phase lasts 5 ns.
:Run: sampler bench at tt, three stimulus versions.

2.25 Sampler lock point over vctrl
----------------------------------

:Symptom: The zero of the average output current moves from 34.0 to 80.6 ps after the trk fall over vctrl
          0.3 to 1.5 V at tt, and from 52.9 to 119.8 ps at ss_hot, against a 20 ps budget.
:Cause: The push source runs out of headroom at vctrl 1.5 V and the pull source at 0.3 V, so their
        quiescent currents part. The larger held swing cut the spread at ss_hot from 167 to 67 ps, but
        cascodes do not fit in the 0.21 V left to the push source at ss_hot.
:Fix: Not done. The planned fix forces the drain of the pull reference mirror to vctrl with an
      amplifier, so that both reference devices see the same drain voltages as the output sources.
:Run: sampler bench at tt, ss_hot and ff_cold.

2.26 Gm reading moved with the sampler bench
--------------------------------------------

:Symptom: With the transmission gates unchanged, the sampler bench of note 2.23 read Gm 4.22 / 2.68 /
          7.13 uA/V at codes 14, 0 and 31 and K_ss 0.94 uA/rad at tt, against 3.68 / 2.32 / 6.23 uA/V
          and 0.82 uA/rad from the bench before it. The held ratio read 0.63.
:Cause: Not found. The start state is ruled out, because starts in hold and in track read the same.
:Fix: Not found. Gm figures are compared only within one bench version.
:Run: sampler bench at tt with the transmission gates, both bench versions and both starts.

3. Logic
========

3.1 Top output bits wrong in d_cosim
------------------------------------

:Symptom: The logic built by vlnggen read 0xA1 at register address 0 in an ngspice deck, against 0x02
          in Icarus.
:Cause: ngspice's verilator_shim.cpp tests each output bit with ``1 << i``, a 32-bit shift. For the
        42-bit output vector, bits 32 to 41 read bits 0 to 9, and bit 31 read the OR of bits 31 to 41.
:Fix: The one build of the logic for d_cosim (dentil/model.py, used by ``make logic-model``, the logic
      bench and the model bench) copies the installed shim with ``1ULL << i`` into its own folder, where
      vlnggen looks first. The bit map is unchanged. The model met the same fault (note 5.1).
:Run: model/logic_cosim_check.sp in ngspice 45 with the d_cosim build, before and after the fix.

3.2 Trim codes clip at tt
-------------------------

:Symptom: The trim table wants Gm = 2.49 uA/V for a lock at tap 3 (0.81 V) of band 3 at tt, below the
          2.87 uA/V of code 0, and 6.6 uA/V above 1.0 V, above the 6.01 uA/V of code 31.
:Cause: The slope at the lock voltage runs from 49 to 128 MHz/V within band 3 at tt, and from 78 to
        171 MHz/V at the lock points over the corners. Holding K_ss Kvco at 1.25 uA/rad x 80 MHz/V then
        needs about 1.9 to 6.7 uA/V at a held swing of 0.71 V. The sampler spans 2.87 to 6.01 uA/V and
        the pump 117.5 to 274.6 uA, which cover 53 to 111 and 57 to 134 MHz/V at N = 25.
:Fix: Not done. The clipping is flagged in the status register (gm_clipped, cp_clipped). The Gm and
      Icp ranges of the circuits must be re-centred with a code to spare at each end.
:Run: trim table from the osc bench (tt, signoff sim), the sampler bench figures of the README and the
      charge_pump bench (tt, signoff sim).

4. Noise budget
===============

4.1 Kick times rounded onto each other
--------------------------------------

:Symptom: ngspice warned that the kick source had non-increasing PWL time points, and the kick phases
          bunched in two groups.
:Cause: The PWL times were printed with four significant digits, 10 ps at 14 ns, which is coarser than
        the 5 ps ramps of a kick.
:Fix: The times are printed with seven digits.
:Run: noise budget oscillator deck, tt.

4.2 ISF read during the amplitude recovery
------------------------------------------

:Symptom: With kicks 5 ns apart the ISF's DC term rose from 0.004 to 0.55 rad/pC as the crossings left out
          after each kick went from 0.1 to 2.2 ns, while its rms held at 3.2 to 3.4 rad/pC. With kicks
          8 ns apart and one line fitted after 3 ns, the DC term reached 1.05 rad/pC.
:Cause: After a kick the phase keeps moving while the amplitude recovers (about 1.5 ns), and the varactor
        gate bias settles in about 11 ns. The period also drifted by 1.1 ps over the first 40 ns, and a
        single fit of the whole run with an exponential tail at every kick gave steps scattered over ten
        times their size.
:Fix: The oscillator starts 20 ns before the first kick, kicks are 5 ns apart, and equal windows on both
      sides of a kick, without the first 0.5 ns after it, cancel the drift. The slow tails are left out
      and listed among the limits of the estimate.
:Run: noise budget oscillator deck, tt, 20 and 50 fC kicks, three spacings.

4.3 Reference buffer jitter above its budget
--------------------------------------------

:Symptom: The reference buffer gives 651 fs an edge at tt (646 and 680 fs at ss_hot and ff_cold) against
          100 fs, and 154 fs of the integrated jitter against 40 fs.
:Cause: The first inverter's noise is referred to the slope of a 0.4 V peak sine at 100 MHz, which is
        0.25 V/ns.
:Fix: Not done. The estimate covers the first stage only and stays well inside the jitter limit.
:Run: noise budget reference buffer run, tt, ss_hot and ff_cold.

5. Loop model
=============

5.1 Logic outputs above bit 31 read wrong through d_cosim
---------------------------------------------------------

:Symptom: With the logic in d_cosim, cal_done read high from reset, range_err rose in a run that
          locked, and the Kvco span read 57054 from a 12-bit register.
:Cause: vlnggen's shim tests and sets port bits with ``(1 << i)``, an int. For the 42-bit output vector
        bit 31 becomes a mask of every bit from 31 up, and bits 32 to 41 alias bits 0 to 9.
:Fix: As note 3.1. A pytest drives a 42-bit port with a known pattern.
:Run: model cold start at N = 25 (loop model, tt fit record), and the port-width test.

5.2 Open-loop phase off by 0.06 rad after 20 us
-----------------------------------------------

:Symptom: With a 1 MHz offset the excess phase gained 126.913 rad in 20 us against 126.858 rad.
:Cause: The deck wrote the start vctrl with six digits, which moved the oscillator by about 450 Hz.
:Fix: Start values are written with twelve digits.
:Run: the phase test of the model (tt fit record).

5.3 Sampled phase noisy in combined mode
----------------------------------------

:Symptom: In combined mode the sampled phase wandered by about 3 ps from cycle to cycle at a steady
          state with pump pulses of about 15 ps.
:Cause: The time step could not follow the end of a pulse a few picoseconds long, so its charge was
        quantized by the step.
:Fix: A pulse shorter than 1 ns is delivered as a 1 ns window of the same charge, whose edges are
      breakpoints of a pulse source. The sampled phase then settles smoothly to 12.8 ps.
:Run: model, fixed codes in combined mode, vctrl 0.1 V below lock (tt fit record).

5.4 Trims at code 31 after calibration
--------------------------------------

:Symptom: Both cold starts of the model end calibration with gm_trim and cp_trim at 31, the top of the
          table, at N = 25 (band 4, lock at 0.992 V) and at N = 24 (band 2, lock at 0.907 V).
:Cause: The logic interpolates the lock-voltage index linearly between the counts at 0.3 and 1.5 V. At
        N = 25 the target lies at 0.75 of the span, which rounds to tap 5 (1.16 V). The tuning curve
        is bent, so the loop locks near 0.99 V. The table takes the shape factor of tap 5 (0.56), reads
        a slope of 52 MHz/V where the fitted curve has about 120 MHz/V, and asks for more Gm and Icp
        than the trims hold.
:Fix: The lock index counts tap edges placed on the measured tuning curve (logic description, rule
      2.1), so that it names the tap nearest the real lock voltage.
:Run: model cold starts at N = 25 and N = 24 (loop model, tt fit record). After the fix the same runs
      end at gm_trim 9 and 13 and cp_trim 10 and 12, with lock voltages of 0.994 and 0.910 V.

6. Loop model fit
=================

6.1 Oscillator stopped by an amplitude code change
--------------------------------------------------

:Symptom: In one continuous run of band 4 at 0.9 V, a change of the amplitude code from 8 to 6 left
          0.035 V of tank amplitude after 10 ns, and the following codes 7, 9 and 10 read 2 mV and less.
:Cause: Not confirmed. A code that turns on a tail DAC bit connects that bit's gate node, held at
        vdd_osc while off, to pbias, which starves the whole tail until pbias recovers through its
        quarter-unit reference.
:Fix: The model bench starts the oscillator anew for every amplitude code. In the loop the amplitude
      search runs before the bank search and is repeated in the chosen band, so the same step can stop
      the oscillator there. This is left to the logic bench and the model.
:Run: model bench oscillator runs at tt, first version (outside sign-off).

6.2 amp_hi not bracketed at ss_hot and ff_cold
----------------------------------------------

:Symptom: At ss_hot amp_hi stayed low at codes 6, 8 and 10 (0.861, 0.951 and 1.024 V peak), and at
          ff_cold it was high at all three (1.042, 1.128 and 1.203 V), so the model bench stopped.
:Cause: The comparator's threshold moves with the corner, and its peak follower is slow. At tt it
        trips about 13 ns after start at 1.05 V. At ss_hot it stayed low up to code 15 (1.14 V) within
        18 ns, and tripped 32 ns after start at 1.13 V.
:Fix: The bench starts at code 8 and steps to codes 12 and 15, or 4 and 0, until amp_hi has been seen
      both low and high, and reads amp_hi 36 ns after each start. The logic waits 160 ns a search step.
:Run: model bench at ss_hot and ff_cold, first version, and a 45 ns run of code 15 at ss_hot.

6.3 Isolation buffer gain without the sampler as load
-----------------------------------------------------

:Symptom: With 50 fF on each vs output, as in the oscillator bench, the swing at vs was 1.08 of the
          tank's. With the sampler in track as load it is 0.77 at tt.
:Cause: The sampler's switches and hold capacitors load vs far more than 50 fF.
:Fix: The fit takes the buffer gain from the sampler runs, where the real sampler is the load. The
      lock bench still sets its trims from the swing at vs in the oscillator deck, which reads about 1.4
      times the swing that the sampler sees.
:Run: model bench at tt.

6.4 Oscillator drift within a run
---------------------------------

:Symptom: In the model bench's run of band 4, the frequency at 0.9 V read 7.8 MHz lower when read again
          after the plateaus at 1.2, 1.5, 0.6 and 0.3 V, 45 ns after the first reading, and the
          amplitude fell from 1.028 to 1.008 V. With 12 ns instead of 30 ns before the first reading
          the difference was 10.7 MHz.
:Cause: The varactor bias settles for about 100 ns after start (note 2.7), longer than the bench's
        9 ns plateaus.
:Fix: Each run settles for 30 ns before its first reading. The shape band's readings are moved along
      the line through its two readings at 0.9 V to the time of the second one, the supply steps for
      pushing are read high, low and high so that a linear drift cancels, and every run prints the
      repeat error and the drift rate.
:Run: model bench at tt, second and third versions.

6.5 Band capacitor slow to connect
----------------------------------

:Symptom: In a continuous run that switched from band 4 to band 0 at 0.9 V, the oscillator read 2.4593
          GHz 4 to 9 ns after the switch, against 2.2996 GHz for band 0 from its own operating point.
          Bands 1 to 3 read in the same way within 10 MHz of bands 5 to 7.
:Cause: A bank switch turned on by its band bit has its source and drain still at the bit's old high
        level, so it conducts only once they have discharged through the 100 kohm bias resistors.
:Fix: The model bench orders its runs so that each one only turns bank bits off (bands 4 and 5, then 0,
      1, 3 and 7, then 2 and 6). The bank search waits 20 reference cycles after each step, which
      covers the discharge, but the model's oscillator steps bands at once.
:Run: model bench at tt, second version.

6.6 Band accepted with its lock point below the tuning range
------------------------------------------------------------

:Symptom: At ff_cold the counts of band 4 bracket N = 25, because its count at the lowest vcal tap
          (0.313 V) is exactly 800. Its lock voltage lies at 0.254 V, where the fitted slope is
          17 MHz/V, and the loop gain there gives 0.53 MHz and 32.7 degrees.
:Cause: A count resolves one 3.125 MHz step, so a target within one step of a tap frequency is
        accepted although it lies outside the taps. The ladder is ratiometric, so the taps move with
        the supply (0.313 to 1.575 V at ff_cold, 0.285 to 1.425 V at ss_hot).
:Fix: Not done. The band nearest mid-range (band 3, 0.897 V, 2.01 MHz and 58.7 degrees) is the one
      that the search keeps for N = 25, but the bandwidth row is judged over every band that the
      search accepts.
:Run: model bench at ff_cold.

7. Trim ranges
==============

7.1 Pump trim steps moved between corners
-----------------------------------------

:Symptom: The first geometric pump DAC stepped 4.6% at tt, but its fine steps were 3.8 to 4.0% at ss_hot
          and 5.4 to 5.6% at ff_cold, and its largest step reached 7.1% at ss_hot.
:Cause: The kit scales the corner shift of threshold of each nfet_01v8 instance with 1/w (the delvto term
        0.035 x 7 / w). The fine fingers were single devices under 1 um wide beside a 14 um diode, so
        they shifted by a third more than the diode. Fingers set by nf do not help, because the term
        takes the width of the whole instance.
:Fix: Every sink mirror device is a 0.7 um unit repeated with m, and each fine finger is one 0.7 um unit
      whose length (0.835, 0.93 and 1.04 um) sets its current. The steps are then 3.5 to 4.8% at tt,
      ss_hot and ff_cold.
:Run: charge_pump bench at tt, ss_hot and ff_cold (signoff sim), seven DAC versions, and a deck of single
      fingers against the diode at the three corners.

7.2 Pump range over every N
---------------------------

:Symptom: Over N = 16 to 31 and slopes of 49 to 171 MHz/V at the lock voltage, Icp = 2 pi N K_ss runs
          from 58.8 to 397.5 uA, a ratio of 6.8.
:Cause: 31 steps of at most 5% span a ratio of 4.54.
:Fix: The DAC covers the lock points that occur, N = 24 and 25 at every corner, with a code to spare at
      each end. It spans 84.7 to 334.7 uA at tt, and the table maps 47 to 174 MHz/V at N = 24 and 48 to
      181 MHz/V at N = 25 onto codes 1 to 30. Other ratios clip at the ends and raise cp_clipped.
:Run: charge_pump bench at tt (signoff sim) and the trim table.

7.3 Sampler Gm range not re-centred
-----------------------------------

:Symptom: The sampler still spans 2.87 to 6.01 uA/V at tt, so the table clips Gm for slopes outside 53 to
          112 MHz/V, where about 1.8 to 6.7 uA/V is needed.
:Cause: The bench reads Gm over the gm_en window of a transient, and that figure does not follow the DC
        transconductance of the degenerated pair. A DC sweep of the transconductor alone gives 1.97 to
        7.29 uA/V over the 32 codes, and the bench's figures at codes 0, 14 and 31 fit 1.71 uA/V plus
        0.59 times the DC value. A larger trim range in the degeneration chain therefore cannot reach
        the low end. Three changes were tried in scratch copies of the sampler, each judged by the
        bench's own Gm cases at tt. A fixed degeneration with the coarse trim in the output mirrors
        reached 1.80 to 7.59 uA/V, enough range, once the segments were steered by their drains to the
        output or to ground instead of being switched at their gates, which changed the load on the
        diode nodes. With the fine trim in the diode loads, the transient steps then reached 6.6% (codes
        0 to 3 rose 21% against 14% in DC), because the fingers change the settling of the diode nodes.
        Fingers steered by their drains did worse. Shorted sections at the centre of the degeneration
        raised Gm 14% over three codes in DC but only 6% in the transient, for a reason not found. In
        one version with the output NMOS mirror widened to 4 um, the pull current rose from 0.04 to
        1.8 uA through the window while the push current held, so the settling of that mirror enters
        the reading.
:Fix: Not done. The drain-steered output segments are the part to keep. The fine trim still needs a
      form whose transient step matches its DC step, and the output mirrors must settle within the
      window before the steps can be set from DC sweeps.
:Run: DC sweep of the sampler's transconductor at all 32 codes, and a scratch copy of the sampler bench's
      Gm cases, both at tt, eight circuit versions.

7.4 Re-centred pump slowed the loop runs
----------------------------------------

:Symptom: With the pump of note 7.1 (84.7 to 334.7 uA), the model bench's dead-zone run at ff_cold,
          which carries two pumps at code 16 as the PFD's load, had not finished after 7 CPU minutes and
          the bench passed its cap. The same deck with the earlier pump took 133 s. At tt the run took
          140 s against 98 s.
:Cause: Not found. The pump's loop amplifier and dump buffer, whose tails move with the fine code, are
        the likely source of the short time steps.
:Fix: The earlier pump (117.5 to 274.6 uA at tt) and its table are restored, so the pump codes clip
      again for slopes outside 57 to 134 MHz/V at N = 25. Locked mode, which the bandwidth and phase
      margin rows judge, does not use the pump.
:Run: model bench at ff_cold (signoff sim, schematic), and its dead-zone deck alone with each pump.

8. Corner crossings
===================

8.1 Prescaler does not divide at ss_cold
----------------------------------------

:Symptom: At ss_cold (ss, 1.71 V, -40 C, res and cap high) div_c has no edge after 20 ns at 2.5, 3.0 or
          3.5 GHz, and the prescaler draws 0.20 mW against about 3 mW at the other corners. The pfd_dz
          bench, which takes its taps from the prescaler, then finds no div_e or div_l edge and is
          voided by an ngspice error.
:Cause: The squarer does not pass 2.5 GHz at ss_cold. Its swing shrinks from 0.78 Vpp at the coupling
        node to 0.52 Vpp at the third stage, which stays between 0.03 and 0.55 V, so the fourth stage
        never leaves vdd and the first divider cell gets no clock. At 1.0 GHz every stage swings from
        rail to rail and the chain divides by 25.
:Fix: Not done.
:Run: prescaler and pfd_dz benches at ss_cold (make crossings), then a check deck with the prescaler
      bench's stimulus at 2.5 and 1.0 GHz that records each squarer node (signoff sim, ss_cold).

8.2 Near flag never set at ff_hot
---------------------------------

:Symptom: At ff_hot (ff, 1.71 V, 125 C, res and cap low) near was not set in any of the 73 cycles of the
          pfd_dz bench, whose sweep runs from -393 to +327 ps. The bench then prints a near window of
          -6.8 / +6.8 ps, which is only the centre offset. The early dead-zone half-width is 215 ps and
          the centre offset -57 ps, against 250 to 300 ps and 50 ps. The dead zone is armed only after
          near has held for 32 cycles, so at this corner the loop would stay in combined mode.
:Cause: Not found. The plain detector's reset pulse is 306 ps wide at ff_hot, as at tt (305 ps), where
        near works, so the reset width alone does not explain it.
:Fix: Not done.
:Run: pfd_dz bench at ff_hot (make crossings).

8.3 Isolation buffer gain read with an unclocked sampler
--------------------------------------------------------

:Symptom: The iso_buffer bench reads a gain of 1.046 at tt, 1.019 at ss_hot, 1.078 at ff_cold and 0.86 to
          1.31 at the crossings, against 0.75 +/- 5%. The 0.743 quoted at tt in the results came from an
          earlier version of the bench's load.
:Cause: Probably the bench's load. The bench holds its sampler load in track with trk tied high, so the
        boost capacitors of the bootstrapped switches (failure note 2.23) are never precharged, and the
        switches and hold capacitors do not load vs as they do in the loop. The sampler bench, whose
        buffer drives a clocked sampler, reads a fundamental swing at vs of 0.69 to 0.81 V over the
        same seven corners for the same 1 V differential input peak.
:Fix: Not done. The iso_buffer bench must clock its sampler load as the sampler bench does.
:Run: iso_buffer and sampler benches at every corner and crossing (make crossings).

8.4 Calibration switch does not settle at ss_cold
-------------------------------------------------

:Symptom: At ss_cold vctrl does not come within 1 mV of vcal code 4 (0.934 V) in the 9.9 us step of the
          loop_filter bench, so the bench is voided, and it stops 383 mV short of code 7. The same step
          settles in 2.6 to 4.1 us at the other crossings.
:Cause: The NMOS-only switch of note 2.3 is near cut-off at 1 V, and slow devices at -40 C have the
        highest threshold.
:Fix: Not done. This is the loop_filter_calibration item of the pending list at its worst corner.
:Run: loop_filter bench at ss_cold (make crossings).

8.5 Oscillator pushing at ss_rc_low
-----------------------------------

:Symptom: At ss_rc_low (ss, 1.71 V, 125 C, res and cap low) the oscillator bench reads a pushing of
          72.2 MHz/V against 30 MHz/V. The other crossings read 8.5 to 28.0 MHz/V and ss_hot, which differs
          only in its high resistors and capacitors, reads 5.8 MHz/V. The amplitude at code 8 is 1.23 V
          at ss_rc_low against 0.92 V at ss_hot.
:Cause: Not found.
:Fix: Not done.
:Run: osc bench at the crossings and at ss_hot (scripts/crossings.py).

8.6 Oscillator slope at ff_rc_high
----------------------------------

:Symptom: At ff_rc_high (ff, 1.89 V, -40 C, res and cap high) band 3 has a slope of 207 MHz/V at 0.9 V
          against 150 MHz/V, where ff_cold reads 165 MHz/V. Its average over 0.3 to 1.5 V is only
          92.6 MHz/V, so the tuning curve is steeper at mid-range than at any sign-off corner.
:Cause: Not found.
:Fix: Not done.
:Run: osc bench at ff_rc_high and ff_cold (scripts/crossings.py).

8.7 Comparator trip above the bench's ramp at ff_hot
----------------------------------------------------

:Symptom: At ff_hot (ff, 1.71 V, 125 C, res and cap low) the osc bench stops with "amp_hi did not rise as
          vs swept 0.6 to 0.9 V differential peak", so signoff voids the run and none of its figures is
          read. A scratch copy of the bench with the same ramp rate taken on to 1.5 V trips at 0.904 V.
          The other crossings trip at 0.645 V (ss_cold), 0.892 V (ss_rc_low) and 0.651 V (ff_rc_high),
          against 0.75 V +/- 5%.
:Cause: Not confirmed. The trip follows temperature rather than process: 0.645 to 0.651 V at -40 C,
        0.728 V at 27 C and 0.857 to 0.904 V at 125 C over all seven corners. The offset that sets it is
        the mirror current from pbias across XROFF, and the product probably rises with temperature.
:Fix: Not done. The pending item vco_amp_hi keeps the figures.
:Run: osc bench at the four crossings (scripts/crossings.py at 6f0b06c, ff_rc_high at 80ea314); osc
      bench with the trip ramp taken to 1.5 V at ff_hot (signoff sim of a scratch configuration at
      80ea314).

8.8 Oscillator pushing at 125 C with low resistors
--------------------------------------------------

:Symptom: With the staggered varactor the pushing is 114.6 MHz/V at ss_rc_low (72.2 before, note 8.5)
          and 56.9 MHz/V at ff_hot (28.1 before), against 30 MHz/V. ss_hot reads 43.3 MHz/V,
          and the crossings at -40 C read 8.0 (ss_cold) and 3.6 MHz/V (ff_rc_high).
:Cause: Not confirmed. Both crossings are at 1.71 V and 125 C, where the varactor ladder's source runs
        out of headroom (note 14.2), and both have low resistors, which raise the ladder and bias currents.
:Fix: Not done. The pending item vco_pushing_crossing keeps the figures.
:Run: osc bench at ss_rc_low and ss_hot (scripts/crossings.py at 6f0b06c and 80ea314); osc bench with the
      trip ramp taken to 1.5 V at ff_hot (signoff sim of a scratch configuration at 80ea314).

8.9 Dead-zone bench reads a start-up edge at ss_cold
----------------------------------------------------

:Symptom: At ss_cold (ss, 1.71 V, -40 C, res and cap high) the pfd_dz bench reads its tap gaps as
          -1324 ps (early) and +717 ps (late), against 265 and 279 ps from the prescaler bench at the same
          corner. The vernier sweep then places div_e after div_c, and the bench prints half-widths of
          216.4 / 485.3 ps and a centre offset of 101.7 ps, which do not describe the detector.
:Cause: The bench times the gaps from the first rise of each tap, which at ss_cold still carries the
        squarer's start (note 16.6 found first gaps of 336 / 293 ps at ss, -40 C with the deck at ss_hot). The centre tap
        rises at 1.95 ns, the early tap has no rise in the 0.6 ns before it and rises 1.32 ns after it, and
        the late tap rises 0.72 ns after it. At tt, ff_hot, ss_rc_low and ff_rc_high the three first edges
        lie 260 to 300 ps apart.
:Fix: Not done. The bench must take the gaps from edges after the squarer has started, as the prescaler
      bench does after 20 ns. A scratch copy that reads them after 10 ns gets 265.4 / 279.1 ps, and then
      half-widths of 264.2 / 302.2 ps and a centre offset of 66.5 ps, so the late edge and the offset
      still miss at ss_cold, as in note 16.6.
:Run: pfd_dz bench at the four crossings (scripts/crossings.py at 6f0b06c); the scratch copy at ss_cold
      (signoff sim of a scratch configuration at 80ea314).

8.10 Ladder taps high at 125 C with low resistors
-------------------------------------------------

:Symptom: At ff_hot and ss_rc_low (1.71 V, 125 C, res and cap low) every vcal tap sits high, in proportion
          to its voltage: from +3.6 mV at code 0 to +20.9 mV at code 7 at ff_hot, and from +4.0 to
          +22.7 mV at ss_rc_low, against 10 mV. The sign-off corners read at most 5.2, 2.8 and 7.6 mV at
          tt, ss_hot and ff_cold, and the crossings at -40 C 3.8 and 2.5 mV.
:Cause: Not found. The error is about 1.3 % of each tap, so it is a gain of the ladder or of its reference
        rather than an offset, and it appears only where 125 C meets low resistors.
:Fix: Not done. The pending item bias_ladder_crossing keeps the figures.
:Run: bias bench at the four crossings and at tt, ss_hot and ff_cold (scripts/crossings.py at 6f0b06c and
      80ea314).

9. Operating point and transistor start
=======================================

9.1 Squarer hold lost to the transient operating point
------------------------------------------------------

:Symptom: With ``.ic v(xdut.sa)=1.0 v(xdut.sb)=0.8`` the prescaler deck at ff_cold still failed Newton, gmin
          stepping and source stepping, and both nodes started the transient at 0.881 V, the trip point
          (note 1.7).
:Cause: With the squarer held, ckp and ckn sit at the rails. The dynamic nodes of the divider cells and
        the retiming flops are then held by junction leakage alone, which at 1 pS of gmin and -40 C leaves
        them undefined, so no method converges. ngspice's transient operating point took over. It runs
        in transient mode from zero and never applies an .ic, so it settled the squarer at its trip point.
        The runs that divided by 25 with the .ic in place had taken their operating point from it.
:Fix: Decks with the transistor prescaler hold sa and sb by .ic and raise gmin to 100 pS. The operating
      point of the osc and prescaler decks then converges by gmin or source stepping with both nodes held
      at every corner, and their short transient operating point is removed. A bench run whose deck holds
      a node by .ic fails when its log shows the transient operating point. The whole loop on transistors
      converges the same way at tt and ff_cold, but at ss_hot gmin and source stepping failed on its first
      open run with cosh overflows in the varactor, so the lock deck keeps the 5 ns transient operating
      point as its last resort and its start figures judge the run. That fallback has not been run at
      ss_hot yet. A 10 Gohm shunt on every
      node (``rshunt``) converged as well, but it cut the tuning of band 3 at tt from 106 to 45 MHz over
      0.3 to 1.5 V, so it is not used. gmin at 100 pS leaves that tuning unchanged.
:Run: prescaler operating-point decks at ff_cold with shunts of 1 to 1000 Gohm and with gmin at 100 pS,
      band 3 of the osc deck at tt and ff_cold with each setting (scratch runs). With the hold, the
      prescaler bench divides by 25 and 16 at tt, ss_hot and ff_cold with the figures it gave before. The
      osc bench meets its range and overlap rows at all three corners and gives the tt figures it gave
      before. At ff_cold it gives 2.353 to 2.792 GHz, 64.1 % overlap and, with both pushing runs started,
      17.4 MHz/V (signoff sim). In the lock bench every operating point at tt and ff_cold
      converges by gmin stepping, and ref_ck runs at 50.0 % duty in the runs on transistors alone at
      ff_cold. The failed start of note 1.11 and the missing reference edge of note 1.14 both came from
      the short transient operating point.

9.2 vctrl jumped at the preset release
--------------------------------------

:Symptom: In the run on transistors alone at tt the mean of vctrl over four oscillator periods rose by
          12.6 mV within 1 ns of the release, which moved the oscillator by about +1.9 MHz, and then
          relaxed into C1.
:Cause: The preset held vctrl through a 1 ohm switch, which shorted the ripple that the tank couples
        through the varactor wells (25 mV peak to peak at twice the oscillator frequency). After the
        release the ripple runs about the charge that the node held at that instant, so the mean moves
        by up to half the ripple. The sign depends on the tank phase at the release.
:Fix: The preset drives vctrl through 300 ohm, so the ripple runs before the release as after it and the
      release moves the mean by less than 0.5 mV.
:Run: lock bench at tt with the transmission-gate sampler (signoff sim), run on transistors alone, vctrl
      averaged in 1.6 ns windows.

9.3 Oscillator still drifting at the release
--------------------------------------------

:Symptom: The runaway of note 1.13. The phase error grew by 2.7 ps in the first cycle and by 10.7 ps in
          the eleventh, so the oscillator fell steadily slower after the release.
:Cause: The varactor gate bias settles with about 30 ns after the oscillator starts. In the osc deck at
        band 5 and 0.84 V, vbv rose by 31 mV and the varactor gates by 90 mV while the frequency fell from
        2518.7 to 2506.6 MHz over 200 ns. In the whole loop at tt the oscillator fell from 2514.5 MHz at
        5 ns to 2499.2 MHz at the 60 ns release, still falling by 0.1 MHz a nanosecond, and lost about
        3 MHz more over the twelve counted cycles. One sampler step corrects 0.1 to 0.15 MHz. The other
        candidates did not fit. The open runs met the target within 1 kHz, the phase error is taken from
        a fixed lock point, the vctrl window changes only the step reading, and the trim code sets only
        the gain.
:Fix: The runs on transistors alone have a pre-roll of 120 ns, where about 0.5 MHz of drift is left.
      With notes 9.2 and 9.4 the run holds all twelve cycles at tt and ff_cold, its phase error falling
      from 24.6 to 13.1 ps and from 35.9 to 16.9 ps, with steps of 0.9 to 1.3 times K_ss phi Tref / C2.
:Run: lock bench at tt with the transmission-gate sampler (signoff sim), frequency in 5 ns windows of the
      open and closed runs; osc deck for 200 ns with the bias nodes saved (scratch run); lock bench at tt
      (signoff sim) after the fix.

9.4 Open run read with the PFD pumping
--------------------------------------

:Symptom: At ff_cold the closed run ran 1.1 MHz faster before the release than the open run with the same
          preset, so the first counted sample fell 3.8 ps from the lock point instead of 35 ps.
:Cause: The open runs started the reference at t = 0, so the divider met it at an arbitrary phase and the
        PFD pumped. Through the 300 ohm preset of note 9.2 that held the mean of vctrl 5.3 mV below the
        preset. In the aligned closed run the PFD sits in its dead zone and the mean equals the preset.
:Fix: Every open run after the first is aligned from the run before it, as the closed run is, and each
      move of the preset starts from the mean of vctrl over the run's last 12 ns. Two open runs then
      serve at tt and ff_cold, and the bench takes 22 CPU minutes there. With three open runs it took
      29.3 minutes at tt and passed the 30-minute limit at ff_cold.
:Run: lock bench at ff_cold (signoff sim), transistor_open1 against the closed run; lock bench at tt and
      ff_cold with aligned open runs (signoff sim).

9.5 No reference edge at ss_hot after the fallback operating point
------------------------------------------------------------------

:Symptom: The lock bench at ss_hot stopped in its first open run on transistors alone: trk never fell.
          The settling run before it had held its 60 cycles, its sampled phase settling at 121.4 ps.
:Cause: On the whole loop at ss_hot, gmin and source stepping fail with cosh overflows in the varactor,
        so the deck falls back to the 5 ns transient operating point. That ignores the squarer's .ic and
        leaves the reference buffer's AC-coupled input unsettled, as in note 1.14.
:Fix: Not made. With gmin at 1 nS instead of 100 pS, source stepping converged on the same deck in a
      0.2 ns scratch run, with or without the first Newton iteration. Its effect on the oscillator's
      tuning, which a 10 Gohm shunt on every node had flattened (note 9.1), was not checked.
:Run: lock bench at ss_hot (signoff sim, schematic); the first open run's deck cut to 0.2 ns with gmin
      at 0.1 and 1 nS (scratch runs).

9.6 Dead-zone run voided at ff_cold
-----------------------------------

:Symptom: In CI the model bench stopped at ff_cold: its dead-zone run took its operating point from
          ngspice's transient operating point, which ignores the squarer's .ic, and the run's own check
          voided it.
:Cause: The pfd_dz bench, from which the model bench cuts its dead-zone run, held the squarer by .ic
        without the raised gmin of note 9.1.
:Fix: The pfd_dz bench sets gmin to 100 pS beside its .ic. The dead-zone run at ff_cold then converges
      by true gmin stepping and gives half-widths of 259.7 and 273.6 ps in 109 s.
:Run: .ci/run at a09e984 (model bench, ff_cold); the dead-zone run alone on the CI run's ff_cold
      header and netlist after the fix.

10. Loop gain after calibration
===============================

10.1 Fixed tuning-curve shape misreads the slope at ss_hot and ff_cold
-----------------------------------------------------------------------

:Symptom: The model bench gives a worst bandwidth of 1.84 MHz at tt, but 3.67 MHz at ss_hot (band 5,
          N = 24, lock at 0.78 V) and 1.01 MHz at ff_cold (band 1, N = 24, lock at 0.64 V), against 1.5
          to 3.0 MHz. The phase margin falls to 48.5 degrees at ff_cold.
:Cause: The logic places the lock index and scales the mean slope with one curve shape, measured in
        band 3 at tt. The curve bends differently at the other corners. At ss_hot a lock at 0.78 V
        falls at the tap edge share of 0.99 V, where the tt shape has half the local slope, so the table
        reads 75 MHz/V where the curve has 113 MHz/V and sets the trims 1.5 times high. At ff_cold the
        index lands one or two taps low and the table reads up to 1.66 times high. Over the bands that
        the search keeps, the ratio of the true slope to the table's is 0.84 to 0.99 at tt, 1.15 to
        1.68 at ss_hot and 0.60 to 1.14 at ff_cold. The Gm trim also sits at code 0 for most locks,
        because its range does not reach the low end (note 7.3).
:Fix: The two Kvco counts now bracket the lock voltage. The first is made at tap 3, the second a
      jump of one to four taps toward the target, sized from the count difference at about three
      counts a tap, and the walk goes on one tap a count if the jump falls short. The table is indexed
      by the count step a tap between the bracketing taps, and the lock index is the tap nearest the
      target on the straight line between them (logic description, rule 2.1). The calibration keeps
      its two counts wherever the slope exceeds about 55 MHz/V, so the start-up time is unchanged.
      Phase margin is then 59.4, 53.8 and 55.2 degrees, and the bandwidth 2.54, 3.30 and 1.45 MHz,
      at tt, ss_hot and ff_cold (note 10.2).
:Run: model bench (signoff sim, schematic fit) at tt, ss_hot and ff_cold, before and after the walk;
      slope ratios from each corner's fit record and the shared table.

10.2 Bandwidth spread after the Kvco walk
-----------------------------------------

:Symptom: With the walk of note 10.1 the model bench gives a worst bandwidth of 3.30 MHz at ss_hot
          (band 5, N = 24) and 1.45 MHz at ff_cold (band 3, N = 25), against 1.5 to 3.0 MHz.
:Cause: Two errors remain, and together they exceed the 2:1 window. A one-tap step at 512 cycles
        holds about six counts at 110 MHz/V, so the count reads the slope to within one count in
        six. At ss_hot the N = 24 lock lies at 0.78 V, just above tap 3, where the curve bends, and the
        step of 5 counts reads 91 MHz/V against 113. At ff_cold the N = 25 step reads 128 MHz/V
        against 108 and the Gm code sits at 0. The second error is the spread that no Kvco count sees.
        With the slope taken exactly from the fit record and the Gm code unclipped, the tt-based table
        gives 2.10 MHz at tt, 2.89 MHz at ss_hot and 1.48 MHz at ff_cold, because R (14.0, 16.8 and
        11.7 kohm), Gm at code 0 (2.91, 3.59 and 2.48 uA/V) and the held swing (0.72, 0.73 and
        0.65 V) all move with the corner. Counting at 1024 cycles would halve the first error but add
        10.6 us to a cold start, beyond the specification's 20 us.
:Fix: Not made. The bandwidth row needs a calibration of the loop gain itself, or a sampler
      transconductance that tracks the filter resistor, in addition to the slope count. Four trim
      rules have been tried: the mean count slope (0.97, 3.93 and 0.53 MHz at tt, ss_hot and
      ff_cold), the shared table with a straight-line lock index (trims at code 31 at tt), the
      shared table with tap edges on the tt curve (1.84, 3.67 and 1.01 MHz) and the walk of note 10.1
      (2.54, 3.30 and 1.45 MHz).
:Run: model bench (signoff sim, schematic fit) at tt, ss_hot and ff_cold after the walk; the
      exact-slope figures from the fit records of the CI run at 7840eaf with dentil.loop.margins.

10.3 Model faster than the run on transistors alone
---------------------------------------------------

:Symptom: The lock bench's comparison with the loop model gave 13.4% of the step on the settling run
          but 61% on the ten cycles on transistors alone at tt. The 100-cycle run on transistors alone
          fell from 24.6 ps through zero at about cycle 25 and settled at -0.5 ps, while the model from
          the same start crossed zero by cycle 10 and undershot to -12 ps.
:Cause: The transistor oscillator was still drifting at the release. With the 120 ns pre-roll the
        varactor gates had not recovered from the pull of the starting tank swing (note 11.2), so the
        offset measured in the window before the release was not the offset over the next cycles.
        Started at -0.2 MHz instead of the measured +0.29 MHz, the model came within 11.5% of the
        100-cycle run. The lock point was not the cause, because the 100-cycle run settles within
        0.5 ps of the settling run's, and a 20 mV vctrl step on the oscillator's measurement deck
        moved the frequency within about 5 ns.
:Fix: The gates are charged at start and the pre-roll is 60 ns (note 11.2). With the offset measured
      before the release, the model then lies within 7.2% and 4.0% of the step of the run on
      transistors alone at tt and ff_cold, and within 11.8% and 9.5% of the settling run. The
      settling run keeps its 60 cycles, because at 40 its last phase, which the comparison takes as
      the lock point, had not settled as far, and the gap at tt rose to 19.2%.
:Run: lock bench at tt (signoff sim at ea36b46) and ``make lock-long`` at 1dbf973 (100 cycles on
      transistors alone, 120 ns pre-roll); dentil.agreement on their cycle files; a 20 mV vctrl step
      in band 5 on the oscillator's measurement deck at tt (scratch run); lock bench at tt and ff_cold
      at a1ac521 and at tt with 40 settling cycles at 307a2b3 (signoff sim).

11. Whole-loop operating point and pre-roll
===========================================

11.1 No operating point for the whole loop at ss_hot
----------------------------------------------------

:Symptom: Note 9.5. At ss_hot every deck of the whole loop on transistors failed dynamic gmin, true gmin
          and source stepping, and the transient operating point that took over left no reference edge.
:Cause: With gmin at 100 pS the stepping does not reach a solution. The failed attempts end with a
        singular matrix at the varactor gate vgn and cosh overflows in the n-side varactor. The path
        inside the stepping was not traced further.
:Fix: The decks of the whole loop set gmin to 1 nS at every corner (``LOOP_GMIN``) beside the squarer's
      .ic. Source stepping then converges at ss_hot and true gmin stepping at tt and ff_cold, with the
      .ic in force. The lock deck no longer carries the transient operating point as a fallback, so a
      deck that does not converge stops the bench. This holds only for the decks tried. After the
      Kvco walk changed the trim codes at ss_hot (gm_trim 1 and cp_trim 5 where the runs above had 3
      and 6), source stepping failed again at 1 nS. On the same decks it converged at 2 and 1.5 nS
      with gmin stepping skipped and failed at 0.5, 1 and 3 nS. A list of such settings, tried in
      turn, gave every deck an operating point, but the run on transistors alone then ran away from
      28 to 98 ps with the vctrl step of the wrong sign in all ten cycles, while the settling run held
      29 cycles. That operating point is taken to be a different state of the loop, so the list was
      withdrawn. The whole-loop operating point was then given up (note 11.3). Block decks keep 100 pS. At tt, 1 nS moved the five
      plateaus and the two ladder ends of the curve run by 2.7 to 4.6 kHz and left the span from 0.36 to
      1.48 V at 107.0 MHz. It moved the first open run by -85 kHz over 110 to 120 ns at the same mean
      vctrl (882.3 mV), against the 0.5 MHz that the preset tolerates. An .ic on the varactor gates, or
      a DC current into them, again stopped source stepping at ss_hot (note 11.2).
:Run: the first open run of the lock bench at ss_hot (.ci/run at 7840eaf) cut to 0.2 ns with gmin at
      0.1 and 1 nS; the curve run and the first open run at tt from the same CI run, rerun with gmin at
      1 nS (scratch runs); lock bench at ss_hot, tt and ff_cold (signoff sim, schematic); lock bench at
      ss_hot at 307a2b3 (past its cap in failed attempts) and at 4864894 (with the list); the ss_hot
      run on transistors alone cut to its operating point with eleven settings (scratch runs).

11.2 Pre-roll spent on the varactor gates
-----------------------------------------

:Symptom: The lock bench passed its 30-minute cap at ff_cold in CI. Each of its three runs on transistors
          alone spent 120 ns of pre-roll, which was most of the bench's time, and the oscillator still
          fell by about 0.2 MHz per 10 ns at the release at tt.
:Cause: When the oscillator starts, the tank swing pulls the mean of the varactor gates down through the
        nonlinear varactor charge, by 184 and 160 mV (vgp, vgn) at tt, 141 and 132 mV at ss_hot and
        about 190 and 170 mV at ff_cold, within 3 ns. The gates then recover to their operating point
        through their resistors and vbv's diodes with about 30 ns. This is the drift of note 9.3. vbv
        itself ends within 2 mV of its operating point.
:Fix: Two 8 ns start runs, one plain and one with 0.5 pC on each gate, give by interpolation the charge
      that cancels each gate's pull. Every run on transistors alone puts that charge on the gates with
      a current pulse in its first 0.54 ns. The pulse is zero at the operating point, which therefore
      converges as in the plain deck. An .ic on the gates gave the same start at tt and ff_cold, but
      stopped source stepping at ss_hot. The pre-roll is 60 ns. From the second-last to the last
      reference period of the last open run the oscillator now moves by +0.05, +0.12 and +0.01 MHz at
      tt, ss_hot and ff_cold, against -0.20 and -0.12 MHz at tt and ff_cold with the 120 ns pre-roll
      (``transistor_open_drift_mhz``). The bench takes 18.4, 20.5 and 21.1 CPU minutes at tt, ss_hot
      and ff_cold, against 26.8 and 28.8 minutes at tt and ff_cold before, and its runs on transistors
      alone 561, 614 and 674 s against 989 and 1035 s. Each corner gives 10 of 10 good cycles, starting
      36.0, 34.8 and 33.6 ps from the lock point.
:Run: the first open run at tt, ss_hot and ff_cold with the gates preset by .ic, by DC current, by a
      switch and by charge (scratch runs, 60 to 120 ns); lock bench at tt, ss_hot and ff_cold at
      ee7592c, and at tt and ff_cold at 902af13 for the figures before (signoff sim, schematic, runs
      side by side on a shared machine).

11.3 Whole loop started from its two halves
-------------------------------------------

:Symptom: Note 11.1. No gmin setting gave every whole-loop deck at ss_hot an operating point, and the
          one found by a list of settings ran away.
:Cause: The whole loop was solved in DC as one circuit. Its blocks converge in their own decks at every
        corner, but together they did not, and the failure moved with the trim codes.
:Fix: No deck of the whole loop is solved in DC. The top level is cut into an oscillator half (vco,
      iso_buffer, prescaler, cml_buffer, bias and loop_filter) and a detector half (ref_buffer,
      pulse_gen, sampler, pfd_dz, charge_pump, loop_filter and bias), with vctrl held by its preset in
      both. The oscillator half is solved first, and the detector half takes vs_p, vs_n and the divider
      taps from sources at the values that the oscillator half found. Every node of the loop is then set
      by .ic from the half that drives it, and the run starts with ``uic``. The settling run and the
      run on transistors alone start this way at every corner. At ss_hot, where the bench had stopped
      before, it gives 29 held cycles, 10 good cycles of 10 on transistors alone, 22.79 mW and 7.2%
      between model and runs.
:Run: lock bench at tt, ss_hot and ff_cold (signoff sim at 4b27a2b); the halves' operating points
      against the whole-loop operating point at tt (scratch runs).

11.4 Varactor charge dumped by a uic start
------------------------------------------

:Symptom: In the first whole-loop run started with ``uic``, the well-side node of each varactor
          (xvco.xvp.p2) jumped from 0.88 to 1.50 V within 20 fs, and the tank's common mode fell by
          10 mV.
:Cause: The kit's varactor keeps its charge as the current of a 1 H inductor that a B source drives with
        q(v). ``uic`` starts every inductor at zero current, so the charge came back as an impulse in
        the first step.
:Fix: Every inductor gets the current of its half's operating point by ``alter @L[ic]`` before the run
      starts. The well nodes then stay at vctrl, and the tank leaves its start within 0.1 mV in the
      first 20 fs.
:Run: 8 ns start of the whole loop at tt with the first points written as a raw file (scratch runs).

11.5 Operating point of a half without its holds
------------------------------------------------

:Symptom: The oscillator half's first operating point held the squarer outputs at 0.877 V, their trip
          point, and the tank balanced, although its deck set them to 1.0 and 0.8 V and the tank 20 mV
          apart by .ic.
:Cause: ngspice's ``op`` command ignores .ic. Only the operating point of a transient applies it.
:Fix: Each half is solved as the operating point of a two-step transient, whose first point is written
      as a raw file, and a file whose first point is not at t = 0 is refused.
:Run: oscillator half at tt (scratch run).

11.6 Run on transistors alone faster than its oscillator half
-------------------------------------------------------------

:Symptom: With the open runs made on the oscillator half (note 12.1), the preset that put the half
          within 0.27 MHz of 2.5 GHz at tt left the whole loop 0.58 MHz fast before its release. The
          phase error then fell from 37.6 to 5.5 ps in ten cycles, mostly from the offset, and the
          model came within 22% of the run instead of 7.2%.
:Cause: With the detector attached, vctrl stands about 0.6 mV above the preset between gm_en windows,
        which is about 2 uA of DC current into vctrl through the 300 ohm preset, and the frequency
        moves by up to 0.8 MHz between 4 ns windows with each reference cycle's switching. Neither
        exists in the half, which reads 2500.25 to 2500.29 MHz in the same windows.
:Fix: The whole loop's pre-roll ends one reference period and 1 ns before the release and measures its
      frequency over that last period. The preset is moved by the error (-4.1, -5.0 and -2.2 mV at tt,
      ss_hot and ff_cold), the filter's nodes with it, and the run goes on from the pre-roll's state.
      The oscillator then starts -0.02, -0.06 and -0.14 MHz from 2.5 GHz, and the model lies within
      2.9%, 2.1% and 11.5% of the runs on transistors alone.
:Run: lock bench at tt (direct run before 33a417d, without the correction); the run on transistors alone at tt for
      three cycles with and without the correction (scratch runs); lock bench at tt, ss_hot and ff_cold
      (signoff sim at 4b27a2b).

12. Bench and CI time
=====================

12.1 Lock bench past its cap on a slower machine
------------------------------------------------

:Symptom: On a machine about 2.3 times slower a core (the pfd_dz bench at tt took 282 s against 124 s),
          signoff sim stopped the lock bench at tt at its 30-minute cap, in its run on transistors alone.
          The oscillator measurement had taken 9.1 minutes (eight band runs and the curve), the
          settling run 13.7, and each open run of the whole loop 4.4.
:Cause: Most of the time goes into runs whose length the plan fixes: 600 ns of settling run, and ten
        reference cycles on transistors alone after a pre-roll. The whole loop costs about 4 CPU
        seconds a nanosecond here, the oscillator half 1.5 and the settling run's loop 1.3.
:Fix: Three attempts were made. (1) The varactor gates are charged at start and the pre-roll is 60 ns
      (note 11.2), which brought the bench from 26.8 to 18.4 CPU minutes at tt on the faster machine.
      (2) The band is chosen by a binary search over three or four bands, the start and open runs are
      made on the oscillator half, and the whole loop runs only from its start 40 to 50 ns before the
      first counted edge to the end of the ten cycles (notes 11.3 and 11.6). Here this gives 40 to 44
      CPU minutes a corner in signoff sim with the three corners and two other benches on the machine:
      oscillator measurement 7 to 8, settling run 16, run on transistors alone 15 to 17 (11.5 to 13 of
      it in the whole loop) and model comparison 1.3. (3) ngspice's device bypass (``bypass=1``) ran
      the settling run's deck 24% faster, but its sampled phase ran away from 64 to 171 ps in ten
      cycles where the same deck without it stays at 94 to 99 ps, so it is not used. In the CI run at
      ff8f82c the bench took 31.6, 33.0 and 33.8 CPU minutes at tt, ss_hot and ff_cold (oscillator
      measurement 5.8 to 7.5, settling run 14.6 to 14.9, run on transistors alone 9.6 to 10.7). The
      bench stays above its 30 minutes on this machine. With the staggered varactor, the buffered filter
      and the bandgap ladder it took 40.5 and 40.6 CPU minutes at tt and ss_hot (signoff sim at b5a18ae)
      and 47.8 at ff_cold (.ci/run at 7c9af0d). Its time-out is 90 minutes through signoff's patience of
      3, and the row stands in the pending list.
:Run: lock bench at tt (signoff sim at 2304df9, stopped at 30 minutes); lock bench at tt, ss_hot and
      ff_cold (signoff sim at 4b27a2b, run side by side; .ci/run at ff8f82c); the settling run's deck for 20 and 120 ns with
      and without bypass and with the KLU solver, which gave no gain (scratch runs).

12.2 Oscillator bench read an unsettled oscillator
--------------------------------------------------

:Symptom: The osc bench took 558, 819 and 850 CPU seconds at tt, ss_hot and ff_cold on the slower
          machine against its 3-minute budget. It started each of its 28 points afresh and read them
          at 10 to 20.5 ns, where a 150 ns run at band 4 and 0.9 V read 9.3 MHz lower at tt and its
          pushing at ss_hot came out at 5.8 MHz/V against 10.9 MHz/V from 200 ns runs.
:Cause: Every fresh start pays its own operating point (about 15 s at ss_hot), and the slow bias nodes
        of the tank (varactor gates, vbv, pbias, the bank switch nodes and the buffer's gates) take 100 to
        200 ns to return after the oscillator starts or moves. A continuous run does not avoid this:
        a step of vctrl from 1.5 to 0.9 V read 6.4 MHz high at 1 to 6 ns and still 2.3 MHz high at
        30 ns. A supply step moves the tail's constant-gm core for tens of nanoseconds.
:Fix: One continuous run steps through the 26 plateaus (bands in Gray order, vctrl up and down
      alternate bands, driven through 100 ohm). A bench-only settling aid pulls each slow node toward
      the level where its bias path carries no mean current while a plateau settles (10 ns at the start,
      5 ns after a band step, 3.5 ns after a vctrl step), and is off while the plateau is read for 3 ns.
      It carries no current at the operating point. The pushing pair keeps two fresh starts. The bench
      takes 288, 366 and 321 s, and agrees with long unaided runs within 0.03 MHz at ss_hot (band 7 at
      0.3 and 1.5 V) and 10.76 against 10.9 MHz/V for pushing. A restorer aimed at the band bit turned
      a swapped bank's switch off under the band-bit fault, so each bank restorer aims at the rail
      opposite its own switch's gate, and the fault still reads 16.5% overlap at tt. A fit deck with
      the divider cells cut to their clock load by redefining them was not taken.
:Run: osc bench at tt, ss_hot and ff_cold before and after (signoff sim at 2304df9 and f6c1566); 150
      and 200 ns unaided runs and the failed variants (scratch runs); band-bit fault at tt (signoff sim
      on a patched copy).

12.3 Model-row fault reran the whole model bench
------------------------------------------------

:Symptom: CI at db5e5bd spent 39.7 of its 73.6 minutes in faults, most of it on the filter-resistor
          fault, which reran the whole model bench (block measurements, model runs and noise budget) at
          three corners.
:Cause: The fault was judged on the phase margin, a row of the model bench, although the margin needs
        only the oscillator, sampler, pump and filter.
:Fix: The gain bench measures only those blocks and evaluates the loop gain after calibration as the
      model bench does. A project row holds its phase margin to the specification's 50 degrees, and the
      fault is judged there (59.45, 53.79 and 55.21 deg without it, 46.67 deg at tt and 34.43 deg at
      ff_cold with it). It takes 7 to 11 CPU minutes a corner here. The model bench itself dropped from
      19.5 to 14 to 17 minutes at tt: the dead-zone lag run ends at its first tap edges and the vernier
      sweep runs without the idle prescaler (151 to 50 s), the N = 25 cold start runs on into the
      ripple and the two slips instead of repeating the cold start for each, N = 24 ends three cycles
      after lock, the range runs end at the flag, and the model runs convert only the flags that the
      figures read. A lag deck with the prescaler alone found no operating point at ss_hot, so it keeps
      the whole bench circuit, and at ss_hot, where the first tap edge comes at 20 ns, the short lag run
      is repeated at full length. ngspice's ``resume`` after a finished transient starts a new one, so
      the model guards it with the last time point.
:Run: gain bench at tt, ss_hot and ff_cold and the fault at tt and ff_cold (signoff sim on a patched
      copy); model bench at tt, ss_hot and ff_cold before and after (signoff sim at 2304df9 and
      2e4521b).


12.4 CI past 105 minutes with the searched cases
------------------------------------------------

:Symptom: CI at b7ccc74 took 105.6 wall and 490 CPU minutes for signoff/dentil.toml, 28 of them in
          faults, and stopped on a search trial at ss, 1.71 V, -40 C whose amp_hi sat at 0.85 of vdd_osc
          over the run's last nanosecond.
:Cause: Every fit now runs the amplitude search in band 4 on the top level (4 to 5 trials, about 4.5 CPU
        minutes), the search bench ran at five points, and the filter-resistor fault ran the gain bench
        at three corners one after another. The trial's comparator rose at 38.8 ns of a 40 ns run.
:Fix: phase_margin_gain and the searched rows at the plain corners run at ff_cold, the corner of the
      lowest margin, and the searched rows at the two crossings, while the model bench's rows judge
      all three corners with the same search followed on its fit. A trial whose comparator is still
      switching at the end is run again for 60 ns.
:Run: CI at b7ccc74 (``.ci/run``, exit 2) and at acd42bc.

12.5 Cold-start run queued behind the loop's runs
-------------------------------------------------

:Symptom: In CI at 91896ac the cold_start bench's one run, about 60 CPU minutes, had not started 52
          minutes into the loop's configuration, so CI would have passed two hours.
:Cause: signoff starts a configuration's runs in the order of its rows, and a configuration's own rows
        follow those of the limits that it includes, so the run waited behind every bench of the
        specification's rows.
:Fix: The bench and its rows have a configuration of their own, signoff/cold_start.toml, which CI runs
      beside the loop's on one core from the start.
:Run: CI at 91896ac (``.ci/run``, stopped by hand after 52 minutes). In CI at b853d96 the run started
      with CI but timed out at 60 minutes, because the new configuration lacked the loop's patience = 3;
      the configuration now sets it.

12.6 CI past two hours on a slower machine
------------------------------------------

:Symptom: CI at b853d96 took 168.2 wall and 848.2 CPU minutes for signoff/dentil.toml on this machine,
          and CI at c0787dd was stopped at 120 minutes with that configuration's specification runs
          still going, where CI at acd42bc had passed in 88 minutes.
:Cause: The machine. Here the pfd_dz bench takes 264 s at tt against 91 s on the machine of the CI run at
        d143f28, and the lock bench 46 to 52 CPU minutes a corner against 18.9 there. The bias block's
        start-up devices are not the cause: the osc bench at tt took 752 and 764 CPU seconds and the
        lock bench 45.9 and 45.7 CPU minutes on the circuits of acd42bc and c0787dd, run side by side.
        The nine spur runs (27 to 52 minutes each), three lock runs (49 to 52) and three model runs (40
        to 44) alone fill six cores for over 100 minutes here, and the band-bit fault ran the osc bench
        at three corners one after another (22.6 minutes) after them.
:Fix: In part. The loop's configuration runs on every core but one, the cold start's run holding the
      last, and the band-bit fault is judged on a project row at ss_hot alone, the corner of the
      smallest overlap, where it read -0.14 % (22.2 % at tt and 36.4 % at ff_cold). A larger time step
      does not shorten the cold start's run: 150 ns of its deck took 274 s at 20 ps and 275 s at 13 ps,
      with all vectors kept or only the written ones. The specification's own runs need about 610 CPU
      minutes here, so on a machine this slow CI stays near two hours whatever the project's rows cost.
:Run: CI at b853d96 (``.ci/run`` here); osc and lock benches at tt at acd42bc and c0787dd (signoff sim,
      side by side); cold start deck cut to 150 ns at 13 and 20 ps (scratch runs). CI at 67ddbb4 here,
      with the fix: 138.6 minutes of specification runs and 19.7 of faults (the filter-resistor fault
      on the gain bench the longest), 158.3 wall and 922.8 CPU minutes, the whole run 161 minutes.

12.7 CI at 67ddbb4 stopped at two hours
---------------------------------------

:Symptom: CI at 67ddbb4 was stopped at 120 minutes with the loop's specification runs still going, and
          here the same ``.ci/run`` took 161 minutes (note 12.6).
:Cause: Part of the work was repeated, and the faults waited for the specification runs. Each spur run
        settled for 20 cycles although it starts at its own lock point, and found band 7 in four runs
        of a search by halves. The search bench at ff_cold measured the same blocks as the model bench
        there (about 28 CPU minutes). The faults ran for 19.7 minutes after the specification runs with
        most cores idle, the logic bench's eighteen cases among them for a fault that one slip catches.
:Fix: The spur bench settles for 8 cycles. Read again over cycles 9 to 16 of the nine spur runs of that
      CI, the spur differed by at most 0.02 dB and the sampled phase moved at most 1.19 ps. It runs
      bands 7 and 6 first, and a sample whose oscillator deck needed a fallback operating point starts
      its later decks from that fallback. The model bench runs the searched cases at ff_cold on its own
      block fit, and the search bench runs only at the two crossings. The three faults run in
      signoff/faults.toml beside the loop's configuration, on the gain bench, the osc bench at ss_hot
      and the logic bench's two slips with the lock they start from, and pytest runs beside them.
:Run: CI at 67ddbb4 (its spur waveforms read again in a scratch script); spur bench at ss_hot without
      samples, the model bench at ff_cold and signoff/faults.toml (signoff sim and signoff run on the
      working copy before 03025f9). CI at 03025f9 here: 126.6 wall and 747.6 CPU minutes for the loop's
      configuration, 71.8 wall minutes for the faults' beside it, the whole run 127 minutes, so on a
      machine this slow CI is still past its two hours. The lock runs start only after the nine spur runs
      and the model runs, about 50 minutes in, and the model run at ff_cold with the searched cases
      ends last.

13. Sampler tracking and offset
===============================

13.1 Window charge does not follow the degeneration
---------------------------------------------------

:Symptom: The sampler bench reads Gm at the lock point (code 14, runs 15 ps either side of it) times a
          replica of the 14 kohm filter resistor as 0.0503 at tt, 0.0663 at ss_hot (+31.7%) and 0.0451
          at ff_cold (-10.4%), against +/- 7%. At the crossings it reads +30.5% at ss_cold, -13.4% at
          ff_hot and at ss_rc_low, and +32.2% at ff_rc_high. It follows the resistor and capacitor
          corner, not the devices, so Gm is nearly the same where it should fall with R.
:Cause: Found in part. With ideal held voltages and no track phase the window Gm equals the DC Gm
        (1.90, 3.75 and 7.35 uA/V at codes 0, 16 and 31, tt), so the steering is not at fault. A 0.75 V
        sine of 1.1 V common mode tracked before the hold gives 2.43, 3.59 and 6.27 uA/V at codes 0, 14
        and 31. Two terms, both linear in the held voltage, come from the state that the track phase
        leaves. The push and pull currents rise for about 1 ns after the hold starts, the pull path
        behind the push path and both with the chain's common mode, which the track phase leaves 50 to
        80 mV high, and this lag takes 15% at code 31. An excess of about 0.5 uA/V at code 0 does not
        scale with the chain, and 0.2 uA/V of it is the charge of the chain's internal nodes, which sit
        at the average of the sine when the hold starts. Under that ideal drive Gm R at code 14 stays
        within +3.2% at ss_hot and -5.2% at ff_cold of tt. The bench's spread comes mostly with the held
        common mode, which the isolation buffer sets at 1.07 V at tt and 0.92 to 0.94 V at ss_hot. At
        ss_hot the DC Gm with ideal held voltages rises from 1.70, 3.04 and 6.15 uA/V at codes 0, 14 and
        31 with a 1.1 V common mode to 3.07, 4.43 and 7.36 uA/V at 0.94 V, about 1.3 uA/V that does not
        depend on the code, and the ideal sine at 0.94 V gives 4.31 uA/V at code 14. Gm therefore rises
        where the resistors are high, because the buffer's common mode falls with its load resistors.
        The pair's sources then sit near 0.3 V, where the tail devices leave saturation.
:Fix: In part. Four circuit changes were tried in scratch copies, none taken (window Gm with the tracked
      sine at tt, codes 0 and 31): the chain's wire loads removed as a diagnostic (2.43 to 2.23 and 6.27
      to 6.30 uA/V); the output NMOS mirror at L = 0.5 um (2.46 and 6.39); the diode loads and output
      PMOS mirrors at L = 0.5 um and half width (2.84 and 7.19 against 2.06 and 7.63 in DC, so the lag
      shrank and the excess grew); the chain frozen through the track phase by switches at its ends
      (2.69, 3.85 and 6.28 at codes 0, 14 and 31 against 2.18, 3.46 and 6.21 with ideal held voltages).
      An LVT input pair with tails of twice the length and width gave 2.64 uA/V at code 0 in DC at
      ss_hot and 0.94 V (3.07 before, 1.70 at 1.1 V). Taken: the LVT pair with tails and bias mirror
      of twice the width at L = 1 um, which keeps the tails saturated. The DC Gm at code 14 and ss_hot
      then moves 6% between 0.94 and 1.1 V of common mode instead of 46%, and the bench reads Gm R of
      0.0493 at tt, +8.1% at ss_hot and -6.1% at ff_cold. ss_hot still misses by 1.1%, and the held
      swing at ff_cold and the offset at ss_hot grew (notes 13.3 and the pending list).
:Run: scratch decks of the transconductor with ideal held voltages and with a tracked ideal sine at tt,
      ss_hot and ff_cold; sampler bench at tt, ss_hot and ff_cold (signoff sim at f6617e7) and at the
      four crossings (scratch runs of the same deck); the same bench at tt, ss_hot and ff_cold after
      the change (signoff sim at dbebbdf), whose crossings were not rerun.

13.2 Trim range below its low end
---------------------------------

:Symptom: The bench's Gm at codes 0, 8, 16, 24 and 31 (runs 50 ps either side of the lock point) is
          2.87, 3.30, 3.86, 4.67 and 6.06 uA/V at tt, 3.35, 3.57, 3.88, 4.38 and 5.43 at ss_hot, and 2.43,
          3.10, 3.96, 5.16 and 6.95 at ff_cold, against 1.72 to 7.0 uA/V (1.8 to 6.7 with a code to spare
          at each end). With the input pair of note 13.1 the ends are 2.38 and 5.96 uA/V at tt, 2.52
          and 5.02 at ss_hot and 2.46 and 7.04 at ff_cold (signoff sim at dbebbdf). The steps are not
          geometric. Averaged over each span of about eight codes they
          are 1.8, 2.0, 2.4 and 3.8% a code at tt and 0.8, 1.0, 1.5 and 3.1% at ss_hot, against the 4.6%
          of a geometric law over the range.
:Cause: The excess of note 13.1 sets a floor of about 2.4 uA/V under the bench's drive. At code 31 the
        held voltage of 0.5 V drives the pair's differential current towards its 16 uA tails.
:Fix: Not done. The window Gm is about 0.8 of the DC Gm plus 0.9 uA/V at tt, so code 0 would need 1.0
      uA/V in DC, a chain twice as long, whose internal charge grows with it. The range can be set only
      once the excess is gone.
:Run: sampler bench at tt, ss_hot and ff_cold (signoff sim at f6617e7).

13.3 Offset of the transconductor and its steering
--------------------------------------------------

:Symptom: In lock at tt the held voltage at mid gm_en was -95 to -100 mV (design review H8). With ideal
          held voltages of zero the transconductor put -0.71 fC a cycle into vctrl at every code at tt,
          which alone holds the lock point at about -50 mV.
:Cause: The pull path's gain against the push path. The charge at zero held voltage moved by -15 fC a
        cycle for each micrometre of the pull mirror's output device, and by about 0.5 fC between ss_hot
        and ff_cold.
:Fix: The pull mirror's output device is narrowed from 1.00 to 0.99 um. The bench's held voltage at its
      lock point is then +6.7 mV at tt, -11.8 mV at ss_hot and +45.6 mV at ff_cold, and -7.4, +3.1,
      -14.4 and +23.2 mV at ss_cold, ff_hot, ss_rc_low and ff_rc_high. ff_cold and ff_rc_high miss the
      20 mV. With the input pair of note 13.1 it is +4.6 mV at tt, -43.5 mV at ss_hot and +45.3 mV at
      ff_cold (signoff sim at dbebbdf). Its charge at zero held
      voltage with ideal drive is small (-0.02 fC a cycle at 1.00 um), so the rest comes with the
      tracked input, as in note 13.1.
:Run: scratch decks of the transconductor with ideal held voltages at tt, ss_hot and ff_cold, four
      widths of the pull device; sampler bench at tt, ss_hot and ff_cold (signoff sim at f6617e7) and at
      the crossings (scratch).

13.4 Lock bench's held ratio depends on its span
------------------------------------------------

:Symptom: The lock bench's held ratio on transistors alone was 0.73, 0.84 and 0.52 at tt, ss_hot and
          ff_cold (CI at ff8f82c). The sampler bench, with the same straight line over 15 to 36 ps from
          its own lock point over the slope of a sine of the peak of vs, reads 0.957, 0.913 and 0.998
          (0.962, 0.907 and 1.002 with the input pair of note 13.1). A lock bench run at tt with the
          sampler's enable pin (f6617e7) read 0.872.
:Cause: The lock bench's figure measures where the loop sits on the held curve, not the sampler. In the
        CI run's cycles at tt the local slope of the held voltage falls from 22.2 to 4.1 mV/ps across the
        14.5 to 36.1 ps span (quadratic fit). A sine of the 400 ps period fits the held voltages with an
        amplitude of 1.00 V and its zero 12 ps before the bench's reference phase, so the span covers 27
        to 48 ps of phase, where a straight line has about 0.8 of the slope at the crossing. The figure
        then divides by the peak of vs in the loop (1.10 V, where the sampler bench's 1.0 V drive into
        the buffer gives 0.77 V). The held swing itself (1.00 V for 1.10 V peak) is about 0.9 of vs, as
        the sampler bench reads.
:Fix: Not done in the lock bench. Its held ratio is read at the held curve's zero (a sine fitted to the
      cycles), and the oscillator's swing into the buffer in the loop is measured, before the two benches
      are compared again.
:Run: the CI run's cycles on transistors alone at tt, ss_hot and ff_cold (ff8f82c); sampler bench at tt,
      ss_hot and ff_cold (signoff sim at f6617e7).

13.5 Lock point over vctrl from the output currents and the dump node
---------------------------------------------------------------------

:Symptom: The lock point moves 53.5 ps over vctrl 0.3 to 1.5 V at tt (90.0 at ss_hot, 37.4 at ff_cold)
          against 20 ps. In lock the loop sees vctrl step at each gm_en edge.
:Cause: Measured before any change, with the sampler's inputs held at the buffer's common mode so that the
        held voltage is zero, and the charge into a held vctrl read over one reference cycle. It is
        +3.3, -0.05 and -7.5 fC a cycle at vctrl 0.3, 0.9 and 1.5 V at tt (+3.4, -0.5 and -10.9 at
        ss_hot, +3.1, +0.4 and -4.9 at ff_cold). Two terms make it. The steady current in the gm_en
        window is +0.53, -0.06 and -0.98 uA at tt, because the push source loses 20% of its current and
        the pull source gains 13% from vctrl 0.3 to 1.5 V (channel-length modulation, and triode for
        the push device near the top). The edges add about +0.9 and -3.0 fC at the ends, mostly because
        the dump follower stops following above about 1.3 V. Its NMOS-input half has regular-threshold
        loads that take 1.19 V, so its input pair falls into triode, and dump sits at 1.28 V with vctrl
        at 1.5 V. Push and pull then swing by 0.2 V at each edge. The steering gates' own charge is
        small beside these terms.
:Fix: The follower's NMOS-input half is given low-threshold loads (XMA3, XMA4). Dump then stays within
      +31 and -14 mV of vctrl at tt (+43 and -26 mV at ss_hot), and the cycle charge falls to +2.6, 0.0
      and -3.0 fC at tt. The sampler bench reads a lock point spread of 32.9 ps at tt, held voltage at
      the lock point 9.4 mV and Gm R +0.05%, so the steady term still misses.
:Run: scratch decks of the sampler with the iso_buffer and pulse_gen at zero input swing, vctrl held at
      0.3, 0.9 and 1.5 V, at tt, ss_hot and ff_cold; sampler bench at tt (signoff sim at 6c7f9c6).

13.6 Push and pull balanced by a replica and a servo
----------------------------------------------------

:Symptom: After note 13.5 the window current at zero held voltage still moves from +0.39 to -0.70 uA over
          vctrl 0.3 to 1.5 V at tt, and the lock point by 32.9 ps.
:Cause: The output devices' drain voltage is vctrl, while their references sit at fixed voltages, and a
        cascode does not fit in the 0.21 V left to the push source at ss_hot (note 2.25).
:Fix: A replica of the output stage at zero held voltage (two of each output device, with closed copies
      of the steering gates) and a servo that holds the replica's output at vctrl by trimming a sink on
      the pull node of both the replica and the sampler. Three forms failed before the one taken. A slow
      integrator with the replica gated by the pair's own drains settled at the operating point, where
      the held nodes are not charged and the pair is off, and could not recover within the bench's
      12 ns runs. A trim injected at the mirror node added the mirror's pole to the loop and rang at
      about 100 MHz. Replica devices drawn as one device with two fingers fell in other model bins and
      left 100 to 200 nA between the corners. Taken: the replica's gates are set by a copy of one side
      of the pair at zero held voltage (tail, pair device and diode load with its fine-trim fingers),
      which conducts at the operating point, every replica device is a separate copy of its output
      device, and the servo integrates on 1 pF with a 17 kohm zero and 100 fF on the replica output.
      With DC inputs the window current at zero held voltage is within 52 nA at every corner over 0.3 to
      1.5 V, and a 50 mV step of vctrl settles in about 25 ns without ringing. The sampler bench reads a
      lock point spread of 1.9, 5.3 and 1.3 ps at tt, ss_hot and ff_cold, and a held voltage at the lock
      point of -13.9, -36.7 and -2.7 mV, so ss_hot still misses the 20 mV. Gm R reads +0.35%, +8.5% and
      -5.3%, Gm at codes 0 and 31 is unchanged within 0.02 uA/V at tt and ss_hot and 0.05 at ff_cold,
      and the current into vctrl with samp_en low is 0.018, 0.068 and 0.028 nA. The sampler takes 0.30
      mW at tt instead of 0.22, and the bench about 11 CPU minutes a corner on this machine instead of 7.
:Run: scratch decks as in note 13.5, with vctrl steps; sampler bench at tt, ss_hot and ff_cold (signoff
      sim at 92b9a21).

13.7 Held voltage at the lock point centred
-------------------------------------------

:Symptom: After note 13.6 the held voltage at the bench's lock point is -13.9, -36.7 and -2.7 mV at tt,
          ss_hot and ff_cold, and ss_hot misses the 20 mV.
:Cause: The window current at zero held voltage is within 52 nA with DC inputs, so the rest comes with
        the gm_en edges, with the pair still settling in the bench's first window after the operating
        point, and with the tracked input (note 13.3). It is negative at all three corners.
:Fix: The pull node's fixed source XMQ1 is drawn 4% wider than its replica half, which moves the window
      current at zero held voltage by +50, +60 and +43 nA at tt, ss_hot and ff_cold with DC inputs. The
      bench then reads a held voltage at the lock point of +5.2, -11.4 and +12.5 mV and a lock point
      spread of 2.1, 5.3 and 1.3 ps. Gm R reads +0.47%, +9.0% and -5.2%, so ss_hot moved 0.9% further
      past its 7% than before notes 13.5 to 13.7.
:Run: scratch operating points as in note 13.6; sampler bench at tt, ss_hot and ff_cold (signoff sim at
      abb837e).

13.8 Output replica and servo taken out of the loop
---------------------------------------------------

:Symptom: With the sampler of notes 13.5 to 13.7 the lock bench's settling run at ss_hot settled from
          46.4 ps without overshoot and more slowly than the loop model, which overshot by 6.3 ps, and
          the largest gap was 22.0% of the start against 20% (18.7 and 10.5% at tt and ff_cold). The runs
          on transistors alone agreed within 2.5, 6.2 and 9.7%, their held ratio read 0.918, 0.881 and
          0.891, the lock rows held (48, 31 and 49 settled cycles, 10 of 10 good cycles) and the model
          bench's rows were met (bandwidth 2.00, 1.61 and 1.66 MHz, phase margin 58.4, 60.1 and 55.2 deg).
          At the four crossings the lock point spread was 1.5 to 9.6 ps and the held voltage at the lock
          point within 11.3 mV, while Gm R read +6.8, -9.1, -10.7 and +9.4% at ss_cold, ff_hot, ss_rc_low
          and ff_rc_high.
:Cause: Not found. The model takes the sampler's Gm, held ratio and lock point from the sampler bench
        and holds no servo, and the settling run's response is slower than the model's at ss_hot with the
        servo as without it (19.0% before the model's C2 was mended, note 17.5).
:Fix: The sampler of 345fc97 is kept, with whose runs the model agrees within 20% at every corner (note
      17.5), and its lock point spread and held offset stay in the pending list. The replica and servo
      are to come back with a model of the settling run that agrees with it.
:Run: lock, model and sampler benches at tt, ss_hot and ff_cold (.ci/run at 347fc06, stopped after its
      specification check), sampler bench at the crossings (scripts/crossings.py at 347fc06).

14. Oscillator slope and swing sensing
======================================

14.1 Tuning slope of one varactor bias
--------------------------------------

:Symptom: With one gate bias the slope of band 3 at tt rises from 6 MHz/V at vctrl 0 V to 158 MHz/V at
          0.75 V and falls to 1.3 MHz/V at 1.8 V. Over 0.4 to 1.4 V its four 0.25 V segments read 81.7,
          151.6, 116.4 and 58.1 MHz/V, a spread of 48% about their mean.
:Cause: The MOS varactor steps from 4.3 to 22 fF a finger over about 0.5 V of gate-to-well voltage, with
        its midpoint near 0.25 V (0.32 V with the tank swing on the gate), so one bias puts a single
        bump of slope near 0.82 V.
:Fix: The varactor is split into three sections whose gates are biased from the taps of a resistor
      ladder on one diode, so that the bumps are staggered over the control range. The taps and the
      section sizes were chosen by summing shifted copies of the measured bump, and the total grew from
      34 to 44 fingers a side to keep the lowest band above 60 MHz/V. The attempts are listed below
      with the worst band's largest departure of a 0.25 V segment's slope from the band's mean over 0.4
      to 1.4 V.

      ==============================================  ========  ========  ========
      Taps at tt (V), fingers a side                  tt        ss_hot    ff_cold
      ==============================================  ========  ========  ========
      1: 0.80, 1.23, 1.60; 20, 6, 18                  7.2%      not run   not run
      2: 0.80, 1.22, 1.58; 20, 6, 18                  11.3%     17.6%     17.6%
      3: 0.76, 1.07, 1.48; 22, 4, 22 (hvt top)        19.2%     27.7%     not run
      4: 0.80, 1.21, 1.57; 20, 6, 18                  12.6%     20.0%     16.2%
      ==============================================  ========  ========  ========

      The steps move with the corner. At ss_hot the slope is highest below 0.65 V and falls above
      1.15 V, and at ff_cold it is lowest below 0.65 V and peaks at 0.9 to 1.15 V, so the sections'
      steps lie lower in vctrl when hot and higher when cold than the taps alone place them, while the
      taps themselves rise about 13% in their resistor part at ss_hot. A flat slope up to 1.4 V needs a
      step near 1.3 V, which is a top tap near 1.6 V, 0.2 V under vdd_osc at tt and without headroom at
      ss_hot (14.2). Attempt 3 lowered the top tap with an hvt section and lost both the slope and the
      range (range_high 2.5056 GHz at ss_hot). Not met: a tap set that tracks the step's temperature
      shift is still needed.
:Run: band 3 over 0 to 1.8 V in 0.1 V steps with the osc bench's settling aid (scratch run at 06f64d4);
      osc bench at tt (signoff sim, first ladder, not committed); osc bench at tt, ss_hot and ff_cold
      (signoff sim at f2a9806, 139054b and 642ba2f).

14.2 Pushing from the bias ladder
---------------------------------

:Symptom: Pushing was 9.0 MHz/V at tt with one bias. With the first ladder it was 33.6 MHz/V at tt, and
          with the second 23.6, 47.4 and 32.7 MHz/V at tt, ss_hot and ff_cold, against 30 MHz/V.
:Cause: The top tap sits about 0.2 V under vdd_osc. Fed from the pbias mirror (about 0.4 V of overdrive)
        the ladder's source was in triode, and the taps followed vdd_osc at 0.15, 0.38 and 0.57 V/V. A
        separate low-overdrive mirror cut that to 0.10, 0.23 and 0.35 V/V at tt, but the ladder current
        rises about 13% at ss_hot, which puts the top tap at 1.66 V under a 1.71 V supply (0.89 V/V).
:Fix: Attempt 3 scaled the ladder down to a 1.48 V top tap with an hvt top section and read 16.6 and
      17.5 MHz/V at tt and ss_hot, but lost the slope and range_high (14.1). Attempt 4 keeps the taps of
      attempt 2 and draws the ladder current through a 4 um mirror, so the taps follow vdd_osc at 0.08,
      0.19 and 0.28 V/V at tt (operating points). It reads 20.0, 43.7 and 27.4 MHz/V at tt, ss_hot and ff_cold. Not met at ss_hot.
:Run: operating points at vdd_osc +/- 50 mV (scratch decks at tt and ss_hot); osc bench at tt, ss_hot and
      ff_cold (signoff sim at f2a9806, 139054b and 642ba2f).

14.3 Peak comparator trip read at vs
------------------------------------

:Symptom: With the comparator moved to vs the osc bench printed no trip. At amplitude code 8 every
          plateau carries 0.89 to 1.22 V differential peak at vs, above the 0.75 V target, so amp_hi is
          high at every plateau and the trip is not bracketed.
:Cause: The bench loads vs with 50 fF a side, through which the buffer's gain is 1.05, against 0.775
        with the clocked sampler in the loop. The swing at vs in the bench is not the sampler's.
:Fix: The trip is read in its own run: the oscillator with stand-in loads and vs driven by an ideal sine
      at the nominal point's frequency and common mode, whose differential peak ramps from 0.6 to 0.9 V
      at 7.5 mV/ns. The comparator's output slews with a few microamperes, so a ramp at 13 mV/ns read
      0.79 V on the way up and had not fallen at 0.55 V on the way down. The followers are standard
      threshold, to bring the 1.1 to 1.25 V common mode of vs into the comparator's range, and the
      offset resistor was cut for a 0.75 V trip at tt. The trip still follows the corner, because the
      follower and replica drops and the comparator's offset move with it: 0.728, 0.858 and 0.647 V at
      tt, ss_hot and ff_cold (attempt 2) and 0.728, 0.858 and 0.648 V (attempt 4), against 0.75 V +/- 5%. Not met at
      ss_hot and ff_cold.
:Run: trip decks at tt (scratch runs); osc bench at tt, ss_hot and ff_cold (signoff sim at f2a9806 and
      642ba2f).

14.4 Osc bench time with seven points a band
--------------------------------------------

:Symptom: With seven vctrl points a band (58 plateaus against 26) the bench took 488 CPU seconds at tt.
:Cause: The continuous run grew from about 190 to 390 ns.
:Fix: Steps of 0.25 V or less settle in 2 ns with the aid (3.5 ns before), band steps in 4 ns, and a
      plateau is read over 2.5 ns (at least four periods). The trip run adds about 25 s. The bench took
      443, 426 and 474 CPU seconds at tt, ss_hot and ff_cold (attempt 2) and 503, 430 and 525 CPU seconds (attempt 4, on a machine loaded with about ten other runs),
      against about 7 minutes on this machine. The shorter settling was not checked against long unaided
      runs.
:Run: osc bench at tt, ss_hot and ff_cold (signoff sim at f2a9806 and 642ba2f).

14.5 Varactor load on vctrl
---------------------------

:Symptom: A small-signal run at the operating point (band 3, amplitude code 8) reads the oscillator's
          capacitance at vctrl as 1.82, 1.11 and 0.42 pF at 0.3, 0.9 and 1.5 V at tt, against 1.50, 0.77 and 0.30 pF
          with one bias.
:Cause: The varactor grew from 34 to 44 fingers a side to hold the lowest band's slope, and the
        staggered steps keep part of it accumulated at every vctrl.
:Fix: The fingers stay, because fewer would take band 0 toward the 60 MHz/V floor at ss_hot (68.2 MHz/V
      with 44 fingers) and the top band toward range_high (2.527 GHz at ss_hot). The drawn C2 was cut to
      1.14 pF, 2.5 pF less the 1.36 pF that the oscillator, sampler and pump put on vctrl at 0.9 V at tt,
      and the capacitance on vctrl then reads 3.15, 2.50 and 1.82 pF at 0.3, 0.9 and 1.5 V at tt.
:Run: small-signal decks of the oscillator at tt (scratch runs at 06f64d4 and 642ba2f); the fit's
      capacitance run on vctrl at tt, ss_hot and ff_cold before and after the new C2 (scratch runs at
      29b8b6b and b5a18ae).

14.6 Comparator trip below every amplitude code at ff_cold
----------------------------------------------------------

:Symptom: The model bench at ff_cold stopped in its fit: amp_hi stayed high at amplitude codes 0, 4 and 8,
          so the trip was not bracketed and the bench printed no row.
:Cause: With the comparator at vs the trip at ff_cold is 0.649 V differential peak, while code 0 already
        gives 0.672 V at the tank and 0.687 V at vs. No code brings the swing below the trip, so the
        amplitude search ends at code 0 above it.
:Fix: Where every code reads high, the fit measures the trip from the swept-sine run of the osc bench at
      the same vs common mode and frequency, and records the lowest code's amplitude as the search's floor.
      The loop gain takes the larger of the trip and the floor. The trip itself stays in the pending list
      (vco_amp_hi).
:Run: model bench at ff_cold (signoff sim at 29b8b6b, stopped in the fit; signoff sim at 2942c41, every
      model row met).

14.7 Held swing under the trim's at the cold corners
----------------------------------------------------

:Symptom: With the amplitude code that the search reaches on the transistor top level, the gain bench read
          1.40 MHz at N = 25 at ff_cold (band 4, code 0, 0.49 V differential peak at vs in lock) and
          1.18 MHz at ss, 1.71 V, -40 C (band 7, code 2, 0.37 V), against 1.5 MHz, while the model
          bench's loop gain had met the row at every corner.
:Cause: The trim table takes 0.75 V at vs. The search keeps the largest code under the peak comparator's
        trip, and that trip read 0.45 V at vs at ss, 1.71 V, -40 C, 0.56 V at ff_cold and 0.85 V at ff,
        1.89 V, 125 C. Its offset was the oscillator's constant-gm current across a high_po resistor,
        which rises with temperature, plus the followers' drop in their short conduction at each peak
        against a replica at their mean current density, and the followers sat on the common mode of vs.
        The model and gain benches took the trip itself as the swing, read with 50 fF on vs in place of
        the idle sampler, so they never saw the code step below it.
:Fix: The followers take vs through 8 x 8 um MIM capacitors onto gates that rest at vb. The offset is half
      the bias block's bandgap current, vref / R3, across a high_po resistor of R3's width, so it is vref
      times a resistor ratio at every corner. The replica runs at three times the followers' mean current
      density, which matches their pulsed drop within 10 mV over the corners, and the sinks are 4 um
      long. The trip at vs with the sampler idle then lies at 0.71 to 0.77 V at the three corners and the
      two crossings. The fit runs the search itself in band 4, and the loop-gain function follows the
      search in every band it judges.
:Run: gain bench at ff_cold and at ss_hot with the deck at -40 C (signoff sim at 83ace53); gain bench at
      tt, ss_hot, ff_cold, ss_hot at -40 C and ff_cold at 125 C on the new comparator, with the search's
      runs 50 ns long (signoff sim of the working tree before the runs were cut to 40 ns): searched
      bandwidth 1.83 to 2.09 MHz, phase margin 55.6 deg or more.

14.8 Comparator tail without headroom above the coupled gates
--------------------------------------------------------------

:Symptom: With vb at two thirds of vdd_osc, the swept trip run at tt saw amp_hi rise only 26 mV past the
          comparator's balance and stay high 27 mV below it on the way down, and the osc bench read the
          trip at 0.837 V where the search bracketed it at 0.74 V.
:Cause: The coupled gates put pkd and rc at 0.55 to 0.95 V, and the standard-threshold PMOS pair needed
        about 1.1 V of source-gate voltage, so the tail source sat at 1.66 to 1.70 V under a 1.8 V supply
        and starved the pair.
:Fix: vb is 0.55 of vdd_osc, the pair is low-threshold and its tail carries about 13 uA. A second stage
      matched to the mirror load replaces the first inverter, which cut the comparator's offset from 1.5
      to 7.5 mV to 0.3 to 1.3 mV in a DC sweep over the corners at 0.45 to 0.6 V of input common mode. The tail source now sits 0.5 to 0.8 V
      under the supply. The swept run ramps up and back down and takes the trip midway between the two
      edges, so the remaining lag of the followers cancels (0.727 V at tt).
:Run: swept trip runs at tt and the corners and DC sweeps of the comparator alone (scratch runs); osc
      bench at tt (signoff sim of the working tree).

14.9 Comparator invalid for microseconds after en
--------------------------------------------------

:Symptom: In a cold start of the logic on the transistor top level with the bias block starting from en
          low, the first amplitude search read amp_hi high at every trial at ss, 1.71 V, -40 C (codes
          8, 4, 2 and 1 at 0.58 to 0.28 V differential peak at vs) and ended on code 0, with 0.25 V at
          vs; the prescaler then gave no divided edge in the bank search's first count window against
          236 tank cycles. At tt the trial at code 4 read high at 0.62 V and the search ended on code 3
          (0.59 V). The search and gain benches passed, because they start each code from an operating
          point with the bias settled.
:Cause: The comparator's offset and replica sinks take half the bias block's bandgap current, and until
        it flows the held peak is not dropped, so amp_hi reads high whatever the swing. With both inputs
        of the bandgap amplifier at 0 V after en, only the mirror's mismatch moves its output, so the
        bandgap current reached 90% of its value 0.93 us after en at tt and 4.0 us at ss, 1.71 V, -40 C,
        where the sequence samples amp_hi first 460 ns after en.
:Fix: A start-up branch in the bias block pours 20 uA from the constant-gm core into the bandgap
      amplifier's output until a half-width copy of the branch sources outpulls a small core-mirrored
      sink, which happens at about a third of the branch current; the amplifier settles the rest. The
      comparator's sink current is within 3% of its value 184 to 375 ns after en at the three corners
      and the two crossings, with the same settled currents as before. Its first overshoot drives vref
      past 1.5 V and holds the ladder's top at the supply until the ladder amplifier recovers, which
      moves tap 3's settling after en (pending bias_ladder_start). A start-up path that clamped the
      amplifier output to a diode replica had no overshoot but held the bandgap at a third of its
      current at some corners, and was dropped.
:Run: cold_start bench (signoff sim) at tt and ss, 1.71 V, -40 C on acd42bc: 1 and 4 wrong decisions,
      count error 0.19 and 14.75 edges; with the fix at tt, ss_hot, ff_cold and the two crossings:
      no wrong decision, searches ending on codes 4 to 12 with 0.73 to 0.78 V at vs, count error at
      most 0.5 edges (signoff sim of the circuit and deck of a85ffaf). Bias block alone from en at the
      five corners (scratch runs).

15. Calibration path, ladder and pump enable
============================================

15.1 Complementary buffer too slow for the 34.5 pF load
--------------------------------------------------------

:Symptom: A rail-to-rail buffer of two five-transistor halves with 200 uA tails (about 1 mW) settled
          vctrl to 1 mV of its final value in 234 ns at tt and 326 ns at ss_hot for a move from 0.3 to
          1.5 V, with vcal driven by an ideal source, and stopped 70 to 140 mV short at 1.5 and 1.6 V.
:Cause: The pairs had about 1 mS of gm at the ends of the range, a settling time constant of 36 ns on
        34.5 pF, and at the top the PMOS mirror and the NMOS input device left their saturation.
:Fix: LVT input pairs and mirrors, tails set at sixteen times a constant-gm core (so that gm follows R
      and not the corner), which gave 150, 180 and 118 ns at tt, ss_hot and ff_cold with the ideal source.
      In the loop_filter bench, with the ladder behind vcal, the same buffer took 340 ns at tt, because
      its large pairs loaded the tap with about 1 pF and more while slewing. The buffer was then rebuilt
      as a symmetric OTA whose small pairs are mirrored eight times to the output (note 15.3).
:Run: scratch decks of the buffer alone at tt, ss_hot and ff_cold; loop_filter bench at tt (signoff sim
      of the working copy before 9ea5a57).

15.2 Ladder loop rang and every code change moved the taps
----------------------------------------------------------

:Symptom: In the loop_filter bench at tt, tap 6 swung between 1.33 and 1.62 V before the first code change,
          and a change from code 3 to code 0 lifted tap 0 to 0.76 V and tap 2 to 0.97 V.
:Cause: The first ladder loop drove the top of a 160 kohm ladder through an 8:1 PMOS mirror, which put its
        unity gain near 100 MHz, above the ladder's own pole. It also sensed tap 2 of the same ladder, so the
        charge that vcal takes from a tap at a code change went into the loop's integrator and moved the
        whole ladder for microseconds.
:Fix: A flipped voltage follower drives the top of the ladder, a separate divider that nothing else loads
      gives the loop its sense voltage, and the tapped ladder carries 40 uA. The taps then recover from a
      code change within tens of nanoseconds. The follower's PMOS in its own well gave a forward-biased
      drain while en was low (73.7 uA off current), so it keeps its bulk at vdd, and the pump reference
      pair, which the divider at 0 V turns on while en is low, got a switch in its mirror foot.
:Run: loop_filter bench at tt (signoff sim of the working copy before 9ea5a57); bias bench at tt before and
      after (signoff sim); bias deck with en low (scratch).

15.3 C1 charged through two gates in series
-------------------------------------------

:Symptom: With the symmetric OTA, a move from 0.3 to 0.9 V at ss_hot left a tail with a 28 ns time constant
          and took 161 ns.
:Cause: C1 charged through the output gate and the gate that shorts R, in series, about 0.8 kohm at
        mid-rail at 125 C.
:Fix: C1 takes its own wide gate from the buffer output, beside the gate to vctrl. The same move takes 63 ns.
:Run: scratch decks of the filter at tt, ss_hot and ff_cold.

15.4 Moves to tap 7 slower than 20 cycles
-----------------------------------------

:Symptom: The move from tap 0 to tap 7 (0.3 to 1.6 V) settled in 228 ns at tt and 207 ns at ff_cold against
          200 ns, and 181 ns at ss_hot, while the buffer alone, driven from an ideal source, made the same move
          in 108 ns.
:Cause: Tap 7 is the follower's own node. The charge that vcal takes at the code change pulled it down to
        0.88 V for a few nanoseconds, and the ladder amplifier integrated that dip into its gate, so the whole
        ladder came back with the amplifier's time constant of about 100 ns.
:Fix: A 4 pF capacitor on the ladder top holds it through the code change. A ladder amplifier nine times
      slower did as well for the move (119 ns at tt) but left tap 0 34 mV and tap 1 50 mV high at the bias
      bench's first readings, 5.8 and 8.8 us after en, and was withdrawn. The move now takes 132, 154 and 143 ns at tt, ss_hot and ff_cold.
:Run: loop_filter bench at tt, ss_hot and ff_cold before (signoff sim at aec45e5) and after (signoff sim at
      a400e6d); the slower amplifier in the loop_filter and bias benches (signoff sim at 5be2a99); the bench
      deck at ff_cold with the taps saved (scratch).

15.5 Ladder start after en
--------------------------

:Symptom: After en rises, tap 3 overshoots to 1.00 V, falls to 0.73 V and settles to 1 mV of 0.9 V only
          1.62, 1.43 and 1.41 us later at tt, ss_hot and ff_cold. The start-up table holds vctrl at tap 3
          for the bank search from the 96th reference cycle, and its first count ends about 1.2 us after en.
:Cause: The ladder loop waits for the bandgap and the constant-gm core, then slews its gate capacitor, and
        its second pole (the follower and the ladder) leaves it underdamped.
:Fix: Not done. The pending item bias_ladder_start keeps the figure.
:Run: transient of the bias block alone from en at tt, ss_hot and ff_cold (scratch, a400e6d).

15.6 Calibration path at the crossings
--------------------------------------

:Symptom: At ss_cold (ss, 1.71 V, -40 C) moves that end at tap 3 take 305 and 382 ns against 200 ns, and the
          buffer draws 0.60 mW while calibrating. At ff_hot (ff, 1.71 V, 125 C) every move settles within
          113 ns, but with the path off the leakage into vctrl is 12.8 nA at 0.3 V against 1 nA, and the
          filter draws 1.9 uA.
:Cause: Not confirmed. At ss_cold both input pairs run short of headroom near 0.9 V at 1.71 V, so the gm of
        the buffer dips at mid-range. At ff_hot the wide LVT devices of the buffer and of the output gates
        leak below threshold.
:Fix: Not done. The pending item loop_filter_calibration keeps both figures.
:Run: loop_filter bench at ss_cold and ff_hot (scripts/crossings.py at 6785445).

16. Crossings of the prescaler and the PFD
==========================================

16.1 Squarer without gain at ss_cold
------------------------------------

:Symptom: At ss, 1.71 V, -40 C the squarer passed no clock at 2.5 GHz (note 8.1), and the prescaler bench
          with its deck at -40 C at ss_hot was voided with no div_c edge after 20 ns.
:Cause: A standard-threshold inverter of the squarer draws only 2.2 uA at its trip point at ss_cold
        against 21.8 uA at tt (W = 0.84 / 1.68 um, operating point of one self-biased inverter), so the
        class-A stages work in weak inversion and their gain falls below one near 2.5 GHz. Low-threshold
        NMOS alone raised it to 4.0 uA, as the PMOS still set the current.
:Fix: The self-biased stage and the two stages behind it use nfet_01v8_lvt and pfet_01v8_lvt (the
      latter at its shortest length, 0.35 um), which draw 19.8 uA at the trip point at ss_cold. Stage 1
      is 1.68 / 0.84 um and stages 2 and 3 are 2.52 / 1.26 um, and stage 4 grew to 3.36 / 1.68 um so that
      ckn reaches the rails at 3 GHz. Four variants came first. Each stage AC coupled and self-biased
      with its own capacitor and resistor lost more gain to the coupling than it won, so the chain stopped
      at 3 GHz at ss_cold and ss_hot. Low-threshold NMOS in stages 1 to 3 divided at 2.5 GHz but at
      3.0 GHz the third stage settled below the trip point of the fourth, a standard one. Low-threshold
      devices in all five stages slowed the full-swing stages, whose 0.35 um PMOS carry three times the
      gate capacitance, and ckp no longer reached the rails at 3 GHz. The low-threshold stages with the
      original widths passed the squarer at 3.0 GHz but the chain divided by 24 at 2.6 GHz at ss_cold.
:Run: prescaler bench at ss_hot with the deck at -40 C (signoff sim at 06f64d4 and 159bbdf);
      scratch decks of the prescaler bench's stimulus at 2.4 to 3.5 GHz at ss_cold, ss_hot, tt and
      ff_cold, and operating points of one self-biased inverter at five corners.

16.2 Division fails above 2.6 GHz at ss
----------------------------------------

:Symptom: With the new squarer the prescaler divides by 25 at 2.4 and 2.5 GHz at ss_cold, but div_c stops
          at 2.7 and 3.0 GHz. At ss_hot it divides by 26 at 2.7 GHz and stops at 3.0 GHz. ckp and ckn swing
          from rail to rail at 3.0 GHz at both temperatures.
:Cause: The first divide-by-2/3 cell misses the swallow cycle (the fourth cell then counts 24 input
        cycles, scratch deck at ss_cold, 2.7 and 3.0 GHz), and at 3.0 GHz no div_c edge follows at
        all. This is the first-cell limit of the prescaler_speed item, now seen at -40 C as well.
:Fix: Not done. Low-threshold NMOS in every divider cell and retiming flop brought 2.7 GHz at ss_cold
      to 25 but left 3.0 GHz at 24 at ss_cold and ss_hot. The swallow path of the first cell (its modout
      rise, a PMOS) needs redesign.
:Run: prescaler bench at tt, ss_hot and ff_cold and at ss_hot with the deck at -40 C (signoff sim at
      159bbdf); scratch decks with standard and low-threshold divider cells at 2.5 to 3.0 GHz.

16.3 Prescaler power after the squarer change
---------------------------------------------

:Symptom: The prescaler draws 3.49 mW at tt against 3.18 mW before and the 3.0 mW budget.
:Cause: The low-threshold stages carry more class-A current at tt. Per supply branch at tt (both halves,
        scratch deck), stage 1 went from 61 to 118 uA, stage 2 from 87 to 156 uA, stage 3 from 105 to
        140 uA and stage 4 from 129 to 139 uA. The clock drivers (372 uA) and the divider are unchanged.
:Fix: Not done. The original widths on low-threshold devices cost only 0.08 mW but broke division at
      2.6 GHz at ss_cold (note 16.1), and the division at ss_cold comes first.
:Run: prescaler bench at tt (signoff sim at 159bbdf); scratch deck with each squarer stage on its own
      supply at tt.

16.4 Near flag lost to its own hold time
----------------------------------------

:Symptom: near was never set in the 73 cycles of the pfd_dz bench at ff, 1.71 V, 125 C (note 8.2).
          Near the centre it rose to only 0.76 V in the plain detector.
:Cause: The near flop samples first at the rise of both, but first is the NAND of the same two inputs as
        the reset NOR and rises right after both. Its input stage kept pulling x low while both was high,
        so the flop had a hold race on every cycle, and at ff_hot first won it. A first fix held x by an
        NMOS gated by rst_b under the first NMOS, but the 5 fF on the node between them then shared charge
        with x, and near rose over several cycles (window 44.7 / 88.1 ps at tt, 34.5 / 111.9 ps at
        ss_hot in the pfd_dz bench on that version, not committed).
:Fix: The rst_b NMOS sits on the x side and the first NMOS on the rail side, so x is held while rst_b
      is low and shares no charge. first's pull-ups grew from 0.42 to 0.8 um to bring the wider window
      back to about 100 ps. The window is now 87.8 / 98.2 ps at tt, 127.3 / 128.3 ps at ss_hot,
      76.0 / 64.5 ps at ff_cold and 92.5 / 93.8 ps at ff_hot (early / late).
:Run: pfd_dz bench at ff_cold with the deck at 125 C and 1.71 V (signoff sim at 06f64d4 and 159bbdf); a
      scratch deck of one detector and the bench's vernier clocks at tt, ss_hot, ff_cold and ff_hot.

16.5 Late dead-zone edge past 300 ps at tt after the squarer change
-------------------------------------------------------------------

:Symptom: After the squarer change the late dead-zone half-width read 302.4 ps at tt and 301.5 ps at
          ss_hot against 250 to 300 ps, and t_d read 102.5 ps at ss_hot against 100 ps.
:Cause: The late tap came 11 to 15 ps later than the early one at every corner (t_d 76.4 / 87.2 ps at
        tt and 94.9 / 110.1 ps at ss_hot, early / late), so the late gap and the late half-width were
        the longer ones.
:Fix: The last two inverters of the late tap delay are 3.36 / 1.68 um instead of 2.52 / 1.26 um. t_d is
      now 76.4 / 78.9 ps at tt, 94.9 / 99.1 ps at ss_hot and 59.4 / 63.8 ps at ff_cold, and the late
      half-width 292.0, 292.6 and 259.7 ps.
:Run: prescaler and pfd_dz benches at tt, ss_hot and ff_cold (signoff sim at e61fbc0 and 159bbdf); a
      scratch deck of the prescaler bench's stimulus that prints both tap steps.

16.6 Centre offset at ss_cold
-----------------------------

:Symptom: With the prescaler dividing at ss, 1.71 V, -40 C the pfd_dz bench runs there for the first
          time. It reads a centre offset of 79.2 ps against 50 ps and a late half-width of 317.9 ps
          against 300 ps (early 250.2 ps). The near window is 100.5 / 122.5 ps.
:Cause: The reference replica is a chain of standard-threshold inverters, while the first three squarer
        stages are now low-threshold devices. At ss_cold the replica takes 856 ps and the divider's clock
        path 777 ps. Over the other corners the two differ by -44 to +30 ps (ff_hot to ss_hot). The
        bench also takes its tap gaps from the first divided edges, 336 / 293 ps at ss_cold, where the
        prescaler bench reads 265 / 279 ps after 20 ns, so the edges there may still carry the squarer's
        start.
:Fix: Not done. Low-threshold devices in the replica's first stages would follow the squarer at -40 C,
      but they would also speed up the replica at ff_hot, where the offset is already -44 ps.
:Run: pfd_dz bench at ss_hot with the deck at -40 C, and at tt, ss_hot, ff_cold and ff_hot (signoff sim
      at 159bbdf).

16.7 No operating point for the fit's dead-zone deck at ss_hot
-----------------------------------------------------------------

:Symptom: After the squarer's gain stages moved to low-threshold devices, the model bench at ss_hot stopped
          in its dead-zone measurement: gmin and source stepping failed (singular matrix at the squarer's
          input node) and ngspice fell back to its transient operating point, which ignores the .ic holds.
:Cause: The holds put the squarer's outputs at 1.0 and 0.8 V, which were a few tens of millivolts either
        side of the trip point of the earlier stages. The low-threshold stages trip lower, so 1.0 V lay far
        from the new trip and the chain behind it had no converging start at ss_hot.
:Fix: The holds are 0.9 and 0.85 V in every deck with the prescaler (the library's holds, the prescaler
      and pfd_dz benches). The dead-zone deck's start then converges at tt, ss_hot and ff_cold.
:Run: model bench at ss_hot (signoff sim at 29b8b6b, stopped in the fit); the dead-zone deck's start with
      both holds at the three corners (scratch runs); model bench at ss_hot (signoff sim at 2942c41).

17. Logic, model and bench structure
====================================

17.1 Kvco count pair on a ladder without a tap at 0.9 V
-------------------------------------------------------

:Symptom: The Kvco walk started at tap 3 of the 0.17 V ladder (0.81 V) and jumped one to four taps
          toward the target, then went on a tap a count. A lock at 0.78 V (ss_hot, N = 24) needed a
          third count, and the retry case of the sequencer self-check ended calibration after 4234
          cycles (42.3 us) against the 20 us of a cold start.
:Cause: 0.6 V was four taps of 0.17 V, so no pair about 0.9 V could start from tap 3, and a jump
        sized for the lowest slope fell short at steep ones. The retry repeated the whole walk.
:Fix: The ladder steps 0.2 V from 0.3 V, so tap 3 is 0.9 V. The second count is at tap 6 when the
      first lies at or below the target and at tap 0 otherwise. A missed pair takes the neighbouring
      band with one 64-cycle check at tap 3 and the first band's step scaled by (f_new / f_old)^3 to
      first order. The trims and the preset are set in the cycle after the last count. Calibration
      ends after 1536 to 1538 cycles with the pair and 1629 with the retry. The logic bench's cases
      with the lock 2 counts above and below 0.9 V count taps 3 and 6 and taps 3 and 0 and lock after
      17.12 and 17.22 us (loop model, tt, budget calibration path).
:Run: sequencer self-check and trim table check (pytest, Icarus); logic bench (signoff sim, see the
      logic description for the commit).

17.2 Trim table centred by a proportional product
-------------------------------------------------

:Symptom: The table held K_ss Kvco at 1.25 uA/rad x 80 MHz/V, a product scaled from the crossover of
          the loop budget. With the model bench's tt filter and C2 taken on vctrl at 0.9 V (3.52 pF)
          the loop-gain function gives 2.03 MHz for it, not 2.1 MHz, and the product that gives 2.1 MHz
          is 103.9 at tt, 88.5 at ss_hot and 121.6 at ff_cold (uA/rad x MHz/V).
:Cause: The closed-loop bandwidth is not proportional to the loop gain, and the wells' share of C2
        moves the pole.
:Fix: The product is solved with the loop-gain function for each fit record and the table takes the
      geometric mean (103.8), by one command from the records (scripts/trim_table.py --fit). Over 60 to
      150 MHz/V the table asks for Gm of 2.21 to 5.52 uA/V and Icp of 104 to 272 uA at N = 24 and 25.
      The codes reach 2.96 to 6.21 uA/V and 117.7 to 275.1 uA, so Gm clips above 112 MHz/V and Icp
      above 133 MHz/V at N = 24. The sampler's Gm range must move down by about 25% before the next
      re-centring (signoff/pending, trim_table_range).
:Run: scripts/trim_table.py on the model bench fits of the CI run at ff8f82c with c2_at_vctrl added
      (dentil.vctrl_load at each corner's process, supply and temperature, the filter's own C2 taken
      from each record, schematic).

17.3 Phase margin with C2 taken on vctrl
----------------------------------------

:Symptom: With C2 taken as the capacitance on vctrl at each accepted lock voltage, the worst phase
          margin of the kept bands falls from 57.79 to 51.48 degrees at tt, from 55.29 to 49.36 at
          ss_hot (band 3, N = 23, 0.718 V) and from 55.21 to 49.73 at ff_cold (band 3, N = 25,
          0.896 V), against 50. The gain
          bench reads 50.69 degrees at tt (band 3, N = 24, 0.795 V) and 49.85 degrees at ff_cold
          (band 3, N = 25, 0.896 V, where its bandwidth is 1.50 MHz).
:Cause: The varactor wells, the pump and the sampler add 1.02 pF at 0.9 V and 1.69 pF at 0.3 V at tt
        beside the 2.5 pF drawn (4.19, 3.52 and 3.05 pF in all at 0.3, 0.9 and 1.5 V at tt, 4.32 to
        3.07 pF at ff_cold), so the pole falls from 4.9 to about 3.6 MHz.
:Fix: None in the logic or the model. The drawn C2 was reduced to 1.14 pF, 2.5 pF less the blocks'
      share at 0.9 V with the staggered varactor (note 14.5), and the table was re-centred on the new
      fits. The worst margin is then 58.6, 60.3 and 54.0 degrees at tt, ss_hot and ff_cold.
:Run: dentil.loop on the model bench fits at ff8f82c with the 0.2 V ladder, drawn C2 against
      c2_at_vctrl (scratch evaluation); gain bench at tt and ff_cold (signoff sim at a5b1f48,
      schematic); model bench at tt, ss_hot and ff_cold (signoff sim at b5a18ae and 2942c41).

17.4 Calibration path of the present filter cannot be fitted
------------------------------------------------------------

:Symptom: The fit's calibration run (bias ladder and filter with cal_en high, 1.02 pF of block load,
          vcal stepped every 400 ns) ends with vctrl 160 mV short of tap 6 and 345 mV short of tap 7
          at tt, so the reading refuses the run and the model has no path to take.
:Cause: The switch is one NMOS device without a buffer (design review H3). The model's ideal 100 ohm
        switch hid it.
:Fix: The model takes the time constant, slew and static tap voltages from the fit and has no ideal
      switch, so a fit of the NMOS switch fails. The logic bench's hand-written record holds the
      budget of the buffered path (25 ns, 15 V/us, no static error) and says so. With the buffered
      path of the filter (notes 15.1 to 15.4) the fit reads a 12.3 ns time constant, 20.1 V/us and a
      settling of 123 ns at tt, and the model bench prints every row.
:Run: dentil.vctrl_load calibration run at tt on the present circuits (scratch run); the model bench at
      tt stops at the same reading after its other block measurements (signoff sim at 5e020c1); model
      bench at tt (signoff sim at b5a18ae).

17.5 Model agreement measured on a small start at ff_cold
---------------------------------------------------------

:Symptom: The lock bench at ff_cold printed step_error_pct 21.28% against 20% (19.9% for the run on
          transistors alone, 18.3 and 18.0% at tt and ss_hot).
:Cause: Not the small start, because the gap was 18 to 21% of the start at every corner whether the start
        was 6, 22 or 62 ps. Two inputs of the model differed from the runs it was compared with. The
        settling run's fitted oscillator puts no varactor on vctrl, so its loop has 1.2 to 1.5 pF on
        vctrl, but the model took the 2.3 to 2.5 pF that vctrl carries with the transistor oscillator.
        With that C2 its second pole sat lower, and it overshot by 15% where the run settled without
        overshoot. The run on
        transistors alone gave the model a start frequency counted from oscillator crossings over the
        period before the release. That window takes the sampler's kick at trk once, and it read 0.15 and
        0.22 MHz low at tt and ff_cold, which the model turned into a phase that kept rising for two
        cycles while the run's fell.
:Fix: The model of the settling run takes the capacitance on vctrl measured without the oscillator (its
      tank nodes held at the fitted common mode), and the model of the run on transistors alone takes the
      start frequency from the sampled phase's move over the reference cycle before the first counted
      one. Recomputed from the runs of the CI run at 0eec639, the settling run's gap falls to 15.2, 17.7
      and 18.0% and the transistor run's to 7.0, 1.3 and 7.7% at tt, ss_hot and ff_cold.
:Run: lock bench at tt, ss_hot and ff_cold (.ci/run at 7c9af0d), the model runs repeated on its run
      folders, and the lock bench at ff_cold after the fix (signoff sim at f4e7fd7, schematic), which
      read 18.0% for the settling run and 7.7% for the run on transistors alone.

17.6 PFD-only run drifts toward a late lock point
-------------------------------------------------

:Symptom: The run of PFD-only mode on transistors alone (sampler off, dead zone off, ten cycles)
          counted 25 oscillator periods in every cycle and raised no pump_act, but the PFD phase error
          (div_c rise less the PFD's delayed reference) grew from 50.0 to 67.5 ps. Its peak over the
          last five cycles was 11.1 ps above that over the first five, against the 5 ps that the bench
          allows.
:Cause: The pump gives less charge on up than on dn for pulses of the same width. Across the pump
        pulses vctrl stepped -2.70 to -1.47 mV while up outlasted dn by 58 to 75 ps, so the net charge
        of a cycle is zero only at about 95 ps of up excess (about 15 fC at cp_trim 11, a PFD phase
        error near 87 ps). The charge_pump bench shows the same imbalance at code 16, with 380.1 fC up,
        396.3 fC dn and -16.6 fC with both on for 2 ns pulses. In PFD-only mode the loop therefore
        locks with the divider late, and a run started 50 ps late moves toward that point. A run of
        40 cycles held it, peaking at 89.4 ps in cycle 36 and ending at 89.3 ps, with no count error
        and no pump_act.
:Fix: Not done. The pump's up and dn edges must be balanced so that equal pulses leave no net charge.
:Run: make lock-pfd at tt at 11eef96 and the vctrl steps of its waveforms (scratch); the same bench
      with 40 cycles at 79169b8; charge_pump bench at tt (signoff sim at 79169b8).

18. Pulse generator
===================

18.1 Comparator decision moved with the held ramp voltage
---------------------------------------------------------

:Symptom: In the first period-referenced window, with an NMOS pair on a PMOS mirror load, the
          comparator output passed mid-supply 8 ps before, 102 ps after and 162 ps before the two
          ramps met at tt, ss_hot and ff_cold. The duty read 0.444, 0.436 and 0.458.
:Cause: The held ramp p1 ends near 1.0 V at ss_hot and 1.5 V at ff_cold. With a mirror load the two
        pair drains sit at different voltages, and at ff_cold the tail current pulled the diode side
        down to 0.43 V, so both pair devices were in triode and balanced away from equal gates. At
        ss_hot the low common mode starved the tail and slowed the decision.
:Fix: Both pair drains sit on diode loads and the output is taken through mirrors, so the pair stays
      symmetric over the span of p1. The pair is low threshold, and the tail is 0.35 um long and is
      armed only from the falling edge of ref_ck until gm_en rises.
:Run: pulse_gen bench at tt, ss_hot and ff_cold on scratch copies of the schematic with 5 fF on every
      inner net (signoff sim, before 1537f75).

18.2 Window never opened after a start with p1 at vdd
-----------------------------------------------------

:Symptom: A variant of the schematic printed no gm_en edge at any corner, and p1 read vdd at the falling
          edge of ref_ck.
:Cause: p1 was cleared only inside the window. An operating point that left p1 at vdd kept p2 from ever
        passing it, so the window never opened and p1 was never cleared.
:Fix: XM37 and XM38 also clear p1 from the rising edge of a until b follows, in every cycle. The
      debugging deck starts with p1 at vdd, and the window opens in the first full cycle.
:Run: pulse_gen bench at tt, ss_hot and ff_cold on scratch copies of the schematic (signoff sim, before
      1537f75).

18.3 Routes of the first drawn ratio cell
-----------------------------------------

:Symptom: The first drawn cell of the ratio design read 0.4268, 0.4255 and 0.4078 at tt, ss_hot and
          ff_cold, and 0.225 mW at tt, where the schematic with 5 fF estimates had read 0.4408, 0.4398
          and 0.4334.
:Cause: The cell was 93 um wide, with one column a device and the track delay's resistor and capacitor
        60 um from the inverters that they drive. It held 213 fF of wiring. The window ramp p2 carried
        10.3 fF of route against about 12 fF of C3, and each comparator node 6 to 13 fF.
:Fix: A tighter column pitch, the comparator pair beside the ramp passives, the track delay beside the
      track inverters, the ramp capacitors and resistor heads on the lowest tracks, and C2 and C3
      re-centred on the extraction (11 x 11 um and 2.35 x 2.35 um). The cell now reads 0.4420, 0.4370
      and 0.4357 with 0.195 mW at tt and 167 fF of wiring, and p2 carries 5.1 fF of route. Note that
      the route is still about a third of p2: the schematic without wire loads reads 0.4600, 0.4548
      and 0.4588, and the duty moves by about 0.002 for each femtofarad added to p2.
:Run: signoff run on signoff/pulse_gen.toml (extracted) on scratch layouts between 1537f75 and 4f54cd9,
      and at 4f54cd9; signoff sim --schematic at 4f54cd9.

18.4 Track edge settling after the start
----------------------------------------

:Symptom: With the window of note 18.1 in the loop, the lock bench at ss_hot stopped at its start check:
          the trk period departed 3.3 ps from the reference period in the settling run and 3.4 ps in the
          run on transistors alone, against 1 ps. The loop itself held (35 of 60 settling cycles, 10 of 10
          good cycles, model gap 15.3%), and tt read 0.27 ps. At ff_cold the same loop held 45 cycles
          and 10 of 10, but the model's gap to the settling run was 28.0% against 20%, which was not
          traced.
:Cause: trk lags ref_ck by 1344.5, 1341.2 and then 1341.0 ps over the first three cycles. The loop starts
        with `uic` from the detector half's operating point, in which the ramp nodes p1 and p2 sit at
        their DC values, and the input buffer node a, which drives the track path, also drives the ramp
        switches and the comparator's clear devices, whose drains swing as the ramps reach their
        periodic state.
:Fix: Not done. The loop keeps the earlier pulse generator, whose guards are RC delays, drawn at
      9f23712. The ramp circuits need a driver of their own, apart from the track path.
:Run: lock bench at tt, ss_hot and ff_cold with the drawn pulse generator of 4f54cd9 and the
      isolation buffer of 5baf718 (signoff sim at fe4b207); trk edges read from the settling run's
      waveforms at ss_hot.

18.5 Ramp driver apart from the track path
------------------------------------------

:Symptom: The ratio window of note 18.4, first given a ramp driver of its own with the input buffer's
          sizes, read a gm_en duty of 0.4368, 0.4321 and 0.4293 at tt, ss_hot and ff_cold on its
          extraction, and guards to trk of 0.520 / 0.125 ns, 0.556 / 0.095 ns and 0.621 / 0.098 ns.
:Cause: Without the ramp switches and clears, node a drives only the first track inverter and a short
        route, so trk came 190 ps earlier (772 ps after ref_ck at tt against 964 ps). The new node ar
        carried less load than a had, so the window also closed earlier.
:Fix: A second inverter pair from ref_ck (nar, ar) drives the ramp switches, the p2d inverter, the
      comparator tail and the clears of cmp and p1, and a small copy of nb (nbr) drives XM38. The track
      path then loads only inverter gates whose outputs swing from rail to rail in every cycle. The ar
      inverter is 0.6 / 1.5 um to keep the window end, XC1 grows to 4.3 x 4.3 um to restore the trk delay,
      and XC3 shrinks to 2.2 x 2.2 um to re-centre the duty. The extraction reads a duty of 0.4429,
      0.4366 and 0.4369, guards of 0.282 / 0.302 ns, 0.249 / 0.316 ns and 0.431 / 0.224 ns, 0.213 mW at
      tt and 183 fF of wiring. In the lock bench the trk period departs at most 0.48 ps from the
      reference period (0.48 / 0.48 ps at ss_hot, 0.04 / 0.16 ps at tt and 0.05 / 0.23 ps at ff_cold in the
      settling run and the run on transistors alone), where note 18.4 found 3.3 and 3.4 ps at ss_hot.
      The loop holds 41, 30 and 39 of 60 settling cycles at tt, ss_hot and ff_cold.
      Note that the guards at ff_cold remain apart. The window start holds a fixed part, the ratio of
      the period, while the trk delay scales with the gates. A larger XC1 scales with the corners more
      than the gates do, so no size of it balances the guards at all three corners.
:Run: signoff run on signoff/pulse_gen.toml at ae07f91, the first attempt on a scratch layout before it;
      lock bench at ss_hot (signoff sim at ae07f91) and at tt and ff_cold (signoff sim at 44aedbc, whose
      cell differs only by a label).

18.6 Good cycles at ff_cold with the ratio window
-------------------------------------------------

:Symptom: With the cell of note 18.5 in the loop, the lock bench's run on transistors alone at ff_cold
          counted 1 good cycle of 10, and the model's gap to it read 31.4%. The loop itself converged,
          from 31.0 ps to 8.0 ps of offset, and the settling run held 39 cycles. The earlier cell, whose
          guards are RC delays, counted 10 of 10 in the same bench (gap 30.9%).
:Cause: Cycles 7 and 8 stepped 2.06 and 2.22 times the expected step, against at most twice. Over the
        ten cycles the step follows 0.068 mV/ps of offset in both runs, but holds a constant part of
        0.82 mV with the ratio window against 0.65 mV with the RC guards. The source of that part was
        not traced. At ff_cold the ratio window is shorter (duty 0.437 against 0.453) and opens later
        after trk falls (0.431 against 0.237 ns), so a longer window does not explain it.
:Fix: Not made. The loop keeps the cell whose guards are RC delays (pending pulse_gen_duty_centre).
:Run: lock bench at ff_cold (signoff sim at 44aedbc), and with the cell of 9707d14 built into the same
      worktree (signoff sim, folder lock_ff_cold_rc_9707d14).

19. Isolation buffer
====================

19.1 Bench window missed the track edge at ss_hot
-------------------------------------------------

:Symptom: The first clocked version of the iso_buffer bench failed at ss_hot with every measure empty.
:Cause: The transient stopped at 6.8 ns, and at ss_hot trk falls after that, so the window that ends
        0.2 ns before the track edge was never found.
:Fix: The transient runs to 7.5 ns, which covers the slowest track edge of the corners and crossings.
:Run: iso_buffer bench at the seven corners and crossings (scripts/crossings.py, scratch bench before
      835b165).

19.2 Gain spread into the clocked sampler
-----------------------------------------

:Symptom: With its sampler load clocked and fed from the constant-gm bias, the resistor-loaded pair read
          0.769, 0.712 and 0.811 at tt, ss_hot and ff_cold and 0.682 to 0.808 at the crossings against
          0.7125 to 0.7875. The phase at 2.5 GHz was 29 to 43 degrees.
:Cause: The output pole (about 370 ohm and 130 fF at vs with the sampler in track) sat near 3.4 GHz and
        moved with the resistor and capacitor corners. With the pole's roll-off divided out, gm R held
        within about 1%. A pole at three times 2.5 GHz needs about 175 ohm at vs, and each side must
        then carry over 2 mA of signal current. At that current density the pair's gm R no longer
        followed the bias (0.52 to 0.59 over the corners at 7.7 mW in scratch runs), and the capacitive
        divider moved with the gate's share of its capacitance.
:Fix: The buffer is a pair of AC-coupled lvt source followers, their gates biased from vdd through
      res_high_po and their tails mirrored from the constant-gm bias. The gain is the coupling
      divider (about 0.93, set by a 340 fF MIM against the gate's own capacitance) times the follower's
      gm / (gm + gmb + load) (about 0.87), and the output pole lies above 10 GHz, so 20 fF more at vs
      moved the gain by 1 to 2% in scratch runs. The bench reads 0.763, 0.737 and 0.774 on the
      schematic with its estimated wire loads and 0.756, 0.728 and 0.768 on the extracted cell at tt,
      ss_hot and ff_cold.
:Run: iso_buffer bench at every corner and crossing with the old buffer (scripts/crossings.py at
      835b165); the same bench on the new schematic with wire-load estimates (signoff sim, working tree
      just before 2f34b52) and on the extracted cell (signoff run signoff/iso_buffer.toml at 1db6211).

19.3 Input capacitance of the drawn cell
----------------------------------------

:Symptom: The extracted cell reads 34.4, 35.7 and 33.5 fF of input capacitance at tt, ss_hot and
          ff_cold against 30 fF, where its schematic with wire-load estimates read 26.2, 27.3 and
          25.4 fF.
:Cause: The coupling MIM's bottom plate (met3, 13.4 um square) faces the tank, and its capacitance to
        the substrate, about 8 fF, loads osc directly. Turned over, the same capacitance would sit on
        the gate, where the divider passes about 0.93 of it to the input and the gain falls by about 2%.
:Fix: Not done. A smaller MIM takes the gain at ss_hot below 0.7125, so the input capacitance stays a
      listed miss.
:Run: signoff run signoff/iso_buffer.toml at 1db6211 (extracted cell).

19.4 Sampler Gm at ss_hot with the followers' common mode
---------------------------------------------------------

:Symptom: Driven from the follower buffer (extracted cell), the sampler bench at ss_hot reads K_ss R
          23.0% above its typical figure (Gm at the lock point 3.62 uA/V), where the buffer of 772a329
          gives 8.1% (3.18 uA/V). Its held ratio is 0.916 against 0.924 and its held voltage at the
          lock point -33.0 mV against -43.5 mV. At tt it reads +3.1%, 0.962 and -0.2 mV, and at ff_cold
          -4.4%, 0.974 and +34.4 mV against -6.1%, 1.002 and +45.3 mV.
:Cause: The followers hold vs at vdd less one lvt gate-source voltage, 0.84 V at ss_hot and 0.97 V at
        tt, about 0.1 V below the old buffer. The sampler's transconductor needs about 0.92 V at ss_hot
        to keep its tail sources saturated, and their output conductance adds a Gm that no trim code
        sets.
:Fix: Not done. Bodies tied to the sources in deep n-well raised the common mode at ss_hot to 0.906 V
      with 56 um followers and 0.946 V with 80 um, but the reverse isolation fell to 29.7 to 30.0 dB
      and 27.5 to 28.3 dB over the corners (scratch runs on the schematic). Either the transconductor must hold its Gm down to 0.84 V or the
      buffer must gain about 0.1 V of common mode at ss_hot.
:Run: sampler bench at tt, ss_hot and ff_cold on the extracted iso_buffer (signoff sim at 1db6211 and
      4e0b2f4) and at ss_hot and ff_cold with the buffer of 772a329 (signoff sim on a scratch
      configuration).

20. Sampler
===========

20.1 No margin for the boost routes
-----------------------------------

:Symptom: With 10 fF added to each of top_p, top_n, bottom_p, bottom_n, gate_p and gate_n, the held
          ratio fell from 0.9236 to 0.8473 at ss_hot.
:Cause: The 128 fF boost capacitor shares its charge with the parasitics of the gate and the top plate,
        so each added femtofarad lowers the switch's drive at the buffer's 0.92 V common mode of ss_hot,
        and the track pole falls with it.
:Fix: The boost capacitors grow to 10 x 10 um (200 fF) on the schematic. The held ratio is then 0.9891,
      0.9507 and 0.9999 at tt, ss_hot and ff_cold, and 0.9364 at ss_hot with the 10 fF added. Bottom-plate
      switches (XMK1, XMK2) of 2 um added only 0.001 and were not kept. Note 18.3 gives the sizes of the
      drawn cell.
:Run: scratch copies of the sampler bench's detector curve and lock point sections on the circuits of
      772a329 with the changes (signoff sim, schematic); sampler bench at tt, ss_hot and ff_cold (signoff
      sim at 6498690, schematic).

20.2 Larger output mirrors lag the gate window
----------------------------------------------

:Symptom: The 1% narrowing of XMO4 was to give way to equal mirrors, large enough to match. With XMO3 and
          XMO4 at W = 2 and L = 2 um the held voltage at the lock point at tt moved from +2.5 to +119 mV
          and Gm fell from 3.54 to 3.14 uA/V. With the output PMOS mirrors, the diode loads and the fine
          trim fingers at L = 2 um (widths doubled) it moved to +383 mV, with Gm at 2.11 uA/V and a kick of
          2.81 fC.
:Cause: The pull path passes one more mirror than the push path. With 1 x 1 um devices its node settles
        in about 0.5 ns, already longer than the 0.3 ns guard between the hold and gm_en, so four times the
        gate area makes the pull charge lag further behind push in each window. The PMOS output mirrors
        cannot lengthen alone, because their ratio to the diode loads of L = 1 um then moves by -6, +5 and
        -15% at tt, ss_hot and ff_cold (6.68/2 against 10.5/1 um).
:Fix: In part. XMO4 is no longer narrowed, and both output mirrors are split into equal units of their
      present size for a common-centroid layout. The held voltage at the lock point is then -0.1, -53.8
      and +21.3 mV at tt, ss_hot and ff_cold on the schematic. In a DC mismatch run of the diode loads
      and output mirrors (60 samples at tt) the output mirrors alone give a sigma of 9.6% between the
      push and pull currents, and the held voltage at the lock point moves about 8.5 mV for each percent
      (XMO4 at 0.99 and 1.00 um), which is about 80 mV a sample. Matching to a few percent needs a pull
      path as fast as the push path, for example a faster mirror node or an equal delay on the push side.
:Run: scratch variants of the sampler bench's detector curve and lock point sections at tt (signoff sim,
      schematic, on 772a329 with the changes); DC mismatch deck of the diode loads and output mirrors
      (signoff sim --samples 60 at tt); sampler bench at tt, ss_hot and ff_cold (signoff sim at 6498690).

20.3 Routes of the drawn cell on the hold, boost and mirror nodes
-----------------------------------------------------------------

:Symptom: The first extracted cells held 0.895, 0.878 and then 0.893 of vs at ss_hot against 0.9. The
          first put a kick of 30.5 fC into vctrl and 50 nA with samp_en low, and the third still 3.5 fC,
          against 0.97 fC on the schematic.
:Cause: The router's met4 columns first ran side by side over most of the cell's height, which put
        13.7 fF between vctrl and trk_inv, 12.2 fF to samp_en, 14.4 fF to dump and 5.5 fF between each
        hold node and trk_inv. With the columns spread by their parallel length and the two sides
        routed as mirror images, the routes of the final cell still load each hold node with 24 fF,
        top_p with 35 fF (14 fF of it between the MIM plates), gate_p with 17 fF, bottom_p with 26 fF,
        push and pull with 16 and 13 fF and the mirror node with 19 fF, against 5 to 10 fF of estimated
        load. Parallel
        met2 risers couple gm_on and gm_en_inv to push, pull and the mirror node by 0.6 to 1.0 fF each.
        Grounded loads alone do not explain the offset: on the schematic at tt, 15 fF more on the mirror
        node moved the held voltage at the lock point from +7.6 to +16.2 mV, 10 fF more on push and pull
        to -16.3 mV, and 22 fF more on each diode node to +2.2 mV. The extracted couplings among push,
        pull, the mirror and the diode nodes moved it to -17.1 mV with a kick of 1.21 fC, and those of
        gm_on, gm_en_inv and trk_inv to +36.1 mV with 1.43 fC (0.98 fC without them).
:Fix: In part. The track switches widen to 10 um and the boost capacitors to 12 x 12 um (288 fF). The
      extracted cell then holds 0.970, 0.936 and 0.977 of vs at tt, ss_hot and ff_cold, and the
      configuration passes. On the schematic with its wire loads the same sizes hold 0.9930 at tt, 0.9850
      at ss_hot with 10 fF more on each boost node, and 0.9919 at ff_cold. Its kick is 2.31, 2.98 and 2.68 fC and its held voltage at the lock point
      +88, +267 and +29 mV, so the charge balance is not repaired on the drawn cell. Grounded tracks
      between push, pull, the mirror and the diode nodes (+142 mV at tt) and risers of clock gates set
      1.5 um clear of their neighbours (+173 mV at tt) were tried in scratch layouts and not kept.
:Run: signoff run signoff/sampler.toml at 61a3afa (extracted cell, SIGNOFF PASS); scratch copies of the
      sampler bench's detector curve and lock point sections on scratch layouts and on the schematic
      with its wire loads (signoff sim).

20.4 Drawn sampler in the loop
------------------------------

:Symptom: With the drawn pulse generator, isolation buffer and sampler in the loop, the lock bench at
          ss_hot held 18 of its 60 settling cycles, the trk period drifted 3.6 ps over the pre-roll of
          the run on transistors alone, which the bench refuses, and 6 of 10 cycles on transistors alone
          were good. The settling run's lock point sat at -161.6 ps from trk, and the model's gap to the
          runs was 152%.
:Cause: Not found in full. The drawn sampler's held voltage at the lock point (+267 mV at ss_hot, note
        20.3) moves its lock point far from the one that its bench and the model's fit place, and the
        loop then settles slowly from the preset. Which cell disturbs the trk period was not isolated.
:Fix: The loop keeps the sampler's schematic of 772a329 with its wire loads. The drawn sampler waits for
      its charge balance (pending drawn_sampler). Note 18.4 gives the trk period's part.
:Run: lock bench at ss_hot (signoff sim at 44c361c, 23.5 CPU minutes).

20.5 First window after the operating point
-------------------------------------------

:Symptom: On the present tree the extracted cell of 715cbb1 holds +171, +326 and +79 mV at the bench's lock
          point at tt, ss_hot and ff_cold, with a kick of 3.27, 4.48 and 2.84 fC, Gm R +6.0, +39.1 and
          -3.3% and a held ratio of 0.939, 0.913 and 0.937. These are further off than the figures of
          note 20.3, which were read with the pulse generator of that time.
:Cause: The bench reads the first gm_en window after an operating point at which the hold nodes sit at
        0.04 V, the pair is off, both diode nodes are at vdd and the mirror node at 0.27 V. On the
        extracted cell the diode nodes come down about 1 ns later than on the schematic, and the mirror
        node is still rising 3 ns into the window, so pull lags push through the whole window. Decks of
        three reference cycles show that the third window has settled (the fifth reads the same). There
        the held voltage at zero net charge is -13, -98 and +45 mV at tt, ss_hot and ff_cold, against
        -0.2, +5 and +35 mV on the schematic. Removing the mirror node's extracted capacitors moves
        ss_hot to +6 mV in the third window and to -18 mV in the first. Its couplings (2.5 fF to pull,
        1.8 fF to drain_n, 0.9 fF to gm_on, 0.7 fF to push) carry about 80 mV of it and its 9 fF to
        ground about 27 mV. The extracted cell also samples about 95 ps later than the schematic at
        ss_hot, which moves its lock point by the same amount.
:Fix: The mirror node is made faster (note 20.8). The bench is not changed.
:Run: sampler bench on the extraction at tt, ss_hot and ff_cold (signoff sim at 715cbb1); scratch decks
      of the bench with one and three reference cycles on the extracted netlist, whole and with groups
      of its capacitors removed, at tt, ss_hot and ff_cold.

20.6 Grounded tracks beside the mirror node
-------------------------------------------

:Symptom: With grounded tracks on both sides of the mirror node in both channels, the mirror's coupling
          to pull fell from 2.51 to 1.73 fF and to drain_n from 1.78 to 0.74 fF, but its capacitance to
          ground rose from 9.2 to 13.3 fF. The held voltage at zero charge at ss_hot moved from -98 to
          -105 mV in the third window and from +326 to +363 mV in the first.
:Cause: The coupling that remains comes from the met4 column and the risers, and the added ground
        slows the mirror node further.
:Fix: Not kept.
:Run: scratch layout, extraction and three-cycle decks at ss_hot.

20.7 Delay in the push gate
---------------------------

:Symptom: A resistor of 20 kohm between drain_n and the gates of XMO2, to give push the lag of the pull
          mirror, moved the third window at ss_hot only from -98 to -90 mV and the first window from +326
          to +356 mV. On the cell of note 20.8, 20 and 40 kohm gave -58 and -47 mV against -66 mV.
:Cause: The lag adds to push at every corner, so it shifts the offset instead of cancelling the part
        that grows at ss_hot, and the first window is set by the start-up rather than by the lag.
:Fix: Not kept.
:Run: the extracted netlists with the resistor added, three-cycle and one-cycle decks at ss_hot.

20.8 Mirror node at four times the output current
-------------------------------------------------

:Symptom: Before a layout change, the mirror devices were scaled in the extracted netlist. Feeding the
          mirror node with twice the current through a diode of twice the width gave -53 mV in the third
          window and +55 mV in the first at ss_hot. Four times gave -44 and +22 mV, and eight times -79
          mV, because XMO1 then loads drain_p.
:Cause: The mirror node's time constant falls with its current, and XMO4 takes a smaller share of any
        charge coupled into it.
:Fix: Taken in the drawn cell at 5260293, which the loop does not take (note 20.10). XMO1A and XMO1B are drawn with four fingers of 1.25 um and XMO3A and XMO3B with four of
      0.5 um, so the mirror node runs at four times the pull current. The drawn cell's mirror node grew
      from 19.3 to 26.4 fF of routes, so the gain is smaller than in the netlist trial. The bench then
      reads the figures of the table below (extracted cell). The held voltage at the lock point still
      misses the 20 mV.

      .. list-table::
         :header-rows: 1

         * - Figure
           - tt
           - ss_hot
           - ff_cold
         * - held ratio
           - 0.940
           - 0.913
           - 0.938
         * - held voltage at the lock point
           - +44.5 mV
           - +97.2 mV
           - +47.3 mV
         * - kick
           - 2.08 fC
           - 2.41 fC
           - 2.70 fC
         * - Gm R against its typical 0.0493
           - +2.1 %
           - +29.8 %
           - -3.8 %
         * - lock point spread over vctrl 0.3 to 1.5 V
           - 90.1 ps
           - 116.5 ps
           - 72.3 ps
         * - power
           - 0.279 mW
           - 0.253 mW
           - 0.307 mW

      In the third window the held voltage at zero charge is +15, -66 and +67 mV. The held ratio of
      0.913 at ss_hot is below 0.93, as it was before the change.
:Run: the extracted netlist with devices added (three-cycle and one-cycle decks); sampler bench at tt,
      ss_hot and ff_cold on the extraction (signoff sim at 5260293).

20.9 Mirror track between static nets
-------------------------------------

:Symptom: With the mirror track placed last in each channel, between ibias or trim0 and the clocks'
          ground track, its coupling to pull fell from 2.82 to 1.68 fF and to drain_n to below 0.5 fF,
          but to gm_on rose from 0.97 to 1.34 fF and to ground from 13.5 to 17.2 fF. The third window at
          ss_hot read -74 mV against -66 mV, and the first +88 mV against +92 mV.
:Cause: The track moves away from its devices, so its risers and the ground beside it add more than the
        couplings save.
:Fix: Not kept.
:Run: scratch layout on the cell of note 20.8, extraction and decks at ss_hot.

20.10 Lock point of the drawn cell at the loop's vctrl
------------------------------------------------------

:Symptom: With the cell of note 20.8 in the loop, the lock bench at ss_hot held 11 of its 60 settling
          cycles and 10 of 10 cycles on transistors alone, but the model's gap to the settling run was
          173.3% against 20% (3.3% for the run on transistors alone). The settling run started 18.4 ps
          from a detector crossing, slipped one count at cycle 38, and settled at -162.0 ps, against the
          lock point of 140.9 ps that the model's fit reads from the sampler at its own vctrl and 141.6 ps
          in the loop with the schematic. Power was 26.1 mW. The spur bench at ss_hot (two mismatch
          samples) read no figure, because its loop was still moving 23.5 and 282 ps over the read
          window. Its sampler put 3.8 fC net into vctrl a cycle at the model's lock phase and -14.2 and
          -11.3 fC at its probes 100 and 140 ps after trk.
:Cause: The loop sits at vctrl 1.23 V at ss_hot. There the drawn cell's held voltage at zero charge in
        the third window is -267 mV, against -80 mV on the schematic, and the bench's lock point moves
        by 87 ps between vctrl 0.9 and 1.5 V. Removing the capacitors of push and pull moves it to -134
        mV, and those of the mirror node to -187 mV. The push and pull routes (16 and 13 fF) carry
        charge at each gm_en edge that grows with vctrl, as the steering devices change their share.
:Fix: Not done. Steering devices of twice the width, tried in the extracted netlist, gave -194 mV, and
      the window current at zero held voltage still read -0.79 uA, so the pull excess lasts through the
      window rather than sitting at its edges. Shorter push and pull routes and a pull path that settles
      as fast as push at high vctrl are the next trials. The runs at tt and ff_cold were not made.
:Run: lock bench at ss_hot (signoff sim on the circuits of e2c6a5d, 22.4 CPU minutes); spur bench at
      ss_hot with two samples (signoff sim at abdeeca); three-cycle decks at vctrl 1.23 V on the
      extraction and the schematic.

20.11 Gm window delayed inside the sampler
------------------------------------------

:Symptom: At ss_hot the hold voltage of the drawn cell of note 20.8 settles only as gm_en rises, about
          190 ps after trk falls, where the schematic's settles about 100 ps earlier. Its diode nodes then
          still carry the tracked signal for the first nanosecond of the window. In three-cycle decks at
          the loop's vctrl of 1.23 V, about 2 fC more left vctrl a cycle than on the schematic, 1.3 fC of
          it in the first 2 ns of the window and 0.8 fC in a charge pair at its end. In the extracted
          netlist the held voltage at zero charge at 1.23 V read -242 mV with a wide-swing cascode on the
          pull mirror, -247 mV with a pull cascode whose gate is at vdd and -161 mV with an ideal 1.0 V
          gate, against -267 mV. The last moved 0.9 V by the same amount, so it shifted the offset
          rather than its slope.
:Cause: The drawn cell holds about 95 ps later than the schematic (note 20.5), so almost nothing is left
        of the guard between the hold and gm_en. At high vctrl the push and pull nodes also
        sit about 0.1 V either side of vctrl and dump, because only the PMOS steering devices conduct. At
        1.5 V the push node reaches 1.54 V in the window, which leaves its output device 0.17 V.
:Fix: In part. gm_en reaches the window inverter through two inverters of L = 0.5 um (XMI11 to XMI14),
      which delay the window by about 0.5 ns at ss_hot and keep its width. The held voltage at zero
      charge at ss_hot moves as the table below shows (three-cycle decks, code 14). At 1.5 V no deck finds
      a zero within 0.2 V of the hold, and the figure is a straight-line extrapolation.

      .. list-table::
         :header-rows: 1

         * - vctrl
           - schematic
           - drawn cell before
           - drawn cell after
         * - 0.9 V
           - +2 mV
           - -73 mV
           - +4 mV
         * - 1.23 V
           - -80 mV
           - -267 mV
           - -128 mV
         * - 1.5 V
           - -653 mV
           - -1086 mV
           - -754 mV
         * - lock point move from 0.9 to 1.23 V
           - 9.3 ps
           - 16.4 ps
           - 12.3 ps

      The sampler configuration passes on the extraction with the figures below. Every corner now
      keeps its lock point within a smaller spread. The tt corner loses, with a held voltage at the
      lock point of +93 mV against +44.5 mV and a kick of 3.78 fC against 2.08 fC. The held ratio of
      0.911 at ss_hot is still below 0.93. The slow edges of the long-channel inverters add about 13 uW.

      .. list-table::
         :header-rows: 1

         * - Figure
           - tt
           - ss_hot
           - ff_cold
         * - held ratio
           - 0.939
           - 0.911
           - 0.937
         * - held voltage at the lock point
           - +93.1 mV
           - +59.6 mV
           - +78.6 mV
         * - kick
           - 3.78 fC
           - 2.75 fC
           - 3.47 fC
         * - lock point spread over vctrl 0.3 to 1.5 V
           - 80.0 ps
           - 99.1 ps
           - 64.6 ps
         * - power
           - 0.292 mW
           - 0.265 mW
           - 0.321 mW

      In the loop at ss_hot the settling run held 21 of its 60 cycles and the run on transistors alone
      kept 10 of 10 cycles, at 26.1 mW. The model's gap was 116.1% for the settling run and 21.1% for the
      run on transistors alone, against 20%. The settling run started 193.1 ps from where it settled
      (18.4 ps to -174.7 ps), which is further than the 12 ps that the decks place between vctrl 0.9 and
      1.23 V. So the lock point in the loop is moved by more than the sampler's vctrl dependence. The
      loop's trim code is not the cause, because a deck at code 18 (the loop's) read -120 mV and a lock
      point 0.7 ps from code 14. The drive of the loop's oscillator through the buffer was not
      compared with the deck's source. The runs at tt and ff_cold were not made.
:Run: three-cycle decks at vctrl 0.9, 1.23 and 1.5 V at ss_hot on the extraction of 42ce174, on netlist
      trials and on the extraction of 68f11b9 (code 14, and code 18 at 1.23 V); signoff run signoff/sampler.toml at 68f11b9 (SIGNOFF
      PASS); lock bench at ss_hot (signoff sim at 68f11b9, 17.1 CPU minutes).

21. Spur bench
==============

21.1 Closed run still walking its phase after 24 cycles
-------------------------------------------------------

:Symptom: The first closed run at ss_hot was aligned with its first counted trk fall 20 ps ahead of a
          detector crossing. The crossing then lagged trk by 50.7 ps in the first cycle and by 130.0 ps
          in the 24th, still moving 1.5 ps a cycle, with 1.84 fC of net charge a cycle and 4.9 mV of
          drift on vctrl over the read window.
:Cause: The sampler's offset at ss_hot puts the lock point more than 100 ps from the phase the alignment
        asked for, and the loop's slowest pole (about 14 cycles) needs several times the run to close
        that gap. A fixed start phase cannot suit every mismatch sample either.
:Fix: Two runs with vctrl held at its preset read the net charge into vctrl at two sampled phases, and
      the closed run starts at the phase where a straight line through them gives no charge.
:Run: spur bench at ss_hot without samples (signoff sim on the working copy before 3ed81f1, schematic).

21.2 Alignment off by 18 to 30 ps from the phase asked
------------------------------------------------------

:Symptom: With the start taken from the held runs (124.8 ps), the closed run's first cycle sampled at
          149.1 ps and the phase was still falling 0.4 ps a cycle at the end of 24 cycles (4.6 ps over
          the read window).
:Cause: The alignment predicts the sampled phase from the open run at zero reference delay. Moving the
        reference shifts the trk fall and the detector crossing by different amounts, so the two held
        runs landed at 90.7 and 157.7 ps when 60 and 140 ps were asked.
:Fix: The phase asked of the alignment is mapped onto the phase found through the two held runs. The
      next run started within a few picoseconds of its lock point and moved 0.002 ps over the read window,
      with 0.05 fC of net charge a cycle.
:Run: spur bench at ss_hot without samples (signoff sim at 3ed81f1, and on the working copy
      between 3ed81f1 and 18cc850 for the fix, schematic).

21.3 Kick at the tank read as the buffer's reactive current
-----------------------------------------------------------

:Symptom: The charge from the tank into the isolation buffer read 35.1 fC peak to peak within a
          reference cycle, far above the 10 fC budget of the architecture (section 3).
:Cause: The buffer's input capacitance (about 16 fF differential) draws a reactive current at 2.5 GHz
        whose charge swings about C A each half period. That current is steady and belongs to the tank's
        own capacitance, so it moves no phase from cycle to cycle.
:Fix: The current is averaged over one oscillator period before its charge is read. The kick then reads
      0.56 fC. The part that does move the phase is the buffer's load stepping by about 1.6 fF between
      the sampler's track and hold, which the phase term takes in through the current weighted by the
      tank's phase.
:Run: spur bench at ss_hot without samples (signoff sim on the working copy before 3ed81f1 for the
      symptom and between 3ed81f1 and 18cc850 for the fix, schematic), waveforms read again in a scratch
      script.

21.4 Held runs read the lock point 13 ps early
---------------------------------------------

:Symptom: In mismatch sample 2 at ss_hot the held runs put the lock point at 117.7 ps, while the closed
          run crept from 121.8 to 129.8 ps and still moved 2.36 ps over the read window, which the bench
          refuses.
:Cause: The held runs read the net charge in their third cycle, when the sampler's charge had not
        settled. At the same phase (136.7 ps) the last cycle of a held run read +3.3 fC after three
        cycles and +1.5 fC after six. The two phases were also 68 ps apart, so the straight line missed
        the curvature of the held voltage.
:Fix: The held runs last six cycles, are asked for 80 and 120 ps so that they land either side of the
      lock point, and the closed run settles for 20 cycles instead of 16.
:Run: spur bench at ss_hot with 8 samples (signoff sim at c6450d1, schematic), and two held runs of
      sample 2 repeated in a scratch script.

21.5 Oscillator deck with no operating point in a mismatch sample
-----------------------------------------------------------------

:Symptom: In mismatch sample 1 at ss_hot every band run stopped with no operating point. Source stepping
          ended on a singular matrix at the varactor gate node xvco.vgn2, and ngspice's transient
          operating point of 5 ns left the tank at 0.33 V with its bias still rising, so the
          oscillator started only 90 ns into the curve run.
:Cause: The varactor bias ladder has no DC path strong enough for source stepping in that draw, and its
        bias needs about 90 ns to come up from a cold start.
:Fix: Such a deck is repeated from a transient operating point run for 10 us in 100 ns steps, which
      started both the band runs and the curve run of sample 1 at once. A run of 150 ns with the supplies
      ramped over 20 ns started the band runs but overflowed a cosh in the varactor model in the curve
      run, and is kept as a second try. A band or plateau that swings less than 0.1 V fails the bench
      instead of giving a frequency from crossings of noise.
:Run: spur bench at ss_hot with 8 samples (signoff sim at c6450d1 and 996ee36, schematic), and the band
      and curve decks of sample 1 repeated by hand.

22. PFD centring and pump edge charge
=====================================

22.1 Pump edge charge left with matched switch drivers
------------------------------------------------------

:Symptom: With each side's dump and output switches driven from one NAND through an inverter and a
          pass gate of the same delay, equal 2 ns pulses still left -17.9 fC a cycle (379.1 fC up,
          396.8 fC dn) at tt, against -16.6 fC before.
:Cause: The overlap and gap of the two switches were not the cause. The source switch conducts only
        while its gate is below about 0.57 V (its source sits at 1.07 V), so it turns on late on the
        falling edge and off early on the rising one, and the NAND's series pull-down makes the
        falling edge the slower one. The up pulse lost about 85 ps of its width, the dn pulse about
        30 ps.
:Fix: The up NAND's pull-up devices are narrowed from 8 to 1.6 um, so the source switch lets go later.
      Equal pulses leave -2.29, -1.07 and +1.83 fC at tt, ss_hot and ff_cold. Apart, the pulses
      differ by -2.0, -3.4 and +3.6 fC (q_sum_fc), because the delay that balances them scales with
      the corner less than the loss does.
:Run: charge_pump bench at tt, ss_hot and ff_cold (signoff sim at 703bbc3), and scratch copies of the
      pump with 8, 3, 2, 1.75, 1.6 and 1.5 um pull-ups.

22.2 Hold replica at the reference flop's clock moved the dead zone
-------------------------------------------------------------------

:Symptom: With the hold replica's resistor and capacitor placed between the replica's last buffer and
          the reference flop, the pfd_dz bench read a balance point of -43, -61 and -18 ps at tt, ss_hot
          and ff_cold, and an early half-width of 210 ps at ss_hot.
:Cause: The slow edge at the flop's clock sets the flop later than its 50% crossing, so the replica
        delayed the reference by 40 to 60 ps more than its own delay. The vernier sweep also started
        from the old lead, so at ss_hot the early edge lay before the first cycle.
:Fix: The resistor and capacitor sit inside the replica chain, ahead of the buffer as the tap buffer,
      so the flop sees the same edge as before. The sweep's lead allows 80 ps more.
:Run: pfd_dz bench at tt, ss_hot and ff_cold in scratch runs of the deck with the kit's corner models,
      before c4df13f.

22.3 Hold replica timed on its own node
---------------------------------------

:Symptom: The pfd_dz bench timed the hold stage from the replica's node ahead of the resistor to the
          capacitor's node and read 26 and 31 ps at tt and ss_hot, while the replica delay had grown
          by about 74 and 96 ps, so the centre offset read 50.4 and 95.3 ps.
:Cause: The slow edge at the capacitor also slows the next inverter, which the two nodes do not see.
:Fix: The bench times the stage on a copy of its three inverters, resistor, capacitor and buffer beside
      a copy without the resistor and capacitor, both driven from the reference driver. It reads 67.3,
      90.5 and 57.5 ps at tt, ss_hot and ff_cold, and the centre offset of the divider replica reads
      9.0, 35.2 and 12.7 ps.
:Run: pfd_dz bench at tt, ss_hot and ff_cold (scratch runs of the deck with the kit's corner models at
      c4df13f).

22.4 Hand-over run started past half the oscillator period
----------------------------------------------------------

:Symptom: The hand-over run at tt with the lock voltage at 1.5 V, started with its first trk fall 250 ps
          ahead of a detector crossing, counted one cycle wrong and ended 231 ps from its start phase.
:Cause: The lock point lay 118 ps after trk, so a start 150 ps late of it lies beyond half of the
        400 ps oscillator period, and the loop locked to the neighbouring crossing.
:Fix: The run starts 50 ps after a crossing, about 150 ps early of the lock point.
:Run: make handover at tt with --lock-volts 1.5 (benches/lock.py at a96e94f).

22.5 Settling run started at the lock point
-------------------------------------------

:Symptom: With the follower isolation buffer in the loop, the lock bench at ff_cold stopped after its
          settling run, because the run's start error of -4.13 ps was too small for the model
          comparison.
:Cause: The settling run placed its first counted sample 50 ps ahead of a detector crossing, and at
        ff_cold the followers put the lock point about as far ahead of the crossing, so the loop started
        in lock and gave no step to compare.
:Fix: The settling run starts at the crossing. Its start error is then -70.0, -118.9 and -56.0 ps at
      tt, ss_hot and ff_cold, and the run holds 41, 31 and 39 cycles.
:Run: lock bench at ff_cold on the sources of 8cc4d05 in an earlier working copy (signoff sim); lock
      bench at tt, ss_hot and ff_cold at d1f1540 (signoff sim).

22.6 Model gap and PFD error of the run on transistors alone
------------------------------------------------------------

:Symptom: With the hold-path replica, the balanced pump and the extracted pulse generator and isolation
          buffer, the loop model's gap to the run on transistors alone is 30.9% at ff_cold against 20%
          (17.3% at tt and 10.4% at ss_hot), while its gap to the settling runs is 9.8 to 15.0%. In the
          same runs the PFD sees div_c 41.0 to 65.6 ps after its delayed reference, against 14.4 to
          29.7 ps in the settling runs.
:Cause: Not traced. The run on transistors alone reads a held ratio of 0.928 at ff_cold where the
        model's fit takes 0.976, but at ss_hot it reads 0.587 against 0.917 with a gap of only 10.4%, so
        the held ratio alone does not explain it. The
        PFD difference of 27 to 36 ps comes with the oscillator and prescaler on transistors, whose
        path from the tank to div_c the fitted stand-ins of the settling run do not carry.
:Fix: Not made. The model_agreement row stands open at ff_cold, and pfd_centre_on_lock_point with it.
:Run: lock bench at tt, ss_hot and ff_cold at d1f1540 (signoff sim, extracted pulse generator and
      isolation buffer, the other blocks on their schematics).
