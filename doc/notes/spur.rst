spur: reference spur in lock
============================

1 Design
--------

The spur bench (``benches/spur.py``, bench spur) reads the ripple that the pump and filter leave on
vctrl in lock and turns it into the reference spur through the ring's gain. kc_bias, kc_regulator,
kc_pfd, kc_pump and kc_filter run at the corner, with kc_ring on vctrl as its load at the calibrated
band. The ring's own loads are left out, because the ring is here only as the input capacitance on
vctrl. The reference comes through 200 Ω with 80 ps edges, and the divider edges come on the rail of
the counter at the lock offset, so the loop is open but sits where the closed loop would settle.

Calibration by ``params.corner_params`` on block runs at the corner gives the band and trim code for
N = 12, 14 and 16, the lock voltage, Icp, the model's lock offset and the ring's gain at the lock
point of the calibrated band. The bench runs the smallest and the largest trim code in use. Where
several N share a code, it takes the one with the highest ring gain, which gives the higher spur for
the same ripple.

The model's lock offset is close to the pump's own but not equal to it, because the pump's charge
error moves the balance by tens to hundreds of picoseconds, and a net charge of 1 fC a cycle leaves a
staircase on vctrl of about 1.3 mV a step. Each case therefore runs twice. The first run is at the
model's offset. Its drift over the window, times the whole node capacitance (C1, Cs and C2 from the
model's fit) over Icp, gives the offset of the second run, at least 100 ps away. The pump's charge is
linear in the UP width over that step and the filter is linear, so the weighted sum of the two runs
whose drift over the window is zero is the run at lock. The weight must lie between −2 and 3, or the
bench fails. A first version stepped a fixed 100 ps, and at slow the lock fell at 6.8 steps, where
the bench failed, so the second run now follows the first's drift. The four runs go one at a time,
because signoff counts a command bench as one core.

Each run lasts 9 reference cycles from the release of the .ic at the lock voltage, 50 steps a ring
cycle, trap, with KLU as the solver. The last 6 cycles are the window. The line through vctrl once a
cycle is removed, a Hann window is applied, and the first ten harmonics of 50 MHz are read at their
bins.

The equations are listed below with their sources.

====  ==============================================================  ==========================================
No.   Equation                                                        Source
====  ==============================================================  ==========================================
1     A control ripple of amplitude A_k at k·f_ref gives a tone of    Haykin, Communication Systems, section on
      peak deviation K·A_k, so the modulation index is                narrow-band frequency modulation
      β_k = K·A_k/(k·f_ref), and each sideband stands at
      20·log10(β_k/2) dBc
2     K is the slope of the ring's tuning curve at the lock point     model bench, section 2 (tuning curve,
      of the calibrated band                                          Kvco)
3     The reported spur is the highest of the ten harmonics           sideband levels of equation 1
====  ==============================================================  ==========================================

The bench also reads Cs during UP in each window cycle of the largest code. ``cs_peak_v`` is the
highest Cs, ``cs_excursion_mv`` the largest rise from the reference edge to the peak, and
``source_at_peak_pct`` the slope of Cs between 80 and 95 % of its rise over its slope between 20 and
40 %. Cs is isolated while UP charges it, so this ratio is the UP source's current near the peak
against its current early in the pulse, and it reads the source's compliance at that point.

2 Measured figures
------------------

2.1 Schematic pump
..................

The table gives the spur bench's figures at the five corners from the whole sign-off run of commit
f7fadf7 (2026-12-21, schematic cells, kc_pump with the sample switch's injection dummies and the
cascodes and well of the ripple fix).

