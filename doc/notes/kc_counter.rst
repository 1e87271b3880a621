kc_counter
==========

1 Design
--------

The counter divides the prescaler output by 6, 7 or 8, so the loop divides the ring by 12, 14
or 16. It is a four-bit Johnson register of positive-edge TSPC flip-flops on vreg, clocked by
the prescaler's out, with one complex gate at the first input:

    d0 = not(q3 and x or q2 and y), x = nsel0 or nsel1 or q1, y = not(nsel1 and q1)

The codes give the moduli in the table below. Every one of the sixteen register states falls
into the selected cycle within eight clocks (checked by enumerating the states), and q3 rises
once a cycle in each cycle, so no start-up state can lock the counter in a wrong modulus.

============ ======= ===================================
nsel1 nsel0  Modulus Cycle of q3
============ ======= ===================================
0 0          6       000111
0 1          7       0000111
1 0          8       00001111
1 1          8       same as 1 0
============ ======= ===================================

div is one inverter after the last flip-flop's dynamic node, so its rising edge follows a rising
edge of the prescaler output by one TSPC clock-to-output delay and one inverter, whatever the
modulus. Each dynamic node drives one static inverter and nothing else. A cross-coupled level
shifter on vdd, driven by div and its complement, makes div_vdd. The nsel inputs are 1.8 V
logic driving vreg gates, which is safe because their high level only turns the PMOS harder
off.

The ports are listed below.

========= ========= =========================================================
Port      Direction Notes
========= ========= =========================================================
vreg      supply    1.5 V
vdd       supply    1.8 V, level shifter only
vss       supply
in        input     prescaler out, about 30 fF with wiring
nsel0     input     1.8 V logic
nsel1     input     1.8 V logic
div       output    vreg logic, 50 MHz, rising edge is the timing edge
div_vdd   output    1.8 V copy of div for the logic
========= ========= =========================================================

2 Measured figures
------------------

The figures below are schematic, from ``benches/divider.py`` (a script since replaced by the deck ``benches/divider.sp``) with kc_prescaler ahead of the
counter, kc_pfd on div (its reference held low) and 5 fF on div_vdd. The delay runs from the
differential crossing of the ring stand-in to div at half of vreg, at 800 MHz with N = 16.
The current is the mean from vreg and vdd over whole divider periods at 800 MHz. Power counts
both as current from vdd, as the architecture budgets it.

=============================================== ======== ======== ======== ======== ==========
Figure                                          tt       slow     fast     tt ring  Budget
=============================================== ======== ======== ======== ======== ==========
Counts right at 600/6, 700/7 and 800/8 MHz      yes      yes      yes      yes
div period (ns)                                 20       20       20       20.67
Delay, input edge to div at 800 MHz (ps)        402      489      314      550      small
Delay over 600, 700, 800 MHz (ps)               402-405  470-489  298-314  550-574  stable
div rise 10 to 90 % (ps)                        64       74       59       65       sharp
Counter current, vreg and vdd (uA)              35       35       35
Prescaler and counter power (mW)                0.29     0.26     0.33              0.6
=============================================== ======== ======== ======== ======== ==========

The tt stand-in delays use interpolated div crossings. The slow and fast stand-in delays came
from runs that took div's crossing at the nearest time step (25 ps at 800 MHz), so they carry up
to 25 ps of error, and the bench was corrected before the tt run. With the real ring (tt,
783 MHz in the band nearest 800 MHz) the delay varied by 22 to 29 ps over the counted edges of
one run, against under 0.1 ps with the stand-in. The ring-driven run mixed the buffer's vdd
current into the counter's, so its counter current and power are not given, and the bench now
gives the buffer its own vdd source.

3 Design failures met
---------------------

A plain Johnson register (d0 = not q3 for 8, not q2 for 6) has a second, disjoint cycle of
states that a dynamic register can power up in. The enumeration found it before any simulation,
and the gate above replaced it.

The first cut drove div from a minimum-size dynamic node through a 1 um inverter, and div rose
in 84 ps at tt. Widening the last flip-flop's output stage and the div inverter brought the rise
to 64 ps. The delay stayed near 400 ps at tt.
