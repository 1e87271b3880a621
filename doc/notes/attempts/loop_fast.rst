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