==============================  ==========  ==========  ==========  ==========  ==========
Figure                          tt          slow        fast        slow_cold   fast_hot
==============================  ==========  ==========  ==========  ==========  ==========
ref_spur_dbc                    -52.2       -37.2       -49.6       -44.5       -46.2
trim_low                        15          18          14          11          21
n_low                           12          12          14          16          12
ref_spur_dbc_trim_low           -53.0       -39.6       -50.5       -45.2       -48.9
trim_high                       16          19          15          12          22
n_high                          16          16          16          14          16
ref_spur_dbc_trim_high          -52.2       -37.2       -49.6       -44.5       -46.2
kvco_mhz_per_v_high             570         498         593         595         474
ripple_first_uv_high            433         2783        560         1003        1034
offset_ps_high                  1685        1580        1592        2591        1020
model_offset_ps_high            1710        2045        1557        2576        1084
cs_peak_v                       0.819       0.829       0.894       0.918       0.792
cs_excursion_mv                 70.6        56.8        88.4        73.0        69.0
source_at_peak_pct              99          105         99          102         99
minutes                         16.3        15.8        19.7        17.6        17.6
==============================  ==========  ==========  ==========  ==========  ==========

The row is met at every corner, with 2.2 dB to spare at slow and 9.5 dB or more elsewhere. The first
harmonic is the highest at every corner. Before the injection dummies the sign-off run of commit
37bb464 read -32.1 dBc at slow_cold, where the switch's NMOS left about 2.6 fC on vctrl while it was
open ("reference_spur: attempts"). At slow the ripple fix's well on vreg cost about 5 dB against the
dummies alone, for a reason not traced. The lock offset that the bench finds lies up to 465 ps from the
model's, because the model takes Irst·t_rst/Icp with ideal charges and the pump's charge error moves
the balance.

For the design review's DR-10, Cs at the largest code in use (22 at fast_hot) peaks at 0.79 V, and the
largest rise is 88 mV at fast, far under the pump's compliance top of 1.25 V. The largest code in use
is 15 to 22, not the 31 of the review's case, which the bench does not run. ``source_at_peak_pct`` reads
99 to 105 %, so the source shows no loss of current at the peak, but the ratio is not a calibrated
compliance figure.

2.2 Extracted pump
..................

The table gives the spur bench's figures with kc_pump simulated from its extracted layout and every
other block from its schematic. Each column is one ``signoff sim signoff/kohlinkclock.toml spur`` at
that corner on the cells of commit e6d9956 (run folders build/runs/extracted/spur_<corner>_runs,
2026-12-21). The schematic column at slow is the same command with ``--schematic`` (run folder
spur_slow_schematic_runs).

==============================  ==========  ==========  ==========  ==========  ==========  ==========
Figure                          tt          slow        fast        slow_cold   fast_hot    slow,
                                                                                            schematic
==============================  ==========  ==========  ==========  ==========  ==========  ==========
ref_spur_dbc                    -42.5       -34.5       -46.3       -34.5       failed      -37.4
trim_low                        15          18          14          11          21          18
n_low                           12          12          14          16          12          12
ref_spur_dbc_trim_low           -44.4       -36.6       -47.6       -34.5                   -39.4
trim_high                       16          19          15          12          22          19
n_high                          16          16          16          14          16          16
ref_spur_dbc_trim_high          -42.5       -34.5       -46.3       -35.0                   -37.4
kvco_mhz_per_v_high             569         498         593         595                     498
ripple_first_uv_high            1318        3783        817         2976                    2710
ripple_pp_uv_high               26383       28185       28184       15984                   34024
offset_ps_high                  1202        1197        1499        1939                    1737
model_offset_ps_high            1444        1793        1381        1939                    2010
cs_peak_v                       0.792       0.803       0.874       0.907                   0.834
cs_excursion_mv                 46.8        33.9        67.7        51.4                    62.3
source_at_peak_pct              144         151         101         145                     109
signoff sim, minutes            2.26        2.11        2.45        2.26        2.47        1.72
==============================  ==========  ==========  ==========  ==========  ==========  ==========

The row is missed at slow (-34.51 dBc) and at slow_cold (-34.55 dBc) and cannot be measured at
fast_hot, where the bench fails because the pump finds no balance (section 4). The first harmonic is
the highest spur at every corner. The extracted pump reads 2.9 dB above the schematic at slow. The
last row is the wall time of the whole command, one corner at a time, with two to four simulations of
other work on the machine's 8 cores. It is 2.1 to 2.5 minutes a corner, against about 6.2 in the last
whole run with every bench beside it, so the 200 fingers of the drawn pump do not slow the bench.

