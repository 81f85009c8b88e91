# Dentil

Dentil is a 2.40/2.50 GHz integer-N sub-sampling PLL on SKY130 at 1.8 V that clocks the sampler of a
high-speed ADC from a 100 MHz crystal. In lock a sub-sampling phase detector samples the LC oscillator on the
reference edge and steers it through a pulse-gated transconductor; a dead-zone PFD with a current-steering
pump is silent in lock and recaptures the loop after a slip. Every block is a hand-written transistor
subcircuit on the kit's devices. Start-up and calibration logic in SystemVerilog (rtl/) searches the
amplitude and the band, counts the oscillator gain, sets the sampler and pump trims from one shared table
and declares lock. The band is chosen at the temperature of the calibration, so a large temperature
change after calibration needs a new start. A behavioural loop model in ngspice, with a Verilog-A
oscillator and the logic in d_cosim, carries the rows that a transistor run cannot reach: bandwidth,
phase margin, lock time, supply ripple, range error and the jitter estimate.

```
 ref_in -> [ref_buffer] -> [pulse_gen] -> trk, gm_en ---------------------+
                                            |                             v
                                            |      [iso_buffer] -> vs -> [sampler] --+
                                            v           ^                            |
                  div_e, div_c, div_l -> [pfd_dz] -> up/dn -> [charge_pump] ---------+-> vctrl [loop_filter]
                          ^                  \-> pump_act, near                       |
                     [prescaler] <------------------- osc_p/n <- [vco + coil] <-------+  band, amp
                                                          \-> [cml_buffer] -> out_p/n (100 ohm, 200 fF)
 [bias]: constant-gm currents, V/R pump reference, vcal ladder
```

## Results

Each figure below was printed by the named bench at the typical corner (tt, 1.8 V, 27 C) on the schematic
with estimated wire loads (`make benches`), unless the row says otherwise. The osc bench reads every point
of one continuous run after a settling aid has pulled the tank's slow bias nodes back (design failure
notes, 12.2). Figures that miss their budget stand in `signoff/pending` with the reason.

