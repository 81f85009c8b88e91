=============================
Dentil phase noise budget
=============================

The noise budget (``dentil/noise.py``) estimates the phase noise at the output by source and integrates
it from 10 kHz to 50 MHz into rms jitter. ngspice has no periodic noise analysis and its devices are
silent in a transient, so every figure here is an estimate built from small-signal noise at bias points
and from the oscillator's simulated impulse sensitivity. Each source comes from a short ngspice run of
its transistor block at the corner, and the sources are combined through the loop's transfer functions
with the loop parameters that the caller gives. The model bench passes the values of its fit at each
corner. Until that exists, the nominal tt loop of the architecture (section 3) is used at every corner.

1. Loop transfers
=================

The loop gain in oscillator phase is L(s) = K Z(s) 2 pi Kvco / s, where Z is the filter impedance (R in
series with C1, both across C2) and K is the detector gain in A/rad: K_ss in locked mode, Icp / (2 pi N)
in PFD-only mode and their sum in combined mode. The table gives the transfer that each kind of source
takes to the output phase.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Source kind
     - Input
     - Transfer to output phase
   * - reference side
     - reference phase (rad)
     - N L / (1 + L), low-pass
   * - oscillator
     - free-running phase (rad)
     - 1 / (1 + L), high-pass
   * - current into vctrl
     - current (A)
     - L / (K (1 + L))
   * - filter resistor
     - voltage in series with C1 (V)
     - (2 pi Kvco / s) C1 / (C1 + C2 + s R C1 C2) / (1 + L)

Phase noise is kept as a one-sided phase PSD. L(f) is half of it, and the jitter is the square root of
the PSD integrated over the band, divided by 2 pi times the output frequency.

2. Sources
==========

Every run includes the corner's model header and the subcircuits of ``circuits/``, and puts
``set num_threads=1`` in its deck. The .noise runs use the default sparse solver, because KLU breaks
.noise. An output node is held at its bias by a voltage-controlled current source wired as a
conductance, which adds no noise, so its noise voltage gives the short-circuit noise current. The table
lists the runs.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Source
     - Run and bias point
     - Conversion
   * - sampler
     - .noise of the sampler in hold with gm_en high, vs at 1.1 V, vctrl held at 0.9 V, Gm code from K_ss
     - gated by the duty D (slow noise times D^2, white floor times D (1 - D)), plus 2kT/C_hold sampled
       once a cycle and referred through the held swing
   * - charge_pump
     - .noise with both sources off, and with both on outside locked mode, vctrl held at 0.9 V
     - off-state noise in locked mode; on-state noise gated by a 100 ps reset pulse in the PFD modes
   * - filter_resistor
     - 4kTR at the corner's temperature
     - resistor transfer
   * - ref_buffer
     - .noise at the first inverter's output at its switching point
     - rms noise over the linear slope (gain times the slope of the 0.4 V peak crystal sine) gives the
       jitter of one edge, sampled once a reference period
   * - bias
     - .noise of the sampler's bias current into a held node (the oscillator's tail is biased inside the
       vco, so its bias noise is part of the oscillator's noise currents)
     - relative noise of that current times the sampler's lock-point current (0.9 fC a cycle over the
       gm_en window), gated by D
   * - crystal
     - assumed, -150 dBc/Hz at 10 kHz with a 1/f^3 slope onto a -160 dBc/Hz floor
     - reference transfer
   * - oscillator
     - impulse sensitivity and noise currents at 12 bias points of the cycle (section 3)
     - oscillator transfer

3. Oscillator
=============

The oscillator deck holds the vco with its coil and only what loads the tank: the isolation buffer into
two 50 fF hold capacitors, the output buffer into its 100 ohm and 200 fF load, the prescaler's input as
20 fF a side and 30 fF a side of top-level wire. The prescaler's transistors are left out to keep the
run short, since the deck without them already costs about 0.7 s of CPU per simulated ns at 2 ps steps.
The band is 3, amplitude code 8 and vctrl 0.9 V.

The impulse sensitivity function (ISF) comes from one transient with 2 ps steps. After 20 ns of
start-up, 24 differential kicks of 50 fC (about 2.5% of the tank charge) are placed 5 ns apart at seeded
random phases. The rising crossings of osc_p - osc_n within 4.45 ns on either side of each kick are
fitted by lines, which leave out the first 0.5 ns after the kick while the amplitude recovers. The gap
between the lines at the kick is the phase step, and the phase of the kick is read from the earlier
line. A Fourier series of three harmonics is fitted to the steps over the charge.

The noise currents come from .noise with the tank nodes held through 1 ohm at 12 instantaneous voltages
of one settled cycle. The differential white noise is read at the output frequency, where the coil's
loss appears as its parallel equivalent. The single-ended flicker noise is read at 10 kHz less the
level at 1 GHz with the coil's series resistance opened, because at low frequency the coil shorts the
tank. The free-running phase PSD is

  S(f) = [ mean(h^2 S_w) + ( mean(h/2 sqrt(S_p))^2 + mean(h/2 sqrt(S_n))^2 ) (10 kHz / f) ] / (2 pi f)^2

