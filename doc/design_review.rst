=====================
Dentil design review
=====================

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by hand and with per-cycle phase models; no circuit was
simulated in the review. The plan was fixed after each finding. A second review of the plan found
four more cases, which section 3 records together with the runs that were made for them.

1. Severity
===========

A finding that blocks a binding row of the specification is rated *blocks*; one that only narrows
a margin is rated *margin*.

2. Findings of the first review
===============================

The table gives each finding with its failing case, its fix in the architecture and the run that
covers it. Figures come from schematic simulations with estimated wire loads, or from the loop model
where the row says so (model bench, signoff sim, fitted to the schematic blocks at its corner). None
comes from an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 26 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sampler and dead-zone PFD enabled together park acquisition and slips at 342 to 348 ps with the
       pump firing every cycle; a gate-delay dead zone spreads 0.75x to 1.9x over the corners.
     - blocks lock_time
     - Acquisition in combined mode; dead zone armed after near holds 32 cycles; any pump_act after lock
       returns to combined mode and sets lol; dead zone timed by oscillator-retimed taps.
     - pfd_dz bench prints both dead-zone edges and the near window (it runs; the edges miss their
       window, see the pending list). Model bench: cold start to lock in 16.9, 17.4 and 18.1 us at tt,
       ss_hot and ff_cold, and one-period slips in each direction return to lock (loop model).
   * - R2
     - Loop centred on crossover; the closed loop reached 3.26 MHz, above the 3.0 MHz limit.
     - blocks bandwidth
     - Crossover 1.3 MHz, C1 32 pF, C2 2.5 pF, R 14 kohm, K_ss 1.25 uA/rad, Icp 196 uA, D = 0.44.
     - loop_filter bench prints R, C1, C2, zero and pole (0.355 and 4.90 MHz at tt). Model bench:
       bandwidth 1.84 MHz and phase margin 59.4 degrees at tt (loop model); misses at ss_hot and
       ff_cold stand in the pending list.
   * - R3
     - Gain terms outside the trim (amplitude, D, bias current, trim step) put ff_cold at 3.5 to 4.2 MHz.
     - blocks bandwidth
     - Amplitude search with a PMOS tail DAC and peak comparator, iso_buffer gain set by gm R, D from the
       reference half period, 5-bit geometric trim, Kvco counted over 0.3 to 1.5 V.
     - osc bench (amplitude and amp_hi trip), iso_buffer bench (gain 0.743 at tt), pulse_gen bench
       (D 0.425 to 0.456 over corners), bias bench and two crossing decks (0.71x and 1.64x). The sampler's
       held amplitude was raised to 0.92 to 1.00 of vs (F3). Model bench bandwidth: 3.67 MHz at
       ss_hot and 1.01 MHz at ff_cold (loop model), on the pending list (design failures, note 10.1).
   * - R4
     - A bank-search miss costs a second Kvco pass and can raise a false range error.
     - margin (lock_time)
     - Bracket over 0.3 to 1.5 V with Kvco >= 60 MHz/V; one-band step with a 64-cycle check.
     - osc bench prints Kvco of every band over 0.3 to 1.5 V. Logic bench: band edges, overlap and
       range-error cases pass (loop model, tt). Icarus self-check of the one-band retry.
   * - R5
     - A 40 to 50 cycle transistor run is shorter than the settling tail.
     - blocks lock_typical
     - Start within 10 mV of the locked vctrl with a 50 ps phase error and run 100 reference cycles.
     - lock bench, which prints its start state (vctrl, phase error, codes) beside held_cycles.
   * - R6
     - PFD-only mode did not keep the loop gain (0.42x to 2.25x).
     - margin
     - Icp = 2 pi N K_ss from the same trim code, referenced V/R so Icp R tracks.
     - The lock bench sets the pump code from the sampler code; bias bench shows Icp R within -4.8% to
       +5.0% over the corners. Model bench prints the PFD-only bandwidth and margin (bw_pfd_mhz,
       pm_pfd_deg) at every corner.
   * - R7
     - CI time of about 170 core-minutes.
     - margin
     - Faults on short benches, lock bench under 30 minutes a corner, long sweeps as make targets.
     - CI prints the time of each configuration. The lock bench takes longer than 30 minutes a corner
       (see the pending list).