| Block | Figure | Value | Budget | Run |
|---|---|---|---|---|
| vco | range, lowest to highest band | 2.216 to 2.641 GHz | 2.39 to 2.51 covered | osc bench, tt, schematic, `.ci/run` at 7c9af0d |
| vco | smallest band overlap | 61.4 % | >= 30 % | osc bench, tt, `.ci/run` at 7c9af0d |
| vco | Kvco, band 0 to band 7 (0.3 to 1.5 V) | 83.4 to 110.4 MHz/V | 60 to 150 | osc bench, tt, `.ci/run` at 7c9af0d |
| vco | Kvco of band 3 at 0.9 V / local slope over 0.4 to 1.4 V | 98.0 / 84.2 to 126.0 MHz/V | 60 to 150 | osc bench, tt, `.ci/run` at 7c9af0d |
| vco | worst band's slope spread over 0.4 to 1.4 V | 12.6 % (20.2 at ss_hot, 16.2 at ff_cold) | +/- 10 % | osc bench, `.ci/run` at 7c9af0d |
| vco | pushing | 20.1 MHz/V (43.7 at ss_hot) | <= 30 | osc bench, tt (ss_hot: signoff sim at 642ba2f), schematic |
| vco | free-running L(1 MHz), estimate | -112.4 dBc/Hz (-107.7 at ff_cold) | -115 dBc/Hz | noise budget in the model bench, tt, signoff sim at d1f1540 |
| vco | amplitude at code 8, band 3 / all bands | 0.97 V / 0.85 to 1.17 V | 1.0 V +/- 5 % after search | osc bench, tt, `.ci/run` at 7c9af0d |
| vco | amp_hi trip, differential peak at vs, swept sine | 0.727 V | 0.75 V +/- 5 % | osc bench, tt, signoff sim of the circuit of cb853bb |
| vco | amp_hi trip at vs bracketed by the search, sampler idle | 0.742 V (0.745 at ss_hot, 0.752 at ff_cold, 0.712 to 0.735 at ss, 1.71 V, -40 C, 0.766 to 0.773 at ff, 1.89 V, 125 C) | 0.75 V +/- 5 % | gain bench, searched bands at N = 24 and 25, design failure notes 14.7 |
| vco | first amplitude search from a cold start: wrong amp_hi decisions / final code / swing at vs | 0 / 7 / 0.756 V (0 / 12 / 0.783 V at ss_hot, 0 / 4 / 0.730 V at ff_cold, 0 / 12 / 0.749 V at ss, 1.71 V, -40 C, 0 / 4 / 0.769 V at ff, 1.89 V, 125 C) | no wrong decision | cold_start bench, signoff sim of the circuit and deck of a85ffaf, design failure notes 14.9 |
| vco | power | 5.99 mW | 6.3 mW | osc bench, tt, signoff sim of the circuit of cb853bb |
| ref_buffer | duty at 0.4 / 1.2 Vpp | 49.92 / 49.93 % | 50 +/- 2 % | ref_buffer bench, tt, schematic |
| ref_buffer | edges, rise / fall | 38.5 / 34.6 ps | < 60 ps | ref_buffer bench, tt, schematic |
| ref_buffer | added jitter (estimate, first stage) | 1.23 ps / 651 fs | < 100 fs | ref_buffer bench / noise budget, tt, schematic |
| ref_buffer | power | 0.23 to 0.59 mW | 1.0 mW | ref_buffer bench, tt, schematic |
| pulse_gen | gm_en duty D | 0.439 (0.421 at ss_hot, 0.453 at ff_cold) | 0.44 +/- 5 % | pulse_gen bench, extracted, `signoff run signoff/pulse_gen.toml` at 00f1bd6 |
| pulse_gen | guards to trk, fall / rise | 0.316 / 0.308 ns (0.426 / 0.380 at ss_hot, 0.237 / 0.231 at ff_cold) | 0.3 ns | pulse_gen bench, extracted, at 00f1bd6 |
| pulse_gen | power | 0.077 mW | 0.2 mW | pulse_gen bench, tt, extracted, at 00f1bd6 |
| pulse_gen | area / wiring capacitance | 714 um2 (43.7 x 16.4 um) / 79.0 fF | | `signoff run signoff/pulse_gen.toml` at 00f1bd6, extracted |
| iso_buffer | gain at 2.5 GHz into the clocked sampler | 0.756 (0.728 at ss_hot, 0.768 at ff_cold) | 0.75 +/- 5 % | iso_buffer bench, extracted, `signoff run signoff/iso_buffer.toml` at d1f1540 |
| iso_buffer | input capacitance, clocked load | 34.4 fF (35.7 at ss_hot, 33.5 at ff_cold) | < 30 fF | iso_buffer bench, extracted, at d1f1540 |
| iso_buffer | common mode at vs | 0.968 V (0.836 at ss_hot, 1.101 at ff_cold) | | iso_buffer bench, extracted, at d1f1540 |
| iso_buffer | reverse isolation | 32.0 dB (31.9 at ss_hot, 32.0 at ff_cold) | > 30 dB | iso_buffer bench, extracted, at d1f1540 |
| iso_buffer | power | 5.90 mW (6.02 at ss_hot, 5.76 at ff_cold) | 1.5 mW | iso_buffer bench, extracted, at d1f1540 |
| iso_buffer | area / wiring capacitance | 1031 um2 (56.9 x 18.1 um) / 139.5 fF | | `signoff run signoff/iso_buffer.toml` at d1f1540, extracted |
| sampler | held swing over the swing at vs, driven from the extracted iso_buffer | 0.962 (0.916 at ss_hot, 0.974 at ff_cold) | 0.9 to 1.0 | sampler bench, schematic sampler, signoff sim at 1db6211 and 4e0b2f4 |
| sampler | hold capacitor | 59.4 fF | >= 50 fF | sampler bench, tt, schematic |
| sampler | Gm at code 0 / 8 / 16 / 24 / 31 | 2.38 / 2.91 / 3.56 / 4.50 / 5.96 uA/V | about 1.8 to 6.7 | sampler bench, tt, signoff sim at dbebbdf |
| sampler | Gm R at the lock point, from its typical figure, driven from the extracted iso_buffer | +3.1 % at tt, +23.0 % at ss_hot, -4.4 % at ff_cold | +/- 7 % | sampler bench, schematic sampler, signoff sim at 1db6211 and 4e0b2f4 |
| sampler | held voltage at the lock point, driven from the extracted iso_buffer | -0.2 mV (-33.0 at ss_hot, +34.4 at ff_cold) | within 20 mV | sampler bench, schematic sampler, signoff sim at 1db6211 and 4e0b2f4 |
| sampler | lock point spread over vctrl 0.3 to 1.5 V | 53.5 ps | <= 20 ps | sampler bench, tt, signoff sim at dbebbdf |
| sampler | current into vctrl with samp_en low | 0.014 nA | < 1 nA | sampler bench, tt, signoff sim at dbebbdf |
| pfd_dz | dead-zone half-widths, early / late, with the hold-path replica | 263.8 / 288.4 ps (254.4 / 314.8 at ss_hot, 252.8 / 264.0 at ff_cold) | 250 to 300 ps | pfd_dz bench in the model bench's fit, signoff sim at d1f1540 |
| pfd_dz | centre offset of the divider replica | 9.5 ps (36.2 at ss_hot, 12.7 at ff_cold) | within 50 ps | pfd_dz bench in the model bench's fit, signoff sim at d1f1540 |
| pfd_dz | near window, early / late | 87.8 / 98.2 ps at 159bbdf; narrower side 101.1 ps at ff, 1.71 V, 125 C with the hold-path replica | 50 to 160 ps | pfd_dz bench, tt (crossing: signoff sim at d1f1540) |
| pfd_dz | pump_act errors over 73 cycles | 3 | 0 | pfd_dz bench, tt, signoff sim at 159bbdf |
| pfd_dz | power / bench CPU time | 0.190 mW / 4.3 min | 0.3 mW / < 3 min | pfd_dz bench, tt, signoff sim at 159bbdf |
| charge_pump | Icp up / dn at code 16 | 198.7 / 198.7 uA | 196 uA | charge_pump bench, tt, schematic |
| charge_pump | mismatch over 0.3 to 1.5 V / leakage | 0.06 % / 1.5 pA | < 5 % / < 5 nA | charge_pump bench, tt, schematic |
| charge_pump | charge of equal 2 ns up and dn pulses, up / dn / both | 394.9 / 396.9 / -2.29 fC (-1.07 at ss_hot, +1.83 at ff_cold) | both within 3 fC | charge_pump bench in the model bench's fit, signoff sim at d1f1540 |
| charge_pump | current into vctrl with pump_en low | 0.0015 nA | < 5 nA | charge_pump bench, tt, signoff sim at aec45e5 |
| charge_pump | largest trim step | 4.33 % | <= 5 % | charge_pump bench, tt, schematic |
| charge_pump | power | 0.646 mW | 1.2 mW | charge_pump bench, tt, schematic |
| loop_filter | R / C1 / drawn C2 | 14.0 kohm / 32.1 pF / 1.14 pF | 14 kohm / 32 pF / 2.5 pF less the blocks' share | model bench fit, tt, signoff sim at b5a18ae |
| loop_filter | capacitance on vctrl with the blocks at 0.3 / 0.9 / 1.5 V | 3.15 / 2.50 / 1.82 pF | 2.5 pF at 0.9 V | model bench fit, tt, signoff sim at b5a18ae |
| loop_filter | calibration settling, worst tap move / static tap error | 127 ns / +18.9 to -18.0 mV | 200 ns / printed | loop_filter bench, tt, signoff sim at a400e6d |
| loop_filter | buffer supply while calibrating / with cal_en low | 1.07 mW / 2.45 nA | about 1 mW / 0 | loop_filter bench, tt, signoff sim at a400e6d |
| prescaler | division at p = 9 / p = 0 | 25 / 16 | N = 16 + p | prescaler bench, tt, schematic, signoff sim at 159bbdf |
| prescaler | tap step t_d, early / late | 76.4 / 78.9 ps | 50 to 100 ps | prescaler bench, tt, signoff sim at 159bbdf |
| prescaler | highest input (first step passed) | 3.5 GHz (2.5 GHz at ss_hot) | >= 3.0 GHz at ss_hot | prescaler bench, signoff sim at 159bbdf |
| prescaler | steps of 2.4 to 3.0 GHz that fail at ss, 1.71 V, -40 C | 2 of 4 | 0 | prescaler bench, `.ci/run` at 7c9af0d |
| prescaler | power | 3.49 mW | 3.0 mW | prescaler bench, tt, signoff sim at 159bbdf |
| bias | ibias outputs / pump reference / bandgap output to the peak comparator | 20.07 / 20.18 / 8.40 uA | 20 uA / 20 uA / vref over R3 | bias bench, tt, schematic, signoff sim at a85ffaf |
| bias | vcal taps 0 to 7 | 0.3005 to 1.6052 V, within 5.2 mV of 0.3 + 0.2 k V | within 10 mV | bias bench, tt, signoff sim at a400e6d |
| bias | power | 0.478 mW | 0.5 mW | bias bench, tt, signoff sim at a85ffaf |
| cml_buffer | swing / edge | 461 mVpp / 40.9 ps | >= 400 mVpp / < 80 ps | cml_buffer bench, tt, schematic |
| cml_buffer | power | 10.9 mW | 12 mW | cml_buffer bench, tt, schematic |

