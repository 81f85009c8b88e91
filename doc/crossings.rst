============================================
Dentil block benches at the corner crossings
============================================

The three sign-off corners pair slow devices with 125 C, 1.71 V and high resistors and capacitors, and
fast devices with -40 C, 1.89 V and low resistors and capacitors. The specification's ranges (1.71 to
1.89 V, -40 to 125 C) also allow crossings that these pairings never reach. Each block's shortest bench
was run once at four such crossings, outside CI, and its figures were compared with the block budgets in
the architecture description, section 2. No circuit was changed for these runs. The circuits are those
of 345fc97, with the tracking sampler (low-threshold input pair and samp_en), the staggered varactor with its peak
comparator at vs, the buffered calibration path, the bandgap-held vcal ladder, the low-threshold squarer,
the mended near flop and pump_en.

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
configuration, its patience, its three corners and the four crossings, but not the locked limits,
because only the printed figures are wanted. ``signoff validate`` must accept it before any run. The
script then runs ``signoff sim`` on one bench at one corner, two runs at a time (``--jobs 2``), and
never two runs of the same bench together, because signoff empties a bench's folder at the start of
each of its runs. It reads the figures from each run's own log and writes them to
build/crossings/figures.csv, the CPU time of every run, taken from that run's own process, to
build/crossings/runs.csv and the tables of section 3 to build/crossings/tables.rst.

The figures are judged as follows:

* A figure that a bench prints more than once (for example at both reference amplitudes) is shown as
  its range and judged at the end that lies nearer its bound.
* Power budgets hold at tt only. Power is shown against them and marked "over tt", but it is not
  counted as a miss.
* Values that the block table gives without a tolerance are listed beside their nominal value.
* A run that signoff voids (an ngspice error, a bench that exits with an error, or a time-out) is shown
  as "failed", and none of its figures is judged.

Two budgets come from other sections of the architecture description: the tap step t_d of 50 to
100 ps (section 1) and the 200 ns (20 reference cycles) in which vctrl must settle (section 4). The
oscillator's local slopes over 0.4 to 1.4 V, in 0.25 V segments, are held to the Kvco budget of 60 to
150 MHz/V. The current into vctrl with pump_en low is held to the pump's leakage budget of 5 nA. The
vcal taps are judged against 0.3 V plus 0.2 V a code, and 1.6 V at code 7, as the bias bench states
them.

Every block bench feeds its block from an ideal 20 uA source in place of the bias block. The bias block
itself gives 13.5 to 32.2 uA to the isolation buffer at the crossings (section 3.9), so the blocks in the
loop see other currents than their benches.

3. Results
==========

Every figure in this section comes from the schematic with estimated wire loads, printed by the named
bench under ``signoff sim`` on the crossing configuration (scripts/crossings.py at 6f0b06c, schematic).
The oscillator bench at ff_rc_high was rerun at 80ea314, which differs only in the configuration's
patience, because the first run passed the bench's bare 7 minutes. The sign-off corners were run by the
same script on the same circuits (``scripts/crossings.py --corners tt ss_hot ff_cold`` at 80ea314), so
that each crossing can be compared with them. "(miss)" marks a figure outside its budget.

.. The tables of sections 3 and 6 are written by scripts/crossings.py to build/crossings/tables.rst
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
gain at 2.5 GHz         0.7125 to 0.7875  1.151 (miss)     1.018 (miss)     1.008 (miss)     1.306 (miss)     0.8556 (miss)    0.9701 (miss)    1.024 (miss)
input capacitance (fF)  <= 30             31.44 (miss)     34.16 (miss)     28.45            35.95 (miss)     28               28.75            33.54 (miss)
reverse isolation (dB)  >= 30             48.3             48.44            48.52            48.39            48.68            49.4             47.46
power (mW)              <= 1.5 at tt      3.826 (over tt)  3.174 (over tt)  4.295 (over tt)  3.295 (over tt)  3.499 (over tt)  3.294 (over tt)  4.235 (over tt)
======================  ================  ===============  ===============  ===============  ===============  ===============  ===============  ===============