3. Cases of the second review
=============================

Each case was checked with the shortest simulation that shows it, where the part exists. The rules
that answer them are written into the description of the logic and built into the SystemVerilog.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim uses the mean Kvco over 0.3 to 1.5 V, but the loop gain depends on the slope at the lock
       voltage. It held for this oscillator: at tt band 3 has 88 MHz/V over the full range and 145 MHz/V
       at 0.9 V (osc bench, settled plateaus).
     - blocks bandwidth
     - Made. The Kvco counts walk from tap 3 to a bracket about the lock voltage and the trim takes the
       count step a tap between the bracketing taps (logic rule 2.1).
     - osc bench (kvco_b3_mhz_v against kvco_mid_b3_mhz_v). Model bench bandwidth at the worst lock
       voltage that the search accepts; phase margin met at every corner, bandwidth missed at ss_hot and
       ff_cold (design failures, notes 10.1 and 10.2).
   * - S2
     - A slip after the dead zone is armed but before lock is declared leaves the loop parked with the pump
       firing every cycle.
     - blocks lock_time
     - Any pump_act while armed returns to combined mode (logic rule 2.4).
     - Logic bench case slip_while_armed (loop model, tt): passes.
   * - S3
     - The bank search accepts a target at the edge of vctrl, leaving no room for temperature drift.
     - margin (lock after warm-up)
     - The band nearest mid-range at the calibration temperature (logic rule 2.2).
     - Logic bench band-edge and overlap cases (tt).
   * - S4
     - The amplitude is set before the band is chosen and is wrong in the band where the loop locks. It
       held: at amplitude code 8 the osc bench shows 0.89 to 1.22 V over the bands and tuning range at tt.
     - blocks bandwidth
     - Repeat the amplitude search in the chosen band (logic rule 2.3).
     - osc bench (amplitude_min_v, amplitude_max_v). The logic repeats the search in the chosen band
       (logic bench, start cases); the model scales the amplitude across bands from two measured codes.

4. Findings made during the design
==================================

The dead zone of the PFD must be centred on the sampler's lock point, with an offset within
T/2 - t_d (about 118 ps at tt) so that only one sampler lock point lies inside it. The PFD takes trk,
the edge at which the sampler holds, so the reference side tracks the sampler over the corners. The
divider side lags the oscillator by the squarer and retiming delay (0.52 to 0.82 ns over the corners),
which is not compensated yet. The lock bench prints the offset at the start and at the end of its run
as dz_offset_start_ps and dz_offset_final_ps.

5. Findings of the first-loop review
====================================

