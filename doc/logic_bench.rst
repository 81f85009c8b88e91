==================
Dentil logic bench
==================

The logic bench closes the start-up and calibration logic around the loop model. The SystemVerilog of
rtl/ runs in d_cosim, compiled by vlnggen, and drives the behavioural loop of the model (Verilog-A
oscillator, sampler, dead-zone PFD, pump and filter). Each case is a short model run with its own start,
stimulus and pass rule, and the bench checks every case itself. The same bench runs the reset test of
the logic in Icarus. benches/logic.py is the command, and dentil/logic_bench.py holds the cases and
their rules.

1. Operation
============

1.1 Runs
--------

The bench builds the d_cosim library of the logic and the oscillator's .osdi in its own folder at every
run, so a changed or patched source is always the one simulated. The cases then run one after another,
single-threaded, in the order of section 2. Every model deck includes signoff's header and netlist
($SIGNOFF_HEADER and $SIGNOFF_NETLIST). The model does not instantiate the transistor cells, so these
includes change no result.

A run writes N to the ratio register in cycle 8 and starts the logic in cycle 9, after a reset of four
reference cycles. As in the model's own cold starts, the oscillator's phase is released half a
reference period from the lock point. Lock times are counted from the end of the reset, as the model
counts them. The waveform file of a case is deleted once the case has passed, because a 20 us run
writes about 200 MB.

1.2 Fit record
--------------

The bench has no corners. The model's parameters come from one fit record of the typical corner
(benches/logic_fit_tt.json), typed in from the README figures of the osc, sampler, pfd_dz, charge_pump,
loop_filter and bias benches and from the osc bench's tuning curve of band 3 (tt, schematic). It holds the same figures as the model's own test record,
and its note lists the values that are nominal rather than measured. The band-edge, overlap and trim
cases shift or stretch the tuning curves of this record, as section 2 gives.

1.3 Figures
-----------

The bench prints one line for each case with its name, its result and its CPU time, and the figures
below.

=====================  ==============================================================================
Figure                 Meaning
=====================  ==============================================================================
failures               cases that failed, including cases that could not be run or judged
unknown_outputs        outputs left unknown by the reset test in Icarus (-1 when it did not run)
cases                  cases run
lock_time_n25_us       lock time of the N = 25 cold start
cpu_minutes            CPU time of the whole bench, builds and reset test included
=====================  ==============================================================================

A failed case stays in the count as a listed miss. A case that cannot be run or judged (a simulation
error, a missing signal, a start that the case does not expect) is counted as a failure, and the bench
then exits with an error after printing every figure.

2. Cases
========

The expected calibration comes from the rules of the logic description. The bank search of rule 2.2 is
replayed in Python on the frequencies of the fit at tap 3, with every count rounded either way, because
a count can read one more or one less depending on the phase of div_c at the gate. A band is expected
when some rounding leads the documented search to it. The Kvco counts at taps 0, 3 and 6 are rounded
the same way, at the vctrl that the record's calibration path reaches, and the count pair of rule 2.1
is replayed on each rounding to give the allowed count steps and lock indices. The trims must equal
the shared trim table at the step that the logic reports, over a pair that gives that step and lock
index. The amplitude code must be the end of the
successive search on amp_hi with the tank peak of the model at tap 3. The cases are listed below.

==================  ==========================================  ==============================================
Case                Start and stimulus                          Pass rule
==================  ==========================================  ==============================================
start_n25           cold start at N = 25                        cal_done, lock within 20 us, no lol, range_err
                                                                or req_err, band, amplitude, step, lock index
                                                                and trims as above, p = 9
start_n24           cold start at N = 24                        as start_n25, p = 8
band_edge_low       bands shifted so that N fref lies 6.25 MHz  as start_n25 (band 0 is the only choice)
                    above the bottom of band 0
band_edge_high      bands shifted so that N fref lies 6.25 MHz  as start_n25 (band 7 is the only choice)
                    below the top of band 7
band_overlap        bands shifted so that band 3 reaches N fref calibration as start_n25, judged at the
                    at tap 3, inside bands 2 and 4 as well      release (band 3 is the only choice, bands 2
                                                                and 4 also bracket the target)
lock_above_middle   band_overlap's bands moved 6.25 MHz down,   as start_n25, and the taps held while
                    so band 3 counts 2 below the target at      calibrating include tap 6 and not tap 0
                    tap 3 and locks just above 0.9 V
lock_below_middle   band_overlap's bands moved 6.25 MHz up,     as start_n25, and the taps held while
                    so band 3 locks just below 0.9 V            calibrating include tap 0 and not tap 6
amp_hi_silent       amp_hi trip raised to 1 kV                  amplitude code 15 at the release, cal_done, no
                                                                range_err, calibration as above
oscillator_dead     div_c and amp_hi held low at N = 25         range_err, never lock or cal_done, pump and
                                                                sampler off, vctrl parked at tap 3