3.4 sampler bench
-----------------

The sampler bench printed the figures below.

====================================  ============  ============  =============  ============  =============  =============  =============  ============
Figure                                Budget        tt            ss_hot         ff_cold       ss_cold        ff_hot         ss_rc_low      ff_rc_high
====================================  ============  ============  =============  ============  =============  =============  =============  ============
held swing over swing at vs           0.9 to 1      0.9797        0.9236         1.002 (miss)  0.9663         0.9656         0.9224         0.9894
hold capacitor (fF)                   >= 50         59.41         68.57          51.04         68.57          51.04          51.04          68.57
Gm at code 0 (uA/V)                   <= 1.72       2.383 (miss)  2.516 (miss)   2.46 (miss)   3.001 (miss)   2.305 (miss)   2.38 (miss)    2.327 (miss)
Gm at code 31 (uA/V)                  >= 7          5.962 (miss)  5.021 (miss)   7.038         5.545 (miss)   5.932 (miss)   5.614 (miss)   5.985 (miss)
K_ss (uA/rad)                         1.25 nominal  1.213         0.9234         1.449         1.194          1.093          1.057          1.193
Gm R from its nominal (%)             within +/-7   0.02311       8.137 (miss)   -6.111        6.699          -9.587 (miss)  -11.06 (miss)  8.388 (miss)
largest current (uA)                  <= 5.9        1.269         1.129          1.46          1.467          1.115          1.095          1.25
lock point spread over vctrl (ps)     <= 20         53.48 (miss)  89.99 (miss)   37.44 (miss)  63.72 (miss)   93.45 (miss)   90.16 (miss)   43.87 (miss)
held voltage at the lock point (mV)   within +/-20  4.589         -43.53 (miss)  45.26 (miss)  -35.31 (miss)  -10.73         -41.05 (miss)  40.09 (miss)
charge into vctrl in lock (fC)        within +/-1   -0.05151      -0.01092       -0.09196      -0.09041       -0.002844      0.01617        -0.03236
current into vctrl, samp_en low (nA)  <= 1          0.0141        0.07871        0.03395       0.03368        0.0129         0.101          0.02202
power (mW)                            <= 0.3 at tt  0.2208        0.203          0.2404        0.1808         0.2197         0.209          0.2347
====================================  ============  ============  =============  ============  =============  =============  =============  ============

3.5 pfd_dz bench
----------------

The pfd_dz bench printed the figures below.

================================  ============  ========  ======  ========  ============  ============  =========  ==========
Figure                            Budget        tt        ss_hot  ff_cold   ss_cold       ff_hot        ss_rc_low  ff_rc_high
================================  ============  ========  ======  ========  ============  ============  =========  ==========
dead-zone half-width, early (ps)  250 to 300    272.2     279.8   266.4     216.4 (miss)  219.3 (miss)  282.8      265.9
dead-zone half-width, late (ps)   250 to 300    285.3     290.4   256.6     485.3 (miss)  272.4         286.2      256.7
centre offset (ps)                within +/-50  2.953     30.48   12.05     101.7 (miss)  -23.22        26.86      12.29
near window, early (ps)           50 to 160     85.5      129.1   78.92     114.4         93.12         121.8      78.79
near window, late (ps)            50 to 160     92.24     118.3   61.09     124           95.31         123.3      61.07
pump_act errors in 73 cycles      <= 0          2 (miss)  0       2 (miss)  1 (miss)      2 (miss)      0          2 (miss)
power (mW)                        <= 0.3 at tt  0.1931    0.1806  0.2092    0.1639        0.1857        0.1806     0.2091
================================  ============  ========  ======  ========  ============  ============  =========  ==========

3.6 charge_pump bench
---------------------

The charge_pump bench printed the figures below.

