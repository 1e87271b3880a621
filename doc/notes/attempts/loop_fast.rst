loop_fast: attempts
===================

1 Rows
------

This record holds the attempts on the two loop rows that the sign-off run of commit 37bb464 missed at
the fast corner alone. The table gives both rows there and the range of the other four corners, from
the loop bench on the schematic (kc_loop note, section 2).

=====================  ===============================  ===========  =====  =====================
Row                    Figure                           Limit        fast   tt, slow, slow_cold,
                                                                             fast_hot
=====================  ===============================  ===========  =====  =====================
lock_every_corner      loop.phase_wander_ps (ps)        at most 20   68.4   0.4 to 7.0
model_agreement        loop.step_error_pct (%)          at most 20   32.4   8.7 to 18.0
=====================  ===============================  ===========  =====  =====================

In that run the reset width at fast read 193 to 204 ps from cycle to cycle, and the offset moved by
tens of ps in the ten cycles of the lock window.

2 Method
--------

Every run below is the loop bench at fast on the schematic, through a private configuration of
``signoff sim`` with its own run folder under build/runs/fastlock. The cells were copied unchanged
from commit f5d0b80 (build/runs/fastlock/cells_base), whose cells, loop bench and package match commit
37bb464, and the cell netlist of every run is the same as the sign-off run's. The loop bench's changes
were made in a copy of it (build/runs/fastlock/bench/loop_start.py). The waveforms of the sign-off run
of commit 37bb464 were read from its own run folder, and every waveform was read cycle by cycle with the
scripts in build/runs/fastlock/analysis.

3 Half-step record
------------------

The loop bench ran at fast with ``--steps 100`` (12.5 ps maximum step against 25 ps) on the committed
cells (``signoff sim build/cfg/fastlock.toml loop --corner fast``, run folder half, 2026-12-21). The
bench took 43 minutes, 40 of them in the loop's transient. The table sets its figures beside the
sign-off run's.

=======================  ===================  ===================
Figure                   50 steps (sign-off)  100 steps (half)
=======================  ===================  ===================
phase_wander_ps          68.4                 52.6
step_error_pct           32.4                 16.1
lock_offset_ps           1711.4               1685.8
up_reset_ratio           10.92                10.66
power_mw                 4.62                 4.61
f_out_mhz                800.37               800.23
count_error              0                    0
=======================  ===================  ===================

The next table gives the offset and the reset width of each cycle of the lock window, oldest first.

=====  ==================  ===========  ==================  ===========
Cycle  offset, 50 steps    reset width  offset, 100 steps   reset width
       (ps)                (ps)         (ps)                (ps)
=====  ==================  ===========  ==================  ===========
1      1750.3              202.4        1716.6              203.5
2      1728.7              203.7        1710.3              201.5
3      1720.1              202.4        1700.5              201.7
4      1711.8              198.9        1691.5              203.5
5      1712.3              200.4        1687.9              201.7
6      1717.1              202.3        1682.7              201.7
7      1710.8              195.3        1673.9              201.9
8      1695.4              202.6        1665.6              203.3
9      1686.1              196.0        1663.9              202.3
10     1681.8              199.5        1665.3              203.2
=====  ==================  ===========  ==================  ===========

At 100 steps the reset width stays within 201.5 to 203.5 ps, and the short pulses of 193 to 196 ps are
gone. The 50-step grid therefore sets the cycle-to-cycle spread of the reset width. The wander stays at
52.6 ps, because the offset falls steadily through the window, from 1716.6 to 1663.9 ps. This is a
settling tail, not a wobble, and section 4 gives its cause.

4 Mechanism
-----------

4.1 Detector state at release
.............................

The divider's output gives one short pulse at start-up, before the ring's first divided edge. At fast
it was 115 ps wide and reached 1.52 V at 1.2 ns, ahead of the first reference edge at 7.3 ns, and the
detector took it as a divider edge. From then on every reference edge found DN already set, so the
detector read the divider as leading by 17.6 ns rather than the reference as leading by 2.6 ns, which
the bench had placed. The pump was off during the preset, so this had no effect until release.