On the extracted pump ``source_at_peak_pct`` reads 144 to 151 % at three corners. The steering's
trailing edge lifts Cs by about 4 mV in the last 70 ps before the peak, which falls within the 80 to
95 % band of the rise, so the figure there is not a reading of the source's current.

2.3 Extracted pump with the resized closing chain and reset drive
..................................................................

The table gives the spur bench after the closing chain of kc_pump (kc_pump note, section 10) and the
reset output of kc_pfd (kc_pfd note, section 9) were sized for the drawn wiring. Each column is one
``signoff sim signoff/kohlinkclock.toml spur`` at that corner on the extracted pump, in a scratch copy
of the project (2026-12-22, run folders ``build/runs/pumpfix/r3_spur_<corner>``). tt and fast were
not run.

==============================  ==========  ==========  ==========
Figure                          slow        slow_cold   fast_hot
==============================  ==========  ==========  ==========
ref_spur_dbc                    -36.5       -48.8       -43.1
ref_spur_dbc_trim_low           -38.6       -49.6       -45.9
ref_spur_dbc_trim_high          -36.5       -48.8       -43.1
ripple_first_uv_high            2994        611         1472
ripple_pp_uv_high               26330       18489       38007
offset_ps_high                  1713        2532        1081
cs_excursion_mv                 47.0        60.7        61.7
guard in the detector run (ps)  1730        2305        1220
signoff sim, minutes            2.65        2.38        2.68
==============================  ==========  ==========  ==========

The row is now met at the three corners, and fast_hot runs to the end because the pump balances
with the reference leading. At slow_cold the first harmonic fell from 2976 to 611 uV. The same
closing chain with the earlier trial of the reset output, whose pulse was lost in some cycles at
slow_cold (kc_pfd note, section 9.1), read -32.4 dBc there (``build/runs/pumpfix/r2_spur_slow_cold``),
so most of the ripple at slow_cold was the reset charge changing from cycle to cycle. Each run shared
the cores with two to four other simulations.

2.4 Run time
............

The bench's four transistor runs went two at a time until they were put one after the other, because
signoff counts a command bench as one core. At the same time every transient deck of the bench and of
its block runs took KLU as its solver, and the calibration's ring runs start their operating points
from one stored operating point (model note, section 2). The table gives the figures before and
after at tt and slow_cold, each from one ``signoff sim signoff/kohlinkclock.toml spur`` at that corner
on the cells of commit 54fe830 with the extracted pump (run folders
``build/runs/supply_speed/base_spur_<corner>`` before and ``final_spur_<corner>`` after).

==============================  ==========  ==========  ==========  ==========
Figure                          tt,         tt,         slow_cold,  slow_cold,
                                before      after       before      after
==============================  ==========  ==========  ==========  ==========
ref_spur_dbc                    -44.795     -44.800     -48.798     -48.792
ref_spur_dbc_trim_low           -46.923     -46.923     -49.599     -49.595
ref_spur_dbc_trim_high          -44.795     -44.800     -48.798     -48.792
ripple_first_uv_high            1011.1      1010.5      610.9       611.3
offset_ps_high                  1707.6      1707.7      2531.9      2532.2
cs_excursion_mv                 62.39       62.39       60.68       60.67
source_at_peak_pct              122.37      122.36      122.18      122.20
signoff sim, minutes            3.07        4.75        3.65        4.58
CPU, minutes                                4.10                    3.99
==============================  ==========  ==========  ==========  ==========

Every figure moved by under 0.01 dB or 0.2 %, which is the solver's own numerical noise. The minutes
are wall times with other work on the machine's 8 cores, at a load average of 3 to 11 before and 11 to
12 after the change, so they show the load more than the bench. At that load the CPU time of a run
after the change varied from 3.2 minutes (tt, run folder ``after_spur_tt``, before the stored
operating point) to 4.1 minutes, and the bench alone was not timed. Run side by side under the same
load, a 50 ns cut of the high case's deck at tt took 19.1 s of analysis with KLU against 22.4 s with
the default solver (run folders ``build/runs/supply_speed/prof/s_ru_klu`` and ``prof/s_ru``).

