settle: settling run
====================

1 Design
--------

The settling run shows lock from preset at every corner, at the corner's own N in sign-off and at
N = 12, 14 and 16 in ``make lock`` (tt) and ``make lock-sweep`` (any corner), with the reset width
resolved to about 0.1 ps. It is the first of the two runs that the specification allows in place of a
converged whole-loop run. The oscillator and the dividers are behavioural and fitted to their
transistor runs at the corner, and every other block is on transistors. The bench is
``benches/settle.py``, its behavioural subcircuit ``benches/settle_oscillator.sp``, and its fits and
figures are measured by ``kohlinkclock/settling.py``, whose tests are in ``tests/test_settling.py``.

In lock the UP pulse is ten reset widths long, so every picosecond of error in the reset width is ten
of UP width. A whole-loop run on the ring's grid of 50 steps a cycle scatters the reset width by up to
a step. Without the ring, the solver's own error control sets the steps, and it places them at the
detector's and pump's pulses.

The run is made in two parts. The approach to lock runs at looser numerics and stops at a quiet time
of the reference cycle, two time constants of the filter's zero before the window. The window run
restarts there from every node voltage of the approach with the full numerics and runs through the
window. The window's figures come from the window run, and the settling time from the record of both
parts joined at the seam (section 4.3).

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

The phase lead stays within about a nanosecond of zero near lock, so reltol·\|lead\| + vntol is a few tens of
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

The table gives the fitted values of the signoff run at tt (``build/runs/settle_speed/final_tt``).

==========================================  ===========  ===========  ===========
Value                                       N = 12       N = 14       N = 16
==========================================  ===========  ===========  ===========
Band, trim                                  10, 15       7, 16        4, 16
Ring at vmid (0.7775 V)                     603.5 MHz    695.9 MHz    816.9 MHz
Gain at vmid                                432.1 MHz/V  494.6 MHz/V  570.8 MHz/V
Curvature                                   28.3 MHz/V²  25.3 MHz/V²  21.2 MHz/V²
Model's lock voltage                        0.7694 V     0.7858 V     0.7478 V
Divider run's ring at that voltage          599.90 MHz   700.08 MHz   799.23 MHz
Divider delay                               641 ps       620 ps       605 ps
div rise, 10 to 90 %                        57.4 ps      57.7 ps      57.6 ps
div high time                               10.13 ns     8.70 ns      10.14 ns
Ring input capacitance                      31.1 fF      30.7 fF      31.6 fF
vreg load (ring, dividers, buffer)          1.154 mA     1.197 mA     1.185 mA
==========================================  ===========  ===========  ===========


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

The window run covers 2·R·C2 before the window, rounded up to whole reference cycles, and the window
itself (45 cycles at tt and 53 at slow_cold). It starts 4 ns before a rising reference
edge, after the falling edges of ref and div and the switch's charge sharing, while no pulse is in
flight. The reference's edges, the preset and pump_en ramps and the oscillator's origin are moved by
the seam's time. Every node voltage of the approach's last point, the phase lead's and the subcircuits'
internal nodes included, is set by ``.ic``. The BSIM4 body nodes, which ``.ic`` cannot name, are left to
the operating point that ngspice solves with every other node held. The bench stops if vctrl moves by
more than 50 uV or the phase lead by more than 10 fs at the seam, or if ngspice warns of an ``.ic`` on a
node it does not know, which it otherwise ignores.

4 Numerics
----------

The table gives the numerics of the two parts. Both use trap, KLU and one thread.

==============  ======  =======  ===========  ========
Part            trtol   reltol   chgtol (C)   Max step
==============  ======  =======  ===========  ========
Approach        1       1e-3     3e-15        400 ps
Window run      1       1e-4     3e-15        400 ps
==============  ======  =======  ===========  ========

In the window run the solver's error control takes steps of 2 to 25 ps through the reference edge, the
UP and reset pulses, the switch closing and the falling edges of ref and div, and longer steps between
them. ``--half-step`` halves the window run's maximum step and sets its trtol to 0.25, because the
error control sets most steps and trap's truncation error grows as the cube of the step. On the
continuous run of section 6 it took 1.6 times the time points of the full step. The approach keeps its
own numerics under ``--half-step``.

