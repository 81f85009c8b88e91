# Dentil

Dentil is a 2.40/2.50 GHz integer-N sub-sampling PLL on SKY130 at 1.8 V that clocks the sampler of a
high-speed ADC from a 100 MHz crystal. In lock a sub-sampling phase detector samples the LC oscillator on the
reference edge and steers it through a pulse-gated transconductor; a dead-zone PFD with a current-steering
pump is silent in lock and recaptures the loop after a slip. Every block is a hand-written transistor
subcircuit on the kit's devices, and the whole loop locks at the typical corner in ngspice.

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

RESULTS_TABLE

## Set-up

The project needs ngspice 45, the SKY130A kit under `PDK_ROOT`, Python 3.11 and `signoff`, the sign-off
command installed on the machine. The make targets install the Python packages they import. Two commands do
all the set-up and work on a fresh machine:

```
make lock     # main job: the whole transistor loop at N = 25, typical corner, prints its figures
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