====================================  ============  ========  ======  ========  =======  =======  =========  ==========
Figure                                Budget        tt        ss_hot  ff_cold   ss_cold  ff_hot   ss_rc_low  ff_rc_high
====================================  ============  ========  ======  ========  =======  =======  =========  ==========
Icp up (uA)                           196 nominal   198.7     198.1   199.3     194.8    199.7    198.1      199.3
Icp dn (uA)                           196 nominal   198.7     198.5   198.8     195.4    199      198.5      198.8
up/dn mismatch, 0.3 to 1.5 V (%)      <= 5          0.05689   0.2022  0.3137    0.3361   0.3727   0.2022     0.3137
leakage (nA)                          <= 5          0.001496  0.0442  0.001819  0.00129  0.09795  0.0442     0.001819
largest trim step (%)                 <= 5          4.328     4.163   4.711     4.172    4.598    4.163      4.711
current into vctrl, pump_en low (nA)  <= 5          0.001496  0.0442  0.001819  0.00129  0.09795  0.0442     0.001819
power (mW)                            <= 1.2 at tt  0.6465    0.6471  0.6659    0.5829   0.6728   0.6471     0.6659
====================================  ============  ========  ======  ========  =======  =======  =========  ==========

3.7 loop_filter bench
---------------------

The loop_filter bench printed the figures below.

===================================  ============  ========  ======  ========  ============  ============  =========  ==========
Figure                               Budget        tt        ss_hot  ff_cold   ss_cold       ff_hot        ss_rc_low  ff_rc_high
===================================  ============  ========  ======  ========  ============  ============  =========  ==========
R (kohm)                             14 nominal    14        16.77   11.7      15.37         12.76         12.56      15.61
C1 (pF)                              32 nominal    32.12     35.91   28.51     35.91         28.52         28.52      35.9
C2 (pF)                              2.5 nominal   1.139     1.275   1.011     1.274         1.015         1.014      1.271
zero (MHz)                           0.36 nominal  0.3538    0.2642  0.4773    0.2883        0.4372        0.4441     0.2839
pole (MHz)                           4.8 nominal   10.33     7.708   13.94     8.415         12.72         12.94      8.302
vctrl settled to vcal (ns)           <= 200        125.6     148     100.4     382.1 (miss)  109.9         81.99      184
vctrl short of vcal at code 7 (mV)   0 nominal     17.98     33.44   14.02     22.87         47.44         48.25      14.48
leakage into vctrl, path off (nA)    <= 1          0.004371  0.1459  0.005941  0.00318       12.79 (miss)  0.1458     0.005939
buffer power while calibrating (mW)  about 1       1.067     1.023   1.186     0.6034        1.589         1.474      0.8401
===================================  ============  ========  ======  ========  ============  ============  =========  ==========

3.8 prescaler bench
-------------------

The prescaler bench printed the figures below.

====================================  ==========  ==============  ===============  ===============  ==========  ===============  ===============  ===============
Figure                                Budget      tt              ss_hot           ff_cold          ss_cold     ff_hot           ss_rc_low        ff_rc_high
====================================  ==========  ==============  ===============  ===============  ==========  ===============  ===============  ===============
division at p = 9                     25          25              25               25               25          25               25               25
division at p = 0                     16          16              16               16               16          16               16               16
tap step t_d (ps)                     50 to 100   77.66           97               61.6             72.24       76.08            96.67            61.61
highest input, first cell (GHz)       >= 3        3.5             2.5 (miss)       3.5              2.5 (miss)  3.5              2.5 (miss)       3.5
steps of 2.4 to 3.0 GHz not dividing  <= 0        0               2 (miss)         0                2 (miss)    0                2 (miss)         0
power (mW)                            <= 3 at tt  3.49 (over tt)  3.045 (over tt)  3.951 (over tt)  2.846       3.393 (over tt)  3.038 (over tt)  3.947 (over tt)
====================================  ==========  ==============  ===============  ===============  ==========  ===============  ===============  ===============

3.9 bias bench
--------------

The bias bench printed the figures below.