The charge tolerance sets the time steps of the detector's and pump's small devices, whose charges fall
below it. At ngspice's default of 1e-14 C the reset width at slow_cold scattered by 0.36 to 0.39 ps from
cycle to cycle, sat 0.6 ps short, and the wander read 1.66 ps at N = 12 (section 7.4). 1e-15 C resolves
the reset width but costs 1.75 times the time points of 1e-14. The bench uses 3e-15 C, which was
chosen by the probes of section 4.1. Against 1e-15 it takes about 0.78 of the Newton iterations. In the
whole runs of section 5.1 the reset widths of the window scatter by 0.02 to 0.07 ps against 0.01 to
0.03 ps, and the reset width is set 0.03 to 0.04 ps (tt) and 0.24 to 0.27 ps (slow_cold) short, which
moves the lock offset by 0.3 to 2.9 ps.

The maximum step matters only between the pulses. At tt the steps reach it there, and 400 ps in place
of 100 ps saves about one tenth of the time points. At slow_cold the error control holds the steps
between the pulses mostly to 10 to 25 ps, so the maximum step sets few of them there.

The reset widths of the window are read one by one before the wander is believed. Their spread is
printed as reset_spread_ps.

The calibration, and then for each N in turn its divider fit, its preset operating point and its
settling run, run one after another, so the bench holds one ngspice process at a time, which is how
signoff counts a command bench. Sign-off runs one N a corner, ``kohlinkclock.params.CORNER_N`` (section
7.9), and ``--every-n`` or ``--n`` chooses others. ``--jobs`` runs that many N side by side in a hand
run. ``--pump-netlist`` takes kc_pump from another netlist (``build/extracted/kc_pump.spice`` from ``signoff extract``) in place
of the schematic, for every deck of the run, the calibration's too. signoff passes no options to a
command bench, so a hand run under ``signoff sim`` takes them from ``SETTLE_OPTIONS`` (for example
``SETTLE_OPTIONS="--n 12 --half-step"``). A signoff run leaves the lock transient of N = 16 in its run
folder as ``lock_transient.png``.

4.1 Cost of the numerics
~~~~~~~~~~~~~~~~~~~~~~~~

The settings were compared on the settling decks of the signoff runs cut to 1 us (50 reference
cycles), tt at N = 16 and slow_cold at N = 12, with the extracted pump, in
``build/runs/settle_speed/cut`` and ``build/runs/settle_speed/sc``. Each ran as one ngspice
process beside eight to eleven other simulations on the 8 cores, so their wall times are not
compared. The Newton iterations, which set the time because the device evaluation takes seven tenths
of it, are compared instead. The reset width is the mean over cycles 41 to 50 and the offset that of
the last divider edge, each less the first row's of its corner.

The table gives the probes that were kept for the choice.

==========  ==========  ========  ==========  ==========  ==========  ===========  ===========
Corner      chgtol (C)  Max step  Time        Newton      Reset       Reset p-p,   Offset
                                  points      iterations  width (ps)  41 to 50     (ps)
==========  ==========  ========  ==========  ==========  ==========  ===========  ===========
tt          1e-15       100 ps    51,949      209,733     202.645     0.042        1288.27
tt          1e-15       400 ps    47,301      200,328     −0.002      0.042        −0.13
tt          3e-15       100 ps    40,113      166,780     −0.062      0.036        −0.62
tt          3e-15       1 ns      34,493      155,612     −0.053      0.118        −0.40
tt          1e-14       100 ps    30,219      133,596     −0.108      0.154        +1.61
tt          1e-14       400 ps    25,318      120,181     −0.077      0.178        +1.45
slow_cold   1e-15       100 ps    59,738      250,927     366.957     0.091        2568.13
slow_cold   3e-15       400 ps    42,886      196,552     −0.227      0.055        −2.49
slow_cold   5e-15       400 ps    37,420      176,567     −0.273      0.063        −3.76
==========  ==========  ========  ==========  ==========  ==========  ===========  ===========

Of each cycle's 1,100 to 1,250 time points at chgtol=1e-15, about 800 fall within 5.5 ns of the
reference edge, where the reference's rise, the UP pulse's slow edges, the reset delay's ramp, the reset
pulse and the switch closing follow one another, and 150 to 190 at the falling edges of ref and div.
The steps there are 2 to 7 ps, set by the error control on those edges themselves. The settings that
were tried and not kept are in section 7.6.

4.2 Run time
~~~~~~~~~~~~

The table gives the run times. The first run used the detector before commit 54fe830, and its three
N ran side by side beside four to fifteen other simulations. The runs of ``before_tt`` are the
settling decks of ``final_tt`` alone, with chgtol=1e-15 and a 100 ps maximum step, run by hand one
after another. Every other run was made by ``signoff sim`` beside eight to thirteen other simulations
on the 8 cores (load average 9 to 12), so the minutes are longer than alone and follow the load.

