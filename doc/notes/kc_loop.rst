kc_loop: closed loop
====================

1 Design
--------

``cells/kc_loop.sp`` connects the nine leaf cells as in the block diagram of the README. The loop bench,
``benches/loop.py``, runs it in two ways. The sign-off bench ``loop`` runs ten reference cycles on every
transistor, started in lock, and compares them with the model (section 2). This is the second of the
specification's two lock runs, beside the settling run of ``benches/settle.py``. The whole loop from
preset, released with a 1 ns phase error and run until it has settled, is the ``--whole`` mode of the
same script, which ``make lock-corners`` runs at the five corners outside CI (section 5).

Both modes first run the model's block runs at the corner (``kohlinkclock.params.loop_params`` for
each N). They give the ring's tuning curves, on which the sequencer's rule in
``kohlinkclock/calibration.py`` picks the band and the trim, and the model's loop parameters. The
transistor runs use that band and trim.

2 Ten-cycle run
---------------

2.1 Sequence
~~~~~~~~~~~~

The run of one N takes five ngspice runs after the block runs, and they run one at a time, because
sign-off counts a command bench as one core. A hand run can take more at once with ``--processes``
or ``LOOP_PROCESSES``. The table lists the runs in order.

====================  ======================================================  ======================
Run                   Circuit and stimulus                                    Gives
====================  ======================================================  ======================
placement             kc_bias, kc_regulator, kc_pfd, kc_pump and kc_filter    the lock offset and
                      on transistors, a resistor for the ring's load on       the pump's gain
                      vreg, reference and divider clocks through 200 Ohm,
                      eight cycles at the model's lock offset ± 0.3 ns in
                      turn
preset, low and high  every transistor, detector held cleared, vctrl held     divider edges and the
                      at the model's lock voltage less and plus 10 mV,        ring frequency at each
                      halted 2.5 ns after the first divider edge past 45 ns   voltage
error                 every transistor, released in lock with the             the response
                      reference late by 0.35 ns for five cycles and early
                      by 0.35 ns for six
hold                  as error, with the reference at the lock offset         the transistors' own
                                                                              lock, cycle by cycle
====================  ======================================================  ======================

