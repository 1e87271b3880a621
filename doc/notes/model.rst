model: phase-domain loop model
==============================

1 Design
--------

The model steps the loop once per reference cycle and treats the sample-hold as sampled data, as the
Kohlinkclock architecture, section 5, asks. It has two forms that share their equations. The event
form in ``kohlinkclock/model.py`` (``SampledLoop``) follows every edge and pulse in the large-signal
range and gives the step and relock responses. The small-signal form (``linear_map``) is the same cycle
linearised about lock, and gives the jitter transfer, the open loop and the noise. A unit test holds
the two to within 1e-16 s of each other on a 1 ps step.

Times within a cycle are taken from the reference edge. The offset o is the divider edge less the
reference edge, positive while the reference leads, as in ``kohlinkclock.measure.edge_offsets``. The
equations of one cycle are listed below with their sources.

====  ==============================================================  ==========================================
No.   Equation                                                        Source
====  ==============================================================  ==========================================
1     UP runs from the reference edge to d after the later edge, so   Kohlinkclock architecture, section 2
      t_up = max(o, 0) + d, and RST lasts t_rst before UP ends
2     Q = Icp·t_up − Irst·t_rst, once a cycle, so lock is at          A PLL with a Unipolar Charge Pump and a
      o_lock = Irst·t_rst/Icp − d, and with the divider leading the   Loop Filter Consisting of a Sample-Hold
      charge saturates at −(Irst·t_rst − Icp·d), near −9·Icp·t_rst    Capacitor and a Second-Order RC Filter,
                                                                      sections III.1 and III.3
3     The switch opens at the reference edge and closes a guard       same, section III.1 (Fig. 3.3 and 3.4)
      after the later pulse; Q lands on Cs, and Cs then joins C1
      through the switch resistance R_sw
4     Between events the node equations of C1, R_sw with Cs, and R    exact solution from the eigenvectors of
      with C2 are solved exactly; with the switch open Cs holds       each switch state
5     A divider edge comes when the integral of f(band, vctrl) over   Gardner, Charge-Pump Phase-Lock Loops,
      time reaches N cycles; small-signal, the divider period         its discrete-time analysis
      shrinks by Kvco/f0 times the integral of vctrl over it
6     H(z) = C (zI − A)⁻¹ B from reference delay to divider delay,    same
      z = exp(j2πf/f_ref); the loop has unity feedback, so the open
      loop is G = H/(1 − H)
7     S_out = |1 − H|²·S_ring + |H|²·S_input, each in s²/Hz of edge   Hajimiri and Lee, A General Theory of
      timing; ring sources through the impulse sensitivity function   Phase Noise in Electrical Oscillators,
      Γ: white ones by the cycle mean of Γ²·i², 1/f ones by           sections on the impulse sensitivity
      (cycle mean of Γ·i)²                                            function and cyclostationary sources
====  ==============================================================  ==========================================

Figures are read as follows. ``bw_mhz`` is the −3 dB frequency of |H| past its peak, ``crossover_mhz``
and ``pm_deg`` the unity gain of |G| and 180° plus its phase there, ``relock_us`` the time after a
1 % reference frequency step, of either sign, until the offset stays within 20 ps of o_lock, and
``jitter_rms_ps`` the integral of S_out from 10 kHz to 25 MHz. The relock run lasts 600 cycles (12 us)
and reads as infinite when the offset is still outside 20 ps in its last 20 cycles.

The calibration is ``kohlinkclock.calibration.calibrate`` unchanged: the five-step band search at vmid
and the trim from the counts at vmid ∓ 0.15 V, run on the ring's own curves for each N.

2 Parameters from block runs
----------------------------

``kohlinkclock/params.py`` makes every parameter from a block run at the corner, each time the bench
runs, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in a signoff run. Transient runs use KLU as
the solver, and noise and AC runs the default, because KLU breaks .noise. Every ring run of the band
search and the tuning curves starts its operating point from one operating point of the ring at band
16 and vmid (``ringsim.start_state``). The table lists the runs.

=========================  ===================================================================  ==========
Parameter                  Run                                                                  Analysis
=========================  ===================================================================  ==========
vmid, vreg                 kc_bias and kc_regulator (``ringsim.measure_vmid``)                  op
Band search                one ring run per search step, every N's trial band in one deck       tran
Tuning curve, Kvco         chosen bands at vmid and vmid ∓ 0.15 V, PCHIP between                tran
Icp, Irst                  kc_pump at each trim code, UP or RST held on, Cs held at vmid        op
t_rst, d, guard            kc_pfd driving kc_pump and kc_filter, reference through 200 Ω,       tran
                           divider 2 ns late; d is UP's width at zero offset
