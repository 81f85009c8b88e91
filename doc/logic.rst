=====================================
Dentil start-up and calibration logic
=====================================

The logic is not built yet. This page holds the rules that it must follow, so that the SystemVerilog,
its self-checking bench and the loop model are written against them. Each rule names the case that
it answers in the Dentil design review, section 3.

1. Sequence
===========

The logic runs on ref_ck. After bias and oscillator start it searches the amplitude, then the band,
then counts the oscillator gain, sets the trims, presets vctrl and releases the loop in combined mode.
The table lists the steps in order with their length in reference cycles.

==============================================================  ==========
Step                                                            Cycles
==============================================================  ==========
bias and oscillator start                                       32
amplitude search, 4 bits, 16 cycles a step                      64
bank search, binary at vctrl = 0.9 V, 3 x (20 + 64)             252
choice of the band nearest mid-range (rule 2.2)                 84 worst
amplitude search again in the chosen band (rule 2.3)            64
Kvco from counts at vctrl = 0.3 and 1.5 V, 2 x (20 + 512)       1064
trims from the slope at the lock voltage (rule 2.1)             4
combined-mode acquisition until near holds 32 cycles            <= 250
lock flag after 32 quiet cycles                                 32
==============================================================  ==========

The worst case is 1846 cycles (18.5 us) against the specification's 20 us.

2. Rules
========

2.1 Trim at the lock voltage
----------------------------

The Gm and Icp trims hold K_ss Kvco constant with the slope of the chosen band at the interpolated
lock voltage, not the mean slope over 0.3 to 1.5 V. The mean from the two counts is scaled by a
factor for the lock voltage that comes from the oscillator bench at the same corner. The loop model
takes the measured frequency against vctrl of each band, and its bandwidth row is reported at the
worst lock voltage that the search accepts. The lock bench already trims from the local slope.

2.2 Band nearest mid-range
--------------------------

Of the bands whose counts at 0.3 V and 1.5 V bracket the target, the one with the interpolated lock
voltage nearest 0.9 V is chosen, so that temperature drift after calibration has room on both sides.
The drift of the oscillator from -40 C to 125 C must fit inside the remaining vctrl margin, and a
model run calibrates at one temperature extreme and drifts to the other. The lock bench's preset
search already chooses the band this way.

2.3 Amplitude in the chosen band
--------------------------------

The tank's parallel resistance rises with frequency, so the amplitude at a fixed tail code changes
from band to band. The 64-cycle amplitude search is repeated in the chosen band before the Kvco
counts. The loop model takes the amplitude as a function of band and amplitude code.

2.4 Slip while the dead zone is armed
-------------------------------------

Any pump_act while the dead zone is armed returns the detector to combined mode, whether lock has
been declared or not, and restarts the count of near. After lock it also sets the sticky lol flag.
The logic bench has a case with a slip between arming and the lock flag.

2.5 Range error
---------------

A request that no band brackets raises range_err and parks the loop with the pump off. The logic
bench has the cases N = 20 and N = 30 and a case with the target at each band edge and in each
overlap.