The whole loop is the lock bench (`benches/lock.py`, N = 25, locked mode, every block in its cell list). A
run of 100 reference cycles on transistors alone costs about an hour of CPU, so the bench makes two runs at
each corner, both with the trim codes that the logic would set. No run of the whole loop is solved in DC.
The top level is cut into an oscillator half (vco, iso_buffer, prescaler, cml_buffer, bias, loop_filter)
and a detector half (ref_buffer, pulse_gen, sampler, pfd_dz, charge_pump, loop_filter, bias), each is
solved alone with vctrl held by its preset, and every run starts with `uic` from the union of their states
(design failure notes, 11.3 to 11.5).

1. It measures the transistor oscillator in the band whose centre lies nearest 2.5 GHz, found by a binary
   search over the bands at 0.9 V (frequency on five plateaus of vctrl about the lock voltage and at the
   eight taps of the vcal ladder, amplitude, common mode), and the prescaler's tap timing, with the real
   neighbour blocks and the top level's wire loads on the tank. The counts that the logic would make on
   its walk from tap 3 give the sampler and pump codes through the shared trim table (`dentil/trim.py`,
   the same table as `rtl/trim_table.sv`).
2. The settling run replaces the oscillator and the prescaler by stand-ins fitted to those measurements.
   Every other block is on transistors. vctrl is preset by inverting the fitted curve, the first counted
   sample falls on a detector zero crossing, and the run lasts 60 reference cycles. It gives
   `held_cycles` (final cycles with 25 oscillator periods and the sampled phase within 5 ps of its final
   value), and the sampler's lock point.