======================================================  ==============  ==========  ==================  ===========  ===========
Run folder                                         Numerics        N at once   Runs of N = 12,     Bench wall   Bench CPU
                                                                               14, 16 (min)        (min)        (min)
=================================================  ==============  ==========  ==================  ===========  ===========
build/runs/settle/final_tt                         1e-15, 100 ps   3           10.8, 10.4, 11.3    12.8         33.3
build/runs/settle_speed/before_tt                  1e-15, 100 ps   1           12.0, 11.4, 12.8
build/runs/settle_speed/final_tt                   3e-15, 400 ps   1           11.7, 9.7, 10.4     34.8         33.0
build/runs/settle/final_slow_cold                  1e-15, 100 ps   2, then 1   16.2, 17.3, 16.3    34.5         52.3
build/runs/settle_speed/final_slow_cold            3e-15, 400 ps   1           16.2, 16.2, 15.0    50.5         45.1
build/runs/settle_speed/half_slow_cold_n12         half step       1           22.8                24.5         21.0
build/runs/settle_speed/half_slow_cold_n14         half step       1           20.8                22.4         22.2
build/runs/settle_restart/base_tt_n16              3e-15, 400 ps   1           N = 16: 7.6         8.9          8.9
build/runs/settle_restart/base_slow_cold_n16       3e-15, 400 ps   1           N = 16: 9.9         11.1         11.1
build/runs/settle_restart/restart_tt_n16           restart 1e-14   1           N = 16: 4.5         6.0          6.0
build/runs/settle_restart/restart_slow_cold        restart 1e-14   1           6.3, 6.1, 6.1       20.9         20.9
build/runs/settle_restart/restart_d_tt_n16         restart 3e-15   1           N = 16: 5.5         6.8          6.8
build/runs/settle_restart/restart_d_slow_cold_n14  restart 3e-15   1           N = 14: 8.0         9.3          9.2
build/runs/settle_restart/restart_d_slow_cold_n16  restart 3e-15   1           N = 16: 7.1         8.4          8.4
=================================================  ==============  ==========  ==================  ===========  ===========

With the numerics of section 4 each N took 0.68 to 0.69 of the time points of the earlier numerics
on the same decks at tt (136,878 to 148,184 against 201,092 to 215,988), and 0.72 of them at
slow_cold (184,522 to 203,958 against 256,013 to 284,957). One N took 9.7 to 11.7 minutes at tt,
against 11.4 to 12.8 for the same decks with the earlier numerics beside a similar load, and 15.0 to
16.2 minutes at slow_cold. The bench's CPU time at slow_cold fell from 52.3 to 45.1 minutes, and its
wall time rose from 34.5 to 50.5 minutes because its N no longer run side by side. No run was made on
idle cores.

The runs of ``build/runs/settle_restart`` were made by ``signoff sim`` beside a lighter load (load
average 2 to 7). With the approach at chgtol=3e-15 one N takes 0.58 to 0.59 of the time points of the
continuous run (87,590 against 148,184 at tt and N = 16, 118,989 against 203,958 at slow_cold and
N = 14). The approach took 3.3 to 5.0 minutes and the window run 2.2 to 3.0, and a whole N with its
fit 6.1 minutes at tt and 7.6 to 8.5 at slow_cold. A corner of three N thus takes about 19 minutes at
tt and 25 at slow_cold, against 33 and 45 minutes of CPU before, and the 5 minutes a corner and N aimed at
were not reached. At chgtol=1e-14 the approach took 0.48 of the time points and the slow_cold bench
20.9 minutes of CPU, but its settling time failed (section 4.3).

4.3 Approach and restart
~~~~~~~~~~~~~~~~~~~~~~~~

The approach's numerics were probed on the settling deck of ``build/runs/settle_restart/base_tt_n16``
(tt, N = 16, extracted pump, the bench at commit b8a147d), run whole by hand with only its option,
save and tran lines changed, in ``build/runs/settle_restart/dev/tt``. The figures are the bench's own,
read over the same window.

The table gives the settings that were run.

=============================  ===========  ===========  ===========  ===========  ===========
trtol, reltol, chgtol (C)      Time points  Wander (ps)  Offset (ps)  Reset (ps)   Reset p-p
                                                                                   (ps)