The first transistor loop was reviewed after it landed, and the fixes were reviewed once more. The
table gives each finding with the state of its fix in this design and the run that covers it. The
lock and model figures quoted here are from signoff sim on the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 28 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The 100-cycle run on transistors alone did not finish in CI; the standard-cell PFD cost six
       times the run time.
     - blocks lock_typical, lock_corners, power
     - Made. The PFD is 115 custom devices. The lock bench takes two runs: a settling run with the
       oscillator and prescaler fitted, and twelve reference cycles on transistors alone, about 22 CPU
       minutes a corner.
     - lock bench at every corner (held_cycles, transistor_good_cycles, power_mw, bench_cpu_min).
   * - F2
     - No operating point at ff_cold.
     - blocks range rows and every row at ff_cold
     - Made. The squarer's outputs are held at 0.9 and 0.85 V by .ic (1.0 and 0.8 V before its
       low-threshold stages), with gmin raised to 100 pS so that the divider's dynamic nodes are defined;
       a run whose operating point ignored the .ic fails (design failures, notes 9.1 and 16.7). The whole loop is never solved in DC (H4 below).
     - prescaler and osc benches at ff_cold; lock bench at ff_cold; band-bit fault at every corner.
   * - F3
     - The sampler's held swing is 0.64 of vs at tt and spreads 2.5x over the corners.
     - blocks bandwidth
     - Made. Bootstrapped NMOS switches; held ratio 0.976 at tt, 0.922 at ss_hot and 1.000 at ff_cold.
     - sampler bench (held_ratio at every corner); the model bench measures it at each corner
       (fit_held_ratio).
   * - F4
     - The lock bench trims from a slope the logic never sees; the Gm range sits off the measured
       oscillator.
     - blocks bandwidth
     - Made for the rule: one table (dentil/trim.py, generated into rtl/trim_table.sv) indexed by the
       Kvco count step a tap at the lock voltage and by N, used by the logic, the loop model and the lock
       bench, which makes the logic's counts at the ladder taps. Not made for the range: the Gm codes
       clip at code 0 for most locks (design failures, notes 3.2 and 7.3).
     - pytest comparing the Python and SystemVerilog tables for every entry; logic bench cases at each
       end of the table; model bench bandwidth and phase margin at every corner.
   * - F5
     - The dead zone was wider than a period and its centre not held.
     - margin (ripple rows)
     - Made. Custom PFD with the reference through a replica of the divider's clock path.
     - pfd_dz bench at every corner; the model bench's forced one-period slips in each direction raise
       lol and return to lock at every corner (slip_case_failures 0).
   * - F6
     - CI took about 100 minutes.
     - margin
     - Made for the caps and the print: no bench cap is above 30 minutes, and CI prints the wall and
       CPU minutes of each configuration. The time is treated under H7 below.
     - .ci/run's printed minutes.
   * - F7
     - The cycle count is ill-conditioned in lock.
     - risks lock_typical
     - Made. Oscillator edges are counted in windows shifted half a period from the sampling instants.
     - pytest with edges 1 ps either side of the reference edge.
   * - F8
     - The sampler's lock point moves 167 ps over vctrl at ss_hot.
     - risks bandwidth
     - Not made. The bootstrapped sampler cut the spread to 47, 67 and 38 ps at tt, ss_hot and ff_cold
       against 20 ps.
     - sampler bench; the model takes the sampler's offset at one vctrl only.
   * - F9
     - The main job stopped on a loaded machine at a wall-clock cap.
     - blocks the main job
     - Made. No bench or script sets a time limit; runs end at their stop times. ``make lock`` is the
       lock bench at tt and ``make lock-long`` the 100-cycle run on transistors alone.
     - ``make lock`` at tt. ``make lock-long`` at tt at 1dbf973: 100 good cycles of 100 on transistors
       alone, phase error from 24.6 ps to -0.5 ps, 57 CPU minutes.
   * - G1
     - A supply-ramp start sees no reference edge in a short pre-roll.
     - blocks lock_transistor_typical
     - Made. Every run starts from the operating points of the loop's two halves (H4 below), the
       oscillator half's runs have a 60 ns pre-roll with the varactor gates charged at start (design
       failures, note 11.2), vctrl is held through a 300 ohm preset switch, and every run prints ref_ck
       duty and the largest trk period error over its pre-roll; the bench fails outside 45 to 55 % or
       1 ps.
     - lock bench start figures (settle_ref_duty_pct, transistor_trk_period_drift_ps and the others).
   * - G2
     - Sixty cycles from a 10 mV preset do not settle, and the settling run cannot test the fit.
     - blocks lock_typical, model_agreement
     - Made. The lock bench starts the model's lock-step run in the state of each of its runs, with the
       chosen band's curve from its own oscillator run and the sampler and filter measured at the
       corner. The model lies within 11.8% and 9.5% of the step of the settling run and within 7.2%
       and 4.0% of the run on transistors alone at tt and ff_cold (design failures, note 10.3).
     - lock bench (held_cycles, settle_step_error_pct, transistor_step_error_pct, step_error_pct).
   * - G3
     - A ten-cycle transistor run judged by the phase trend measures the preset error.
     - blocks lock_transistor_corners
     - Made. Each cycle is judged by its count, the sign and size of the vctrl step across the gm_en
       window against the held voltage, and a phase error under 150 ps.
     - pytest of the cycle judge (wrong sign, wrong size, drifting phase, wrong count); lock bench.
   * - G4
     - The dead-zone centre moves 300 ps over the corners.
     - risks lock_time, ripple rows
     - Made. Replica of the divider's clock path in the PFD.
     - pfd_dz bench; model bench dead-zone fit (fit_dz_offset_ps) and lock time at every corner.
   * - G5
     - The count's slope and the held swing sit outside the residual gain product.
     - blocks bandwidth
     - Made for the held swing (0.92 to 1.00) and for the slope, which is now counted at the taps that
       bracket the lock voltage (design failures, note 10.1). The count resolves a one-tap slope to
       about one count in six, and R, Gm and the held swing spread the gain by about 2:1 over the
       corners, so the bandwidth still misses at ss_hot and ff_cold (note 10.2).
     - model bench bandwidth and phase margin at every corner (phase margin met; bandwidth pending at
       ss_hot and ff_cold).

