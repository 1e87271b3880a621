kc_loop: closed loop
====================

1 Design
--------

``cells/kc_loop.sp`` connects the nine leaf cells as in the block diagram of the README. The loop bench,
``benches/loop.py``, first runs the model's block runs at the corner (``kohlinkclock/params.py``). They
give the ring's tuning curves, on which the sequencer's rule in ``kohlinkclock/calibration.py`` picks
the band and the trim for N = 16, and the loop parameters of the model.

The bench then runs the whole transistor loop twice. A first run of 100 ns holds vctrl at vpreset with
the pump off, and gives the divider edges and the detector's reset width and reset delay, from which
the lock offset is estimated as ten reset widths less the reset delay. The detector's clear, which
kc_loop takes from preset, is tied low in this run alone, so that the detector runs. The second run
repeats the preset, releases it and enables the pump, with the first reference edge placed 1 ns off
that estimate. The detector is held cleared until the release, which reaches its flip-flops only
while the reference is low, so the first edge after it sets UP or DN as the bench placed it.

The release at vmid leaves the ring at its band's frequency at vmid, within about half a band step of
the target, because the band search keeps the band whose count at vmid lies nearest the target. The
zero at fc/5 then sets a settling tail of about 13 reference cycles' time constant. The model's own
acquisition from vmid gives the number of cycles to settle within 5 ps, and the sign of the 1 ns phase
error that settles sooner. The transistors' lock offset differs from the model's by the pump's charge
error, so their start error is larger than the model's and their acquisition longer. The run therefore
lasts the model's cycles plus 25, within 60 to 75 cycles, then ten more for the lock figures, and twenty
after the reference steps by 0.5 ns. The transient uses trap integration at 50 steps per 800 MHz ring
cycle, KLU, and one thread. vctrl, the filter's inner node and the pump's Cs and dummy nodes start at
vmid.

The ring starts from a kick on its first stage, as in the ring runs. At slow_cold a noiseless run
without it held the ring at its balanced DC point, an unstable state that device noise leaves at once,
and the preset run saw no divider edge.

The reference enters through 200 Ohm with 80 ps edges, and clk_out drives 200 fF. The figures below are
taken over the ten reference cycles before the step.

==========================  ===================================================================
Figure                      Definition
==========================  ===================================================================
phase_wander_ps             peak-to-peak reference-to-divider offset (row lock_typical, lock_every_corner)
count_error                 largest difference between clk_out rising edges in one reference cycle and N (row lock_count)
up_reset_ratio              mean UP width over mean reset width (row lock_pulse_ratio)
power_mw                    mean vdd current times vdd (row power)
f_out_mhz, vctrl_v          clk_out frequency and mean vctrl, with the window vmid ± 0.25 V
step_error_pct              largest difference between the transistor loop's and the model's offset change over the twenty cycles after the step, as a share of 0.5 ns (row model_agreement)
==========================  ===================================================================

2 Figures
---------

The table gives the loop bench's figures in the whole sign-off run of ``.ci/run`` on a fresh clone
(schematic, commit 37bb464 of 2026-12-21). The tt run took 29 minutes and the other four about 24 minutes
each, side by side with the other benches on 8 cores.

The loop locks at every corner with the right count. lock_every_corner and model_agreement miss at
fast only (section 2.3).

==========  ===========  ======  ======  ======  ========  ========  ===========  =========
Corner      wander       count   ratio   power   f_out     vctrl     step error   band, trim
==========  ===========  ======  ======  ======  ========  ========  ===========  =========
tt          7.0 ps       0       10.27   3.77    799.99    0.745     12.5 %       4, 16
slow        7.0 ps       0       10.08   3.28    800.03    0.780     18.0 %       1, 19
fast        68.4 ps      0       10.92   4.62    800.37    0.807     32.4 %       10, 15
slow_cold   0.4 ps       0       10.07   2.86    800.00    0.793     8.7 %        1, 11
fast_hot    1.9 ps       0       9.50    4.23    800.00    0.720     15.0 %       7, 22
Limit       at most 20   0       8 to 12 14 (tt)                     at most 20 %
==========  ===========  ======  ======  ======  ========  ========  ===========  =========

The runs are noiseless, so the wander says only that the loop holds its phase. It is not random jitter.

2.1 Runaway with a runt reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run before this one the loop ran away after release at tt, slow, slow_cold and
fast_hot, with vctrl rising while the divider led. The detector's reset pulse did not reach vreg (peak
1.03 V at slow_cold and about 1.05 V at fast_hot against 1.42 V), and the pump's reset path lost it, so a
leading divider gave a net UP charge. The cause, the hand runs and the fix (two inverters that restore
the pulse to the rail) are in the kc_pfd note, section 6. Development runs of this bench with the fix
(``signoff sim signoff/kohlinkclock.toml loop``, schematic, 2026-12-21, settling as the model's cycles,
at most 70) locked at tt, slow and slow_cold with wanders of 1.4, 12.8 and 9.7 ps, a count error of 0,
pulse ratios of 10.4, 10.1 and 10.1 and model agreement of 11.4, 16.0 and 8.6 %.

2.2 Acquisition
~~~~~~~~~~~~~~~