3. The run on transistors alone begins with the oscillator half. Two 8 ns start runs measure how far the
   tank swing pulls each varactor gate as the oscillator starts, and every later run of the half puts the
   charge that cancels it on the gates in its first 0.54 ns (design failure notes, 11.2). Runs of 60 ns
   then move the preset until the half lies within 0.5 MHz of 2.5 GHz. The whole loop starts from the
   half's state at a point between divided edges and from the detector half's operating point, with the
   reference placed so that the first counted sample falls 35 ps from the settling run's lock point 40 to
   50 ns later. vctrl is held through 300 ohm. One reference period before the release the loop's own
   frequency error moves the preset, and the run goes on from its state for ten reference cycles (design
   failure notes, 11.6). A cycle is good when it counts 25 oscillator periods, its phase error stays
   under 150 ps, and the step of vctrl across the gm_en window has the sign that the held voltage calls
   for and lies within a factor of two of K_ss phi Tref / C2 (below 10 ps of phase error the step need
   only stay under twice the step at 10 ps). vctrl is averaged over four oscillator periods at each end
   of the window, because it carries about 27 mV of ripple at the oscillator frequency.
   `transistor_good_cycles` counts the final good cycles, and `power_mw` is taken over the last five
   cycles of this run.

Every run prints its ref_ck duty and the largest trk period error over its pre-roll, the bench fails when
a start is unsettled, and it fails when the first held voltage of the run on transistors alone does not
have the sign that its phase error calls for. Every deck with the transistor prescaler holds the
squarer's outputs at 0.9 and 0.85 V by .ic with gmin at 100 pS, so that the operating point converges at
every corner without a transient fallback (design failure notes, 9.1 and 16.7). The table gives the
figures of the two runs at each corner (lock bench, `signoff sim` at d1f1540, with the pulse generator and
the isolation buffer extracted and the other blocks on their schematics).

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| codes at N = 25: band, gm_trim, cp_trim | 6, 16, 15 | 7, 18, 17 | 3, 6, 6 |
| settling run: held cycles of 60 (at least 10) | 41 | 31 | 39 |
| settling run: start error / lock point after trk | -70.0 / 96.6 ps | -118.9 / 135.9 ps | -56.0 / 79.5 ps |
| settling run: PFD error in lock, final ten cycles | 29.7 ps | 22.6 ps | 14.4 ps |
| run on transistors alone: good cycles (at least 10) | 10 of 10 | 10 of 10 | 10 of 10 |
| run on transistors alone: phase error, start / end | 41.2 / 13.7 ps | 37.6 / 13.4 ps | 30.4 / 8.3 ps |
| run on transistors alone: first held voltage | -529 mV | -594 mV | -519 mV |
| run on transistors alone: PFD error in lock, final ten cycles | 65.6 ps | 54.4 ps | 41.0 ps |
| power, run on transistors alone (at most 36 mW at tt) | 27.82 mW | 26.05 mW | 29.94 mW |
| model against the runs: settling / transistors alone (at most 20 %) | 9.8 / 17.3 % | 12.3 / 10.4 % | 15.0 / 30.9 % |
| bench CPU time, with other runs beside it | 20.0 min | 19.6 min | 22.0 min |

