=========================================
Dentil loop from stand-ins to transistors
=========================================

The loop was first closed with every block a behavioural stand-in of the same ports, then the blocks
were swapped for their transistor circuits one at a time, and the lock run was repeated after each
swap. Every run is the lock bench at tt on the schematics with estimated wire loads, N = 25, in locked mode, started 50 ps from a detector zero
crossing with vctrl preset to the oscillator's frequency, for 100 reference cycles (``make swaps``,
outside sign-off). The oscillator stays a stand-in in these runs; with the transistor oscillator the run
is the lock bench itself.

1. Results
==========

The table lists the held cycles (final cycles with 25 oscillator edges and the sampled phase within 5 ps
of its final value), the final vctrl and phase, the supply power and the CPU time of the closed run.
The pump fired in none of these runs.

====  ==============  ======  ======  =======  ======  =======
Step  Block swapped   Held    vctrl   Phase    Power   CPU
                      cycles  (V)     (ps)     (mW)    (s)
====  ==============  ======  ======  =======  ======  =======
0     none            33      0.9698  -10.1    11.8    40
1     loop_filter     33      0.9698  -10.0    11.8    47
2     bias            32      0.9698  -10.1    12.1    132
3     ref_buffer      33      0.9698  -10.1    12.4    142
4     pulse_gen       34      0.9698  -8.6     12.5    174
5     cml_buffer      34      0.9698  -8.6     11.6    196
6     charge_pump     33      0.9698  -8.7     12.2    236
7     pfd_dz          33      0.9698  -9.0     12.3    1479
8     iso_buffer      24      0.9696  -9.7     16.1    1622
9     sampler         41      0.9699  6.7      16.3    2004
10    prescaler       49      0.9699  10.4     19.5    3273
====  ==============  ======  ======  =======  ======  =======

2. What each swap changed
=========================

The filter, bias, reference buffer, pulse generator and CML buffer changed nothing that the lock run
measures, apart from power. The stand-ins draw their power from behavioural sources, so the power column
is only the transistor blocks' share. The pulse generator moved the lock point by 1.5 ps through its
real edge shape. The PFD on standard cells kept the pump silent, but it multiplied the CPU time of the
run by six. The isolation buffer's 25 degrees of lag and its 3.9 mW are visible, and its slower
settling tail cut the held cycles to 24. The sampler moved the lock point by 16 ps. Its lower held
amplitude gives a lower loop gain, and its lock point depends on vctrl. The held cycles rose to 41. With the
transistor prescaler the final 49 cycles held. Early in that run one cycle counted 26 oscillator edges
while the sampled phase moved smoothly through it, because an oscillator edge sat within a few
picoseconds of the trk edge that bounds the count. The prescaler added 3.2 mW and brought the CPU time of
the run to 55 minutes.

No swap broke the loop. The failures met while closing it are in the design failure notes, section 1.

3. Later changes
================

The table above was made with the first PFD of kit standard cells, the first sampler and the
100-cycle lock run of that time. ``make swaps`` now reruns the lock bench's settling run, in which the
oscillator and the prescaler stay stand-ins fitted to their measurements at the corner, so its last
step is the sampler. The oscillator and the prescaler come in with the lock bench's run on transistors
alone. The table has not been made again with the custom-gate PFD and the bootstrapped sampler.