===========================  ============  ======  ======  ===============  =======  ================  ================  ==========
Figure                       Budget        tt      ss_hot  ff_cold          ss_cold  ff_hot            ss_rc_low         ff_rc_high
===========================  ============  ======  ======  ===============  =======  ================  ================  ==========
ibias to iso_buffer (uA)     20 nominal    20.07   20.57   20.26            14       29.34             32.2              13.47
pump reference (uA)          20 nominal    20.18   16.79   24.18            17.65    22.34             22.68             18.09
vcal, code 0 (V)             0.3 nominal   0.3005  0.2993  0.3007           0.2988   0.3036            0.304             0.3
vcal, code 7 (V)             1.6 nominal   1.605   1.597   1.608            1.597    1.621             1.623             1.603
largest vcal tap error (mV)  <= 10         5.15    2.82    7.56             3.76     20.88 (miss)      22.74 (miss)      2.53
start-up from a supply ramp  >= 1          1       1       1                1        1                 1                 1
power (mW)                   <= 0.5 at tt  0.4592  0.4047  0.533 (over tt)  0.3436   0.5658 (over tt)  0.5934 (over tt)  0.379
===========================  ============  ======  ======  ===============  =======  ================  ================  ==========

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

===========================================  ================  ============  =============  ===============  =============  ======  ===============  =============
Figure                                       Budget            tt            ss_hot         ff_cold          ss_cold        ff_hot  ss_rc_low        ff_rc_high
===========================================  ================  ============  =============  ===============  =============  ======  ===============  =============
lowest band at 0.3 V (GHz)                   <= 2.39           2.216         2.121          2.317            2.137          failed  2.325            2.107
highest band at 1.5 V (GHz)                  >= 2.51           2.641         2.527          2.754            2.589          failed  2.736            2.563
smallest band overlap (%)                    >= 30             61.38         48.49          67.86            54.32          failed  59.59            64.04
Kvco of band 0, 0.3 to 1.5 V (MHz/V)         60 to 150         83.42         68.27          96.16            81.5           failed  77.42            93.17
Kvco of band 1, 0.3 to 1.5 V (MHz/V)         60 to 150         86.18         70.51          99.6             85.53          failed  80.25            97.15
Kvco of band 2, 0.3 to 1.5 V (MHz/V)         60 to 150         89.67         73.18          103.9            89.03          failed  83.67            101.6
Kvco of band 3, 0.3 to 1.5 V (MHz/V)         60 to 150         93.3          75.05          108.5            92.19          failed  87.28            105.8
Kvco of band 4, 0.3 to 1.5 V (MHz/V)         60 to 150         97.17         78.6           113.3            98             failed  91.4             111.2
Kvco of band 5, 0.3 to 1.5 V (MHz/V)         60 to 150         101.5         82.07          118.3            105            failed  95.78            117.5
Kvco of band 6, 0.3 to 1.5 V (MHz/V)         60 to 150         105.6         82.81          124.4            103.2          failed  99.87            121
Kvco of band 7, 0.3 to 1.5 V (MHz/V)         60 to 150         110.4         88.12          129.8            112.3          failed  105.3            127.8
Kvco of band 3 at 0.9 V (MHz/V)              60 to 150         97.96         76.27          124.1            110.7          failed  101.7            111.5
smallest local slope, 0.4 to 1.4 V (MHz/V)   >= 60             84.23         59.78 (miss)   88.19            62             failed  70.25            96.8
largest local slope, 0.4 to 1.4 V (MHz/V)    <= 150            126           98.96          159.3 (miss)     133.9          failed  120.8            147
worst band's slope spread, 0.4 to 1.4 V (%)  <= 10             12.55 (miss)  20.23 (miss)   16.2 (miss)      32.65 (miss)   failed  17.17 (miss)     11.23 (miss)
pushing (MHz/V)                              <= 30             20.06         43.32 (miss)   27.35            8.046          failed  114.6 (miss)     3.568
amp_hi trip at vs (V)                        0.7125 to 0.7875  0.7277        0.8574 (miss)  0.6476 (miss)    0.6451 (miss)  failed  0.8917 (miss)    0.6506 (miss)
power (mW)                                   <= 6.3 at tt      5.894         5.641          6.304 (over tt)  3.794          failed  7.448 (over tt)  4.286
===========================================  ================  ============  =============  ===============  =============  ======  ===============  =============