6. Findings of the calibrated-loop review
=========================================

The loop with its logic, model and three corners was reviewed once it had landed, and the fixes were
reviewed once more (findings J1 to J5). The table gives the state of each fix in this design and the run
that covers it. Lock figures are from signoff sim of the lock bench at 4b27a2b on the schematic with
estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 28 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Gm R, the held swing and a one-count slope spread the loop gain wider than the bandwidth window
       (3.30 MHz at ss_hot, 1.45 MHz at ff_cold).
     - blocks bandwidth
     - Made in part. The sampler's input pair is low-threshold with wider tails, so its window charge
       follows the chain's Gm more closely: Gm R reads +8.1% and -6.1% of its tt value at ss_hot and
       ff_cold (sampler bench at dbebbdf) against +/- 7%, from +31.7% and -10.4% (design failures, note
       13.1). The varactor is split into three sections on a bias ladder, which brings the worst band's
       slope spread over 0.4 to 1.4 V from 48% to 12.6, 20.0 and 16.2% at tt, ss_hot and ff_cold (osc
       bench at 642ba2f) against 10% (note 14.1).
     - sampler bench k_ss_r_error_pct (row sampler_gm_r), osc bench kvco_spread_pct (row kvco_linearity),
       model and gain benches bandwidth and phase margin at every corner.
   * - H2
     - The varactor wells add 0.3 to 1.6 pF to C2, which the model leaves out.
     - blocks phase_margin at ss_hot
     - Made. The fit measures the capacitance on vctrl with the oscillator, pump and sampler attached
       (an AC run against vctrl), the model and the gain bench take C2 from it at each lock voltage, and
       the drawn C2 is 1.14 pF, 2.5 pF less the 1.36 pF that the blocks put on vctrl at 0.9 V at tt
       (design failures, notes 14.5 and 17.3).
     - model and gain benches phase margin at every corner; pytest of the fit with an added shunt
       capacitance.
   * - H3
     - The calibration switch settles in microseconds while the model's switch is ideal.
     - blocks lock_time
     - Made. vcal drives vctrl through a rail-to-rail buffer and transmission gates (about 1 mW while
       calibrating, off in lock). Every tap move settles to 1 mV within 127, 150 and 144 ns at tt,
       ss_hot and ff_cold (loop_filter bench at a400e6d). The model's path is a slew-limited pole
       fitted from a run of the ladder and the filter at each corner, with each tap's static error
       (design failures, notes 15.1 to 15.4 and 17.4). The crossings ss_cold (382 ns) and ff_hot
       (12.8 nA leakage) miss (note 15.6).
     - loop_filter bench cal_settle_ns; model bench lock_time with the fitted path.
   * - H4
     - The whole loop finds no operating point at ss_hot, and the gmin that converged depended on the
       trim codes.
     - blocks lock_corners, lock_transistor_corners, model_agreement
     - Made. No deck of the whole loop is solved in DC. The oscillator half and the detector half are
       solved alone, and every run starts with ``uic`` from their union (design failures, notes 11.3
       to 11.5). The run at ss_cold outside CI is not made, because the prescaler does not divide there
       (pending prescaler_ss_cold).
     - lock bench at every corner: 44, 30 and 57 held cycles, 10 of 10 good cycles on transistors alone
       (.ci/run at 0eec639), and 15.2, 17.7 and 18.0% between model and runs at tt, ss_hot and ff_cold
       (lock bench at f4e7fd7, design failures, note 17.5).
   * - H5
     - The prescaler at ss_cold, near at ff_hot and the pushing at ss_rc_low fail at crossings.
     - blocks lock at ss_cold
     - Made in part. The squarer's gain stages are low-threshold, so it passes 3.0 GHz at ss_cold, and
       the near flop holds its input during reset, so near is set at ff_hot (near window 92.5 ps).
       Both are rows of the project's configuration at ss_hot and ff_cold with the deck's own
       temperature and supply. At ss_cold the divider still fails at 2.7 and 3.0 GHz (its first cell),
       and the pushing at ss_rc_low is not rerun (design failures, notes 16.1 to 16.6).
     - rows prescaler_division_ss_cold (pending) and pfd_near_ff_hot; pending vco_pushing_crossing.
   * - H6
     - PFD-only mode and the parked state exist only in the model.
     - blocks the datasheet's mode comparison
     - Made in the circuits. samp_en low holds the sampler's switches open and steers its output to the
       dump (0.014 to 0.079 nA into vctrl, sampler bench at dbebbdf), and pump_en low gates up and dn
       (0.0015 to 0.044 nA). The top level takes both pins. The ten-cycle run of PFD-only mode on
       transistors alone at tt (``make lock-pfd`` at 11eef96) counted 25 in every cycle with no
       pump_act, but its phase error rose from 50.0 to 67.5 ps, because the pump sinks about 15 fC a
       cycle with equal up and dn pulses and the PFD-only lock point lies near 89 ps. A 40-cycle run held
       that point (design failures, note 17.6).
     - sampler and charge_pump benches off_current_na; ``make lock-pfd``; pending logic_enables.
   * - H7
     - CI could not take the drawn detector and the flow within its limit, and a machine three times
       slower a core left benches no margin.
     - margin, then blocks landing
     - Made in part. The filter-resistor fault is judged on the gain bench's phase margin, which no
       longer measures the pump (7.6 to 9.7 CPU minutes a corner here), instead of the whole model
       bench, and every time-out is three times a bench's minutes through signoff's patience. On a
       machine about 2.3 times slower a core, .ci/run at ff8f82c took 61.7 wall and 246.7 CPU minutes,
       and the specification check at 7c9af0d took 57.6 wall minutes. The model bench takes 14.9 to
       17.2 CPU minutes a corner, the osc bench 8.3 and the lock bench 40.5 to 47.8 against its 30, so
       the benches that the tracking sampler, the staggered varactor and the buffered filter lengthened
       stay above their aims (design failures, notes 12.1 and 14.4).
     - .ci/run's printed minutes; pending lock_bench_time and osc_bench_time.
   * - H8
     - The sampler bench does not show the sampler as the loop uses it (held slope 0.71 of vs against
       0.976).
     - risks bandwidth, lock_corners
     - Made in part. The sampler bench drives the sampler from the isolation buffer with the loop's
       clocks and prints the held voltage at its lock point: +4.6, -43.5 and +45.3 mV at tt, ss_hot and
       ff_cold (sampler bench at dbebbdf) against 20 mV. Its held slope over the loop's span (0.962,
       0.907, 1.002) does not agree with the lock bench's transistor_held_ratio, whose straight-line fit
       depends on where the loop sits on the held curve and on the loop's larger swing at vs (design
       failures, notes 13.3 and 13.4). A replica of the output stage with a servo on the pull current
       brought the lock point's spread over vctrl to 2.1, 5.3 and 1.3 ps and the held voltage at the lock
       point to +5.2, -11.4 and +12.5 mV (sampler bench at abb837e), but with it the model's gap to the
       settling run at ss_hot rose to 22.0% against 20%, so it was taken out again (notes 13.5 to 13.8).
     - sampler bench held_at_lock_mv; pending sampler_held_offset and sampler_held_slope.
   * - J1
     - The gain stack leaves out the isolation buffer and the held swing.
     - blocks bandwidth
     - Made. The peak comparator senses the swing at vs (trip 0.728, 0.858 and 0.648 V at tt, ss_hot
       and ff_cold against 0.75 V +/- 5%, pending vco_amp_hi), and the trim table is centred on 2.1 MHz
       as the loop-gain function computes it from the fit records of the three corners (design
       failures, notes 14.3 and 17.2).
     - osc bench amp_hi_trip_v; model bench bandwidth at every corner.
   * - J2
     - A 0.1 mW calibration buffer cannot settle 34.5 pF in 20 cycles.
     - blocks lock_time
     - Made. The buffer takes 1.07, 1.02 and 1.19 mW while calibrating, settling is judged against
       vctrl's own final value, and the static error of each tap (+19 to -33 mV) goes into the model's
       fit (H3).
     - loop_filter bench cal_settle_ns and tap_error*_mv.
   * - J3
     - A 0.6 V count pair cannot start from tap 3 of the present ladder.
     - blocks lock_time
     - Made. A bandgap-held ladder steps 0.2 V from 0.3 V (tap 3 at 0.9 V, tap 6 at 1.5 V, within 7.6 mV
       at every corner, bias bench at a400e6d), and the logic counts at tap 3 and at tap 0 or tap 6 on
       the side that the first count shows (design failures, notes 15.2 and 17.1). The ladder takes
       1.4 to 1.6 us to settle after en (pending bias_ladder_start).
     - bias bench taps; logic bench cases lock_above_middle and lock_below_middle.
   * - J4
     - A crossing row at the sign-off corner cannot show a resistor and capacitor crossing.
     - a passing row would hide a miss
     - Made. Only temperature and supply crossings can become rows, and the resistor and capacitor
       crossings are rerun by ``make crossings`` with their misses in the pending list.
     - doc/crossings.rst and the pending list.
   * - J5
     - Node sets and an .ic on the gates are the start that failed at ss_hot, and the start checks passed
       a start that then ran the wrong way.
     - blocks lock_corners, lock_transistor_corners, model_agreement
     - Made. Every node is set from the halves (H4), and the bench fails when the first held voltage of
       the run on transistors alone does not have the sign that its phase error calls for.
     - lock bench transistor_start_sign_ok (1 at every corner; first held voltage -670, -521 and
       -769 mV at +36.1, +34.1 and +44.1 ps).