C1, R_sw, Cs, R, C2        whole vctrl node (filter, pump with the switch closed, ring input),  ac
                           five-element fit from 10 kHz to 300 MHz, at most 5 % off
Ring Γ                     20 kicks of 2 fC into p1, 3.05 cycles apart, beside a quiet twin     tran
                           ring on the same ideal rail, 80 steps a cycle
Ring node noise            every ring node and the rail held at the quiet ring's voltages at    noise
                           each kick's phase, current into p1
Ring current noise         ring nodes held at the rail voltage, so the ring's PMOS are off,     noise
                           current into the rail
Ring rail sensitivity      ideal rail at vreg ∓ 20 mV                                           tran
Pump noise                 UP on, RST on, both on; Cs held at vmid                              noise
Filter noise               vctrl node as for its impedance                                      noise
Regulator noise, PSRR      kc_bias and kc_regulator loaded by the ring's current                noise, ac
=========================  ===================================================================  ==========

Three choices in these runs are worth knowing. The twin ring removes the time grid's error from the
kick response, because both rings share one grid, so 80 steps a cycle suffice (a hand run at tt gave
the same rms of Γ within 0.1 % and the same mean within 1 % at 80 and 100 steps). The pump's slow noise
is taken as the charge t_up·i_up − t_rst·i_rst of one cycle, with the cross density of the two currents
from the run with both on, so the noise that source and sink share through the trim mirror cancels in
lock as it does in the circuit. The other N reuse the phase noise of the largest N's band and
frequency, so their ring jitter scales with the period.

The detector's and the divider's edge jitter have no noise run yet, so they are left out of the sum,
and the bench prints which sources it included.

3 Figures
---------

The table gives the model bench's figures in the whole sign-off run of ``.ci/run`` on a fresh clone
(model, parameters from schematic block runs at each corner), with the N that has the least margin in
brackets.

===========  ============  ==============  ===========  ===========  ==============
Corner       bw_mhz        crossover_mhz   pm_deg       relock_us    jitter_rms_ps
===========  ============  ==============  ===========  ===========  ==============
tt           3.76 (16)     2.23 (12)       63.3 (16)    1.09 (12)    8.8 (12)
slow         3.43 (14)     2.12 (16)       63.2 (14)    1.47 (12)    9.6 (12)
fast         3.98 (16)     2.49 (12)       63.2 (16)    0.79 (12)    8.1 (12)
slow_cold    3.28 (12)     1.96 (16)       59.2 (12)    1.33 (12)    12.1 (12)
fast_hot     3.70 (16)     2.38 (12)       63.6 (16)    0.87 (12)    6.7 (12)
Limit        2 to 4        2 to 4          at least 50  at most 5    at most 15
===========  ============  ==============  ===========  ===========  ==============

A corner took 3.7 to 5.7 minutes on one core with other benches beside it, and 1.2 to 1.6 minutes
alone on the cells of commit e6d9956, schematic or extracted pump (section 3.1). The calibration passed
at every corner. The bands and trim codes below are from the earlier runs of ``build/cfg/model.toml``,
before the last pump and ring changes.

===========  ===========  ===========  ===========
Corner       N = 12       N = 14       N = 16
===========  ===========  ===========  ===========
tt           10, 15       6, 15        4, 15
slow         5, 18        2, 18        0, 18
fast         17, 13       13, 14       9, 13
slow_cold    4, 10        2, 10        1, 11
fast_hot     15, 21       10, 20       7, 22
===========  ===========  ===========  ===========

The same runs read the block figures that the model takes. They are listed here because several
differ from the architecture's budgets.

===========  ========  ========  ========  ================  ===============  ==========  ==========
Corner       t_rst     d         guard     Icp at trim       R_sw, Cs         R, C2       rail
===========  ========  ========  ========  ================  ===============  ==========  ==========
tt           219 ps    614 ps    713 ps    20.2 uA (15)      2.5 k, 521 fF    20.1 k,     33 MHz/V
                                                                              17.1 pF
slow         251 ps    746 ps    942 ps    18.5 uA (18)      1.7 k, 586 fF    23.5 k,     32 MHz/V
                                                                              19.2 pF
fast         201 ps    502 ps    552 ps    23.8 uA (13)      1.3 k, 462 fF    17.3 k,     34 MHz/V
                                                                              15.2 pF
