============================================
Dentil block benches at the corner crossings
============================================

The three sign-off corners pair slow devices with 125 C, 1.71 V and high resistors and capacitors, and
fast devices with -40 C, 1.89 V and low resistors and capacitors. The specification's ranges (1.71 to
1.89 V, -40 to 125 C) also allow crossings that these pairings never reach. Each block's shortest bench
was run once at four such crossings, outside CI, and its figures were compared with the block budgets in
the architecture description, section 2. No circuit was changed for these runs. The figures below are
those of the circuits before the tracking sampler, the staggered varactor, the buffered calibration path,
the bandgap-held ladder and the low-threshold squarer, and the crossings have not been rerun since. The
later runs at the crossings are listed in the design failure notes, 13.1, 15.6 and 16.1 to 16.6.

1. Corners
==========

The crossings are listed below. Resistors and capacitors move together, as in the kit's corners.

==========  =======  ======  ======  ===============
Corner      Process  vdd     Temp    res and cap
==========  =======  ======  ======  ===============
ss_cold     ss       1.71 V  -40 C   high
ff_hot      ff       1.71 V  125 C   low
ss_rc_low   ss       1.71 V  125 C   low
ff_rc_high  ff       1.89 V  -40 C   high
==========  =======  ======  ======  ===============

2. Method
=========

``make crossings`` runs ``scripts/crossings.py``. The script writes a configuration under
build/crossings that holds the blocks, the block benches and the oscillator bench of the sign-off
configuration, its three corners and the four crossings, but not the locked limits, because only the
printed figures are wanted. ``signoff validate`` must accept it before any run. The script then runs
``signoff sim`` on one bench at one corner at a time, reads the figures from each run's own log and
writes them to build/crossings/figures.csv, the CPU time of every run to build/crossings/runs.csv and
the tables of section 3 to build/crossings/tables.rst.

The figures are judged as follows:

* A figure that a bench prints more than once (for example at both reference amplitudes) is shown as
  its range and judged at the end that lies nearer its bound.
* Power budgets hold at tt only. Power is shown against them and marked "over tt", but it is not
  counted as a miss.
* Values that the block table gives without a tolerance are listed beside their nominal value.
* A run that signoff voids (an ngspice error, or a measure that found nothing and that other figures
  rest on) is shown as "failed", and none of its figures is judged.

Two budgets come from other sections of the architecture description: the tap step t_d of 50 to
100 ps (section 1) and the 200 ns (20 reference cycles) in which vctrl must settle to vcal (section 4).

Every block bench feeds its block from an ideal 20 uA source in place of the bias block. The bias block
itself gives 13.5 to 32.2 uA to the isolation buffer at the crossings (section 3.9), so the blocks in the
loop see other currents than their benches.

3. Results
==========

Every figure in this section comes from the schematic with estimated wire loads, printed by the named
bench under ``signoff sim`` on the crossing configuration (``make crossings``). The sign-off corners were
run by the same script on the same code (``scripts/crossings.py --corners tt ss_hot ff_cold``), so
that each crossing can be compared with them. "(miss)"
marks a figure outside its budget.

.. The tables of sections 3 and 5 are written by scripts/crossings.py to build/crossings/tables.rst
   and copied here.

3.1 ref_buffer bench
--------------------

The ref_buffer bench printed the figures below.