After release the unipolar pump answers a leading divider with its net reset charge only, about one
and a half Icp·ns a cycle (kc_loop note, section 2.2). vctrl fell to 735 mV within four cycles, the
divider slipped back through a whole reference cycle over 20 cycles, and the loop overshot to a
reference lead of 4.3 ns before it settled. The sign-off run and the half-step run both slipped this
way, so 60 cycles of settling left the lock window in the tail of the acquisition. The offset fell by
68 ps across the window in the sign-off run and by 53 ps in the half-step run.

At the other four corners the start-up pulse reached 0.96 to 1.40 V, and none of them slipped a
cycle after release.

4.2 Time grid
.............

At 50 steps the reset width reads 193 to 204 ps. Its edges take about 50 ps at fast, two steps of the
grid, and the steps fall at a different place on them from cycle to cycle. A reset 9 ps short leaves
9 ps of the 10·Icp sink unspent, the charge of 90 ps of UP, and in the sign-off run the offset fell by
35 and 27 ps in the cycles after the two short pulses of cycles 54 and 58. With the detector cleared
(attempt 1, section 5) the reset width held within 200.2 to 202.6 ps over the window, yet vctrl just
after the switch's closing still changed by up to 4.5 mV from one cycle to the next (cycles 40 to 68).
In cycle 64 it rose by 1.5 mV with the UP width, the reset width and the delay from the divider edge
to the end of UP all as in the cycle before. The offset moved by up to 18 ps in a cycle. At 100 steps the same change is at most 0.13 mV (attempt 2).

4.3 Mechanisms ruled out
........................

The table gives each mechanism that was considered, with the evidence from the runs above.

=========================  ======================================================================
Mechanism                  Evidence
=========================  ======================================================================
Limit cycle of the pump's  The charge has no quantum in the circuit. The reset width's spread
charge quantisation        follows the time step and goes at 100 steps, and the short pulses come
                           at irregular cycles, not in a period.
Detector dead zone near    The loop locks with the reference leading by 1.64 to 1.71 ns and UP
the lock offset            2.1 to 2.2 ns wide, far from the zero crossing. In attempt 1 the delay
                           from the divider edge to the end of UP held at 665 ps to within 4 ps.
Sample switch              The single-cycle steps of vctrl at its closing come at 50 steps and go
                           at 100 (section 4.2), with the same cells.
Divider                    The count error is 0 in every run, and with the detector cleared at
                           100 steps the offset holds to 0.1 ps, divider included. Its start-up
                           pulse sets the detector state (section 4.1).
=========================  ======================================================================

5 Attempts
----------

The table gives each attempt, its change and its run. The runs date from 2026-12-21.

=======  =========================================================  ================================
Attempt  Change against the loop bench of commit 37bb464            Run
=======  =========================================================  ================================
1        One more reference pulse, 12 to 15 ns into the second      build/cfg/fastlock_start.toml,
         reference cycle before release, with the pump still off.   run folder start
         It clears the detector in either state, so the loop
         starts from the bench's 1 ns error.
2        Attempt 1 at 100 steps a ring cycle                        build/cfg/fastlock_start100.toml,
                                                                    run folder start100
3        Attempt 1 at 50 steps with the transient's truncation      build/cfg/fastlock_trtol.toml,
         error tolerance trtol at 1 against ngspice's 7             run folder trtol
=======  =========================================================  ================================

Attempt 1 answers the slip of section 4.1. Attempts 2 and 3 answer the grid of section 4.2 in two
ways, a smaller maximum step everywhere, and a tighter control of the truncation error, which shortens
the steps only where the waveforms turn fast. In attempt 3 the median step was 14 ps.

The next table gives the figures at fast. The reset width is its range over the lock window, and the
bench time is the whole bench, run beside other benches on the shared cores.

===================  ===============  ===============  ===============  ===============  ===============
Figure               Sign-off         Half step        Attempt 1        Attempt 2        Attempt 3
===================  ===============  ===============  ===============  ===============  ===============
phase_wander_ps      68.4             52.6             42.3             0.10             0.48
step_error_pct       32.4             16.1             19.8             12.4             12.6
lock_offset_ps       1711.4           1685.8           1671.4           1656.6           1655.5
reset width (ps)     195.3 to 203.7   201.5 to 203.5   200.2 to 202.6   202.6            202.2
slip at release      yes              yes              no               no               no
settle_us            1.39             1.39             1.39             0.37             0.37
bench time (min)     24               43               28               47               49
===================  ===============  ===============  ===============  ===============  ===============