=============================  ===========  ===========  ===========  ===========  ===========
1, 1e-4, 3e-15 (window run)    148,184      0.237        1886.30      251.101      0.035
7, 1e-3, 1e-14 (defaults)      21,329       failed       failed       failed       failed
1, 1e-3, 1e-14                 46,253       16.64        1887.46      250.194      1.544
1, 3e-4, 1e-14                 73,070       1.14         1892.19      251.284      0.030
1, 1e-3, 3e-15 (approach)      67,619       1.46         1889.75      250.984      0.202
=============================  ===========  ===========  ===========  ===========  ===========

At ngspice's defaults the steps passed over whole reset pulses (7 of the window's 10 were read, some
peaking at 0.03 V), and the offset wandered by hundreds of picoseconds (section 7.7). reltol=1e-3 with
trtol=1 and the default chgtol resolves every pulse on 0.31 of the full run's time points. Its offset
scatters by up to 15 ps from cycle to cycle about a mean 1.2 ps off the full run's, and during the
approach it runs 4 to 8 ps ahead of it. The two tighter settings cut the scatter but take 0.46 to 0.49
of the time points and still sit 3.5 to 5.9 ps off. The cheapest setting was taken first, and the
settling time at slow_cold then moved to chgtol=3e-15 (below).

The window run must then start early enough for the state's error to die out. In the full run the
offset's last settling tail falls by e in about 12.7 reference cycles (254 ns), against an R·C2 of
346 ns. A hand restart 40 cycles before the window from the approach at chgtol=1e-14 read 1882.0 ps
at its first divider edge, within 0.3 ps of the full run after ten cycles and within 0.06 ps after
twenty. The bench restarts 2·R·C2 before the window (35 cycles at tt and 43 at slow_cold), which
leaves about 20 settled cycles ahead of the window.

The bench was first run with the approach at chgtol=1e-14 (commit fb643e1), against full-numerics
runs of the bench at commit b8a147d at tt and slow_cold and N = 16, all by ``signoff sim`` with the
extracted pump (``build/runs/settle_restart/base_tt_n16``, ``base_slow_cold_n16``,
``restart_tt_n16`` and ``restart_slow_cold``, the last with all three N). The tolerances, set against
the rows' 20 ps of wander and 8 to 12 of pulse ratio, are 0.5 ps of wander and of lock offset, 0.005
of pulse ratio, 0.1 mV of vctrl margin and 0.1 us of settling time.

The table gives the figures at N = 16.

======================  ===========  ===========  ===========  ===========
Figure                  tt full      tt restart   slow_cold    slow_cold
                                     1e-14        full         restart
                                                               1e-14
======================  ===========  ===========  ===========  ===========
phase_wander_ps         0.237        0.107        0.085        0.181
up_reset_ratio          9.8133       9.8131       8.9686       8.9681
drift_ps_per_cycle      −0.0157      −0.0092      0.0019       0.0147
lock_offset_ps          1886.30      1886.24      2390.72      2390.44
vctrl_margin_mv         220.64       220.64       242.59       242.59
settle_us               1.261        1.181        1.342        1.342
reset_ps                251.101      251.101      366.677      366.666
reset_spread_ps         0.035        0.052        0.078        0.061
up_ps                   2464.13      2464.08      3288.55      3288.29
start_error_ps          981.9        965.3        970.1        967.4
first_cycle_error_ps    531.2        534.7        777.5        762.6
div_rise_ps             57.94        57.93        80.54        80.54
time_points             148,184      71,441       184,550      89,328
run_minutes             7.6          4.5          9.9          6.1
======================  ===========  ===========  ===========  ===========