======================================  ==========  ================  ================  ===============  ==================  =========================  ================  ================
Figure                                  Budget      tt                ss_hot            ff_cold          ss_cold             ff_hot                     ss_rc_low         ff_rc_high
======================================  ==========  ================  ================  ===============  ==================  =========================  ================  ================
duty at 0.4 Vpp (%)                     48 to 52    49.92             49.91             49.96            49.53               49.98                      49.9              49.98
duty at 1.2 Vpp (%)                     48 to 52    49.93             49.95             49.93            49.86               49.93                      49.93             49.95
rise edge (ps)                          <= 60       36.97 to 38.5     46.32 to 47.37    30.52 to 33.51   44.17 to 44.52      39.87 to 42.68             46.33 to 47.39    30.49 to 33.46
fall edge (ps)                          <= 60       33.75 to 34.61    44.86 to 45.54    27.4 to 29.32    36.41 to 36.62      36.33 to 38.64             44.86 to 45.56    27.38 to 29.25
added jitter at 0.4 Vpp, estimate (fs)  <= 100      1233 (miss)       1253 (miss)       1272 (miss)      1127 (miss)         1527 (miss)                1302 (miss)       1227 (miss)
added jitter at 1.2 Vpp, estimate (fs)  <= 100      440.4 (miss)      475.1 (miss)      437.2 (miss)     470.2 (miss)        530.9 (miss)               492 (miss)        422 (miss)
power (mW)                              <= 1 at tt  0.2332 to 0.5879  0.2082 to 0.5064  0.391 to 0.9991  0.04173 to 0.05612  0.5528 to 1.246 (over tt)  0.2101 to 0.5109  0.3873 to 0.9915
======================================  ==========  ================  ================  ===============  ==================  =========================  ================  ================

3.2 pulse_gen bench
-------------------

The pulse_gen bench printed the figures below.

=======================  ==============  =======  =======  =======  =======  =======  =========  ==========
Figure                   Budget          tt       ss_hot   ff_cold  ss_cold  ff_hot   ss_rc_low  ff_rc_high
=======================  ==============  =======  =======  =======  =======  =======  =========  ==========
gm_en duty D             0.418 to 0.462  0.4421   0.4246   0.4555   0.4225   0.4477   0.439      0.4443
guard before gm_en (ns)  0.3 nominal     0.2885   0.359    0.2139   0.4167   0.2278   0.277      0.2937
guard after gm_en (ns)   0.3 nominal     0.3012   0.4055   0.2264   0.413    0.2681   0.3526     0.2672
power (mW)               <= 0.2 at tt    0.08104  0.07655  0.08638  0.07381  0.07644  0.07236    0.09154
=======================  ==============  =======  =======  =======  =======  =======  =========  ==========

3.3 iso_buffer bench
--------------------

The iso_buffer bench printed the figures below.

======================  ================  ===============  ===============  ===============  ===============  ===============  ===============  ===============
Figure                  Budget            tt               ss_hot           ff_cold          ss_cold          ff_hot           ss_rc_low        ff_rc_high
======================  ================  ===============  ===============  ===============  ===============  ===============  ===============  ===============
gain at 2.5 GHz         0.7125 to 0.7875  1.046 (miss)     1.019 (miss)     1.078 (miss)     1.306 (miss)     0.8558 (miss)    0.9766 (miss)    1.217 (miss)
input capacitance (fF)  <= 30             31.15 (miss)     34.16 (miss)     28.45            35.95 (miss)     28               28.75            34.27 (miss)
reverse isolation (dB)  >= 30             48.3             48.44            48.52            48.39            48.68            49.4             47.46
power (mW)              <= 1.5 at tt      3.842 (over tt)  3.174 (over tt)  4.294 (over tt)  3.295 (over tt)  3.498 (over tt)  3.293 (over tt)  4.213 (over tt)
======================  ================  ===============  ===============  ===============  ===============  ===============  ===============  ===============

3.4 sampler bench
-----------------

The sampler bench printed the figures below.