The bench then runs the loop model from the start of each run, with the chosen band's curve from its own
oscillator run and the sampler and filter measured at the corner, and prints the larger gap as
`step_error_pct` (table above). The settling run's model takes the capacitance on vctrl without the
oscillator, because the fitted oscillator of that run puts no varactor on vctrl, and the model of the run
on transistors alone starts from the frequency that the sampled phase's move over the cycle before the
first counted one gives (design failure notes, 17.5). The model's gap to the run on transistors alone
at ff_cold misses the row (pending model_agreement), and the PFD's error in lock of those runs lies
outside +/- 30 ps (pending pfd_centre_on_lock_point). The machine of these runs took 91 s for the pfd_dz bench at tt,
against 124 s on the reference machine. In the CI run at d143f28 on it, the bench gave the same figures
in 18.9, 17.7 and 20.5 CPU minutes at tt, ss_hot and ff_cold, about 26 to 28 minutes on the reference
machine, within its 30. The 100-cycle run on transistors alone is `make lock-long`. Run once
at tt at 1dbf973 (before the halves' start and the 60 ns pre-roll), it gave 100 good cycles of 100, no
count or sign error, the phase error falling from 24.6 ps through zero at about cycle 25 and ending at
-0.5 ps, 25.06 mW, in 57 CPU minutes (lock bench, schematic).

The run of PFD-only mode on transistors alone is `make lock-pfd`, outside CI. After the oscillator
measurement it times the reference path in a short run with the fitted oscillator and prescaler, then starts
the whole loop as the run on transistors alone does, with samp_en low, pump_en high and dz_en low, 35 ps
from the point where div_c meets the PFD's delayed reference. A sampler output current into vctrl below 1
nA, a count of 25 in every cycle and a PFD phase error that stays under 150 ps and whose peak over the
second half of the run is at most 5 ps above that over the first half are required. Run once at tt at
11eef96 (lock bench, schematic, 26.8 CPU minutes), the run counted 25 in all ten cycles with no pump_act,
the sampler put -0.41 nA into vctrl and vctrl, averaged over four oscillator periods, moved at most 2.8 mV
within a cycle. The PFD phase error (div_c late) rose from 50.0 to 67.5 ps, so the run fails its growth
check, because the pump sinks about 15 fC a cycle when up and dn are equal and the PFD-only lock point lies
near 89 ps (design failure notes, 17.6). A 40-cycle run of the same bench at 79169b8 (61.8 CPU minutes)
showed the loop holding that point: the error peaked at 89.4 ps in cycle 36 and ended at 89.3 ps, with no
count error, no pump_act and -0.13 nA from the sampler.

The hand-over run is `make handover`, outside CI. On the settling run's deck (fitted oscillator and
prescaler, every other block on transistors) it presets the loop at the lowest and the highest lock
voltage of the range, 0.3 and 1.5 V, starts in combined mode with the first counted sample 111 to 192 ps
early of the lock point, and arms the dead zone when near has held for 32 cycles. It was run at tt and
ss_hot at d1f1540 with the lock bench's cell netlists of the runs above (extracted pulse generator and
isolation buffer), by `benches/lock.py --mode handover` with the netlist and corner that signoff gives the
lock bench, because the make target takes the schematics. Every run counted 25 in every cycle, near
held 48 to 54 cycles, the dead zone was armed in cycle 54 and no pump_act fired before or after. The
PFD's error in lock over the final cycles was 16.1 and 62.9 ps at tt and -9.1 and 35.7 ps at ss_hot, at
0.3 and 1.5 V (28.5 CPU minutes a corner).

### Loop model and logic