range_n20           cold start at N = 20                        as oscillator_dead, p = 4
range_n30           cold start at N = 30                        as oscillator_dead, p = 14
pfd_only            cold start at N = 25 in PFD-only mode       cal_done, lock within 20 us, samp_en and dz_en
                                                                never high, pump on after the release
overrides           band 4, amp 10, gm_trim 20, cp_trim 25      the four values on the outputs from cycle 17
                    written with their override bits before     to the end, cal_done, no range_err or req_err
                    start
bad_requests        N = 40 and N = 15 before start, band and    req_err after each refused write and cleared
                    gm_trim overrides during calibration        by its W1C write, ratio reads 25, the override
                                                                registers read 0, the outputs keep their
                                                                values, the bank search (phase 3) follows
trim_step_smallest  tuning ranges scaled by 0.25, band 3 at     table row at or below 8 (31 MHz/V), codes of
                    N fref at tap 3                             that row
trim_step_largest   tuning ranges scaled by 6.0, band 3 at      table row 63 (246 MHz/V or more), codes of
                    N fref at tap 3                             that row
slip_after_lock     start_n25, then one oscillator period       lol within 6 cycles and held to the end, dead
                    (1 GHz for 1 ns) 0.5 us after its lock      zone off within 6 cycles, lock drops and
                                                                returns on the same edge
slip_while_armed    start_n25, then the same kick 8 cycles      the kick falls between arming and lock, dead
                    after the dead zone is armed                zone off within 6 cycles, no lol, lock follows
==================  ==========================================  ==============================================

The two slip cases take their start times from the run of start_n25, because the model is deterministic
and a kick changes nothing before it. Each slip case checks at the kick that the loop is in the state
that it needs, and it cannot be judged otherwise.

3. Results
==========

The table gives the result of every case in one run of the bench (signoff sim at 04815be, logic bench,
tt fit record, loop model), with the count pair of rule 2.1 on the 0.2 V ladder and the calibration
path at its budget in the record. All 18 cases passed, and the reset test left no output unknown over
205 cycles. The bench took 17.1 CPU minutes (16.3 in a run at e71408c with the same results).

==================  ======  =================================================================================
Case                Result  Figures
==================  ======  =================================================================================
start_n25           pass    lock at 16.84 us, band 4, amp 6, step 13, index 4, gm_trim 22, cp_trim 25
start_n24           pass    lock at 17.02 us, band 2, amp 7, step 11, index 3, gm_trim 30, cp_trim 31
band_edge_low       pass    lock at 18.44 us, band 0, amp 9, step 19, index 0, gm_trim 6, cp_trim 10
band_edge_high      pass    lock at 16.77 us, band 7, amp 5, step 14, index 6, gm_trim 19, cp_trim 22
band_overlap        pass    band 3, amp 7, step 12, index 3, gm_trim 24, cp_trim 28
lock_above_middle   pass    lock at 17.12 us, taps 3 and 6, step 12, index 3, lock at 0.978 V
lock_below_middle   pass    lock at 17.22 us, taps 0 and 3, step 22, index 3, lock at 0.851 V
amp_hi_silent       pass    amp 15 at the release, band 4, step 13, index 4
oscillator_dead     pass    range_err at 15.15 us, parked in band 7
range_n20           pass    range_err at 16.19 us, parked in band 0
range_n30           pass    range_err at 15.27 us, parked in band 7
pfd_only            pass    lock at 16.93 us
overrides           pass    band 4, amp 10, gm_trim 20, cp_trim 25 held to 12.5 us, cal_done
bad_requests        pass    req_err after each refused write, registers unchanged, bank search follows
trim_step_smallest  pass    step 3, index 3, gm_trim 31, cp_trim 31
trim_step_largest   pass    step 69, index 3, gm_trim 0, cp_trim 0
slip_after_lock     pass    lol held, relock 1.04 us after the kick on the same edge
slip_while_armed    pass    combined mode 59 ns after the kick, no lol, lock 1.04 us after it
==================  ======  =================================================================================

The lock times are those of the model and include the whole calibration. The record's band 3 rises
36 MHz over the 0.6 V above 0.9 V (60 MHz/V) and 69 MHz over the 0.6 V below it (115 MHz/V), so the
pair reads 12 counts above and 22 below, and the trims differ accordingly (gm_trim 24 against 0, the
end of the Gm range). With the staggered varactor the two sides must read within 10% of each other.

The planted fault tests/faults/lol_not_sticky.patch clears lol when lock returns. On a patched copy
the bench reported failures = 1, with slip_after_lock failing on "lol fell again" and every other case
passing. In CI the fault runs beside the loop's sign-off in signoff/faults.toml, on the bench's
``--slips`` mode, which runs start_n25 and the two slips that start from its lock.