=================================  ============  ============  ============  ============  ============  ============  ============  ============
Figure                             Budget        tt            ss_hot        ff_cold       ss_cold       ff_hot        ss_rc_low     ff_rc_high
=================================  ============  ============  ============  ============  ============  ============  ============  ============
held swing over swing at vs        0.9 to 1      0.9762        0.9221        1 (miss)      0.9585        0.965         0.9282        0.9788
hold capacitor (fF)                >= 50         59.41         68.57         51.04         68.57         51.04         51.04         68.57
Gm at code 0 (uA/V)                <= 2          2.869 (miss)  3.334 (miss)  2.442 (miss)  3.719 (miss)  2.426 (miss)  2.485 (miss)  3.268 (miss)
Gm at code 31 (uA/V)               >= 8          6.009 (miss)  5.399 (miss)  6.939 (miss)  5.666 (miss)  5.832 (miss)  5.545 (miss)  6.282 (miss)
K_ss (uA/rad)                      1.25 nominal  1.223         1.163         1.429         1.625         1.057         0.9906        1.274
largest current (uA)               <= 5.9        1.524         1.224         1.534         1.38          1.268         1.14          1.693
lock point spread over vctrl (ps)  <= 20         46.6 (miss)   66.88 (miss)  37.73 (miss)  51.65 (miss)  92.1 (miss)   85.81 (miss)  33.74 (miss)
charge into vctrl in lock (fC)     within +/-1   -0.005003     0.03473       -0.05073      0.1343        0.03444       0.009038      0.01335
power (mW)                         <= 0.3 at tt  0.2021        0.1821        0.2257        0.1672        0.2004        0.1903        0.2161
=================================  ============  ============  ============  ============  ============  ============  ============  ============

3.5 pfd_dz bench
----------------

The pfd_dz bench printed the figures below.

================================  ============  ============  ============  ========  =======  =============  ============  ============
Figure                            Budget        tt            ss_hot        ff_cold   ss_cold  ff_hot         ss_rc_low     ff_rc_high
================================  ============  ============  ============  ========  =======  =============  ============  ============
dead-zone half-width, early (ps)  250 to 300    264.5         275.5         264.7     failed   215.1 (miss)   272.5         287.3
dead-zone half-width, late (ps)   250 to 300    293.7         302.4 (miss)  267.8     failed   287.2          308.2 (miss)  255.5
centre offset (ps)                within +/-50  -29.32        1.052         -18       failed   -57.44 (miss)  -3.958        -20.16
near window, early (ps)           50 to 160     44.44 (miss)  78.01         50.53     failed   -6.842 (miss)  73.44         49.41 (miss)
near window, late (ps)            50 to 160     100           149.5         52.69     failed   6.842 (miss)   146           49.73 (miss)
pump_act errors in 73 cycles      <= 0          2 (miss)      1 (miss)      2 (miss)  failed   2 (miss)       1 (miss)      2 (miss)
power (mW)                        <= 0.3 at tt  0.189         0.1767        0.2047    failed   0.1811         0.1765        0.2046
================================  ============  ============  ============  ========  =======  =============  ============  ============

3.6 charge_pump bench
---------------------

The charge_pump bench printed the figures below.

================================  ============  ========  ======  ========  =======  =======  =========  ==========
Figure                            Budget        tt        ss_hot  ff_cold   ss_cold  ff_hot   ss_rc_low  ff_rc_high
================================  ============  ========  ======  ========  =======  =======  =========  ==========
Icp up (uA)                       196 nominal   198.7     198.1   199.3     194.8    199.7    198.1      199.3
Icp dn (uA)                       196 nominal   198.7     198.5   198.8     195.4    199      198.5      198.8
up/dn mismatch, 0.3 to 1.5 V (%)  <= 5          0.05689   0.2022  0.3137    0.3361   0.3738   0.2022     0.3137
leakage (nA)                      <= 5          0.001496  0.0442  0.001819  0.00129  0.09795  0.0442     0.001819
largest trim step (%)             <= 5          4.328     4.163   4.711     4.172    4.598    4.163      4.711
power (mW)                        <= 1.2 at tt  0.6465    0.6471  0.6659    0.5829   0.6729   0.6471     0.6659
================================  ============  ========  ======  ========  =======  =======  =========  ==========

3.7 loop_filter bench
---------------------

The loop_filter bench printed the figures below.

