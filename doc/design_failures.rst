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
----------------------------------------------------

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
-----------------------------------------------------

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

3. Operating point and transistor start
=======================================

3.1 Squarer hold lost to the transient operating point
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

3.2 vctrl jumped at the preset release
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

3.3 Oscillator still drifting at the release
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
      With notes 3.2 and 3.4 the run holds all twelve cycles at tt and ff_cold, its phase error falling
      from 24.6 to 13.1 ps and from 35.9 to 16.9 ps, with steps of 0.9 to 1.3 times K_ss phi Tref / C2.
:Run: lock bench at tt with the transmission-gate sampler (signoff sim), frequency in 5 ns windows of the
      open and closed runs; osc deck for 200 ns with the bias nodes saved (scratch run); lock bench at tt
      (signoff sim) after the fix.

3.4 Open run read with the PFD pumping
--------------------------------------

:Symptom: At ff_cold the closed run ran 1.1 MHz faster before the release than the open run with the same
          preset, so the first counted sample fell 3.8 ps from the lock point instead of 35 ps.
:Cause: The open runs started the reference at t = 0, so the divider met it at an arbitrary phase and the
        PFD pumped. Through the 300 ohm preset of note 3.2 that held the mean of vctrl 5.3 mV below the
        preset. In the aligned closed run the PFD sits in its dead zone and the mean equals the preset.
:Fix: Every open run after the first is aligned from the run before it, as the closed run is, and each
      move of the preset starts from the mean of vctrl over the run's last 12 ns. Two open runs then
      serve at tt and ff_cold, and the bench takes 22 CPU minutes there. With three open runs it took
      29.3 minutes at tt and passed the 30-minute limit at ff_cold.
:Run: lock bench at ff_cold (signoff sim), transistor_open1 against the closed run; lock bench at tt and
      ff_cold with aligned open runs (signoff sim).