4. Blocks that stop working
===========================

The table lists the cases where a block stops working at a crossing, or misses its budget by far more
than at the sign-off corners. Each has a design failure note, and notes 8.7 to 8.10 are new with this
run.

===========  ==========  ==============================================================  ========
Block        Corner      Finding                                                         Note
===========  ==========  ==============================================================  ========
vco          ff_hot      amp_hi does not trip as vs ramps from 0.6 to 0.9 V, so the osc  8.7
                         bench is voided. A wider ramp trips at 0.904 V.
vco          ff_hot      pushing 56.9 MHz/V against 30 MHz/V (scratch run of the bench   8.8
                         with the wider ramp)
vco          ss_rc_low   pushing 114.6 MHz/V against 30 MHz/V (43.3 MHz/V at ss_hot)     8.5, 8.8
vco          ss_cold     worst band's slope spread 32.7 % against 10 % (20.2 % at        14.1
                         ss_hot)
pfd_dz       ss_cold     the bench reads its tap gaps from a start-up edge (-1324 /      8.9, 16.6
                         +717 ps), so its dead-zone figures there (216.4 / 485.3 ps,
                         offset 101.7 ps) are not the detector's. With the gaps read
                         after 10 ns: 264.2 / 302.2 ps, offset 66.5 ps
bias         ff_hot      vcal tap error 20.9 mV at code 7 against 10 mV (2.8 mV at       8.10
                         ss_hot)
bias         ss_rc_low   vcal tap error 22.7 mV at code 7 against 10 mV                  8.10
loop_filter  ss_cold     a tap move settles in 382 ns against 200 ns                     15.6
loop_filter  ff_hot      leakage into vctrl 12.8 nA with the path off against 1 nA       15.6
prescaler    ss_cold     2.7 and 3.0 GHz not divided by 25 (2.5 GHz passes)              16.2
prescaler    ss_rc_low   2.7 and 3.0 GHz not divided by 25, as at ss_hot                 16.2
===========  ==========  ==============================================================  ========

The oscillator bench at ff_hot was run once more from a scratch configuration, in which a copy of the
bench takes the trip ramp on to 1.5 V at the same 7.5 mV/ns (signoff sim at 80ea314, schematic, 610 CPU
seconds). Its other figures at ff_hot are met: bands 2.281 to 2.689 GHz with 65.2 % overlap, Kvco 85.0
to 115.1 MHz/V over 0.3 to 1.5 V, 97.3 MHz/V for band 3 at 0.9 V, local slopes of 84.9 to 126.5 MHz/V
and a slope spread of 8.1 %. It draws 7.92 mW.

A scratch copy of the pfd_dz bench that times the tap gaps from edges after 10 ns was run at ss_cold
(signoff sim of a scratch configuration at 80ea314, schematic). It reads gaps of 265.4 / 279.1 ps, as the
prescaler bench does, half-widths of 264.2 / 302.2 ps, a centre offset of 66.5 ps, a near window of
103.5 / 116.0 ps and one pump_act error. The late half-width and the offset miss as with the deck at
ss_hot set to -40 C (note 16.6).

Five findings of the earlier crossings run are gone with the present circuits:

* The prescaler divides by 25 at 2.4 and 2.5 GHz at ss_cold, where the earlier squarer gave no clock,
  so the pfd_dz bench runs there (note 16.1).
* near is set at ff_hot, with a window of 93.1 / 95.3 ps (note 16.4).
* The late dead-zone half-width at ss_rc_low is 286.2 ps, against 308.2 ps before (note 16.5).
* Band 3 at ff_rc_high has 111.5 MHz/V at 0.9 V, against 207 MHz/V before the staggered varactor
  (note 8.6), and its largest local slope is 147.0 MHz/V.
