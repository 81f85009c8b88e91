# Dentil

Dentil is a 2.40/2.50 GHz integer-N sub-sampling PLL on SKY130 at 1.8 V that clocks the sampler of a
high-speed ADC from a 100 MHz crystal. In lock a sub-sampling phase detector samples the LC oscillator on the
reference edge and steers it through a pulse-gated transconductor; a dead-zone PFD with a current-steering
pump is silent in lock and recaptures the loop after a slip. Every block is a hand-written transistor
subcircuit on the kit's devices. At the typical corner the loop settles into lock in ngspice with the
oscillator and prescaler fitted to their transistor measurements and every other block on transistors, and
on transistors alone it counts 25 oscillator periods a reference cycle and corrects the sampled phase with
the right sign.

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
with estimated wire loads (`make benches`), unless the row says otherwise. Figures that miss their budget
stand in `signoff/pending` with the reason.

| Block | Figure | Value | Budget | Run |
|---|---|---|---|---|
| vco | range, lowest to highest band | 2.245 to 2.674 GHz | 2.39 to 2.51 covered | osc bench, tt, schematic |
| vco | smallest band overlap | 58.3 % | >= 30 % | osc bench, tt, schematic |
| vco | Kvco, band 0 to band 7 (0.3 to 1.5 V) | 77.8 to 105.6 MHz/V | 60 to 150 | osc bench, tt, schematic |
| vco | Kvco of band 3 at 0.9 V | 127.8 MHz/V | 60 to 150 | osc bench, tt, schematic |
| vco | pushing | 10.2 MHz/V | <= 30 | osc bench, tt, schematic |
| vco | amplitude at code 8, band 3 / all bands | 1.02 V / 0.89 to 1.23 V | 1.0 V +/- 5 % after search | osc bench, tt, schematic |
| vco | power | 5.84 mW | 6.3 mW | osc bench, tt, schematic |
| ref_buffer | duty at 0.4 / 1.2 Vpp | 49.92 / 49.93 % | 50 +/- 2 % | ref_buffer bench, tt, schematic |
| ref_buffer | edges, rise / fall | 38.5 / 34.6 ps | < 60 ps | ref_buffer bench, tt, schematic |
| ref_buffer | added jitter (estimate, first stage) | 1.23 ps | < 100 fs | ref_buffer bench, tt, schematic |
| ref_buffer | power | 0.23 to 0.59 mW | 1.0 mW | ref_buffer bench, tt, schematic |
| pulse_gen | gm_en duty D | 0.442 | 0.44 +/- 5 % | pulse_gen bench, tt, schematic |
| pulse_gen | guards (to trk) | 0.301 / 0.288 ns | 0.3 ns | pulse_gen bench, tt, schematic |
| pulse_gen | power | 0.081 mW | 0.2 mW | pulse_gen bench, tt, schematic |
| iso_buffer | gain at 2.5 GHz | 0.743 | 0.75 +/- 5 % | iso_buffer bench, tt, schematic |
| iso_buffer | input capacitance | 29.1 fF | < 30 fF | iso_buffer bench, tt, schematic |
| iso_buffer | reverse isolation | 48.3 dB | > 30 dB | iso_buffer bench, tt, schematic |
| iso_buffer | power | 3.87 mW | 1.5 mW | iso_buffer bench, tt, schematic |
| sampler | held swing over the swing at vs | 0.976 | 0.9 to 1.0 | sampler bench, tt, schematic |
| sampler | hold capacitor | 59.4 fF | >= 50 fF | sampler bench, tt, schematic |
| sampler | Gm at code 14 / code 0 / code 31 | 3.80 / 2.87 / 6.01 uA/V | 3.8, 2 to 8 | sampler bench, tt, schematic |
| sampler | K_ss / largest current | 1.22 uA/rad / 1.52 uA | 1.25 / < 5.9 uA | sampler bench, tt, schematic |
| sampler | lock point after trk at vctrl 0.3 / 0.9 / 1.5 V | 34.0 / 46.3 / 80.6 ps | spread <= 20 ps | sampler bench, tt, schematic |
| sampler | charge into vctrl in lock | 0.90 fC | < 1 fC | sampler bench, tt, schematic |
| sampler | power | 0.202 mW | 0.3 mW | sampler bench, tt, schematic |
| pfd_dz | dead-zone half-widths, early / late | 264.5 / 293.7 ps | 250 to 300 ps | pfd_dz bench, tt, schematic |
| pfd_dz | replica lag / divider lag / centre offset | 624.0 / 653.3 / -29.3 ps | within 50 ps | pfd_dz bench, tt, schematic |
| pfd_dz | near window, early / late | 44.4 / 100.0 ps | 50 to 160 ps | pfd_dz bench, tt, schematic |
| pfd_dz | pump_act errors over 73 cycles | 2 | 0 | pfd_dz bench, tt, schematic |
| pfd_dz | devices / bench CPU time | 115 / 124 s | 80 to 120 / < 3 min | pfd_dz bench, tt, schematic |
| pfd_dz | power | 0.189 mW | 0.3 mW | pfd_dz bench, tt, schematic |
| charge_pump | Icp up / dn at code 16 | 198.7 / 198.7 uA | 196 uA | charge_pump bench, tt, schematic |
| charge_pump | mismatch over 0.3 to 1.5 V / leakage | 0.06 % / 1.5 pA | < 5 % / < 5 nA | charge_pump bench, tt, schematic |
| charge_pump | largest trim step | 4.33 % | <= 5 % | charge_pump bench, tt, schematic |
| charge_pump | power | 0.646 mW | 1.2 mW | charge_pump bench, tt, schematic |
| loop_filter | R / C1 / C2 | 14.0 kohm / 32.0 pF / 2.50 pF | 14 kohm / 32 pF / 2.5 pF | loop_filter bench, tt, schematic |
| loop_filter | zero / pole | 0.355 / 4.90 MHz | 0.36 / 4.8 MHz | loop_filter bench, tt, schematic |
| prescaler | division at p = 9 / p = 0 | 25 / 16 | N = 16 + p | prescaler bench, tt, schematic |
| prescaler | tap step t_d | 82 ps | 50 to 150 ps | prescaler bench, tt, schematic |
| prescaler | highest input (first step passed) | 3.0 GHz | >= 3.0 GHz at ss_hot | prescaler bench, tt, schematic |
| prescaler | power | 3.18 mW | 3.0 mW | prescaler bench, tt, schematic |
| bias | ibias outputs / pump reference | 20.07 / 20.04 uA | 20 uA | bias bench, tt, schematic |
| bias | vcal taps | 0.299 to 1.500 V | 0.3 to 1.5 V | bias bench, tt, schematic |
| bias | power | 0.363 mW | 0.5 mW | bias bench, tt, schematic |
| cml_buffer | swing / edge | 461 mVpp / 40.9 ps | >= 400 mVpp / < 80 ps | cml_buffer bench, tt, schematic |
| cml_buffer | power | 10.9 mW | 12 mW | cml_buffer bench, tt, schematic |