3 The sample-hold and the spur
------------------------------

The spur bench was run with the sample switch held closed (``benches/spur.py --hold-closed``). The
gate of the switch's NMOS is forced to vreg and that of its PMOS to ground, over the gating's own
drivers, so Cs sits in parallel with C1 and every pump pulse reaches vctrl as it happens. Everything
else is as in the bench.

The table compares the two at tt, each from a run of the bench script on the schematic cells of
commit 9eafbfc (2026-12-21), with kc_pump not yet drawn.

===============================================  ==============  ==============
Figure                                           Sample-hold     Switch closed
===============================================  ==============  ==============
ref_spur_dbc, trim 15 (N = 12, 432 MHz/V)        −54.0           −39.3
ref_spur_dbc, trim 16 (N = 16, 569 MHz/V)        −49.4           −36.0
First harmonic on vctrl, trim 16 (µV)            594             2799
vctrl peak-to-peak over the window, trim 16      7.1 mV          30.3 mV
Lock offset found, trim 16 (model 1537 ps)       1502 ps         1365 ps
===============================================  ==============  ==============

The sample-hold lowers the spur by 13.4 dB at trim 16 and by 14.7 dB at trim 15. With the switch
closed, every UP pulse lifts vctrl by about 27 mV for 2 ns before the reset sink takes its charge back,
and that pulse is the ripple. With the sample-hold, vctrl sees only the net charge once a cycle and
the switch's own charge. In the lock waveform at trim 16, vctrl dips by a 4.5 mV spike and settles
1.4 mV low while the switch is open, then rises by a 2.4 mV spike as it closes, so the switch's charge
injection and feedthrough now set the remaining spur.

The same comparison was run once on the extracted pump at slow, the corner where the row has least
margin, with the schematic beside it. The sample-hold columns are the runs of section 2.2. The
switch-closed columns are runs of ``benches/spur.py --corner slow --hold-closed`` on the corner header
and cells netlist that signoff wrote for those runs (run folders build/runs/extracted/spur_slow_runs,
spur_slow_hold_closed, spur_slow_schematic_runs and spur_slow_schematic_hold_closed, 2026-12-21). The
switch-closed run on the extracted pump took 2.0 minutes.

=============================================  ============  ============  ============  ============
Figure, trim 19 (N = 16, 498 MHz/V)            Extracted,    Extracted,    Schematic,    Schematic,
                                               sample-hold   switch        sample-hold   switch
                                                             closed                      closed
=============================================  ============  ============  ============  ============
ref_spur_dbc                                   -34.5         -37.2         -37.4         -32.5
ref_spur_dbc, trim 18 (N = 12, 391 MHz/V)      -36.6         -38.9         -39.4         -34.5
First harmonic on vctrl (uV)                   3783          2786          2710          4767
vctrl peak-to-peak over the window (mV)        28.2          23.1          34.0          40.4
Lock offset found (ps)                         1197          1222          1737          1758
=============================================  ============  ============  ============  ============

On the schematic at slow the sample-hold lowers the spur by 4.9 dB. On the extracted pump it raises it
by 2.7 dB, so the drawn pump loses the technique's benefit at this corner (section 4.1). With the
switch closed the extracted pump reads 4.7 dB under the schematic, because it balances at a 540 ps
shorter UP pulse, and the UP pulse is then the ripple.

4 Design failures met
---------------------

4.1 Late and slow closing of the sample switch
..............................................

On the extracted pump the row is missed at slow and slow_cold. In the detector run of the model's
block runs the switch closes 3.4 ns after the later pulse at slow and 4.7 ns at slow_cold, against
1.4 and 1.7 ns on the schematic. A hand run of that deck at slow with the pump's inner nets saved
(build/runs/extracted/probe) put the delay in the gates that decide the closing, each of which
drives 14 to 29 fF of drawn wiring. The next table gives the edges after the reference edge.