The band search keeps the band whose count at vmid lies nearer the target (kc_control note), so the
ring starts within about half a band step of it. The unipolar pump still slews vctrl down slowly: with
the divider leading, the net charge a cycle is at most one reset pulse of Irst less the shortest UP
pulse, while the other way it can reach a whole period of Icp. At fast a development run that settled
for the model's 33 cycles slipped one cycle after release, and its window fell in the settling tail
(wander 1314 ps). The transistors' lock offset exceeds the model's by the pump's charge error (1.72 to
1.86 ns against 1.56 ns at fast), so their start error is larger. The bench now runs the model's cycles
plus 25, within 60 to 75.

2.3 Time grid at fast
~~~~~~~~~~~~~~~~~~~~~

With 60 cycles of settling the fast corner locked with a count error of 0 and a pulse ratio of 10.9, but
the offset still moved by 40 to 70 ps over the lock window (68 ps in the sign-off run), and the reset
width in the run alternated between 193 and 203 ps from cycle to cycle. A 200 ps pulse spans eight steps of the 50-step grid at
800 MHz, so the reset charge is quantised by the grid.

The half-step run (``--steps 100``, schematic, cells of commit 37bb464, 2026-12-21) read 52.6 ps and
16.1 % at fast, with the reset width within 201.5 to 203.5 ps. The grid sets the reset width's spread,
but most of the wander has another cause. A start-up pulse of the divider leaves the detector holding
DN, the loop slips a whole reference cycle after release, and the lock window falls in the settling
tail. With one more reference pulse before release, which clears the detector, the fast run read
42.3 ps and 19.8 % at 50 steps and 0.10 ps and 12.4 % at 100 steps. The record, the mechanism and the
attempts are in "loop_fast: attempts".

The detector is now held cleared while preset is high (kc_pfd note, section 7). With it the loop
bench at fast started with the reference leading by 2.67 ns, 1.01 ns off the lock offset, and reached
the lock offset within 22 cycles without a slip. It read 34.6 ps and 18.2 % at 50 steps, where single
reset pulses of 193 ps still kick the offset, and 4.6 ps and 11.6 % with trtol=1 (attempts 4 and 5 of
the record). With the clear latched on the reference, so that a release just after a reference edge
is held until the reference falls (kc_pfd note, section 7.2), the bench with trtol=1 read 2.4, 3.4,
9.3, 5.1 and 8.4 ps of wander and 10.5, 12.3, 16.5, 6.7 and 15.4 % of step error at tt, fast, slow,
slow_cold and fast_hot, with a count error of 0 at each (attempt 6 of the record).

2.4 Divider crossings at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A development run at fast_hot locked (the detector's UP pulses settled at 1.51 ns against 158 ps of
reset, vctrl steady at 0.720 V, f_out 800.01 MHz), yet read a wander of 7.5 ns. The divider waveform held
single rows of the simulator's output that jumped across the threshold at breakpoints, which read as
rising edges of zero width. The bench now takes only divider pulses at least 2 ns wide
(``measure.wide_pulse_starts``, with its test), in the preset run and in the lock window alike.

3 Bring-up record
-----------------

The loop was first closed with every block behavioural (``benches/dev/behavioural.sp``, run by
``benches/dev/loop_dev.py``), and the blocks were then replaced by their transistors one at a time.
The behavioural ring has 32 bands 30 MHz apart and 500 MHz/V. The first runs were 90 reference cycles
long and the later ones 150, so the wander figures of the two lengths are not comparable.

The table lists each step, the development run that made it, and whether it locked.

=====  =============================================  ===========  =============================
Step   Transistor blocks                              Run length   Result
=====  =============================================  ===========  =============================
1      none                                           90 cycles    locked, wander 48 ps
2      regulator                                      90 cycles    locked, wander 51 ps
3      regulator, filter                              90 cycles    locked, wander 48 ps
4      as 3, with prescaler, counter, buffer          90 cycles    locked, wander 44 ps
5      as 4, with bias and ring                       90 cycles    lost, vreg sagged to 1.26 V
6      bias, regulator, PFD, pump, filter             150 cycles   locked, wander 7.7 ps
7      all nine                                       150 cycles   locked, wander 0.13 ps
=====  =============================================  ===========  =============================

The behavioural-only loop run at 150 cycles gave a wander of 13.8 ps, so the slow settling tail of the
zero at fc/5 sets the run length.

4 Design failures met
---------------------

Step 5 lost lock. The ring draws a different mean current once it oscillates than at its DC operating
point, and the first regulator slewed its pass gate from a 2 uA tail into 130 pF. vreg sagged from 1.50 to
1.26 V over 1.2 us, and at 194 MHz per volt of rail the ring fell below the loop's reach. The regulator
was redesigned with a 40 uA tail, a small gate node and an RC zero, and now settles a 1.0 to 2.5 mA step
in 273 ns at tt (see the regulator note). Step 7 locked with it. The ring's rail sensitivity, five times
its budget, is still open.

The preset run, with the pump off, gives the divider edges from which the bench places the reference
and the lock offset that the detector will settle to. It took the whole divider pulses of its second
half, 50 ns, which hold two or three at 50 MHz, and a pulse still high when the run ends does not
count. With the pump's drive sized for the drawn wiring the divider's phase at fast moved so that the
second half held one whole pulse, and the bench stopped ("preset run gave 1 divider edges") in the
whole run of commit 0a5223f. Where the second half holds fewer than two whole pulses the bench now
takes them from the last three reference periods, which hold two at any phase. The other corners
keep the second half, so their figures stay as in that run.