slow_cold    324 ps    962 ps    1297 ps   14.5 uA (11)      13.0 k, 575 fF   21.5 k,     47 MHz/V
                                                                              19.2 pF
fast_hot     130 ps    498 ps    716 ps    27.7 uA (22)      0.8 k, 467 fF    18.8 k,     35 MHz/V
                                                                              15.2 pF
===========  ========  ========  ========  ================  ===============  ==========  ==========

3.1 Extracted pump
^^^^^^^^^^^^^^^^^^

The table gives the model bench with kc_pump simulated from its extracted layout against the same
bench with every block from its schematic, on the cells of commit e6d9956 (2026-12-21). Each column is
one ``signoff sim signoff/kohlinkclock.toml model --corner CORNER``, with ``--schematic`` for the
schematic column, run folders build/runs/extracted/model_<corner>_runs and
model_<corner>_schematic_runs. The extracted column at slow is ``benches/model.py --corner slow
--plot`` on the corner header and extracted cells netlist that signoff wrote for the spur bench at slow
(run folder model_slow_plot). The N with the least margin is in brackets.

==============  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Figure          tt,          tt,          slow,        slow,        fast,        fast,        slow_cold,   slow_cold,   fast_hot,    fast_hot,
                extracted    schematic    extracted    schematic    extracted    schematic    extracted    schematic    extracted    schematic
==============  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
bw_mhz          3.812 (16)   3.768 (16)   3.499 (14)   3.458 (12)   4.045 (16)   3.875 (16)   3.597 (14)   3.458 (14)   3.743 (16)   3.655 (16)
crossover_mhz   2.249 (12)   2.234 (12)   2.078 (16)   2.122 (16)   2.479 (12)   2.463 (12)   1.996 (16)   2.020 (16)   2.312 (14)   2.329 (14)
pm_deg          60.4 (16)    63.1 (16)    60.0 (14)    62.9 (12)    60.7 (16)    62.8 (12)    57.5 (14)    61.5 (14)    61.1 (16)    63.1 (14)
relock_us       1.09 (12)    1.09 (12)    1.52 (12)    1.52 (16)    0.77 (12)    0.77 (12)    1.37 (12)    1.37 (12)    0.83 (12)    0.85 (12)
jitter_rms_ps   8.67 (12)    9.23 (12)    8.84 (12)    9.27 (12)    7.86 (12)    8.26 (12)    11.38 (12)   12.03 (12)   6.48 (12)    6.98 (12)
t_rst (ps)      202          220          252          269          183          198          283          322          128          151
d (ps)          576          587          727          730          455          470          894          926          485          491
guard (ps)      2760         1064         3447         1362         2171         820          4686         1729         2359         956
C1 (fF)         329          258          345          275          284          239          348          276          377          239
Cs (fF)         595          544          650          604          553          479          639          593          457          482
R_sw (kOhm)     1.0          0.9          0.3          0.3          0.4          0.4          4.1          4.1          0.3          0.2
R (kOhm)        20.25        20.11        24.08        23.98        16.99        16.86        22.09        21.99        18.38        18.36
C2 (pF)         17.09        17.10        19.15        19.16        15.14        15.15        19.15        19.16        15.15        15.15
fit error (%)   2.4          0.5          0.7          0.2          2.8          0.7          1.9          0.6          0.2          0.2
minutes         1.46         1.30         1.16         1.17         1.63         1.39         1.37         1.21         1.33         1.16
==============  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

The minutes are the wall time of the whole command, one run at a time, with two to four simulations
of other work on the machine's 8 cores. The bands and trim codes are the same on both netlists at
every corner. The schematic columns give the worst-corner figures of the whole run of commit fc12372
in the README (3.88 MHz at fast, 2.02 MHz, 61.5 degrees and 12.03 ps at slow_cold, 1.52 us at slow)
to the digits printed there.

On the extracted pump two rows are missed by about 1 %: loop_bandwidth at fast (4.045 MHz, N = 16)
and loop_crossover at slow_cold (1.996 MHz, N = 16). Both had a margin of about that size on the
schematic (section 6). The phase margin falls by 2 to 4 degrees at every corner and stays above 57
degrees. The drawn wiring delays the sample switch's closing (the guard, 1.4 to 3.0 ns longer than on
the schematic, spur note section 4.1), so the net charge reaches vctrl later each cycle, and it adds
113 to 122 fF to C1 and Cs together. With the extracted loop's parameters at slow_cold and N = 16,
the schematic's guard alone moves the crossover from 1.996 to 2.016 MHz and the phase margin from 58.1
to 60.4 degrees, and the schematic's C1 or Cs alone about 12 kHz each (``dataclasses.replace`` on the
``LoopParams`` of ``params.loop_params`` at slow_cold, run folder crossover_slow_cold). At fast the
same three together take the bandwidth from 4.045 to 3.998 MHz (run folder bandwidth_fast), and the
extracted pump's Icp is 2.1 % higher at code 15 (26.09 against 25.54 uA) and gives most of the rest.