Attempt 1 removed the slip, and the loop reached 1644 ps within 21 cycles of release. It held within
2 ps from cycle 24 to cycle 40, but from cycle 41 on the grid's single-cycle kicks of section 4.2 moved
it by up to 18 ps at a time, and the window read 1653 to 1696 ps. Attempts 2 and 3 hold the window to
0.5 ps. In attempt 2 the offset stayed within 1.8 ps over the 40 cycles before the step, and in
attempt 3 within 18.1 ps, as it still drew in from 1638 ps at cycle 30.

5.1 Detector cleared in the cell
................................

Attempts 4 and 5 put the clearing of attempt 1 into the detector, which is now held in reset while
preset is high (kc_pfd note, section 7). They ran on the cells of commit f7fadf7 with that change, and
the loop bench's preset run ties the detector's clear low so that it still gives the reset width and
delay. Attempt 4 is the bench at 50 steps (build/cfg/pfdclear.toml, run folder
build/runs/pfdclear/loop_fast). Attempt 5 adds trtol=1 as an option of the configuration's
simulations, which reaches every deck of the bench (build/cfg/pfdclear_trtol.toml, run folder
loop_fast_trtol). The two ran side by side on 2026-12-21.

The table gives their figures at fast beside the sign-off run of commit f7fadf7, on the same cells
without the clearing.

===================  ===============  ===============  ===============
Figure               Sign-off         Attempt 4        Attempt 5
===================  ===============  ===============  ===============
phase_wander_ps      80.8             34.6             4.63
step_error_pct       26.4             18.2             11.6
lock_offset_ps                        1655.0           1648.2
reset width (ps)                      193.3 to 202.9   202.5 to 202.7
slip at release      yes              no               no
start error (ps)                      1014.7           1010.7
settle_us                             0.53             0.39
count_error          0                0                0
up_reset_ratio                        10.63            10.46
bench time (min)                      10               17
===================  ===============  ===============  ===============

In both runs the detector gave no UP or reset pulse before release, and the first reference edge,
7.2 ns after release, set UP. The reference led by 2.67 ns at the first divider edge. vctrl rose from
774 mV at release to 841 mV at the second cycle's sample and settled near 805 mV, and the offset drew
in to the lock offset within 22 cycles without a slip. In attempt 4 the window read 1636.0 to 1670.6 ps, and the
largest moves followed the short reset pulses of the 50-step grid (193.3 ps in cycle 66, 195.1 ps in
cycle 70). In attempt 5 the reset width held within 0.2 ps, and the offset held within 1.5 ps from
cycle 50 to cycle 65 and then rose by 3.6 ps over the last five cycles of the window. The median step
was 14.0 ps.

5.2 Clear latched on the reference
..................................

Attempt 6 runs the cleared detector with the latch that lets the clear fall only while the reference
is low (kc_pfd note, section 7.2), and with trtol=1 as in attempt 5 (build/cfg/pfdlatch_trtol.toml,
run folders build/runs/pfdlatch/loop_CORNER). The other cells are those of commit f7fadf7. The runs
date from 2026-12-21. fast, slow, slow_cold and fast_hot ran two at a time, and tt ran after them,
each beside other benches on the shared cores. The table gives the figures at each corner. The reset
width is its range over the lock window, and the first UP is the start of the first UP pulse after
release.

=====================  ===============  ===============  ===============  ===============  ===============
Figure                 tt               fast             slow             slow_cold        fast_hot
=====================  ===============  ===============  ===============  ===============  ===============
phase_wander_ps        2.43             3.39             9.26             5.13             8.44
step_error_pct         10.5             12.3             16.5             6.7              15.4
lock_offset_ps         1743.3           1651.0           1985.1           2440.9           1003.1
start_error_ps         -1548.3          1003.2           1021.4           -1953.9          -1791.5
up_reset_ratio         10.34            10.47            9.95             10.04            9.46
count_error            0                0                0                0                0
power_mw               3.71             4.59             3.26             2.85             4.20
settle_us              1.03             0.39             1.35             0.95             0.85
reference at release   low              low              high             low              high
first UP after         8.56             7.41             11.39            9.59             11.04
release (ns)
reset width (ps)       225.8 to 227.6   202.5 to 202.9   274.0            338.0 to 338.8   157.9 to 159.0
median step (ps)       17.6             14.0             21.2             18.3             18.8
bench time (min)       22.5             19.3             17.3             20.9             18.1
=====================  ===============  ===============  ===============  ===============  ===============

