settle: settling run
====================

1 Design
--------

The settling run shows lock from preset at every corner and at N = 12, 14 and 16, with the reset width
resolved to about 0.1 ps. It is the first of the two runs that the specification allows in place of a
converged whole-loop run. The oscillator and the dividers are behavioural and fitted to their
transistor runs at the corner, and every other block is on transistors. The bench is
``benches/settle.py``, its behavioural subcircuit ``benches/settle_oscillator.sp``, and its fits and
figures are measured by ``kohlinkclock/settling.py``, whose tests are in ``tests/test_settling.py``.

In lock the UP pulse is ten reset widths long, so every picosecond of error in the reset width is ten
of UP width. A whole-loop run on the ring's grid of 50 steps a cycle scatters the reset width by up to
a step. Without the ring, the solver's own error control sets the steps, and it places them at the
detector's and pump's pulses.

1.1 Blocks
~~~~~~~~~~

kc_bias, kc_regulator, kc_pfd (with its clear on preset), kc_pump and kc_filter are on transistors.
Their lines are read from ``cells/kc_loop.sp`` unchanged, so they are wired as in the top level. In a
signoff run kc_pump is the extracted layout. The bias outputs of the ring and the buffer, which are not
in the run, are loaded by copies of their input diodes.

The oscillator and both dividers are one subcircuit, ``settle_oscillator``, made of the parts below.

==================  ==============================================================================
Part                Behaviour
==================  ==============================================================================
Phase integrator    lead, the divided clock's phase lead in ns over a fixed grid at fref, on 1 nF:
                    d(lead)/dt = (f(vctrl)/(N·fref) − 1)·1e9 ns/s, f(vctrl) the fitted quadratic
Divided clock       vreg·(1 + tanh(K·(sin(2π(fref·(t − delay − origin) + fref·lead·1e-9) + asin c)
                    − c)))/2. It rises delay after each ring edge that the counter takes, stays
                    high while the sine exceeds c = cos(π·high/Tref), and K sets its 10 to 90 % rise
Source impedance    200 Ohm from the clock to kc_pfd's div input
vctrl load          the ring's input capacitance
vreg load           the mean current of the ring, prescaler, counter and buffer at the lock voltage,
                    with the ring's current slope against vctrl
==================  ==============================================================================

The phase lead stays within about a nanosecond of zero near lock, so reltol·|lead| + vntol is a few tens of
femtoseconds. The divider's delay sets only where the divider edge sits against the ring's own phase,
which no figure of this run reads. It is fitted so that the subcircuit describes the dividers.

2 Fit at the corner
-------------------

Every value is simulated at the corner in the bench's own run folder each time it runs.

1. Calibration by the sequencer's rule: ``kohlinkclock.params.corner_params`` with N = 12, 14 and 16
   and no noise runs. It gives each N its band and trim, its ring runs at vmid − 0.15, vmid and
   vmid + 0.15 V, and the model's LoopParams.
2. Tuning: a quadratic through the three ring runs of that band.
3. Dividers: one transistor run for each N of kc_ring at the band and the model's lock voltage,
   driving kc_prescaler and kc_counter at the N's code, with kc_buffer and 200 fF on the ring and kc_pfd
   on div (reference low), as in the divider bench. Bias and regulator are on transistors, and the
   ring, the dividers and the buffer each draw vreg through their own meter. The run lasts 85 ns at a
   10 ps maximum step. Every divider period after 25 ns must hold exactly N ring cycles. The delay from
   the last rising ring edge to div, the 10 to 90 % rise of div and its high time are medians over
   those periods, and the currents are means over them. An AC run at the operating point gives the
   ring's input capacitance at 10 MHz.

The fitted values of the signoff run at tt are given in the table below.

==========================================  ==========  ==========  ==========
Value                                       N = 12      N = 14      N = 16
==========================================  ==========  ==========  ==========
Band, trim                                  10, 15      7, 16       4, 16
Ring at vmid (0.7775 V)                     603.5 MHz   695.9 MHz   816.9 MHz
Gain at vmid                                432.1 MHz/V 494.6 MHz/V 570.8 MHz/V
Curvature                                   28.6 MHz/V² 25.6 MHz/V² 21.7 MHz/V²
Model's lock voltage                        0.7694 V    0.7858 V    0.7478 V
Divider run's ring at that voltage          599.90 MHz  700.08 MHz  799.23 MHz
Divider delay                               641 ps      620 ps      605 ps
div rise, 10 to 90 %                        57.4 ps     57.7 ps     57.6 ps
div high time                               10.13 ns    8.70 ns     10.14 ns
Ring input capacitance                      31.1 fF     30.7 fF     31.6 fF
vreg load (ring, dividers, buffer)          1.154 mA    1.197 mA    1.185 mA
==========================================  ==========  ==========  ==========

The transistor ring of the divider run runs within 0.12 % of the fitted curve at the lock voltage, about
2 mV of vctrl. The curve is kept as the ring runs give it.