=========================================  ==========  ==========
Edge at slow (ps after the reference)      Schematic   Extracted
=========================================  ==========  ==========
g_ucs rises (UP steered off Cs)            3385        3749
ucs_on falls (XMuo, 0.42/0.84 um)          3489        4164
quiet_c rises (NOR, series PMOS 2 and 1)   3652        4629
quiet_d rises (slow release, XMqd2_p 1)    3836        5272
sw_nbd falls (NAND, series NMOS 1 and 1)   3961        5562
sw_close crosses vreg/2 (NOR3)             4270        6208
=========================================  ==========  ==========

sw_close also rises slowly on the extracted pump, over about 1.7 ns through the three series PMOS of
the NOR3 into 29 fF, and sw_open, which its inverter makes, falls only when sw_close is most of the way
up. For about 0.75 ns the NMOS switch's gate and the PMOS dummy's gate rise with nothing falling
against them, which lifts vctrl by 16 mV before the switch conducts (hand run of the spur deck at
slow, same folder). The later closing also leaves C1 alone on vctrl through R for about 2 ns longer
each cycle.

Two diagnostic copies of the extracted netlist, with devices widened in place and the bench run on
them at slow through the same header, gave the figures in the next table (run folders
build/runs/extracted/diag/spur_a and spur_b). They show the direction of a fix, not a drawn cell.

=========================================================================  ==========  ==========
Copy of the extracted kc_pump                                              guard (ps)  ref_spur
                                                                                       (dBc)
=========================================================================  ==========  ==========
as extracted                                                               3447        -34.5
a: NOR3 PMOS (XMsc_p1 to XMsc_p3) 3 to 9 um, XMso n 2 to 4, p 4 to 8 um    2975        -36.2
b: as a, with XMuo 4 times, XMqc_p1 and XMqc_p2 3 times, XMqd2_p 1 to 3    1913        -37.2
   um and XMnb_n1 and XMnb_n2 1 to 3 um
=========================================================================  ==========  ==========

The fix lies in kc_pump: the closing chain and the NOR3 sized for the drawn wiring, as the steering
drive was, so that the switch closes within about 1.5 ns of the later pulse at slow and both switch
gates move together. The cell now has it (kc_pump note, section 10), with the figures of section 2.3.

4.2 Reset charge lost at fast_hot
.................................

At fast_hot the bench stops with "the pump balances at -1736 ps, with the divider leading". The
detector's reset reaches the extracted pump 128 ps wide with a 1.10 V peak. In a hand run of the
detector deck at fast_hot (build/runs/extracted/probe) the Cs steering gate g_rcs stays above vreg/2
for about 160 ps with a 1.17 V peak, while the dummy's gate g_rdm never falls below 0.75 V, so the
sink's current stays shared with the dummy node. Cs falls by 28 mV (about 13 fC) where ten times Icp
over 128 ps is 35 fC. The error now names the charge a cycle of both runs, and a rerun reads +39.7 fC
a cycle at a 793 ps offset and still +16.9 fC with the divider 656 ps ahead, where UP lasts only the
reset delay (run log build/runs/extracted/spur_fast_hot_rerun.log). There is no downward path, and the
closed loop on the extracted pump cannot lock at fast_hot.

The fix lies in the reset's path through kc_pfd and kc_pump: a wider reset at fast_hot, or a dummy
gate that falls within a 130 ps pulse. The pfd bench drives the extracted pump with the detector and
can show the loss. The reset output of kc_pfd is now sized for the drawn load (kc_pfd note, section
9), and the bench runs to the end at fast_hot (section 2.3).

4.3 Larger time step
....................

A larger step cap was tried to shorten the bench. The high case's first run at tt (deck of run folder
``build/runs/supply_speed/base_spur_tt``, extracted pump) was rerun by hand with the step cap doubled
to 25 steps a ring cycle (run folder ``build/runs/supply_speed/prof/s_step2``). The first harmonic of
vctrl read 2707 µV against 737 µV, and the drift over the window 0.73 against 0.28 mV a cycle. The
pump's charge a cycle is resolved by the step cap and not by the solver's error control, so the cap
stays at 50 steps a ring cycle. Device bypass (``.option bypass=1``) in a 50 ns cut of the same deck
left vreg 1.18 V from its value, and is not used either.