with h the ISF in rad/C at each bias point, S_w the differential white noise and S_p, S_n the flicker
noise into each side. Each mean is the DC term of an effective ISF (the ISF times the noise modulation),
and the flicker corner follows from it. The result is scaled to the output frequency by the square of
the frequency ratio.

4. Results
==========

The table gives the budget at three corners (noise budget, ``python3 -m dentil.noise``, schematic,
nominal tt loop, estimate). Contributions are each source's own integrated jitter. They add in power to
the total.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (estimate)
     - tt
     - ss_hot
     - ff_cold
   * - jitter, 10 kHz to 50 MHz (limit 1.5 ps, stretch 1.2 ps)
     - 0.288 ps
     - 0.259 ps
     - 0.438 ps
   * - oscillator
     - 201 fs
     - 139 fs
     - 389 fs
   * - reference buffer
     - 154 fs
     - 152 fs
     - 161 fs
   * - filter resistor
     - 132 fs
     - 152 fs
     - 116 fs
   * - crystal (assumed)
     - 38 fs
     - 38 fs
     - 38 fs
   * - bias
     - 7.9 fs
     - 7.3 fs
     - 8.3 fs
   * - sampler and Gm
     - 7.8 fs
     - 9.6 fs
     - 6.8 fs
   * - charge pump (off state, locked mode)
     - 3.6 fs
     - 4.4 fs
     - 3.3 fs
   * - free-running oscillator L(1 MHz) at 2.5 GHz
     - -114.6 dBc/Hz
     - -118.0 dBc/Hz
     - -108.9 dBc/Hz
   * - oscillator in the deck, frequency / amplitude
     - 2.419 GHz / 1.01 V
     - 2.321 GHz / 0.91 V
     - 2.507 GHz / 1.09 V
   * - ISF rms / DC term
     - 0.338 / 0.006 rad/pC
     - 0.346 / 0.001 rad/pC
     - 0.336 / 0.004 rad/pC
   * - reference edge jitter
     - 651 fs
     - 646 fs
     - 680 fs
   * - closed-loop bandwidth
     - 2.04 MHz
     - 2.04 MHz
     - 2.04 MHz
   * - CPU time of the budget
     - 106 s
     - 86 s
     - 100 s

.. figure:: plots/phase_noise_tt.png

   Phase noise at the output by source (noise budget of the model bench at the N = 25 lock, tt,
   schematic, ``.ci/run`` at db5e5bd, estimate).

The architecture's estimate (section 3) was about 0.15 ps, and three terms exceed their shares. At
ff_cold the oscillator's L(1 MHz) is -108.9 dBc/Hz against its -115 dBc/Hz budget, because its flicker
noise is upconverted more. The reference buffer's first inverter gives 0.65 ps an edge, against 100 fs
for the block. The filter resistor gives 116 to 152 fs at Kvco = 128 MHz/V rather than 60 fs. The total
stays well inside the limit and the stretch row at every corner.

5. Limits of the estimate
=========================

The following assumptions and gaps apply to every figure above.

- The flicker term of the oscillator rests on the ISF's quadrature component (about -0.17 of the
  in-phase term, a peak some 10 degrees after the zero crossing). With it set to zero, L(1 MHz) would be
  -124.4, -123.2 and -126.1 dBc/Hz at tt, ss_hot and ff_cold, close to the white-noise level.
- The phase step is read within 0.5 ns of the amplitude's recovery. Slower tails, such as the varactor
  gate bias settling in about 11 ns, are left out. At tt, reading after 1.5 ns instead moves L(1 MHz)
  from -114.6 to -111.5 dBc/Hz.
- The flicker noise of the two tank sides is taken as uncorrelated. A tail source that feeds both sides
  is then underestimated by up to 3 dB.
- The oscillator runs at band 3 and vctrl 0.9 V at every corner, not at its lock point, and its result is
  scaled to 2.5 GHz.
- The reference buffer's estimate covers the first inverter and its bias network, treated as linear
  through the edge. The later stages are left out.
- The loop parameters are the nominal tt values at every corner until the model bench passes its fit.
- The runs use the project's circuit files and the model header of the osc bench at each corner, not a
  sign-off netlist of every block.

6. Running the budget
=====================

``make noise CORNER=tt`` runs the budget with the kit's library at the corner's process, supply and
temperature. The figures above were run as ``python3 -m dentil.noise --corner CORNER --header FILE``
with the osc bench's header, which also sets the resistor and capacitor corners. ``--netlist`` and
``--loop`` name the other inputs. $SIGNOFF_HEADER and $SIGNOFF_NETLIST are used when set.
The loop file is JSON with the keys k_ss, kvco, r, c1, c2, icp, n, mode, f_osc and amplitude, and a
missing key or a value that is not a positive number stops the run. The optional keys duty, iso_gain,
held_ratio, hold_c, sampler_charge, pump_pulse, band and vctrl replace the values of sections 2 and 3,
so that the oscillator can be run at its lock point. The budget writes
``phase_noise_CORNER.csv`` (L(f) by source, total and free-running oscillator) into its run folder and
prints every figure as ``name = number``. ``scripts/plots.py --only noise`` draws the plot from the CSV.
