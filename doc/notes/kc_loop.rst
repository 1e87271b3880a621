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
the lock offset is estimated as ten reset widths less the reset delay. The second run repeats the
preset, releases it and enables the pump, with the first reference edge placed 1 ns off that
estimate.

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
(schematic, final cells, about 30 minutes a corner with the five corners side by side).

==========  ===========  ======  ======  ======  ========  ========  ===========
Corner      wander       count   ratio   power   f_out     vctrl     step error
==========  ===========  ======  ======  ======  ========  ========  ===========
tt          18798 ps     1       3.53    4.00    850.0     0.840     2392 %
slow        18177 ps     2       3.48    3.41    878.9     0.810     1995 %
fast        99.8 ps      1       10.83   4.50    800.4     0.747     12.2 %
slow_cold   10761 ps     1       3.87    3.03    850.6     0.871     2473 %
fast_hot    19301 ps     1       4.62    4.39    830.1     0.794     2284 %
Limit       at most 20   0       8 to 12 14 (tt)                     at most 20 %
==========  ===========  ======  ======  ======  ========  ========  ===========

At every corner but fast the loop runs away after release. vctrl rises while the divider leads, so
the net charge a cycle has the wrong sign, and the loop slips cycles with UP pulses only 3.5 to 4.6
reset widths long. At fast it locks, but is still in its acquisition tail in the window (section 2.2).

Development runs at tt, 25 reference cycles after release at band 4 and trim 16 (hand scripts, not
committed), traced the runaway. It stayed with the ring before and after its noise filter, and with and
without the ring's start kick. kc_bias and kc_pump are the same as in the locked run below, apart from
comments. kc_pfd differs in two devices, the reset ramp's source (28 times ib_pfd, from 24) and the trip
inverter's pull-up (0.85 um, from 1 um). With the earlier two values and every other cell as now, the
loop acquired: vctrl fell from 0.80 to 0.74 V and the offset came back to +0.65 ns by cycle 25, where the
final detector had slipped a cycle. The shorter reset of the final detector is therefore lost somewhere
in the closed loop, although the detector bench with the pump's input as its load measures it. This is
listed in signoff/pending as loop-runaway, and the design was left as signed off in this run.

==========================  =============  ===========================================
Figure                      Value          Limit or note
==========================  =============  ===========================================
phase_wander_ps             2.43           at most 20 (lock_typical)
count_error                 0              at most 0 (lock_count)
up_reset_ratio              9.94           8 to 12 (lock_pulse_ratio)
power_mw                    3.79           at most 14 (power)
f_out_mhz                   800.01
step_error_pct              13.9           at most 20 (model_agreement)
lock offset                 1.46 ns        the model's estimate 1.54 ns
settle time                 1.23 us        after release, to within 20 ps of the final offset
band, trim                  4, 16          from the model's calibration at tt
vctrl in lock               0.753 V        vmid 0.777 V, window 0.527 to 1.027 V
==========================  =============  ===========================================

That run was ``build/venv/bin/python benches/loop.py --corner tt`` on the schematic, 22.6 minutes
beside other runs, and ``doc/plots/lock_transient_tt.png`` and ``doc/plots/step_response_tt.png`` are
from it.

The runs are noiseless, so the wander says only that the loop holds its phase. It is not random jitter.

2.1 Time grid
~~~~~~~~~~~~~

The first loop's fast corner wobbled by about ±12 ps after it had settled, from the 50-step grid's edge
error on the fast corner's sharper edges and a pump whose steering left both sides off at every edge.
The repaired loop at fast was started twice, at 50 and at 100 steps per ring cycle (``--steps 100``),
to show how much of the wander the grid still gives. The 50-step run had not settled by its lock window
(section 2.2), so the comparison could not answer, and the 100-step run was stopped at 1.34 us of its
2.0 us. The half-step comparison in a settled window is still owed and is listed in signoff/pending
(lock-grid-record).

2.2 Acquisition at fast
~~~~~~~~~~~~~~~~~~~~~~~

The run ``build/venv/bin/python benches/loop.py --corner fast`` (schematic, about 27 minutes beside other
runs) calibrated band 9 and trim 14. At release the ring ran about 4 % above 800 MHz at vmid, because
the band search keeps the slowest band whose count at vmid reaches the target. The divider then led,
the detector saturated near -9·Icp·t_rst a cycle, and vctrl slewed down by about 1.8 mV a cycle into
17 pF of C2. The offset reached -8 ns at 0.6 us and came back to lock near 1.3 us, and the tail was
still moving in the lock window 65 cycles after release. The figures were a wander of 577 ps, a count
error of 0, f_out 802.5 MHz and a pulse ratio of 14.1 over that window, so the fast corner misses
lock_every_corner and model_agreement in this bench. The model's own acquisition from vmid, which set
the run's 65 cycles, settles sooner than the transistors because its lock offset (1.23 ns) is below the
transistors' (1.92 ns).

A run long enough to settle at fast takes more than 30 minutes beside the other benches. The fixes are
a band rule that keeps the band nearest the target, which halves the worst frequency error at release,
or the two runs that the specification allows for a settling run over 30 minutes. Both are listed in
signoff/pending (loop-acquisition).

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