The window's figures agree within the tolerances. start_error_ps and first_cycle_error_ps move by 3 to
17 ps, because the approach places fewer time points on the divider's edge and the interpolated
crossing moves (the divider's rise read 73.5 ps in the approach of the probe above, against 57.9 ps).
The divider rise is read over the window run alone. Every seam held vctrl and the phase lead to the
printed digits.

The settling time did not agree. At tt it read 80 ns (four reference cycles) early, within the
tolerance. At slow_cold the approach settled to an offset 8 to 20 ps above the window run's, against
the 20 ps band that settle_us reads. At N = 16 it still agreed, but at N = 12 and 14 settle_us read
2.222 and 3.202 us, against 1.662 and 1.762 us in the continuous runs of section 5.1. The window's
figures of those N agreed with section 5.1 (wander 0.030 and 0.284 ps, pulse ratio 8.9298 and 8.9536,
lock offset 2377.07 and 2385.49 ps).

The approach therefore runs at chgtol=3e-15 (commit a8efe8f). It was run at slow_cold and N = 14,
the worst case above (``build/runs/settle_restart/restart_d_slow_cold_n14``), and at tt and slow_cold
and N = 16 (``restart_d_tt_n16`` and ``restart_d_slow_cold_n16``).

The table gives those runs beside the full-numerics runs. The full run at slow_cold and N = 14 is the
continuous run of section 5.1.

======================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                  slow_cold   slow_cold   tt          tt          slow_cold   slow_cold
                        14 full     14 restart  16 full     16 restart  16 full     16 restart
======================  ==========  ==========  ==========  ==========  ==========  ==========
phase_wander_ps         0.386       0.121       0.237       0.120       0.085       0.430
up_reset_ratio          8.9544      8.9545      9.8133      9.8120      8.9686      8.9697
drift_ps_per_cycle      −0.0427     −0.0149     −0.0157     0.0112      0.0019      −0.0506
lock_offset_ps          2385.77     2386.00     1886.30     1886.07     2390.72     2391.38
vctrl_margin_mv         211.82      211.82      220.64      220.64      242.59      242.59
settle_us               1.762       1.622       1.261       1.221       1.342       1.662
reset_ps                366.700     366.723     251.101     251.110     366.677     366.706
reset_spread_ps         0.071       0.044       0.035       0.073       0.078       0.082
up_ps                   3283.59     3283.81     2464.13     2463.90     3288.55     3289.24
start_error_ps          −1013.6     −1013.0     981.9       981.9       970.1       965.7
first_cycle_error_ps    −430.8      −431.2      531.2       530.9       777.5       777.1
div_rise_ps             80.04       79.98       57.94       57.96       80.54       80.37
time_points             203,958     118,989     148,184     87,590      184,550     109,692
run_minutes             16.2        8.0         7.6         5.5         9.9         7.1
======================  ==========  ==========  ==========  ==========  ==========  ==========

At chgtol=3e-15 the window's figures agree within the tolerances at tt and at slow_cold and N = 14.
At slow_cold and N = 16 the wander (0.430 against 0.085 ps) and the pulse ratio agree, but the lock
offset sits 0.66 ps high and the offset still drifts by 0.05 ps a cycle, so two zero time constants
leave a trace of the seam's error there. start_error_ps and first_cycle_error_ps agree within 4.4 ps.

The settling time does not agree at slow_cold. It reads 40 ns early at tt, within the tolerance, but
140 ns early at N = 14 and 320 ns late at N = 16. At N = 14 the approach settles about 9 ps below the
window run's offset (2374 to 2378 ps against 2385.5 ps), and settle_us reads a 20 ps band, so a bias of
that size moves its crossing by several cycles either way. The restart therefore meets the
tolerances for the window's figures but not for the settling time, with either approach setting, and
it was not taken further. A settling time within 0.1 us needs an approach whose offset sits within a
few picoseconds of the window run's, which the probes above reach only near the full numerics.

5 Figures
---------

The bench prints each figure for every N with the suffix _n12, _n14 or _n16, and without a suffix the
worst of the three, with its N under the suffix _n. The worst is the least margin for a figure that has
a row, and otherwise as the table says. Where any N fails, the bench prints the figures of the others
with their suffixes, no worst, and exits with an error. It also prints each N's time points and
minutes, in all and for the approach and the window run apart, the cycles of the window run, the jumps
of vctrl and the phase lead at the seam (seam_vctrl_uv, seam_lead_fs), and the window run's maximum
step and trtol. The window's figures come from the window run. settle_us is read on the joined record,
and start_error_ps and first_cycle_error_ps on the approach.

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

==========  ===============  ==============  =================  ===================  ======================================
Corner      Wander (ps)      Pulse ratio     Lock offset (ps)   Model's offset (ps)  Run folder
==========  ===============  ==============  =================  ===================  ======================================
tt          0.328 (N = 14)   9.69 (N = 14)   1854 (N = 14)      1926                 build/runs/settle_speed/final_tt
slow        0.178 (N = 12)   9.56 (N = 14)                                           build/runs/settle/final_slow
fast        0.156 (N = 12)   10.30 (N = 14)  1803 (N = 14)      1729                 build/runs/settle/final_fast
slow_cold   0.386 (N = 14)   8.93 (N = 12)   2377 (N = 12)      2780                 build/runs/settle_speed/final_slow_cold
fast_hot    0.186 (N = 16)   10.23 (N = 12)  1265 (N = 12)      1210                 build/runs/settle/final_fast_hot
==========  ===============  ==============  =================  ===================  ======================================

The tt and slow_cold runs were made by ``signoff sim`` with the numerics of section 4 on the cells of
commit 54fe830, each as one continuous transient before the restart of section 4.3. The slow, fast and fast_hot runs were made on the same cells with the earlier numerics
(chgtol=1e-15 and a 100 ps maximum step, the three N side by side) and were not repeated. The lock
offset is printed for the N farthest from the model, and blank cells were not read from those runs.
The tt figures of the earlier version of this note (0.109 ps of wander, a pulse ratio of 9.42, from
``build/runs/settle/final_tt``) came from the detector before commit 54fe830, whose reset pulse was
202.6 ps at tt against 251.1 ps now.

5.1 Figures before and after the change of numerics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of each N is given below at tt and slow_cold, before (chgtol=1e-15, 100 ps maximum step)
and after (chgtol=3e-15, 400 ps). At slow_cold the earlier run is the signoff run
``build/runs/settle/final_slow_cold`` on the same cells. At tt the earlier numerics were run by hand on
the decks of ``build/runs/settle_speed/final_tt`` with only the option and tran lines changed
(``build/runs/settle_speed/before_tt``), and measured by the bench's own figures. The model's lock
offset at slow_cold moved by 3.5 ps between the two runs because the model's block runs changed in the
working tree in between, so the start placement moved by as much. The fits and the preset voltage
agree to the printed digits.

The table gives the slow_cold figures.

======================  =========  =========  =========  =========  =========  =========
Figure                  12 before  12 after   14 before  14 after   16 before  16 after
======================  =========  =========  =========  =========  =========  =========
phase_wander_ps         0.568      0.098      0.077      0.386      0.018      0.076
up_reset_ratio          8.9318     8.9304     8.9553     8.9544     8.9701     8.9683
drift_ps_per_cycle      0.0707     0.0074     0.0070     −0.0427    0.0008     −0.0016
lock_offset_ps          2379.82    2377.28    2388.29    2385.77    2393.61    2390.72
model_lock_offset_ps    2776.1     2779.7     2775.3     2778.8     2776.1     2779.7
vctrl_margin_mv         222.19     222.15     211.86     211.82     242.56     242.59
settle_us               1.682      1.662      1.762      1.762      1.342      1.342
vctrl_v                 0.8308     0.8308     0.8411     0.8411     0.7955     0.7955
reset_ps                366.962    366.727    366.950    366.700    366.952    366.684
reset_spread_ps         0.031      0.020      0.028      0.071      0.010      0.069
up_ps                   3277.63    3275.02    3286.14    3283.59    3291.58    3288.54
start_error_ps          −1013.8    −1013.9    −1013.6    −1013.6    970.1      970.1
first_cycle_error_ps    −607.9     −607.9     −430.8     −430.8     777.5      777.5
div_rise_ps             80.00      80.16      79.85      80.04      80.49      80.54
preset_vctrl_v          0.8019     0.8019     0.8019     0.8019     0.8019     0.8019
model_settle_cycles     108        108        113        113        90         90
cycles_run              224        224        229        229        206        206
======================  =========  =========  =========  =========  =========  =========

The table gives the tt figures.

======================  =========  =========  =========  =========  =========  =========
Figure                  12 before  12 after   14 before  14 after   16 before  16 after
======================  =========  =========  =========  =========  =========  =========
phase_wander_ps         0.053      0.183      0.077      0.328      0.106      0.237
up_reset_ratio          9.7339     9.7334     9.6850     9.6853     9.8130     9.8133
drift_ps_per_cycle      0.0040     0.0201     0.0037     −0.0035    −0.0071    −0.0157
lock_offset_ps          1866.80    1866.33    1854.61    1854.34    1886.69    1886.30
model_lock_offset_ps    1926.2     1926.2     1925.6     1925.6     1925.6     1925.6
vctrl_margin_mv         242.28     242.29     241.21     241.18     220.62     220.64
settle_us               0.981      1.001      1.121      1.121      1.261      1.261
vctrl_v                 0.7697     0.7697     0.7862     0.7863     0.7481     0.7481
reset_ps                251.133    251.107    251.158    251.127    251.144    251.101
reset_spread_ps         0.022      0.049      0.024      0.051      0.030      0.035
up_ps                   2444.51    2444.12    2432.45    2432.24    2464.47    2464.13
start_error_ps          981.8      981.8      −1002.6    −1002.6    981.9      981.9
first_cycle_error_ps    830.9      830.9      −930.1     −930.1     531.2      531.2
div_rise_ps             57.49      57.75      57.85      58.11      57.90      57.94
preset_vctrl_v          0.7738     0.7738     0.7738     0.7738     0.7738     0.7738
model_settle_cycles     72         72         72         72         85         85
cycles_run              169        169        169        169        182        182
======================  =========  =========  =========  =========  =========  =========

The reset width is set 0.24 to 0.27 ps short at slow_cold and 0.03 to 0.04 ps short at tt, as the
probes of section 4.1 showed, and the lock offset follows it by 2.5 to 3.0 ps at slow_cold and 0.3 to
0.5 ps at tt. The pulse ratio moves in its fourth digit. The wander rose at five of the six N, by 0.06
to 0.31 ps, and fell at slow_cold and N = 12 from 0.57 to 0.10 ps. The window falls in the tail of the
filter zero's settling, where the offset still drifts by up to 0.07 ps a cycle, so the wander of one
run is mostly that run's drift over nine cycles. The half-step runs of section 6 read 0.013 and
0.033 ps, so the wander of these runs is numerical. Every wander stays below 0.4 ps against the rows'
20 ps, and the reset widths of the window scatter by 0.02 to 0.07 ps.

6 Half-step record
------------------

The half-step runs below are continuous runs, made before the restart of section 4.3. The window
run keeps their numerics, and no half-step run was made with the restart.

The half-step runs were made at slow_cold, where the wander was largest of the two corners run again,
at N = 12 (the largest with the earlier numerics) and N = 14 (the largest with those of section 4), both by ``signoff sim`` with the
extracted pump. The half step halves the maximum step to 200 ps and sets trtol to 0.25. The full-step
figures are those of ``build/runs/settle_speed/final_slow_cold``, and the half-step runs are
``build/runs/settle_speed/half_slow_cold_n12`` and ``half_slow_cold_n14``.

The table gives the figures of both N at both steps.

=====================  ==========  ==========  ==========  ==========
Figure                 12 full     12 half     14 full     14 half
=====================  ==========  ==========  ==========  ==========
phase_wander_ps        0.0983      0.0132      0.3855      0.0329
drift_ps_per_cycle     0.00743     0.00096     −0.04271    −0.00369
lock_offset_ps         2377.28     2378.44     2385.77     2387.18
reset_ps               366.727     366.833     366.700     366.841
reset_spread_ps        0.0201      0.0026      0.0707      0.0090
up_ps                  3275.02     3276.17     3283.59     3284.97
up_reset_ratio         8.93040     8.93097     8.95442     8.95477
settle_us              1.662       1.682       1.762       1.762
time_points            200826      315097      203958      320966
=====================  ==========  ==========  ==========  ==========

The wander moved by 0.085 ps at N = 12 and 0.353 ps at N = 14 between full and half step, under
the 2 ps that RV-11 of the design review allows. The reset width rose by about 0.1 ps at the half step, about half of the shift
that chgtol=3e-15 gives against 1e-15 (section 4.1). The earlier record, with chgtol=1e-15 and a 100 ps
maximum step, read 0.071 ps of wander at the full step and 0.062 ps at half the maximum step
(``build/runs/settle/sim_slow_cold_n12`` and ``sim_slow_cold_n12_half``, on an earlier version of the
bench).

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
held 1.75 and 2.7 times the first one's time points. The bench then used 1e-15, and uses 3e-15 since
the change of section 7.6.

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

7.6 Cost of the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until the restart of section 4.3 the run was one transient at the window run's numerics from preset to
the end.

With chgtol=1e-15 and a 100 ps maximum step the run cost 29 to 52 minutes of CPU a corner, and it ran
its three N as three ngspice processes where signoff counts one core (``build/runs/settle/final_tt``
and ``final_slow_cold``). The first 1 us at tt took 158 s alone, seven tenths of it in device
evaluation, on 51,949 accepted and 17,536 rejected time points (section 4.1). Trap's ringing was
suspected first, because the BSIM4 body nodes of several pump PFETs (xpump.x81, x128 and others)
alternated by ±170 uV from step to step near the pulses. Gear of order 2 took 70,468 time points on
the same deck and trap with xmu=0.3 took 52,521, so the ringing does not set the steps, and xmu=0.45
moved the offset by 5.5 ps. Device bypass (bypass=1) cut the time points by a fifth but moved the
offset by 1.4 ns and the reset width by 4.3 ps. vntol=1e-5 with abstol=1e-10 saved 5 % of the Newton
iterations while the reset widths scattered by 0.15 ps. None of these was kept.

The fix is the charge tolerance of 3e-15 C, the 400 ps maximum step and one ngspice process at a time
(section 4). They take 0.68 to 0.72 of the time points and about 0.78 of the Newton iterations, and
the bench now holds one core. On the shared cores one N took 9.7 to 11.7 minutes at tt and 15.0 to 16.2
at slow_cold (section 4.2). The 4 minutes a corner and N aimed at (6 at slow_cold) were not
reached. A larger saving needs fewer time points at the pulses, which trtol=1 and reltol=1e-4 fix, or
fewer devices, which the extracted pump and the blocks on transistors fix. The restart of section 4.3
keeps those numerics for the window run alone.

7.7 Approach at ngspice's default tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A whole run of the tt deck of section 4.3 at ngspice's defaults (trtol=7, reltol=1e-3, chgtol=1e-14)
took 21,329 time points, a seventh of the full run's. Its steps passed over whole reset pulses. In the
last ten cycles the reset output peaked at only 0.03, 0.50 and 0.64 V on three of them, so the pump
missed its reset, and the offset over the last twelve cycles ran from 643 to 1761 ps against the full
run's 1886 ps (``build/runs/settle_restart/dev/tt``). With trtol=1 at the same reltol and chgtol every
pulse is resolved, and that setting is the approach's.

7.8 State ignored at the restart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first restart took the node names as the rawfile gives them, v(name), and wrote ``.ic
v(v(name))=...``. ngspice printed a warning for each node and ran from an operating point with no node
held. The state's names are now stripped of v(), and the bench stops on that warning.

7.9 Three N at every corner in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ran N = 12, 14 and 16 at every corner. In the whole run of commit 7790e23 a corner took 42
to 78 minutes beside the other benches, and with the ten-cycle run's three N at slow and slow_cold the
CI passed its two hours. Sign-off now runs the corner's own N: 16 at tt, 14 at slow, 16 at fast, 12 at
slow_cold and 16 at fast_hot. Away from tt these are the N whose pulse ratio or wander lay nearest
its limit in that run, and each N runs at one corner at least. ``make lock-sweep CORNER=...`` runs
every N at a corner, outside CI. The table gives that run's figures at every N (extracted pump), the
last run of all three at every corner.

==========  ==  ===========  ===========  ============  ==========
Corner      N   Wander (ps)  Pulse ratio  vctrl margin  Settling
                                          (mV)          (us)
==========  ==  ===========  ===========  ============  ==========
tt          12  0.154        9.73         243           0.92
tt          14  0.076        9.68         240           1.22
tt          16  0.053        9.81         222           1.20
slow        12  0.171        9.66         248           1.32
slow        14  0.444        9.56         203           1.92
slow        16  0.067        9.60         218           1.80
fast        12  0.152        10.20        244           0.82
fast        14  0.028        10.29        233           0.78
fast        16  0.170        10.19        240           0.84
slow_cold   12  0.031        8.93         221           1.52
slow_cold   14  0.370        8.95         211           1.66
slow_cold   16  0.157        8.97         244           1.52
fast_hot    12  0.277        10.23        227           0.84
fast_hot    14  0.750        10.07        231           0.98
fast_hot    16  0.938        10.19        238           0.76
==========  ==  ===========  ===========  ============  ==========

Every figure holds its row at every N with a wide margin, and the N changes the pulse ratio by at
most 0.16 at a corner.

8 Not run
---------

The behavioural oscillator leaves out the ring's rail sensitivity (34 to 48 MHz/V) and the delay from
vctrl to the ring's current through the VCR, its mirror and the bias filters, so its frequency follows
vctrl at once. The divider's delay does not move with frequency or vreg. The runs are noiseless, so the
wander says that the loop holds its phase and is not random jitter. Soft start and the band search are
not in the run, which starts from their result. No mismatch sample and no run with passives against
transistors was made. The half-step runs were made at slow_cold only, and slow, fast and fast_hot
were not run again with the numerics of section 4. The restart of section 4.3 was run at tt (N = 16)
and slow_cold (every N) alone. slow, fast and fast_hot were not run with it, and no half-step run
was made with it.