==================================  ============  ===========  ===========  ===========  =======  ===========  ===========  ===========
Figure                              Budget        tt           ss_hot       ff_cold      ss_cold  ff_hot       ss_rc_low    ff_rc_high
==================================  ============  ===========  ===========  ===========  =======  ===========  ===========  ===========
R (kohm)                            14 nominal    14           16.77        11.7         failed   12.76        12.56        15.61
C1 (pF)                             32 nominal    32.03        35.82        28.43        failed   28.43        28.43        35.82
C2 (pF)                             2.5 nominal   2.499        2.798        2.217        failed   2.217        2.219        2.797
zero (MHz)                          0.36 nominal  0.3548       0.2649       0.4787       failed   0.4387       0.4456       0.2846
pole (MHz)                          4.8 nominal   4.902        3.656        6.616        failed   6.063        6.155        3.929
vctrl settled to vcal (ns)          <= 200        4046 (miss)  5252 (miss)  2762 (miss)  failed   2564 (miss)  3644 (miss)  4098 (miss)
vctrl short of vcal at code 7 (mV)  0 nominal     250.7        225.6        251.8        failed   93.81        214.2        259.1
==================================  ============  ===========  ===========  ===========  =======  ===========  ===========  ===========

3.8 prescaler bench
-------------------

The prescaler bench printed the figures below.

===============================  ==========  ===============  ============  ===============  =======  ===============  ==========  ===============
Figure                           Budget      tt               ss_hot        ff_cold          ss_cold  ff_hot           ss_rc_low   ff_rc_high
===============================  ==========  ===============  ============  ===============  =======  ===============  ==========  ===============
division at p = 9                25          25               25            25               failed   25               25          25
division at p = 0                16          16               16            16               failed   16               16          16
tap step t_d (ps)                50 to 100   81.78            101.2 (miss)  65.13            failed   80.19            98.33       65.12
highest input, first cell (GHz)  >= 3        3                2.5 (miss)    3.5              failed   3.5              2.5 (miss)  3.5
power (mW)                       <= 3 at tt  3.177 (over tt)  2.804         3.541 (over tt)  failed   3.064 (over tt)  2.786       3.547 (over tt)
===============================  ==========  ===============  ============  ===============  =======  ===============  ==========  ===============

3.9 bias bench
--------------

The bias bench printed the figures below.

===========================  ============  ======  ======  =======  =======  ======  =========  ==========
Figure                       Budget        tt      ss_hot  ff_cold  ss_cold  ff_hot  ss_rc_low  ff_rc_high
===========================  ============  ======  ======  =======  =======  ======  =========  ==========
ibias to iso_buffer (uA)     20 nominal    20.07   20.57   20.26    14       29.34   32.2       13.47
pump reference (uA)          20 nominal    20.04   15.93   25.18    17.18    20.85   21.16      18.89
vcal, code 0 (V)             0.3 nominal   0.2986  0.2847  0.3125   0.2832   0.2858  0.2857     0.3121
vcal, code 7 (V)             1.5 nominal   1.5     1.425   1.575    1.425    1.425   1.425      1.575
start-up from a supply ramp  >= 1          1       1       1        1        1       1          1
power (mW)                   <= 0.5 at tt  0.3631  0.3174  0.4279   0.266    0.4389  0.4672     0.3039
===========================  ============  ======  ======  =======  =======  ======  =========  ==========

3.10 cml_buffer bench
---------------------

The cml_buffer bench printed the figures below.

=========================  ===========  =====  ======  =======  =======  ======  =========  ==========
Figure                     Budget       tt     ss_hot  ff_cold  ss_cold  ff_hot  ss_rc_low  ff_rc_high
=========================  ===========  =====  ======  =======  =======  ======  =========  ==========
differential swing (mVpp)  >= 400       461    430     462.2    454      414.6   406.5      496.4
20 to 80 % edge (ps)       <= 80        40.92  46.51   36.44    40.23    47.16   49.56      36.07
power (mW)                 <= 12 at tt  10.95  9.482   11.93    9.817    10.34   10.07      11.79
=========================  ===========  =====  ======  =======  =======  ======  =========  ==========