Every corner locked with a count error of 0 and no slip, and both rows meet their limits at all five
corners. No UP or reset pulse came before release. At slow and fast_hot the release at 100 ns fell
while the reference was high, 8.9 and 9.2 ns after its edge, and the latch held the detector until the
reference fell. The next reference edge set UP in both, and at fast_hot the divider edge 0.8 ns before
it set DN, as the bench's negative start error places it. At fast the run repeats attempt 5 to within
1.3 ps of wander and 0.7 % of step error.

The wander at slow is a settling tail. The model's acquisition asks for 110 cycles against the
bench's 75, and the offset falls by about 1 ps a cycle through the window, from 1990.3 to 1981.1 ps,
with the reset width steady at 274.0 ps. At fast_hot the offset fell from 1008.7 to 1000.3 ps over six
cycles of the window and rose again by 1.9 ps, while the reset width read 157.9 to 159.0 ps from cycle
to cycle, so some of the grid's kicks of section 4.2 may remain there at a median step of 18.8 ps. At
slow_cold the first reset pulse after release was 253 ps against 338 ps later, as after any idle spell
of the detector (kc_pfd note, section 7.3).

6 Analysis
----------

The wander at fast has two causes, and neither is a wobble of the cells in lock. The larger is the
slip at release. The bench means to start the loop from a 1 ns phase error, as the Kohlinkclock
architecture describes the loop bench (section 6), but at fast a start-up pulse of the divider left
the detector holding DN, and the start became a divider lead of 17.6 ns. The unipolar pump pulls a
leading divider back at its slow net reset charge, so the acquisition outlasted the 60 cycles of
settling and the window fell in its tail. Clearing the detector before release, while the pump is
still off, gives the bench the start it describes at every corner, whether a start-up pulse was taken
or not. The detector's state at release on silicon is set by the edges of the calibration, and
acquisition from either state is the model's to show (kc_loop note, section 2.2).

The smaller cause is the time grid. At 50 steps a ring cycle single cycles get charge errors from where
the steps fall on the reset pulse and on the switch's closing, and each error moves the offset by up to
35 ps and decays over the zero's time constant. At 100 steps, or at 50 steps with trtol at 1, the
errors are gone and the offset holds within 0.5 ps. In the sign-off run the other four corners read
0.4 to 7.0 ps at 50 steps, and their reset widths spread by at most 2.2 ps over the window against
8.4 ps at fast.

The step error follows the window. With a settled window it is 12.4 % at 100 steps, where the largest
difference, 62 ps, comes at the fifth cycle after the step and the transistor loop overshoots by 105 ps
against the model's 83 ps. At 50 steps with the detector cleared it is 19.8 %, because the grid's kicks
land on the response as well.

Both rows meet their limits at fast with the detector cleared and the finer grid. The clearing pulse
changes only the loop bench's reference before release. The finer grid costs bench time, 47 and 49
minutes at fast beside other runs against 28 at 50 steps, where the architecture allows the loop bench
20 minutes a corner (section 6). Attempts 2 and 3 ran at fast alone, and the other corners have not
been run with either change.

With the detector cleared in the cell (section 5.1) the slip is gone at fast, and the bench starts
from its own phase error. At 50 steps the grid's kicks still leave 34.6 ps of wander against 20, while
the step error meets its limit at 18.2 %. With trtol=1 as well both rows meet their limits (4.63 ps
and 11.6 %), and the bench took 17 minutes against 10 at 50 steps, side by side. At tt the cleared
detector at 50 steps read 7.00 ps and 11.4 %, with a count error of 0, against 7.3 ps and 11.8 % in the
sign-off run of commit f7fadf7 (build/cfg/pfdclear.toml, run folder build/runs/pfdclear/loop_tt).

With the clear latched on the reference (section 5.2), the detector is right for a release on a
reference edge, as the sequencer gives it, and the loop bench with trtol=1 meets both rows at all five
corners, with at most 9.3 ps of wander and 16.5 % of step error. The bench took 17.3 to 22.5 minutes a
corner, where the architecture allows the loop bench 20 minutes a corner (section 6), so slow_cold
and tt ran over by 0.9 and 2.5 minutes.