The control node's fit holds at every corner on the extracted pump, within 0.2 to 2.8 % against the
5 % at which it fails. Its worst points lie between 6 and 12 MHz at tt, fast and slow_cold, where the
schematic fits within 0.7 %. A copy of the extracted netlist at fast without four coupling
capacitors, Cs to the dummy node (9.9 fF) and vctrl to the buffer's input buf_in (3.9 fF), to the sink
replica's node nd_m (3.7 fF) and to the dummy node (1.9 fF), fitted within 1.6 % (run folder
diag/node_nobuf). The nodes at their far ends are held by the dummy node's buffer and the sink
replica only below some bandwidth, so these capacitors form an admittance that the five elements do
not hold. This was not traced further, and at 2.8 % it does not yet call for a sixth element.

The model reads fast_hot as met, while the spur and ripple benches show that the extracted pump takes
almost no reset charge from Cs there (spur note, section 4.2). The model takes the reset charge as the
sink's current at its operating point times the detector's reset width, so it cannot see a reset
that the pump's steering loses.

3.2 Run time
^^^^^^^^^^^^

The block runs' transient decks now take KLU as their solver, and the ring runs of the band search
and tuning curves start their operating points from one stored operating point (section 2). The
table gives the figures before and after at tt and slow_cold, each from one ``signoff sim
signoff/kohlinkclock.toml model`` at that corner on the cells of commit 54fe830 with the extracted
pump (run folders ``build/runs/supply_speed/base_model_<corner>`` before and
``final_model_<corner>`` after). The N with the least margin is in brackets and did not change.

=============================  ============  ============  ============  ============
Figure                         tt,           tt,           slow_cold,    slow_cold,
                               before        after         before        after
=============================  ============  ============  ============  ============
bw_mhz                         3.78158 (16)  3.78129 (16)  3.54861 (14)  3.54846 (14)
crossover_mhz                  2.25731 (12)  2.25711 (12)  2.00935 (16)  2.00939 (16)
pm_deg                         61.2386 (16)  61.2390 (16)  59.2159 (14)  59.2206 (14)
relock_us                      1.09091 (12)  1.09091 (12)  1.37374 (12)  1.37374 (12)
jitter_rms_ps                  9.13374 (12)  9.13377 (12)  12.1295 (12)  12.1309 (12)
ring_l1mhz_dbc                 -95.317       -95.317       -93.932       -93.932
rail_sensitivity_mhz_per_v     32.745        32.745        47.167        47.166
signoff sim, minutes           1.48          1.55          1.45          1.45
CPU, minutes                                 1.35                        1.42
=============================  ============  ============  ============  ============

Every printed figure moved by under 2.4e-4 of its value. The largest moves are in the pump's jitter
share at slow_cold, where the detector run's reset delay moved from 891 to 889 ps with the solver, and
in the ring's gain at tt (1.3e-4), which follows the ring runs' new starting point. The runs before the
change had a load average of 1 to 4 on the machine's 8 cores and those after 10 to 12, so their minutes
are not comparable. Run a few minutes apart at a load average of 12, the bench before the change (a copy
of the package at commit f3678c2 run by hand on the same header and cells, run folder
``build/runs/supply_speed/ab_orig_model_tt``) took 1.40 CPU minutes at tt against 1.35 after. KLU took
15 to 22 % off the twin ring's impulse run, the tuning curves and the detector run in hand runs one
after the other (run folders under ``build/runs/supply_speed/prof``), but these make up about half of
the bench, and a corner takes about 1.4 minutes alone either way.

4 Noise
-------