In every run on the whole loop the detector's clear, which kc_loop takes from preset, is held high
until release, so the detector gives no pulse. The pump is enabled from the start, so its mirrors
have settled when the first pulse comes, and it delivers nothing while the detector is held. Its
preset switch is held open (its preset pin tied to vss in the bench's copy of kc_loop), because it
would pull vctrl to vpreset. The ring's preset pin is tied to vss as well, so its bias filters stay
in circuit as in the closed loop, and the runs start with nref and pcas at their operating point. The
switches' opening at the loop's closing is therefore not simulated here. vctrl and the filter's inner
node start at the start voltage by .ic,
and the ring starts from a kick on its first stage, as in the ring runs. The reference enters through
200 Ohm with 80 ps edges, and clk_out drives 200 fF. In the error and hold runs each vdd pin of
kc_loop takes its own source at the supply's voltage, and the vreg pins of the detector, pump and
buffer and the filter's input take zero-volt probes in series (section 2.4). The preset runs carry
no probes.

The start voltage is the one at which the line through the two preset runs' frequencies reaches N
times 50 MHz, each frequency taken over the divider's period that ends at its first edge past
45 ns. A preset run halts 2.5 ns after that edge (ngspice's stop and resume), so it simulates
nothing beyond the first compared edge, and it ends at 70 ns if no edge comes. That edge is the
one that the earlier 70 ns runs took as their last whole pulse wherever they could run, because
the divider's pulse is high for 10 ns and the period before it must start after 25 ns. The divider
edges of the error and hold runs are interpolated between those of the two preset runs, which
follow the same start-up. The hold run's first compared reference edge is placed at the predicted
divider edge less the lock offset, and release comes a quarter period before it, while the
reference is low. The error run differs from the hold run only in its reference edges from there
on, so the two runs are identical up to the first compared edge.

2.2 Phase errors
~~~~~~~~~~~~~~~~

The error run's reference is 0.35 ns late for cycles 0 to 4 and 0.35 ns early from cycle 5 on, so
the first half starts with an error of -0.35 ns and the second half with about +0.6 ns. The first
half takes the side on which the divider nears the reference. That side of the pump's linear range
ends where the divider leads, one lock offset away, which was as little as 0.4 ns at fast_hot on the
cells of commit e6d9956 (section 6.9). The other side has no such end, so it takes the larger error.

2.3 Lock offset
~~~~~~~~~~~~~~~

The error each cycle is the error run's offset less the hold run's offset in the same cycle. The hold
run carries the transistors' own lock offset, with the pump's charge error in it, and also every slow
drift that the two runs share: the ring's and the regulator's settling after the kick, and the first
reset after the detector's clear, which is up to 22 % short (section 6.11). The model's lock offset
misses the transistors' by 45 to 416 ps (section 3). The error is therefore counted from the hold
run, because that removes the charge error and the drifts in one, with no capacitance or slope
taken from elsewhere.

The hold run starts at the offset at which the placement run's detector and pump give no net charge.
Its charge each cycle is the current through a zero-volt probe into kc_filter, plus the change of
charge on the capacitance before the probe (Cs, the pump's own and the ring's input). That
capacitance comes from the quiet second half of each cycle, where only it moves charge through the
probe (``measure.quiet_capacitance``). The offset alternates about the model's lock offset, because a
run of one sign walks the pump's dummy node away from vctrl by tens of mV and moves the charge a
pulse. The bench fails unless the error run's start lies 0.3 to 0.5 ns from this offset.

2.4 Figures
~~~~~~~~~~~

The figures are defined below. A figure taken over several N is the worst of them, and each N's
figure is printed beside it with the suffix _n12, _n14 or _n16.

==========================  ===========================================================================
Figure                      Definition
==========================  ===========================================================================
count_error                 largest difference between N and the output cycles in one reference cycle,
                            rounded to whole cycles, over the hold run's ten cycles and the error run's
                            nine that keep their length (row lock_count). The output's phase at each
                            reference edge is interpolated between clk_out edges
                            (``measure.output_cycles``)
correction_ratio            phase error removed over each half, transistors over the model started from
                            the same error, frequency error and reference edges; the ratio farther from
                            1 by factor, a wrong sign being the farthest (rows lock_correction and
                            lock_correction_goal)
step_error_pct              largest difference between the transistors' and the model's error over
                            cycles 0 to 10, as a share of the 0.35 ns applied (row model_agreement)
power_mw                    mean vdd current times vdd in the error run's ten cycles (row power)
power_<block>_mw            the same by block: regulator with ring and dividers, bias, detector, pump
                            and buffer, each vreg current counted at vdd; filter as vctrl times the
                            probe's current. Each vdd pin's own source gives its block's current, and
                            vsupply, which feeds no pin, must carry under 0.1 % of the total
start_frequency_error_ppm   error run's divider frequency over its last period before release
drift_ps                    that error over ten reference periods; the bench fails if it reaches a
                            tenth of the phase error
hold_drift_ps               the hold run's offset change over the ten cycles, which the difference
                            removes
lock_offset_ps              placement run's zero-charge offset, beside model_lock_offset_ps
==========================  ===========================================================================

2.5 Numerics
~~~~~~~~~~~~

Every transient uses trap integration with trtol=1 and reltol=1e-4, and KLU. The preset, error and
hold runs set chgtol to 3e-14 C, and the placement run keeps ngspice's 1e-14 C. Nearly every charge
in the loop lies below chgtol, so chgtol rather than reltol sets the error control's steps (section
3.3). The settling run uses 3e-15 C, which its reset width needs over a hundred cycles. The largest
step of the preset, error and hold runs is 10 ps, or 1/50 of the ring's period where that is shorter
(``--steps``), and the placement run's is 25 ps. The cap sets 58 % of the error run's steps at tt,
with a mean step of 8.4 ps, against 29 % and 6.9 ps at the default chgtol. In the hold run at tt on
the earlier numerics (default solver, 25 ps cap, section 3) each 252 ps reset pulse held 46 or 47
time points, the longest step inside it 7.5 to 9.3 ps. After the first reset the hold run's reset
width moved by at most 0.11 ps from one cycle to the next at tt and fast, 0.15 ps at fast_hot, 0.27
ps at slow and 0.83 ps at slow_cold, where the hold run's offset moves by up to 277 ps and the width
follows it. At chgtol 3e-14 it moved by at most 0.37 ps at tt. The present numerics' figures are in
sections 3.1 and 3.3.

The preset runs keep the ten cycles' numerics although they only place the start. The ring's
frequency moves by tens of ppm with the step cap and the tolerances, and the model takes the start
frequency error as it is read, so preset runs on other numerics moved the figures (section 6.13).

2.6 N at each corner
~~~~~~~~~~~~~~~~~~~~

Sign-off runs one N a corner, the one the settling run takes (``kohlinkclock.params.CORNER_N``): 16 at
tt, where power is stated at 800 MHz, 14 at slow, 16 at fast, 12 at slow_cold and 16 at fast_hot.
``--every-n`` runs N = 12, 14 and 16, as ``make lock-sweep`` does outside CI. The bench ran every N at
slow and slow_cold until the whole CI passed its two hours (settling run's note, section 7.9). Those
two corners were chosen because the model settles slowest there from vmid at N = 12 and 14. The table
gives the model's settling cycles within 5 ps after a release at vmid with a 1 ns error of the sign
that settles later (``kohlinkclock.model.later_settling_sign``), from the model's block runs with the
extracted pump (2026-12-21, run folders build/runs/loop/settling/CORNER). The other sign's cycles are
in brackets.

==========  =========  =========  =========
Corner      N = 12     N = 14     N = 16
==========  =========  =========  =========
tt          72 (52)    72 (53)    84 (80)
slow        78 (73)    123 (120)  116 (110)
fast        49 (35)    56 (48)    51 (31)
slow_cold   108 (104)  113 (110)  90 (74)
fast_hot    59 (48)    58 (48)    58 (44)
==========  =========  =========  =========

In the whole run of commit 7790e23 (extracted pump) the three N at slow gave the same count (0) and
power within 0.36 mW, and the correction ratio and step error below. N = 14, which sign-off keeps
there, gave the worst of both.

=====  ================  ===============  ==========
N      Correction ratio  Step error (%)   Power (mW)
=====  ================  ===============  ==========
12     0.738             29.8             3.13
14     0.714             31.1             3.35
16     0.733             30.8             3.49
=====  ================  ===============  ==========

3 Figures
---------

The table gives the ten-cycle run's figures at each corner and N, on the cells of commit 54fe830 with
the extracted pump (kc_pump drawn by ``make layout`` and extracted by signoff). tt was run as
``make lock`` runs it (``benches/loop.py --corner tt --pump-netlist build/extracted/kc_pump.spice``,
run folder build/runs/loop/final/tt). The other four ran through ``signoff sim
signoff/kohlinkclock.toml loop`` with two ngspice slots (``LOOP_PROCESSES=2``), in
build/runs/loop/final/sim_CORNER. These runs used the bench's earlier numerics: the default solver
in the runs with probes, a step cap of 1/50 of the ring's period, and up to three ngspice processes.
Section 3.1 sets them beside the present numerics at tt and slow. The ratio column gives the first
half's and the second half's correction over the model's, and the lock offsets are the detector and
pump's zero-charge offset beside the model's.

=========  ==  =====  ===============  ======  =======  =====  =====  =====  ===========
Corner     N   count  ratio            step    power    start  drift  hold   lock offset
                      (first, second)  error   (mW)     (ppm)  (ps)   drift  (model)
                                                                      (ps)   (ps)
=========  ==  =====  ===============  ======  =======  =====  =====  =====  ===========
tt         16  0      0.917, 0.857     22.7 %  3.86     -52    10.4   -80    1881 (1926)
fast       16  0      0.922, 0.864     21.4 %  4.74     -40    8.1    -41    1774 (1728)
fast_hot   16  0      0.887, 0.792     31.7 %  4.31     -18    3.6    -64    1260 (1209)
slow       12  0      0.864, 0.741     29.8 %  3.03     -49    9.8    -85    2175 (2267)
slow       14  0      0.846, 0.714     31.2 %  3.24     -47    9.3    -115   2144 (2265)
slow       16  0      0.851, 0.724     29.7 %  3.35     -41    8.2    -153   2155 (2265)
slow_cold  12  0      0.924, 0.878     12.5 %  2.76     -80    15.9   -161   2360 (2776)
slow_cold  14  0      0.923, 0.873     14.1 %  2.92     -77    15.5   -183   2366 (2775)
slow_cold  16  0      0.928, 0.884     12.9 %  2.97     -81    16.1   -277   2397 (2776)
Limit          0      0.5 to 2         20 %    14 (tt)         35
=========  ==  =====  ===============  ======  =======  =====  =====  =====  ===========

Every run holds the right count, with output cycles within 0.12 of N in every reference cycle before
rounding, and corrects with the right sign, by 0.71 to 0.93 of the model's correction. Rows lock_count,
lock_correction and power are met at every corner they cover. model_agreement is met at slow_cold
only (12.5 to 14.1 %) and misses at tt, fast, fast_hot and slow (21.4 to 31.7 %), and
lock_correction_goal misses at every corner, because the ring's frequency lags vctrl (section 6.10).
Every start lay 352 to 354 ps from the lock offset, and every hold run started within 3.2 ps of it.

The power by block at tt, N = 16, over the error run's ten cycles is given below. The vdd probes carry
the supply's whole current, and the regulator's share holds the ring and dividers.

==================================  ========
Block                               Power
==================================  ========
Regulator with ring and dividers    1.891 mW
Buffer                              1.079 mW
Pump                                0.694 mW
Bias                                0.149 mW
Detector                            0.048 mW
Filter                              0.06 uW
Total                               3.861 mW
==================================  ========

The run times below are wall times of the bench on its earlier numerics (block runs, preset runs
and ten-cycle runs). The machine carried five whole-loop runs and other benches' runs beside these,
5 to 8.5 processes on average over its 8 cores, so the times are longer than alone.

=========  ==============  =======  ===========  ===========  =========
Corner     N               Block    Preset runs  Ten-cycle    Bench
                           runs                  runs
=========  ==============  =======  ===========  ===========  =========
tt         16              0.6 min  2.2 min      5.5 min      8.4 min
fast       16              0.6 min  2.5 min      7.1 min      10.2 min
fast_hot   16              0.6 min  2.0 min      5.0 min      7.6 min
slow       12, 14, 16      0.6 min  1.8-5.3 min  7.7-13.9     20.3 min
slow_cold  12, 14, 16      0.7 min  1.8-5.5 min  8.0-15.2     22.0 min
=========  ==============  =======  ===========  ===========  =========

One N takes two preset runs of 70 ns and two ten-cycle runs of about 260 ns on the whole loop, beside
the placement run of 210 ns on five blocks, about 14 CPU minutes, and a three-N corner three times as
much. With the bench's own three slots the three N at slow took 13.1 minutes beside seven other
simulations (cells of commit e6d9956). The whole CI at five corners therefore carries about 130 CPU
minutes of this bench, more than the 6 minutes a corner and N aimed at. The hold run doubles the
ten-cycle runs' share, and the default solver, which the probes then needed, added about a quarter.

3.1 Present numerics
~~~~~~~~~~~~~~~~~~~~

The bench now runs one ngspice process at a time, with KLU in the placement, preset, error and hold
runs, each vdd pin of kc_loop on its own source (section 6.1), and a 10 ps step cap in the preset,
error and hold runs (section 2.5). The table sets the figures of the bench before these changes
(section 3, build/runs/loop/final) beside those after, on the same cells (commit 54fe830) and the
extracted pump. The runs after are ``signoff sim signoff/kohlinkclock.toml loop`` in
build/runs/loop_speed/tt_e and build/runs/loop_speed/slow_e.

=========  ==  ======  =====  ===============  =======  =======  =====  =====  =====
Corner     N   Bench   count  ratio            step     power    start  drift  hold
                              (first, second)  error    (mW)     (ppm)  (ps)   drift
                                                                               (ps)
=========  ==  ======  =====  ===============  =======  =======  =====  =====  =====
tt         16  before  0      0.9172, 0.8570   22.73 %  3.8611   -52    10.4   -79.9
tt         16  after   0      0.9184, 0.8581   22.77 %  3.8609   -53    10.6   -78.7
slow       12  before  0      0.8645, 0.7409   29.79 %  3.0321   -49    9.8    -84.7
slow       12  after   0      0.8627, 0.7390   29.85 %  3.0318   -55    11.0   -83.3
slow       14  before  0      0.8464, 0.7144   31.15 %  3.2419   -47    9.3    -114.5
slow       14  after   0      0.8452, 0.7134   31.10 %  3.2417   -41    8.3    -113.7
slow       16  before  0      0.8513, 0.7238   29.67 %  3.3543   -41    8.2    -153.1
slow       16  after   0      0.8513, 0.7251   29.50 %  3.3542   -46    9.2    -152.3
=========  ==  ======  =====  ===============  =======  =======  =====  =====  =====

The bench's figures move by under 0.6 % of their values: correction_ratio by 0.13 % at tt and by
0.14 % at slow (0.7144 to 0.7134, the worst of the three N), step_error_pct by 0.2 % at tt and by at
most 0.6 % at slow, power_mw by under 0.01 %. The count stays 0. The start frequency error moves by
1 to 6 ppm, about as far as between the earlier half-step runs (4 ppm, section 4). The power by block at tt
moves by under 0.1 % in every block (regulator 1.8910, buffer 1.0789, pump 0.6940, bias 0.1487 and
detector 0.0484 mW), and vsupply carries under 0.1 % of the supply's current in every run.

3.2 Run time
~~~~~~~~~~~~

The table gives the wall time of each run of the bench after the changes at tt, N = 16 (run tt_e),
one run at a time. The machine carried 9 to 13 processes on its 8 cores beside it (load average 9.3
to 11.4), so every time is longer than alone, which was not measured. The bench took 13.9 minutes
and 13.1 minutes of CPU.

=============  =========  ===========================================================
Run            Wall time  Length
=============  =========  ===========================================================
block runs     0.7 min    the model's ring, pump, detector and node runs
placement      0.7 min    206 ns on five blocks
preset, low    1.8 min    70 ns on every transistor
preset, high   1.3 min    70 ns on every transistor
error          4.7 min    253 ns on every transistor, released at 42.9 ns
hold           4.4 min    253 ns on every transistor
=============  =========  ===========================================================

At slow, with N = 12, 14 and 16 one after another (run slow_e), the bench took 32.5 minutes and
31.8 minutes of CPU beside 9 to 12 other processes. Each N's block runs took 0.6 to 0.7 minutes,
its placement run 0.5 to 0.6, its preset runs 1.0 to 1.2 each, and its error and hold runs 3.4 to
4.3 each. The earlier bench, with three processes, took 8.4 minutes at tt and 20.3 minutes at slow
beside 5 to 8.5 other processes (section 3). Run one process at a time at tt beside 8 to 10 other
processes, it took 16.1 minutes and 16.0 minutes of CPU (build/runs/loop_speed/tt_old, the bench of
commit f3678c2 with ``LOOP_PROCESSES=1``), against the present bench's 13.9 and 13.1 minutes, so the
changes save about a fifth of the bench's CPU time at tt.

The error run's deck at tt, run by hand one after the other beside 8 to 10 other processes, took
236 s and 165,146 Newton iterations on the present numerics, and 327 s and 173,727 iterations on the
earlier ones (runs e and o in build/runs/loop_speed/probe/err), 1.38 times as long.

The error and hold runs take two thirds of the bench, and their ten cycles, 210 ns from release to
the end of each, more than half. The ten cycles keep trap with trtol=1 and reltol=1e-4, which sets a
mean step of about 7 ps and about 650 Newton iterations a nanosecond, each of which evaluates every
transistor of the loop. Neither run can be shortened without changing what the figures mean: the
error is counted against the hold run cycle by cycle, and the hold run's offset drifts by 41 to 277
ps over the ten cycles (section 3). The changes below were tried on cuts of the error run's deck at
tt from build/runs/loop/final/tt (release at 42.9 ns), in build/runs/loop_speed/probe, beside 5 to
12 other processes.

==============================================  ======  ======================================  ====
Change                                          Length  Result                                  Kept
==============================================  ======  ======================================  ====
none (default solver, 25 ps cap; run base)      110 ns  74,643 iterations, 179 s
KLU with the vdd probes in series (k1)          3 ns    38 iterations a time point, 84 s        no
KLU with each vdd pin on its own source         110 ns  74,695 iterations, 137 s; clk_out       yes
(k3long)                                                within 0.16 ps of base
10 ps step cap (f10)                            110 ns  70,972 iterations                       yes
8 and 12.5 ps caps (t2, t1)                     40 ns   25,112 and 25,224 iterations            no
abstol=1e-10, also vntol=1e-5 (a1, a2)          40 ns   25,618 and 25,050 iterations            no
bypass=1 (byp)                                  110 ns  ring never started                      no
default tolerances, 10 ps cap, for the preset   70 ns   23,610 iterations, ring period 9 ppm    no
runs (c10)                                              off (section 6.13)
default tolerances until 22 ns, then the ten    110 ns  64,596 iterations; divider edges moved  no
cycles' (option changed at a pause; pa)                 by up to 2.6 ps
snapshot at 10 ns, default solver into a KLU    20 ns   clk_out within 0.02 ps of an unbroken   no
deck (snsave and snload; spreS, sloadS)                 run; KLU into KLU crashed
placement run with KLU (p1 against p0)          206 ns  39,495 against 39,472 iterations, 39    yes
                                                        against 68 s; zero-charge offset within
                                                        0.2 ps
==============================================  ======  ======================================  ====

A snapshot would let the error and hold runs share their start before release (42.9 ns at tt), but
only from the default solver, and that saves about 5 % of an N. The pause that changes the options
prints a non-convergence message, and a coarse start changes the start frequency that the model
takes (sections 6.13 and 6.14). Neither was kept. An earlier release needs the start frequency read
earlier, which moved step_error_pct by 3 % at tt (section 6.14), so the preset before release keeps
its length.

At 13 minutes of CPU a corner and N beside other runs, the bench stays above the 6 minutes aimed at,
and the ten cycles of the error and hold runs alone took about 7.6 of them at tt.

3.3 Halted preset runs and chgtol
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench of commit fdc7ffa halts each preset run 2.5 ns after the first compared divider edge
(section 2.1) and runs the preset, error and hold runs at chgtol 3e-14 C (section 2.5). The table
sets its figures beside those of the bench of commit b8a147d, on the same cells with the extracted
pump. tt ran through ``signoff sim signoff/kohlinkclock.toml loop``, in build/runs/loop_base/tt
before and build/runs/loop_new/tt after (commit 01f58e6, whose halt takes the same edge at tt).
slow ran at N = 16 alone as ``benches/loop.py --corner slow --n 16 --pump-netlist
build/extracted/kc_pump.spice``, in build/runs/loop_base/slow16 and build/runs/loop_new/slow16.

=========  ==  ======  =====  ===============  =======  =======  =====  =====  =====
Corner     N   Bench   count  ratio            step     power    start  drift  hold
                              (first, second)  error    (mW)     (ppm)  (ps)   drift
                                                                               (ps)
=========  ==  ======  =====  ===============  =======  =======  =====  =====  =====
tt         16  before  0      0.9184, 0.8581   22.77 %  3.8609   -53    10.6   -78.7
tt         16  after   0      0.9157, 0.8573   22.58 %  3.8609   -58    11.5   -74.3
slow       16  before  0      0.8513, 0.7251   29.50 %  3.3542   -46    9.2    -152.3
slow       16  after   0      0.8509, 0.7240   29.53 %  3.3542   -46    9.2    -153.0
=========  ==  ======  =====  ===============  =======  =======  =====  =====  =====

The figures move by under 1 %: correction_ratio by -0.09 % at tt and -0.14 % at slow,
step_error_pct by -0.82 % at tt and +0.09 % at slow, power_mw by under 0.01 %. The count stays 0,
and the start frequency error moves by 5 ppm at tt and under 1 ppm at slow. Each preset run took
the same divider edge as before (50.20 ns at tt, 50.28 ns at slow at the lower voltage). The hold
run's reset width moved by at most 0.37 ps from one cycle to the next at tt and 0.29 ps at slow,
against 0.16 and 0.31 ps at the default chgtol.

The paired runs below were made by hand one after the other on the decks of the bench at tt,
the error run's cut to 90 ns, 47 ns after release, where marked (build/runs/loop_fast). Newton iterations
count the work, because the machine's speed moved by about a third over the hour of these runs
(the same placement deck took 29 s at 19:49 and 38 s at 21:02). The table lists what was tried.

===============================================  ======  ===================================  ====
Change                                           Length  Result                               Kept
===============================================  ======  ===================================  ====
none, error run (full/base)                      253 ns  165,146 iterations, 200 s
chgtol 3e-14, error run (full/new)               253 ns  127,033 iterations, 153 s            yes
chgtol 3e-15, the settling run's (q3)            90 ns   76,061 iterations against 57,875     no
chgtol 3e-14 (q30)                               90 ns   44,674 iterations, reset widths      yes
                                                         within 0.21 ps of q3's
chgtol 1e-13 (q100)                              90 ns   38,844 iterations, reset widths      no
                                                         0.4 to 0.75 ps short of q3's
caps of 7, 15 and 20 ps (e7, e15, e20)           90 ns   58,383, 58,769 and 60,877            no
                                                         iterations; divider edge at 50 ns
                                                         moved by -1.8, +2.7 and +2.5 ps
preset run halted after the compared edge        53 ns   edges identical to the 70 ns run     yes
(preset/fine0)
preset run at default tolerances (coarse0)       53 ns   17,697 iterations against 32,813;    no
                                                         ring period +44 ppm
preset run at trtol 7, at reltol 1e-3, at        53 ns   ring period +36, +40 and +19 ppm     no
trtol 3 (a, b, c)
placement at default tolerances (coarse8)        206 ns  24,824 iterations against 39,445;    no
                                                         zero-charge offset +15.3 ps
placement of six cycles at default tolerances    166 ns  zero-charge offset +12.5 ps          no
(coarse6)
snapshot of the start before release             5 ns    snload brought the deck back on      no
(snap)                                                   ngspice's own solver, not KLU
===============================================  ======  ===================================  ====

The preset runs stay on the ten cycles' numerics, because every coarser setting moved the ring's
period by 19 to 44 ppm, which moves the start frequency error by as much and step_error_pct by
about 0.017 points a ppm (section 6.13). The placement run sets the reference edges of both
ten-cycle runs, so it keeps its numerics and its eight cycles. The saving therefore comes from
fewer Newton iterations in every run on the whole loop and from about 18 ns less of each preset
run. The ten cycles of the error and hold runs, 210 ns each after release, remain.

The paired runs give the saving. At tt the preset run at the lower voltage took 25,629 Newton
iterations and 33 s against 43,540 and 60 s before, and the error run 127,033 and 153 s against
165,146 and 200 s (build/runs/loop_fast/full). With the block runs and the placement run at about
half a minute each, one N at tt then takes about 7.2 minutes alone against 9.7 before, a quarter
less, which is still above the 6 minutes aimed at. The error and hold runs alone take 5.1 of
them. The bench's own wall times are given below, one run at a time beside other runs (load
average 2 to 13). They include the machine's drift, so they understate the saving at tt.

=============  ===============  ===============  ===============  ===============
Run            tt, before       tt, after        slow, before     slow, after
=============  ===============  ===============  ===============  ===============
block runs     0.5 min          0.7 min          0.5 min          0.5 min
placement      29 s             38 s             28 s             33 s
preset, low    49 s             36 s             45 s             31 s
preset, high   48 s             40 s             44 s             35 s
error          184 s            178 s            153 s            130 s
hold           191 s            179 s            156 s            126 s
bench          8.9 min          8.6 min          7.6 min          6.4 min
=============  ===============  ===============  ===============  ===============

The preset runs now cover 52.7 and 52.0 ns at tt and 52.8 and 52.1 ns at slow, against 70 ns.

4 Half-step record
------------------

The recorded half-step run halves the mean step: ``--steps 350`` caps the preset, error and hold
runs at 3.57 ps against the mean of 8.4 ps that the error control and the 10 ps cap give at chgtol
3e-14, and takes 2.4 times the time points (70,873 against 30,071 in the error run). Both runs use
the present numerics otherwise and were run at tt, N = 16, with the extracted pump on the cells of
commit b8a147d: ``signoff sim`` in build/runs/loop_new/tt, and ``benches/loop.py --steps 350 --n 16
--pump-netlist build/extracted/kc_pump.spice`` in build/runs/loop_new/tt_half, both with the bench
of commit 01f58e6. The table sets their figures side by side.

============================  ===============================  ===============================
Figure                        10 ps cap (tt)                   3.57 ps cap (tt_half)
============================  ===============================  ===============================
correction_ratio              0.8573                           0.8590 (+0.19 %)
step_error_pct                22.58                            22.67 (+0.38 %)
correction_ratio_first        0.9157                           0.9179
start_frequency_error_ppm     -57.6                            -55.8
hold_drift_ps                 -74.3                            -79.1
reset_width_ps                252.16                           251.95
reset_width_step_ps           0.367                            0.069
bench                         8.6 min                          12.5 min
============================  ===============================  ===============================

Both figures move by under 0.4 %, against the 2 % allowed. The half-step run reads within 0.06 %
of the earlier half-step run at the default chgtol (0.8590 and 22.68 %, build/runs/loop_speed/tt_half),
because the 3.57 ps cap sets its steps under either chgtol. The earlier record, at the default
chgtol with the 10 ps cap, moved correction_ratio from 0.8581 to 0.8590 and step_error_pct from
22.77 to 22.68 % (build/runs/loop_speed/tt_e and tt_half). On the numerics before that (default
solver, 1/50 of the ring's period as the cap) 350 steps moved them from 0.8570 to 0.8590 and from
22.73 to 22.67 % (build/runs/loop/final/tt and tt_half_avg).

5 Whole loop from preset
------------------------

``benches/loop.py --whole`` runs the whole transistor loop as the loop bench did before the ten-cycle
run. A preset run of 100 ns holds vctrl at vpreset with the pump off and the detector running (its
clear tied low), and gives the divider edges and the estimate of the lock offset, ten reset widths
less the reset delay. The loop run repeats the preset, releases it at vmid with the first reference
edge 1 ns off that estimate, of the sign that the model says settles later
(``model.later_settling_sign``), and runs for the model's settling cycles plus five time constants of
the filter's zero (R times C2, about 85 cycles), then ten cycles for the lock figures and twenty after
a 0.5 ns reference step. It uses trap with trtol=1 and reltol=1e-4, KLU, and 50 steps a ring cycle at
most. Its figures are those of section 7.1.

``make lock-corners`` extracts kc_pump (``signoff extract signoff/kohlinkclock.toml kc_pump``) and runs
``--whole`` at the five corners at N = 16 side by side, one process a corner, each with the extracted
pump (``--pump-netlist build/extracted/kc_pump.spice``) in its own folder
build/runs/lock-corners/CORNER, where it leaves figures.txt, errors.txt and lock_transient.png. It
prints every corner's figures and keeps them in build/runs/lock-corners/figures.txt. Its runs are
recorded in "Whole loop from preset at the five corners". A short pass of the mode at tt, with three
settling cycles, a three-cycle window and a three-cycle step in place of the model's, ran through to
its figures in 9.5 minutes (build/runs/loop/exp/whole_tt, cells of commit 54fe830, extracted pump). Its
figures say nothing of lock, because it stops long before the loop settles. The model asks 85 cycles at
tt, N = 16, so the full run lasts about 200 reference cycles.

6 Design failures met
---------------------

Each failure below was met while the ten-cycle run was brought up, with its cause and its fix. The
hand runs of sections 6.1 to 6.8 used the cells of commit e6d9956 and lie in build/runs/loop/exp.

6.1 KLU and zero-volt probes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With KLU, decks that held zero-volt probes stopped in their first picoseconds ("Timestep too small", on
a probe's branch) in six of the eight variants tried at tt, with probes on the pump's output, the
filter's return, vreg and the filter's input, at trtol=1 with and without reltol=1e-4. The same decks
without probes ran, and every variant ran with the default solver. An option that shunts every node
with 1 TOhm let KLU start but moved the divider by 0.8 ns in 130 ns, so it was not kept, and the
probed decks used the default solver until the changes of section 3.1.

The cause is a zero-volt source between vdd and a block's supply pin. On the error run's deck at tt,
KLU needed 38 Newton iterations a time point with the five vdd probes in series (3 ns in 84 s). With
each vdd pin fed by its own source at the supply's voltage and the vreg and filter probes left in
series, it took 3.5 iterations a time point, as the default solver does, and ran 110 ns in 137 s
against the default solver's 179 s with the same 74,700 iterations. Its clk_out edges lay within
0.16 ps, and its reset widths within 0.04 ps, of the default solver's (hand runs k1, k3 and k3long
against base in build/runs/loop_speed/probe). The vdd pins are fed that way now, and vsupply, which
then feeds no pin, carries the current no probe sees.

6.2 The pump's dummy node at the start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first preset runs set the pump's Cs and dummy node to the start voltage by .ic, as the whole-loop
mode does, where the preset switch ties them. With the switch open the dummy node walked from vctrl
to 45 mV below it within 20 ns, and vctrl wandered by ±0.7 mV (±500 ppm of ring frequency) with
currents of tens of nA into the filter. The runs now set only vctrl and the filter's inner node, and
the dummy node starts at its operating point. vctrl then held within 0.07 mV over 150 ns (tt, hand
run in build/runs/loop/exp/tt/nodum).

6.3 The ring's settling after its kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vctrl held, the divider's period at tt fell from 20.027 ns in the first period to 19.991 ns after
380 ns and was still falling by 0.7 ps a period (hand run of 400 ns, build/runs/loop/exp/tt/long). vreg
recovered by 5.5 mV from its dip after the ring started, which accounts for about a quarter of it, and
the band switches' open bottom plates and the ring's common mode settle over the same time. In a closed
ten-cycle run the model put the tracking error of this drift at -42 ps by cycle 10, a tenth of the
error applied. A longer preset does not remove it at an affordable length, so the hold run shares the
drift with the error run and the difference removes it. The hold runs' offsets moved by 41 to 277 ps
over their ten cycles (section 3).

6.4 Charge a pulse and the dummy node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first placement runs held one offset for four cycles and then the other. Within each group the
charge a cycle moved by 1 to 2 fC (70 ps of Icp) while the dummy node walked by up to 60 mV from
vctrl. The placement run now alternates the two offsets every cycle, so the dummy node stays near its
operating point.

6.5 Charge behind the probe
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Cs from the model's fit (0.60 pF) added back to the probe's charge, the zero-charge offset moved
by 9 ps with the position of the charge window, and by 30 ps with 0.4 pF. The capacitance before the
probe (Cs, the pump's own and the ring's input, 0.75 pF at tt) is now taken from the quiet half of
each cycle, and the offset then moves by under 2 ps with the window.

6.6 Preset runs and the last divider pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two preset runs at ±25 mV held four and five whole divider pulses, because a pulse still high at
the end of a run does not count, and the bench stopped. Their edges are now taken from the start as
far as both reach, the span is ±10 mV, and the ten-cycle runs take a last divider pulse that is still
high at their end once it has lasted 2 ns (``wide_pulse_starts(..., open_end=True)``).

6.7 Counting across a reference edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast an output edge lay 3 ps before the last reference edge while the loop moved its phase, and
whole edges counted between reference edges read 15 for that cycle. The count is now the output
phase at each reference edge, interpolated between clk_out edges, rounded to whole cycles; the
largest deviation from N before rounding is printed as count_spread.

6.8 Reference crossing
~~~~~~~~~~~~~~~~~~~~~~

The hold runs started 43 ps below the lock offset at every corner, because the placement took the
start of the source's 80 ps ramp as the edge, while the detector's input crosses mid-level 40 ps
later. The ramp now starts half an edge early, and the hold runs start within 5 ps.

6.9 No downward charge at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the cells of commit e6d9956 the loop ran away at fast_hot from either start. Once the divider came
within about 0.1 ns of the reference, or led it, the detector's reset narrowed from 131 ps in lock to
115 ps and the pump delivered none of its reset charge. The net charge a cycle was then +15 fC, that of
the 0.51 to 0.56 ns UP pulse alone, so vctrl rose while the ring was already fast, and the offset
fell by about 200 ps a cycle. The error run with the reference early first ran away in its second
half (-0.63 ns), and the one with the reference late first ran away from its -0.35 ns start at an
offset of 63 ps (runs build/runs/loop/fast_hot_reference_early_first and build/runs/loop/fast_hot,
extracted pump). The detector and pump's zero-charge offset there, 275 ps against about 390 ps in the
hold run, was pulled down by the same loss. This is the runt reset that the design review's finding
RV-14 foresaw. The detector's reset output has since been sized for the drawn pump's input (kc_pfd
note), which gives a 173 ps reset at fast_hot on the cells of commit 54fe830, and there the run
corrects with the right sign (section 3).

6.10 The ring's control lag (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistors correct more slowly than the model at every corner (section 3). The error run less the
hold run shows why. When the first charge lands, vctrl steps by about 8 mV within 1 ns, as in the
model, but the ring's frequency follows it with a first-order lag of 7.5 ns at tt (5.8 ns at fast and
10.3 ns at slow on the cells of commit e6d9956), fitted to the clk_out periods over the first 1.5
cycles (rms misfit 360 ppm with the lag against 1980 ppm without, at tt). The ring's mirror node (sum)
is the likely pole: it carries the gates of the 240/0.8 mirror input and the 1800/0.8 output, about 14
pF by hand from their areas. The model takes the ring's frequency from its static tuning curve, so it
removes about 30 ps more than the transistors in the first cycle, and its error leads the transistors'
by up to 23 % of the error applied at tt. The pump's gain measured by the placement run also differs
from the model's Icp, by -9 to +8 %. At the 2.35 MHz crossover a 7.5 to 10 ns lag adds 6 to 9 degrees
of phase lag that the model's phase margin leaves out.

The fix lies outside this bench: either the model takes the ring's lag from a vctrl step run at the
corner, or the mirror node is made faster. Until then model_agreement misses at tt, fast, fast_hot and
slow, and lock_correction_goal at every corner.

6.11 The first reset after the clear
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reset after the detector's clear is released is shorter than the later ones: 240 against
252 ps at tt, 210 against 219 ps at fast, 298 against 305 ps at slow and 278 to 286 against 362 ps
at slow_cold, with no difference at fast_hot (hold runs of section 3). The first cycle after release
therefore delivers more net charge than its offset asks, about 12 fC at slow_cold (the charge of
0.8 ns of UP) and 2.6 fC at tt, and kicks vctrl. The hold
run shares the kick, so the ten-cycle figures leave it out, but the sequencer's release meets it. On
the cells of commit e6d9956 it was 37 % short at slow_cold. It is not analysed further here.

6.12 Earlier failures of the whole loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Step 5 of the bring-up (section 8) lost lock. The ring draws a different mean current once it
oscillates than at its DC operating point, and the first regulator slewed its pass gate from a 2 uA
tail into 130 pF. vreg sagged from 1.50 to 1.26 V over 1.2 us, and at 194 MHz per volt of rail the
ring fell below the loop's reach. The regulator was redesigned with a 40 uA tail, a small gate node
and an RC zero, and now settles a 1.0 to 2.5 mA step in 273 ns at tt (see the regulator note).

The whole loop's preset run took the whole divider pulses of its second half, 50 ns, which hold two
or three at 50 MHz. With the pump's drive sized for the drawn wiring the divider's phase at fast moved
so that the second half held one whole pulse, and the bench stopped ("preset run gave 1 divider
edges") in the whole run of commit 0a5223f. Where the second half holds fewer than two whole pulses
the mode now takes them from the last three reference periods, which hold two at any phase.

6.13 Preset runs at the default tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The preset runs only place the start, so they were tried at ngspice's default tolerances (reltol
1e-3, trtol 7) with KLU. Under the ring's 25 ps step cap the ring's period over 30 to 68 ns at tt
differed by 500 ppm from the ten-cycle numerics, which would drift the start by 100 ps over the ten
cycles, because the cap set nearly every step. Under a 10 ps cap the difference fell to 9 ppm at
337 Newton iterations a nanosecond against about 680 (66 ppm under a 7 ps cap), in hand runs
coarse, c10 and c7 against k3long in build/runs/loop_speed/probe.

In the bench those preset runs did not keep the figures. With the ten cycles at a 25 ps cap the
start frequency error at tt, N = 16 read -61 ppm against -52 ppm before, and the figures held
(correction_ratio 0.857, step_error_pct 22.66 %; run tt_a in build/runs/loop_speed). With the ten
cycles at the 10 ps cap of section 2.5 it read -9 ppm, and step_error_pct rose to 23.41 % and the
first half's ratio from 0.917 to 0.925, while the transistors' corrections moved by under 1 ps
(-308.45 and 511.36 ps against -308.24 and 510.55 ps; run tt_d). The ring's frequency moves by
tens of ppm with the step cap, so a preset run on other numerics places the start that far off, and
the model, which takes the start frequency error as a constant offset of the ring, moves with it
(section 6.14). The preset runs therefore keep the ten cycles' numerics.

6.14 Start frequency read before release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To release earlier, the start frequency was read from clk_out over the 10 ns before release, in the
preset runs and the error run alike, in place of the divider's last period before the first
compared edge. At tt, N = 16 the start frequency error moved from -9 to +32 ppm and step_error_pct
from 23.41 to 24.07 %, while the transistors' corrections stayed within 0.4 ps (runs tt_d and tt_c
in build/runs/loop_speed, both with the preset runs of section 6.13 and the 10 ps cap). The model
takes the start frequency error as a constant offset of the ring, whereas the hold run removes the
ring's own drift from the transistors' error, so the model's prediction follows the window in which
that error is read. The divider's last period was kept, and release stays where the preset runs'
divider edges put it.