3 Start and length
------------------

The run starts from the operating point with preset high and the pump off. It places vctrl, the
filter's zero node, Cs and the dummy node at vpreset, which is vmid at the corner, with the
calibration's band and trim. A short operating-point run before the settling run reads that voltage.
Preset falls and pump_en rises 0.5 ns after the third rising reference edge, as the sequencer releases
them. The detector's clear holds until the reference falls, so the next reference edge is the first
that the detector takes.

The divider edge of the release's reference edge is placed 1 ns off the model's lock offset, with the
sign that ``kohlinkclock.model.later_settling_sign`` gives, the sign that settles later from vmid. With
a one-sided pump the downward charge a cycle saturates, so a ring that starts too fast recovers about
ten times more weakly. The phase lead at time zero allows for the band's frequency error at the preset
voltage over the two preset cycles, and for the reference's mid-rail crossing 40 ps into its 80 ps
ramp. Release moves vctrl by 10 to 15 mV with the charge of the preset switch and the pump's enable,
so the detector's first cycle sees a different error, printed as first_cycle_error_ps.

The run lasts the model's settling cycles to within 5 ps from the same start, then five time
constants of the filter's zero (R·C2 of the fitted control node, 346 ns at tt), then a window of ten
reference cycles. There is no cap on the length.

4 Numerics
----------

The transient uses trap with trtol=1, reltol=1e-4 and chgtol=1e-15, KLU, one thread, and a maximum
step of 100 ps. The solver's error control takes steps of 0.2 to 10 ps through the reference edge,
the UP and reset pulses and the switch closing, and the maximum step elsewhere. ``--half-step``
halves the maximum step.

The charge tolerance is the run's own. At ngspice's default of 1e-14 C the charges of the detector's
and pump's small devices fall below it, and their steps are set loosely. At slow_cold the reset width
then scattered by 0.36 to 0.39 ps from cycle to cycle, it sat 0.6 ps short of the converged value, and
the wander read 1.66 ps at N = 12. With chgtol=1e-15 the same run read 0.07 ps, with a reset spread of
0.14 ps, on 1.75 times the time points. The record is in section 7.4.

The reset widths of the window are read one by one before the wander is believed. Their spread is
printed as reset_spread_ps.

The three N run side by side by default, one ngspice process each, after the calibration. signoff
passes no options to a command bench, so a hand run under ``signoff sim`` takes them from
``SETTLE_OPTIONS`` (for example ``SETTLE_OPTIONS="--jobs 2"`` or ``SETTLE_OPTIONS="--n 12 --half-step"``).
A signoff run leaves the lock transient of N = 16 in its run folder as ``lock_transient.png``.

5 Figures
---------

The bench prints each figure for every N with the suffix _n12, _n14 or _n16, and without a suffix the
worst of the three, with its N under the suffix _n. The worst is the least margin for a figure that has
a row, and otherwise as the table says. Where any N fails, the bench prints the figures of the others
with their suffixes, no worst, and exits with an error.

=====================  ==========================================================================  ======================
Figure                 Definition                                                                  Worst of the N
=====================  ==========================================================================  ======================
phase_wander_ps        peak-to-peak reference-to-divider offset over the window                    least margin
up_reset_ratio         mean UP width over mean reset width in the window                           least margin
drift_ps_per_cycle     slope of a straight line through the window's offsets                       largest magnitude
lock_offset_ps         mean offset over the window, beside model_lock_offset_ps                    farthest from the model
vctrl_margin_mv        mean vctrl over the window to the nearer edge of vmid ± 0.25 V              smallest
settle_us              release to the last divider edge more than 20 ps off the window's mean      largest
reset_spread_ps        peak-to-peak reset width in the window                                      largest
start_error_ps         offset at the release's reference edge less the model's lock offset
=====================  ==========================================================================  ======================

The table gives the worst figures of the signoff runs, with the extracted pump.

==========  ===============  ==============  =================  ===================  ==============================
Corner      Wander (ps)      Pulse ratio     Lock offset (ps)   Model's offset (ps)  Run folder
==========  ===============  ==============  =================  ===================  ==============================
tt          0.109 (N = 12)   9.42 (N = 14)   1336 (N = 14)      1444                 build/runs/settle/final_tt
slow        0.178 (N = 12)   9.56 (N = 14)                                           build/runs/settle/final_slow
fast        0.156 (N = 12)   10.30 (N = 14)  1803 (N = 14)      1729                 build/runs/settle/final_fast
slow_cold   1.66 (N = 12)    8.27 (N = 12)                                           build/runs/settle/sim_slow_cold
fast_hot    0.186 (N = 16)   10.23 (N = 12)  1265 (N = 12)      1210                 build/runs/settle/final_fast_hot
==========  ===============  ==============  =================  ===================  ==============================