The whole loop on transistors is the lock bench (N = 25, locked mode, 100 reference cycles from a preset
50 ps from a detector zero crossing). It has not yet produced `lock_typical` and `power` at tt: in the CI
run its pre-runs took 31 minutes and the closed run had not finished after 69 more, so the 100-minute
limit of the bench ran out. Both rows stand in `signoff/pending`. The figures that exist are these.

| Run | Held cycles | Start / final phase | Final vctrl | Pump pulses | Power | CPU of the closed run |
|---|---|---|---|---|---|---|
| lock bench, ss_hot, schematic (CI) | 2 (at least 10) | +42.0 / -173.9 ps | 0.7395 V | 0 | 22.7 mW | 66 min |
| lock bench, tt, stand-in oscillator, all else schematic (swap step 10) | 49 | +42.5 / +10.4 ps | 0.9699 V | 0 | 19.5 mW plus the oscillator | 55 min |
| osc bench, tt, schematic: oscillator power at code 8 | | | | | 5.8 mW | |

At ss_hot the Gm trim went to code 0 and the sampled phase drifted without a pump pulse, which points at the
sampler's low held amplitude at that corner (K_ss 0.47 uA/rad in its bench). The loop with every block on
transistors but the oscillator held 49 cycles at tt (swap note, section 1).

## Set-up

The project needs ngspice 45, the SKY130A kit under `PDK_ROOT`, Python 3.11 and `signoff`, the sign-off
command installed on the machine. The make targets install the Python packages they import. Two commands do
all the set-up and work on a fresh machine:

```
make lock     # main job: the whole transistor loop at N = 25, typical corner, prints its figures (about 100 CPU minutes)
make check    # tests: pytest, then signoff run on every configuration in signoff/
```

`signoff` judges the design against the locked limits of the specification. Only `SIGNOFF PASS` on its last
line is signed off. The verdict today is `SIGNOFF OPEN`: every item that is unmet or not built yet stands in
`signoff/pending`, which `make check` prints.

Other targets: `make tables` (gm/ID and delay tables under build/tables), `make osc`, `make benches` (every
block bench at one corner, `CORNER=ss_hot` for another), `make swaps` (the loop rerun with the blocks swapped
one at a time from behavioural stand-ins to transistors) and `make plots`.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; dentil.spice is the top level |
| benches/ | block benches (ngspice decks), the oscillator and lock command benches |
| model/behavioural/ | behavioural stand-ins with the same ports, the scaffold of the loop model |
| dentil/ | measurement and run code, with its tests in tests/ |
| scripts/ | tables, swaps, plots and the check script |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review, design failures, swap notes, logic rules, plots |