6.15 Preset halt on the reference's coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first halted preset runs (commit 01f58e6) stopped when the divider's output first crossed 0.6 V
after 45 ns. At slow each reference edge couples a spike of up to 0.7 V onto that output, so a run
halted on the spike before any whole divider period, and the bench failed with "no whole divider
period after 25 ns" (hand run at slow, N = 16, extracted pump). The largest spike at tt is 0.56 V,
so tt was not affected. The halt now arms at 1.0 V and checks the output again 2.5 ns later. A
crossing that is low again by then is passed over, and the run goes on to the next crossing (commit
fdc7ffa). The unit tests run a small deck with a 0.7 V bump and a narrow spike ahead of a real edge,
and one with no edge, which must run to 70 ns.

7 Earlier whole-loop runs
-------------------------

7.1 Figures at 50 steps
~~~~~~~~~~~~~~~~~~~~~~~

Before the ten-cycle run the loop bench ran the whole loop at 50 steps per 800 MHz ring cycle with
the default tolerances. The table gives its figures in the whole sign-off run of ``.ci/run`` on a
fresh clone (schematic, commit 37bb464 of 2026-12-21). The tt run took 29 minutes and the other four
about 24 minutes each, side by side with the other benches on 8 cores.

=========  ==========  =====  =======  =======  ======  =====  ============  ==========
Corner     wander      count  ratio    power    f_out   vctrl  step error    band, trim
=========  ==========  =====  =======  =======  ======  =====  ============  ==========
tt         7.0 ps      0      10.27    3.77     799.99  0.745  12.5 %        4, 16
slow       7.0 ps      0      10.08    3.28     800.03  0.780  18.0 %        1, 19
fast       68.4 ps     0      10.92    4.62     800.37  0.807  32.4 %        10, 15
slow_cold  0.4 ps      0      10.07    2.86     800.00  0.793  8.7 %         1, 11
fast_hot   1.9 ps      0      9.50     4.23     800.00  0.720  15.0 %        7, 22
Limit      at most 20  0      8 to 12  14 (tt)                 at most 20 %
=========  ==========  =====  =======  =======  ======  =====  ============  ==========