The runs were made by ``signoff sim`` on the cells of commit 54fe830, with the three N side by side
beside four to fifteen other simulations on the 8 cores. They took 12.9 (tt), 31.3 (slow), 20.3 (fast)
and 19.1 minutes (fast_hot) of wall time, and 29 to 48 minutes of CPU a corner. The slow_cold figures
are from an earlier run of the same bench (17.7 minutes), before the last change to its measurements;
the final run at slow_cold had not finished when this note was written. The lock offset is printed
for the N farthest from the model, and blank cells were not read from those runs.

6 Half-step record
------------------

The half-step run was made at slow_cold and N = 12, where the wander is largest. At the full step it
read 0.071 ps of wander and a pulse ratio of 8.2647, and at half the maximum step 0.062 ps and 8.2652
(build/runs/settle/sim_slow_cold_n12 and sim_slow_cold_n12_half), so the wander moved by 0.009 ps,
under the 2 ps asked for. The 1.66 ps at slow_cold in the table comes from the earlier run of the whole
bench named above, and the difference from the N = 12 runs has not been traced.

7 Design failures met
---------------------

7.1 Preset by initial conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs set vctrl, the filter's zero node, Cs and the dummy node to vmid by initial
conditions, as the loop bench does, and released after two reference cycles. The dummy-node buffer's
integrator then started away from its balance, and vctrl fell from 0.7775 to 0.730 V during the 45 ns
preset and was still recovering at release (tt, N = 16, schematic cells, hand run). The run now starts
from the operating point with preset high, in which the buffer holds vctrl at vpreset less its own
offset (0.7738 V at tt against a vpreset of 0.7775 V).

7.2 Start error
~~~~~~~~~~~~~~~

Placed at the detector's first cycle, the start error became 855 ps at tt and N = 12, because release
moves vctrl by 15 mV before that cycle. Placed at the release's edge, it read −1040 and +945 ps at fast,
because the reference crosses mid-rail 40 ps into its ramp. The error is now placed at the release's
reference edge and allows for the ramp. The final runs start within 0.9 ps of −1 ns, and within 14 to
24 ps of +1 ns, whose divider edge falls about 2 ns after release and sees the release's step.

7.3 Window edges cut by the end of the run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run ends half a reference period after the last reference edge, so the last divider pulse has no
falling edge, and the loop bench's filter of pulses at least 2 ns wide dropped it (9 divider edges in
the window). The behavioural clock has no zero-width crossings, so the run takes plain rising
crossings of div. The divider fit run, which does use the filter, was lengthened from 72 to 85 ns for
the same reason.

7.4 Reset width under the default charge tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With trtol=1 and reltol=1e-4 alone, the reset width at slow_cold scattered by 0.36 to 0.39 ps from
cycle to cycle while vreg held within 2 uV, and the wander read 1.66 ps at N = 12 (signoff runs on the
cells of commit e6d9956, ``build/runs/settle/sim_slow_cold``). Three 35-cycle runs of the same N = 14
deck (``build/runs/settle/dev/tol``) compared the charge tolerance. The offset after 35 cycles read
2003.07, 2007.32 and 2007.27 ps with chgtol at 1e-14, 1e-15 and 1e-16 C, and the reset width rose
smoothly as the loop settled at 1e-15 and 1e-16 where it jittered by 0.3 ps at 1e-14. The last two runs
held 1.75 and 2.7 times the first one's time points. The bench uses 1e-15.

7.5 Runaway at fast_hot with the earlier detector output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the cells of commit e6d9956 the loop ran away at fast_hot at N = 12 and 16
(``build/runs/settle/sim_fast_hot``, trtol=1 and reltol=1e-4 alone, extracted pump). With the divider
leading, the detector's reset pulse narrowed from 129 to 116 ps, and the extracted pump's Cs reset gate
(xpump.g_rcs) rose to only 0.02 to 0.06 V on those pulses against 1.28 to 1.47 V on the first four
pulses of 129 to 137 ps (``build/runs/settle/dev/diag_fh``, the first 260 ns of N = 16). The pump lost
the reset, every cycle's net charge was UP, vctrl climbed from 0.73 to 0.87 V in 2.7 us, and the
divider slipped a cycle every few reference cycles. The bench stopped with 11 divider edges in the
window. N = 14 locked, with a 131.5 ps reset and 888 ps of UP, a pulse ratio of 6.75. The detector's
reset output of commit 54fe830, sized for the drawn pump's input, gives 172 ps at fast_hot, and the
loop locks there at every N (section 5).

8 Not run
---------

The behavioural oscillator leaves out the ring's rail sensitivity (34 to 48 MHz/V) and the delay from
vctrl to the ring's current through the VCR, its mirror and the bias filters, so its frequency follows
vctrl at once. The divider's delay does not move with frequency or vreg. The runs are noiseless, so the
wander says that the loop holds its phase and is not random jitter. Soft start and the band search are
not in the run, which starts from their result. No mismatch sample and no run with passives against
transistors was made. The half-step run was made at one corner and N only.