7. Findings of the tracking-loop review
=======================================

The loop with its tracking sampler, staggered varactor and buffered calibration path was read once more
before its detector was drawn (findings K1 to K5), the gain bench found K6 later, and a cold start of the
logic on transistors found K7. The table gives the
state of each repair in this design and the run that covers it. Extracted figures come from signoff's
extraction of the drawn cells (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 28 33

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The dead zone and the near window are centred on trk, not on the sampler's lock point, which lags
       trk by 31 to 85 ps over vctrl at tt, and the pump's edge charge (-16.6 fC a cycle) puts the
       PFD-only lock point near +89 ps. The model assumes both centred.
     - risks lock_time and the slip rows
     - Made in part. The PFD's reference replica carries the hold path as a res_high_po and MIM stage,
       the pump's switch drivers are pass gates of matched delay (-2.29, -1.07 and +1.83 fC with equal
       pulses), the lock bench prints the PFD's error in lock, and the model takes the PFD's offset at
       the lock point and the pulse charges from the fit record. The error in lock is 14.4 to 29.7 ps
       in the settling runs but 41.0 to 65.6 ps in the runs on transistors alone (pending
       pfd_centre_on_lock_point, design failures, note 22.6).
     - lock bench settle_pfd_error_ps and transistor_pfd_error_ps at d1f1540; hand-over run
       (``make handover``) in the README.
   * - K2
     - A spur bench of the detector, pump and filter alone cannot see the kick at the tank, and one that
       holds vctrl cannot hold a mismatch sample.
     - risks ref_spur
     - Made. The spur bench closes the loop on the real filter with fitted oscillator and prescaler
       stand-ins, starts each sample at its own lock point at the highest lock voltage that the search
       accepts, and adds the ripple term and the tank term (the buffer's input current weighted by the
       tank phase). The isolation buffer in the loop is its extraction and the sampler its schematic
       (pending drawn_sampler).
     - spur bench, 8 samples at ss_hot (doc/spur.rst): -51.5 to -50.6 dBc with the extracted pulse
       generator and isolation buffer (``.ci/run`` at d143f28).
   * - K3
     - The isolation buffer's bench leaves its sampler load unclocked, and with the clocked load its gain
       spreads 0.69 to 0.81 with an output pole near 2 GHz.
     - blocks the drawn iso_buffer's gain row
     - Made. The bench clocks its sampler load through the pulse generator and feeds both from the bias
       block. The buffer is a pair of source followers behind a MIM divider, with its pole above 10 GHz,
       drawn and in the loop from its extraction, where it reads 0.756, 0.728 and 0.768 (note 19.2). Its
       lower common mode raises the sampler's Gm R at ss_hot to +23.0% (note 19.4, pending
       sampler_gm_r), and its input capacitance and power miss their budgets (pending).
     - iso_buffer bench with the clocked load; ``signoff run signoff/iso_buffer.toml`` at d1f1540.
   * - K4
     - The pulse generator's duty (0.4246 at ss_hot) and the sampler's held ratio (0.9236 at ss_hot) have
       no margin for the routes, and the sampler's charge balance rests on a 1% narrowing of one mirror.
     - blocks the drawn pulse_gen and sampler rows
     - Made in part. The pulse generator is drawn and its duty holds on the extraction (0.4391, 0.4214 and
       0.4528). A window whose start is a capacitor ratio of the period reads 0.442, 0.437 and 0.436 on its
       extraction at 4f54cd9, but it disturbed the trk edge while its ramps settled after the start (note
       18.4). With its ramps on a driver of their own (0.4429, 0.4366 and 0.4369 at ae07f91) the trk
       edge holds, but the run on transistors alone at ff_cold counts 1 good cycle of 10 (notes 18.5 and
       18.6, pending pulse_gen_duty_centre). The sampler with equal mirror units drawn common-centroid,
       288 fF boost capacitors (held ratio 0.985 at ss_hot with 10 fF more on each boost node) and a decode
       of hand-written gates was drawn at 85617b6, where its routes put +88 to +267 mV on the held voltage
       at the lock point (note 20.3). A faster pull mirror brings this to +44.5 to +97.2 mV at 5260293,
       but at the loop's vctrl at ss_hot its lock point still moves about 100 ps (notes 20.8 and 20.10,
       pending drawn_sampler).
     - ``signoff run signoff/pulse_gen.toml`` (duty at every corner on the extraction); sampler bench on
       the drawn sampler at 85617b6.
   * - K5
     - The published tables disagree with each other and with their benches.
     - blocks the datasheet
     - Not made yet.
     - not built yet: tables generated from one CI run.
   * - K6
     - The search holds the swing under the comparator's trip, 0.45 to 0.85 V at vs, not the trim's 0.75 V.
     - blocks bandwidth
     - Comparator AC-coupled, bandgap offset, pulse-matched replica (note 14.7).
     - model bench at ff_cold and search bench at the crossings, rows bandwidth_searched.
   * - K7
     - amp_hi reads high until the bandgap runs, 0.9 to 4 us after en, so the first search ends low.
     - blocks cold start
     - Start-up current into the bandgap amplifier (note 14.9).
     - cold_start bench rows.