* The calibration path at ss_cold settles, in 382 ns, where the NMOS switch did not settle in 9.9 us.

5. Misses of the same kind as at the sign-off corners
=====================================================

The other misses at the crossings are of the same kind as at the sign-off corners and of similar size,
and the pending list holds them:

* The reference buffer's added jitter (an estimate) is 1.13 to 1.53 ps against 100 fs, as at tt.
* The isolation buffer's gain reads 0.86 to 1.31 against 0.75 +/- 5 %, its input capacitance reaches
  36.0 fF at ss_cold and 33.5 fF at ff_rc_high, and it draws 3.3 to 4.2 mW. Failure note 8.3 gives the
  bench's unclocked sampler load as the likely cause of the gain reading.
* The sampler of 345fc97 (section 3) has a Gm of 2.31 to 3.00 uA/V at code 0 and 5.54 to 5.99 uA/V at
  code 31, its lock point spreads by 43.9 to 93.5 ps over vctrl, and its held voltage at the lock point
  reaches -41.1 mV at ss_rc_low and +40.1 mV at ff_rc_high. Its Gm R departs -9.6 % at ff_hot, -11.1 %
  at ss_rc_low and +8.4 % at ff_rc_high from the typical 0.0493, against 7 % (+8.1 % at ss_hot, -6.1 %
  at ff_cold).
* pump_act is one or two cycles off at ss_cold, ff_hot and ff_rc_high, as at tt and ff_cold.
* The early dead-zone half-width at ff_hot is 219.3 ps, as with the deck at ff_cold set to 125 C and
  1.71 V (222.8 ps).
* The comparator trip misses at every crossing, low at -40 C and high at 125 C (note 8.7).
* The slope spread is 17.2 % at ss_rc_low and 11.2 % at ff_rc_high, and the oscillator draws 7.45 mW at
  ss_rc_low against 5.64 mW at ss_hot.
* The prescaler draws 3.0 to 3.9 mW, as at the sign-off corners.

6. CPU time
===========

The table gives the CPU time of each run in seconds, as measured by the script for ``signoff sim`` and
its ngspice run. The runs were made two at a time on a machine shared with other work, about 2.3 times
slower a core than the reference machine. The block benches took 90.5 CPU minutes at the four crossings
and 79.8 minutes at the sign-off corners. The oscillator bench took 29.8 minutes at the crossings, its
failed run at ff_hot included, and 31.0 minutes at the sign-off corners. The first run at ff_rc_high,
cut at 7 minutes (380.2 s), and the scratch run at ff_hot (10.2 minutes) are not in the table.

===========  =====  ======  =======  =======  ======  =========  ==========
Bench        tt     ss_hot  ff_cold  ss_cold  ff_hot  ss_rc_low  ff_rc_high
===========  =====  ======  =======  =======  ======  =========  ==========
ref_buffer   71.5   69.4    69.6     61.0     61.9    57.7       58.7
pulse_gen    18.8   19.8    17.6     13.9     21.9    17.4       16.3
iso_buffer   15.3   14.8    15.3     16.1     16.9    16.5       16.9
sampler      524.1  560.1   564.0    435.8    440.4   448.9      443.3
pfd_dz       341.9  366.1   448.0    328.9    337.2   351.8      399.0
charge_pump  43.9   42.7    54.6     41.6     34.8    33.3       45.3
loop_filter  139.7  137.6   134.0    111.3    88.5    95.8       87.7
prescaler    264.0  312.4   348.9    248.9    276.0   301.4      324.1
bias         59.8   62.1    59.8     40.4     38.3    45.0       42.2
cml_buffer   4.3    4.0     4.4      3.8      4.2     3.9        4.3
osc          551.9  626.1   683.0    369.8    402.2   417.7      595.5
===========  =====  ======  =======  =======  ======  =========  ==========