The runs are noiseless, so the wander says only that the loop holds its phase. It is not random
jitter. The step error there is the largest difference over twenty cycles after a 0.5 ns step from
lock, so it is not the ten-cycle run's figure.

7.2 Runaway with a runt reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the sign-off run before that one the loop ran away after release at tt, slow, slow_cold and
fast_hot, with vctrl rising while the divider led. The detector's reset pulse did not reach vreg (peak
1.03 V at slow_cold and about 1.05 V at fast_hot against 1.42 V), and the pump's reset path lost it, so
a leading divider gave a net UP charge. The cause, the hand runs and the fix (two inverters that
restore the pulse to the rail) are in the kc_pfd note, section 6.

7.3 Acquisition and the time grid at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band search keeps the band whose count at vmid lies nearer the target (kc_control note), so the
ring starts within about half a band step of it. The unipolar pump still slews vctrl down slowly: with
the divider leading, the net charge a cycle is at most one reset pulse of Irst less the shortest UP
pulse, while the other way it can reach a whole period of Icp. The transistors' lock offset exceeds the
model's by the pump's charge error, so their start error was larger than the model's, and the bench
then ran the model's cycles plus 25, within 60 to 75.

With 60 cycles of settling the fast corner locked with a count error of 0 and a pulse ratio of 10.9,
but the offset still moved by 40 to 70 ps over the lock window, and the reset width alternated
between 193 and 203 ps from cycle to cycle on the 50-step grid. A start-up pulse of the divider also
left the detector holding DN, so the loop slipped a whole reference cycle after release. The record,
the mechanism and the attempts are in "loop_fast: attempts". The detector is now held cleared while
preset is high and releases its clear only while the reference is low (kc_pfd note, section 7), and
the whole-loop mode uses trtol=1.

7.4 Divider crossings at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A development run at fast_hot locked yet read a wander of 7.5 ns. The divider waveform held single
rows of the simulator's output that jumped across the threshold at breakpoints, which read as rising
edges of zero width. Both modes take only divider pulses at least 2 ns wide
(``measure.wide_pulse_starts``, with its test).

8 Bring-up record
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