The ring's current and the pump give most of the jitter. At tt the ring's open-loop phase noise at
1 MHz reads −95.3 dBc/Hz against the ring budget of −97 dBc/Hz, of which its six nodes through Γ give
−104.6 dBc/Hz and its current −95.9 dBc/Hz (model bench at tt, schematic and extracted pump alike,
2026-12-21). Before the ring's reference filter was lowered (section 6.1) the current gave −85.4
dBc/Hz, and a per-device listing of the rail current's noise at 1 MHz (tt, hand run of the same deck,
127 pA/√Hz in all) put the thermal noise of the ring's bias filter resistor xrf first (79 pA/√Hz), then the diode
xrd that takes ib_ring, the cascode bias device xcbn, the fixed-share device xfix and kc_bias's output
mirror. The pump's slow noise comes mostly from the sink's replica XMnd, whose flicker noise the 10x
sink copies, while the share of the trim mirror and kc_bias cancels in lock.

The table gives the jitter by source at the slow corner for N = 12, from the model bench on the
schematic (``signoff sim`` with ``--schematic``, run folder build/runs/extracted/model_slow_schematic_runs)
and with kc_pump from its extracted layout (run folder model_slow_plot), both on the cells of commit
e6d9956 (2026-12-21).

==============  ===========  ===========  =========================================
Source          Schematic,   Extracted    Budget at slow (architecture, section 4)
                ps           pump, ps
==============  ===========  ===========  =========================================
ring nodes      2.5          2.6          4.8 for the ring
ring current    6.0          6.2
pump            6.3          5.4          3 with the filter
filter          2.0          2.1
regulator       0.5          0.5          2 with the bias
total           9.3          8.8          15 (row jitter), 6.1 planned
==============  ===========  ===========  =========================================

The plot ``doc/plots/phase_noise_slow.png`` shows the output phase noise by source at slow for N = 12
from the extracted run, made by ``benches/model.py --corner slow --plot`` on the corner header and cells
netlist that signoff wrote for the spur bench at slow (model, extracted pump, schematic blocks, 8.8 ps).
The plot's title names the netlists that the run simulated, read from the cells netlist.

.. image:: ../plots/phase_noise_slow.png

5 Checks
--------

The unit tests hold the model to known answers. As the reference period shrinks 64 times, with every
detector time shrunk alike, the sampled crossover, phase margin and −3 dB bandwidth come within 1 %
(0.5° for the margin) of the continuous-time loop Icp·Kvco·Z(s)/(N·s), whose margin is 67° for a zero
at fc/5 and a pole near 5·fc. At the real 50 MHz reference the same loop reads 65.6° against the
continuous loop's 67.6°, and its −3 dB bandwidth is 1.51 times its crossover against 1.43. Half the
pump current halves the crossover, the event form matches the small-signal map with and without
switch resistance,
the divider-lead charge saturates at 9·Icp·t_rst, and the noise integral returns a/f1 − a/f2 for a/f².
The tests in ``tests/test_params.py`` recover known filter elements, pulse widths, impulse sensitivity
and noise splits from made-up waveforms, and fail on missing or garbled input.

The comparison with the transistor loop on a 0.5 ns step (row model_agreement) is made by the loop
bench with ``params.loop_params(corner, rundir, n=16, noise=False, band=..., trim=...)`` and
``model.step_response(params, 0.5e-9, cycles)``; it was not run here. A disturbance at the ring, such
as supply ripple, reaches the output through 1 − H, which ``model.jitter_transfer(params, freqs)``
gives.

6 Rows not met
--------------

6.1 Jitter and the ring's current noise
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Row jitter (15 ps) was missed at tt (16.6 ps), slow (18.2 ps) and slow_cold (23.3 ps) until the ring's
reference filter was lowered (run 7), and is now met at every corner: 8.8 ps at tt, 9.6 ps at slow and
12.1 ps at slow_cold (``signoff sim signoff/kohlinkclock.toml model``). The stretch row (12 ps) is still
missed at slow_cold. The table lists the runs at slow, each with what changed, all against the same
limit.

=====  ===================================================================  ==============
Run    Change                                                               slow, N = 12
=====  ===================================================================  ==============
1      first noise sources, pump source and sink taken as independent,     43.2 ps
       t_rst 420 ps, ring current from the ring's own beta multiplier
2      pump noise as the net charge of one cycle, with the shared mirror,   42.9 ps
       detector under repair (t_rst 353 ps)
3      repaired detector (t_rst 275 ps), ring noise split into its nodes    42.5 ps
       and its current
4      ring current from kc_bias through the ring's RC filter               19.2 ps
5      three tuning points a chosen band instead of five                    19.2 ps
6      later ring and bias cells, 80 steps a cycle in the Γ run             18.2 ps
7      ring reference filter corner near 30 kHz on nref and on the          9.6 ps
       cascode gate (kc_ring note, section 9)