The model bench (`benches/model.py`) shares the lock bench's library code. At each corner it measures the
transistor blocks (every band's frequency against vctrl, amplitude and amp_hi, pushing, sampler Gm and held
ratio, pump current by code, dead zone, filter, the capacitance on vctrl against vctrl with the
oscillator, pump and sampler attached, and the calibration path from the vcal ladder through the buffer),
writes the fit record, and evaluates the loop gain after calibration for every band that the search keeps,
with the trims of the shared table, the true slope and the capacitance on vctrl at the lock voltage. It then runs the loop model (a Verilog-A excess-phase oscillator compiled
with OpenVAF, behavioural sampler, pump and dead-zone PFD, and the logic in d_cosim with Verilator) through
a cold start at N = 25 that goes on into 20 mV of 1 MHz ripple on vdd_osc and then into forced
one-period slips, a cold start at N = 24, out-of-range requests, and finally the noise budget at the
N = 25 lock. The gain bench (`benches/gain.py`, signoff bench `gain` of `signoff/faults.toml`) measures
only the oscillator, the sampler, the filter and the capacitance on vctrl, and evaluates the same loop gain
in locked mode, so that a fault in the loop gain is judged without the model runs. In every band that it judges, the loop-gain
function takes the amplitude code that the logic's search reaches against the comparator's trip, from the
fit's own run of the search in band 4 on the transistor top level. The search bench (`benches/gain.py
--searched`, signoff bench `search`) checks that against the transistors: in the band that the bank search
keeps for N = 24 and 25 it runs the search on the transistor oscillator, isolation buffer, idle sampler and
peak comparator with vctrl at tap 3, measures the tank swing of the final code at the lock voltage, and
judges the bandwidth and phase margin with it, at ss, 1.71 V, -40 C and ff, 1.89 V, 125 C. At ff_cold the
model bench runs the same search on its own block fit (`benches/model.py --searched-at ff_cold`), and
rows bandwidth_searched and phase_margin_searched judge it there (design failure notes, 14.7, 12.4 and
12.7). The cold-start
bench (`benches/cold_start.py`, configuration `signoff/cold_start.toml`, `make cold-start`) runs the shipped logic in
d_cosim on the same transistor blocks with the prescaler and the bias block, from the start write with en
low, through the first amplitude search and the first ten cycles of the bank search's first count. It
judges each decision that the logic takes on amp_hi against the swing at vs and the 0.75 V +/- 5 % trip,
and counts the divided edges against the tank's cycles over 16. Its rows run at ss, 1.71 V, -40 C in CI,
beside the loop's configuration on one core, and `make cold-start` runs the other corners (design failure
notes, 14.9). The table gives the model bench's figures (model bench, `signoff sim` at
d1f1540, loop model fitted to the blocks with the pulse generator and isolation buffer extracted; jitter
and phase noise are estimates).

| Figure (row limit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth, worst band kept (1.5 to 3.0 MHz) | 1.53 MHz (band 7, N = 26, 1.28 V) | 2.65 MHz (band 4, N = 23, 0.58 V) | 1.73 MHz (band 7, N = 27, 1.23 V) |
| phase margin, lowest (at least 50 deg) | 58.2 deg | 57.7 deg | 55.0 deg |
| combined mode, bandwidth / margin | 3.81 MHz / 55.1 deg | 4.56 MHz / 49.1 deg | 3.91 MHz / 55.1 deg |
| PFD-only mode, bandwidth / margin | 2.07 MHz / 58.7 deg | 1.68 MHz / 58.7 deg | 2.17 MHz / 56.4 deg |
| cold start to lock, N = 25 / 24 (at most 20 us) | 17.35 / 17.22 us | 17.51 / 17.60 us | 17.02 / 17.08 us |
| calibration at N = 25: band, gm_trim, cp_trim | 6, 10, 9 | 7, 16, 15 | 3, 11, 11 |
| 20 mV, 1 MHz ripple: slips / lol flags (0 / 0) | 0 / 0 (46 ps peak to peak) | 0 / 0 (18 ps peak to peak) | 0 / 0 (101 ps peak to peak) |
| one-period slips each way: failed cases | 0 | 0 | 0 |
| range error at N = 20 and 30 (flag raised) | raised | raised | raised |
| jitter 10 kHz to 50 MHz, estimate (at most 1.5 ps) | 0.371 ps | 0.258 ps | 0.476 ps |
| largest terms: oscillator / reference buffer / filter resistor | 323 / 138 / 114 fs | 191 / 148 / 83 fs | 436 / 163 / 93 fs |
| free-running L(1 MHz), estimate | -112.4 dBc/Hz | -115.2 dBc/Hz | -107.7 dBc/Hz |
| CPU: block measurements / model runs and noise | 6.4 / 2.0 min | 6.7 / 1.9 min | 7.4 / 2.0 min |

The logic counts the oscillator's slope at tap 3 (0.9 V) and at tap 0 or tap 6, on the side of 0.9 V
that the first count shows (logic description, rule 2.1). The terms that no count sees track by design:
the sampler's window charge follows its degeneration (Gm R within +8.1 and -6.1% of its typical value at
ss_hot and ff_cold, against 7%), the varactor's three staggered sections keep each band's slope within 12.6
to 20% of its mean over 0.4 to 1.4 V (against 10%), and the peak comparator senses the swing at vs. C2 is
the capacitance measured on vctrl with the oscillator, pump and sampler attached, and the drawn capacitor
is 2.5 pF less their 1.36 pF at 0.9 V. The shared table is centred on 2.1 MHz of closed-loop bandwidth as
the loop-gain function computes it from the three corners' fits (`make trim-table`), with 0.75 V at vs.
The amplitude search holds the swing a code step under the peak comparator's trip, whose offset is a
bandgap voltage times a resistor ratio, so the swing at vs in lock stays near that value at every corner
and crossing of temperature. The bandwidth and phase margin then hold at the three corners in the model
bench and at N = 24 and 25 on the transistor search at ff_cold, ss, 1.71 V, -40 C and ff, 1.89 V, 125 C
(design failure notes, 13.1, 14.1, 14.5, 14.7, 17.2 and 17.3).

The logic bench (`benches/logic.py`, signoff bench `logic`) runs eighteen cases of the logic in d_cosim
around the loop model on the fit record of the typical corner and counts the failures, and an Icarus
reset test counts unknown outputs. The cases include a lock voltage just above and just below 0.9 V, so
that the count pair is taken on each side of tap 3. The cases and their rules are in doc/logic_bench.rst;
the logic is described in doc/logic.rst.

| Figure | Value | Limit | Run |
|---|---|---|---|
| logic cases failed | 0 of 18 | 0 | logic bench, loop model, tt fit record, `.ci/run` at 7c9af0d |
| outputs unknown after reset | 0 | 0 | logic bench, Icarus reset test, `.ci/run` at 7c9af0d |
| calibration, N = 25 and 24 / one-band retry | 1536 to 1538 cycles / 1629 cycles | 20 us with acquisition | sequencer self-check, Icarus, at 04815be |
| synthesis | 6054 generic cells, 247 flip-flops | | `make logic-lint`, Yosys, at 04815be |

Three planted faults are run by signoff in a configuration of their own, `signoff/faults.toml`, which CI
runs beside the loop's: the band bits swapped in the oscillator (caught by the osc bench's band overlap
at ss_hot, the project row band_overlap_ss_hot, which holds the specification's 30 % there so that the
fault runs one corner), lol that does not stay set (caught by the logic bench's two slips and the lock
they start from, `benches/logic.py --slips`, row slip_failures), and the filter's zero resistor drawn at
half its length, which is judged twice. Against the phase margin of the gain bench
(entry filter_resistor_half_margin, on the project row phase_margin_gain, which holds the gain bench's
margin to the specification's 50 degrees) it dropped the margin to 46.67 deg at tt, 51.16 deg at ss_hot
and 34.43 deg at ff_cold in the CI run at ff8f82c, on the circuits before the tracking sampler and the
staggered varactor, where the bench gave 59.45, 53.79 and 55.21 deg without it, and signoff caught all
three faults there. The gain bench now gives 58.5, 60.4 and 54.9 deg without the fault (`.ci/run` at
7c9af0d). Against the bandwidth (entry filter_resistor_half) the patch reruns the whole model bench at
three corners, so that entry runs only with `--release` and stands in `signoff/pending`.

### Drawn detector and reference spur

The pulse generator and the isolation buffer are drawn by `layout/detector.py` (`make layout`, which
writes build/gds) from gdstk primitives of the kit's devices in `layout/devices.py`. Each has a
configuration of kind analog (`signoff/pulse_gen.toml`, `signoff/iso_buffer.toml`) that runs DRC in the
kit's KLayout deck and in Magic, LVS by netgen against the schematic that the loop simulates, a
capacitance-only extraction and the cell's row at every corner on the extraction (duty of gm_en, gain
into the clocked sampler). A planted fault that leaves one of the pulse generator's guard capacitors
unrouted must fail its LVS. Both cells enter the loop through their layout keys in `signoff/dentil.toml`,
so every bench of the loop simulates their extractions, and their schematics carry no estimated wire
loads. The isolation buffer is a pair of AC-coupled low-threshold source followers behind a MIM divider
(design failure notes, 19.2). It holds its gain within 0.728 to 0.768 on the extraction, but its input
capacitance (33.5 to 35.7 fF) and power (5.8 to 6.0 mW) miss their budgets, and its lower common mode at
vs raises the sampler's Gm R at ss_hot to +23.0% (pending). The sampler was drawn at 85617b6 and again,
with a faster pull mirror, at 5260293. It passes DRC and LVS, but on its extraction it holds 0.913 of vs
at ss_hot, and its routes upset its charge balance, so that in the loop at ss_hot its lock point lies
about 100 ps from the one that the model's fit reads (notes 20.3, 20.8 and 20.10). The loop therefore
keeps the sampler's schematic (pending drawn_sampler). `make layout-picture` writes the cell views into
doc/plots.

The spur bench (`benches/spur.py`, signoff bench `spur`, doc/spur.rst) closes the loop on the real
filter at ss_hot with the oscillator and prescaler as stand-ins fitted in the same run, starts each
mismatch sample at its own lock point in the band of the highest accepted lock voltage, and adds the
ripple on vctrl through Kvco and the tank term (the isolation buffer's input current weighted by the
tank phase) as if in phase. The figure is an estimate from one transient with noiseless devices. The
eight samples gave -51.5 to -50.6 dBc (`.ci/run` at d143f28, extracted pulse generator and isolation
buffer, schematic sampler), with the tank term (a 1.77 to 1.87 fF step of the buffer's input
capacitance between track and hold, -51.2 to -52.0 dBc) far above the ripple term (-74 to -82 dBc,
0.22 to 0.69 mV on vctrl) and a kick of 0.92 to 1.98 fC.

## Set-up

The project needs ngspice 45, the SKY130A kit under `PDK_ROOT`, Python 3.11, Icarus Verilog 13, Verilator 5,
OpenVAF, Yosys with read_slang and `signoff`, the sign-off command installed on the machine. The make
targets install the Python packages they import. Two commands do all the set-up and work on a fresh
machine:

```
make lock     # main job: the lock bench at N = 25, typical corner, a line a stage, then its table (about 40 CPU minutes)
make check    # tests: pytest and signoff run on every configuration in signoff/, side by side
```

`signoff` judges the design against the locked limits of the specification. Only `SIGNOFF PASS` on its last
line is signed off. `make check` prints `signoff/pending`, the list of every item that is unmet or not built
yet. The last CI run (`.ci/run` at 03025f9 on a clean clone beside the shared folder, with an empty HOME,
exit 0) passed pytest (432 tests) and the lock check. `signoff/dentil.toml` ended `SIGNOFF OPEN` with 25 of
32 specification items passed (ref_spur among them, worst sample -50.6 dBc at ss_hot with the extracted
pulse generator and isolation buffer and the schematic sampler) and every failure under a pending row
(model_agreement at ff_cold, sampler_gm_r at ss_hot, kvco_linearity, prescaler_division_ss_cold and the
three flow rows). Beside it, `signoff/faults.toml` ended `SIGNOFF PASS` and caught its 3 faults (the
band-bit fault at -0.14 % at ss_hot, the filter-resistor fault at 38.2 deg at ff_cold, the lol fault with 1
failure), `signoff/cold_start.toml` ended `SIGNOFF PASS` (no wrong decision, count error 0.25 edges), and
`signoff/iso_buffer.toml` and `signoff/pulse_gen.toml` ended `SIGNOFF PASS` (DRC, LVS, extraction, the
cell's row at every corner, and for the pulse generator its layout fault). The loop's configuration took
126.6 wall and 747.6 CPU minutes, the faults' 71.8 and the cold start's 76.8, and the whole run 127 minutes,
on a machine where the pfd_dz bench takes 261 s at tt, about three times the 91 s of the machine of the CI
run at d143f28. On a machine as slow as this one the run is still past the two hours that CI allows (design
failure notes, 12.6 and 12.7).

Other targets: `make tables` (gm/ID and delay tables under build/tables), `make osc`, `make gain` (bandwidth
and phase margin after calibration from the block measurements at one corner), `make search` (the same at
N = 24 and 25 with the amplitude that the search reaches on transistors), `make cold-start` (the logic's
first amplitude search and bank count on transistors from en low, `AT=temp=-40` for a crossing),
`make benches` (every
block bench at one corner, `CORNER=ss_hot` for another), `make swaps` (the loop rerun with the blocks swapped
one at a time from behavioural stand-ins to transistors), `make lock-long` (the run on transistors alone
for 100 reference cycles, about an hour of CPU), `make lock-pfd` (ten reference cycles in PFD-only mode on
transistors alone, about 27 CPU minutes), `make model` (the loop model on a fit record, about 4 CPU
minutes), `make noise` (the noise budget at one corner with the nominal loop), `make logic-lint` (Verilator
lint, then Yosys synthesis), `make logic-model` (the d_cosim build, clocked once), `make logic-bench`,
`make layout` (the drawn cells into build/gds), `make layout-picture` (views of the drawn cells),
`make trim-table` (re-centres the shared table on the fit records in `TRIM_FITS`, writes the generated
`dentil/trim_design.json` and regenerates `rtl/trim_table.sv`), `make crossings` (every block bench at the
four corner crossings, results in doc/crossings.rst) and `make plots`. The committed
plots in doc/plots were made by `scripts/plots.py` from the osc, lock and model bench folders of the
`.ci/run` at 0eec639 (tt, schematic).

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; dentil.spice is the top level |
| rtl/ | start-up and calibration logic, one module a file; trim_table.sv is generated by scripts/trim_table.py |
| benches/ | block benches (ngspice decks) and one driver for each command bench: osc, lock, model, gain and logic |
| model/ | Verilog-A oscillator, loop model deck, d_cosim wrapper; behavioural/ holds the lock bench's stand-ins |
| layout/ | gdstk script of the drawn cells and its device primitives |
| dentil/ | library of the command benches (oscillator measurement, fit, capacitance on vctrl, loop gain, model, noise, whole-loop start), never importing from benches/, with its tests in tests/ |
| scripts/ | tables, swaps, plots and the check script |
| signoff/ | sign-off configurations, the locked limits and the open items; parts/ holds what the side configurations share |
| doc/ | design review, design failures, logic, logic bench, model, noise budget, corner crossings, swap notes, plots |