3.11 osc bench
--------------

The osc bench printed the figures below.

====================================  ============  =====  =========  ============  =============  ===============  ===============  =============
Figure                                Budget        tt     ss_hot     ff_cold       ss_cold        ff_hot           ss_rc_low        ff_rc_high
====================================  ============  =====  =========  ============  =============  ===============  ===============  =============
lowest band at 0.3 V (GHz)            <= 2.39       2.245  2.141      2.353         2.16           2.316            2.349            2.141
highest band at 1.5 V (GHz)           >= 2.51       2.674  2.55       2.79          2.606          2.738            2.772            2.59
smallest band overlap (%)             >= 30         58.33  44.15      64.01         52.97          63.94            58.24            58.69
Kvco of band 0, 0.3 to 1.5 V (MHz/V)  60 to 150     77.8   63.13      88.5          73.2           84.93            76.94            80.86
Kvco of band 1, 0.3 to 1.5 V (MHz/V)  60 to 150     80.94  65.29      92.07         76.74          88.44            80.16            84.57
Kvco of band 2, 0.3 to 1.5 V (MHz/V)  60 to 150     84.38  67.57      95.98         80.5           92.33            83.78            88.5
Kvco of band 3, 0.3 to 1.5 V (MHz/V)  60 to 150     87.98  69.9       100.1         84.37          96.38            87.53            92.63
Kvco of band 4, 0.3 to 1.5 V (MHz/V)  60 to 150     91.98  72.4       104.8         88.41          101              91.89            96.95
Kvco of band 5, 0.3 to 1.5 V (MHz/V)  60 to 150     96.15  75.03      109.5         92.62          105.8            96.29            101.6
Kvco of band 6, 0.3 to 1.5 V (MHz/V)  60 to 150     100.8  77.86      114.8         97.13          111.1            101.2            106.6
Kvco of band 7, 0.3 to 1.5 V (MHz/V)  60 to 150     105.6  80.86      120.4         101.7          116.7            106.4            112
Kvco of band 3 at 0.9 V (MHz/V)       60 to 150     127.8  71.84      165.3 (miss)  136.3          137.5            106.8            207 (miss)
pushing (MHz/V)                       <= 30         10.19  5.772      no figure     15.92          28.05            72.22 (miss)     8.521
amp_hi trip (V)                       0.95 to 1.05  1.016  no figure  no figure     0.7473 (miss)  1.333 (miss)     1.243 (miss)     0.9253 (miss)
power (mW)                            <= 6.3 at tt  5.841  5.62       6.257         3.855          7.781 (over tt)  7.288 (over tt)  4.29
====================================  ============  =====  =========  ============  =============  ===============  ===============  =============

4. Blocks that stop working
===========================

The table lists the cases where a block stops working at a crossing, or misses its budget by far
more than at the sign-off corners. Each has a note in the design failure notes, section 3.

===========  ==========  ============================================================  =======
Block        Corner      Finding                                                       Note
===========  ==========  ============================================================  =======
prescaler    ss_cold     no div_c edge at 2.5, 3.0 or 3.5 GHz, 0.20 mW                 3.1
pfd_dz       ss_cold     voided, because the prescaler gives it no div_e or div_l      3.1
pfd_dz       ff_hot      near never set in 73 cycles, early half-width 215 ps,         3.2
                         centre offset -57 ps
loop_filter  ss_cold     vctrl never within 1 mV of vcal code 4 in 9.9 us, voided      3.4
vco          ss_rc_low   pushing 72.2 MHz/V against 30 MHz/V (5.8 MHz/V at ss_hot)     3.5
vco          ff_rc_high  band 3 slope at 0.9 V 207 MHz/V against 150 MHz/V              3.6
                         (165 MHz/V at ff_cold)
===========  ==========  ============================================================  =======