=====  ===================================================================  ==============

In runs 1 to 3 the ring's own beta multiplier (xbn1, xbp1, xbp2, xbn2 and xbr) set −77.5 dBc/Hz at
1 MHz, through the fixed-share device and the 14.3x mirror. Since run 4 the ring's current comes from
kc_bias, and the rail current's noise is led by the thermal noise of the ring's filter resistor xrf
(section 4). That noise lies near the loop's bandwidth, where the loop removes little of it, and a
wider loop cannot help because the bandwidth row stops at 4 MHz. The fix lies in kc_ring: a filter
corner well below 1 MHz on the mirror input, or a lower transconductance from the filter node to the
rail. Run 7 took the first of these, and the ring current's share at slow fell from 16.8 to 6.7 ps. Without the ring's current noise the other sources sum to 6.7 ps at slow. The pump, at 4.2 to
9.2 ps over the corners, is then the largest, and a longer XMnd and XMrst would cut its flicker noise.

6.2 Bandwidth near its upper limit
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

loop_bandwidth is met, but reads 3.94 MHz at fast against 4 MHz, and read 4.22 MHz there with the
first-cut ring. The sampled loop's −3 dB bandwidth is 1.55 to 1.65 times its crossover at every
corner, where the architecture assumed 1.45 (the continuous-time loop gives 1.43, sampling at 50 MHz
alone 1.51). With the crossover target of 2.35 MHz in the calibration rule, a loop gain a few percent
above the target passes 4 MHz. Hand runs of the model with tt's parameters of the first runs: C2 1.3
times larger gives a ratio of 1.57, C1 0.6 times 1.57, and no switch resistance or detector delays 1.57, so
the filter values and the parasitics are not the cause. A crossover target near 2.2 MHz would centre
both rows (bandwidth about 3.5 MHz at tt).

On the extracted pump the row is missed at fast, 4.045 MHz at N = 16 against 3.875 MHz on the
schematic in the same set of runs (section 3.1). The later closing of the sample switch and the larger
C1 and Cs give 47 kHz of the 170 kHz rise, and the extracted pump's 2.1 % more Icp most of the rest. A closing
chain sized for the drawn wiring (spur note, section 4.1) recovers the first part. The margin that
the review asks for on both rows needs the crossover target moved as well.

6.3 Crossover at slow_cold
^^^^^^^^^^^^^^^^^^^^^^^^^^

loop_crossover reads 1.96, 1.98 and 1.99 MHz at slow_cold for N = 16, 14 and 12, against at least
2 MHz, with the calibration passing. The pump gives 14.1 uA at code 10 and 14.5 uA at code 11, where
the trim rule expects 16.5 and 17.3 uA, and R is 21.5 kOhm against 20 kOhm, so Icp·R is 8 to 10 % under
the rule's. In the first runs, with the first-cut ring, the trim saturated at slow and fast_hot
(crossover 1.76 and 0.91 MHz, review finding RV-08), and no band reached 800 MHz at slow_cold; the ring
fed from kc_bias removed both.

On the schematic of commit e6d9956 the row reads 2.020 MHz at slow_cold, and on the extracted pump
1.996 MHz, both at N = 16 (section 3.1). The later closing of the sample switch costs 20 kHz and the
larger C1 and Cs about 12 kHz each, so the drawn pump misses the row by 0.2 %. The fix of section 6.2
applies here as well.

7 Design failures met
---------------------

A Newton step for the divider edge reused the phase of a previous guess after a bisection, so the
first runs placed an edge 0.9 ns early. The step now checks the phase of the guess it returns.

The eigenvectors of the closed switch state with Cs merged into C1 are degenerate (two zero rates),
which made the lock drift. Each switch state now solves only the nodes that move, with Cs held or
following vctrl.

The first impedance fit took C1, R and C2 alone and missed by 29 %, because Cs sits behind the sample
switch's resistance (15 kOhm in the first-cut pump, 0.8 to 13 kOhm in the final runs). The fit now
has five elements, starts from 36 points and fails beyond 5 %. Its two series branches are
interchangeable, and one slow run took Cs as 19 pF behind 23 kOhm; the fit now names the smaller
capacitor Cs.

A .noise run placed after an .ac run in the same deck did not converge at its operating point, so
every noise run goes first in its deck.

An intermediate kc_pfd gave no reset pulse in the detector run at tt (RST peaked at 56 mV while UP
still ended). The bench stopped with that message rather than read a reset width.