The prescaler at ss_cold was run once more in a separate check deck that records the swing along the
squarer (signoff sim, ss_cold, schematic). At 2.5 GHz the swing shrinks from 0.78 Vpp at the coupling
node to 0.52 Vpp at the third stage, which stays between 0.03 and 0.55 V, so the fourth stage never
leaves vdd and the first divider cell gets no clock. At 1.0 GHz every stage swings from rail to rail
and the chain divides by 25.

The other misses at the crossings are of the same kind as at the sign-off corners and of similar size,
and the pending list already holds them:

* The reference buffer's added jitter (an estimate) is 1.13 to 1.53 ps against 100 fs, as at tt.
* The isolation buffer's input capacitance reaches 36.0 fF at ss_cold against 34.2 fF at ss_hot, and
  its power is 3.2 to 4.3 mW at every corner.
* The sampler's Gm range is narrowest at ss_cold (3.72 to 5.67 uA/V) against 2 to 8 uA/V, and its lock
  point spreads by 92.1 ps at ff_hot against 66.9 ps at ss_hot.
* pump_act is one or two cycles off at every corner, and the late dead-zone half-width is 308.2 ps at
  ss_rc_low against 302.4 ps at ss_hot.
* The near window is 49.4 ps at ff_rc_high against 44.4 ps at tt.
* The prescaler's first cell passes 2.5 GHz but not 3.0 GHz at ss_rc_low, as at ss_hot.
* The oscillator's amp_hi trip lies at 0.75 V at ss_cold and 1.33 V at ff_hot. At ss_hot amp_hi stays
  low up to the largest amplitude of the bench (1.14 V), and at ff_cold it is high down to the smallest
  (1.06 V), so the bench prints no trip at either.
* At ff_cold the oscillator does not start in two of the runs with the supply stepped, so pushing has no
  figure there.
* The calibration switch settles in 2.6 to 4.1 us where it settles at all, against 200 ns.

The isolation buffer's gain misses its budget at every corner, at tt as well (1.046), so the crossings
do not cause it. Failure note 8.3 gives the bench's sampler load as the likely cause. Two sign-off corners miss by
small margins in these runs: the sampler's held swing is 1.0003 of the swing at vs at ff_cold, and the
prescaler's tap step is 101.2 ps at ss_hot against the 50 to 100 ps of the architecture description,
section 1.

5. CPU time
===========

The table gives the CPU time of each run in seconds, as measured by the script for ``signoff sim``
and its ngspice run. All runs were made one after another on one core. The block benches took 39.8 CPU
minutes at the four crossings and 27.8 minutes at the sign-off corners. The oscillator bench took
28.0 minutes at the crossings and 19.6 minutes at the sign-off corners.

===========  =====  ======  =======  =======  ======  =========  ==========
Bench        tt     ss_hot  ff_cold  ss_cold  ff_hot  ss_rc_low  ff_rc_high
===========  =====  ======  =======  =======  ======  =========  ==========
ref_buffer   42.2   46.3    46.6     37.0     39.1    49.1       56.4
pulse_gen    13.0   15.2    13.4     15.5     14.2    15.1       11.3
iso_buffer   10.9   9.6     9.9      8.1      8.7     8.3        8.5
sampler      193.9  152.3   188.0    204.9    196.8   186.0      215.1
pfd_dz       171.2  132.9   228.3    181.6    155.7   150.2      214.6
charge_pump  25.6   18.5    21.9     23.3     19.8    23.8       36.4
loop_filter  6.6    6.4     6.2      11.7     12.0    11.3       10.8
prescaler    67.7   90.8    100.2    95.7     91.3    102.8      94.1
bias         14.4   13.6    14.4     13.3     14.5    16.8       21.4
cml_buffer   2.3    2.9     2.6      2.9      2.9     2.7        3.0
osc          336.5  305.2   536.6    317.5    390.4   358.1      611.8
===========  =====  ======  =======  =======  ======  =========  ==========
