loop_crossover: attempts
========================

1 Row
-----

This record holds the attempts on the row loop_crossover (model.crossover_mhz, 2 to 4 MHz, every N,
every corner), which the model bench missed at slow_cold. Each attempt was also held against
loop_bandwidth (model.bw_mhz, 2 to 4 MHz) and phase_margin (model.pm_deg, at least 50 degrees). The
table gives the three rows before the attempts, from a reference run of the model bench on the
schematic with the cells as they stood (run build/runs/crossover/t0, slow_cold and fast only). Each
figure is the worst of N = 12, 14 and 16.

===================  ===========  =========  ======
Row                  Limit        slow_cold  fast
===================  ===========  =========  ======
loop_crossover       2 to 4 MHz   1.982      2.511
loop_bandwidth       2 to 4 MHz   3.387      3.950
phase_margin         at least 50  61.3       63.1
===================  ===========  =========  ======

The crossover spans 1.98 to 2.54 MHz over N at the two ends, and the bandwidth is 1.55 to 1.62 times
the crossover (model note, section 6.2), so the crossover may span at most 2.0 to about 2.57 MHz
before loop_bandwidth is lost at fast. The window is used end to end.

2 Method
--------

Each attempt copied the nine cells into its own folder (build/runs/crossover/trial<k>) with one
change, and ran the model bench through a private configuration at slow_cold and fast first
(``signoff sim build/cfg/crossover_<k>.toml model --corner slow_cold,fast -j 2``), then at the other
three corners for the attempt kept. A moved crossover target was run through a wrapper of the model
bench (build/runs/crossover/model_target.py) that sets CROSSOVER_HZ and the trim numerator of
``kohlinkclock.calibration`` before the bench starts and prints the gain counts; the rule's file and
the logic's table were not changed. Every figure is from the schematic.

The resistor values below come from an operating point with 0.3 V across one device at each corner
(run build/runs/crossover/rop). The filter's R and the pump reference's units scale differently with
the resistor corner, so their ratio moves by −2.3 % to +2.3 %, in the direction that lowers Icp·R at
slow and slow_cold and raises it at fast and fast_hot.

=====================================  ======  ======  ======  =========  ========
Device (kOhm)                          tt      slow    fast    slow_cold  fast_hot
=====================================  ======  ======  ======  =========  ========
res_high_po 0.35/19.2, filter R        20.07   23.41   17.22   21.49      18.76
res_high_po 1/37.6, pump ref. unit     12.59   15.03   10.56   13.78      11.51
ratio                                  1.594   1.558   1.631   1.559      1.630
res_high_po 1/60.6 (attempt 1)         20.06   23.96   16.81   21.96      18.34
ratio to the 1/37.6 unit               1.593   1.594   1.592   1.593      1.594
res_high_po 0.35/11.7 (attempt 2)      12.60   14.68   10.83   13.51      11.77
ratio, filter R to it                  1.592   1.594   1.590   1.591      1.594
=====================================  ======  ======  ======  =========  ========

3 Attempts
----------

The table gives each attempt. Sizes are W/L in um.

=======  ===============================================================  ===========================
Attempt  Change against the cells as they stood                           Run folder
=======  ===============================================================  ===========================
1        Filter R (kc_filter, XR) at the pump reference units' width,     trial1; t1 (slow_cold,
         0.35/19.2 to 1/60.6, 20.06 kOhm at tt                            fast), t1b (tt, slow,
                                                                          fast_hot)
2        Pump reference resistors (kc_bias, xrr1 to xrr4) at the          trial2; t2
         filter R's width, four 1/37.6 to four 0.35/11.7, 50.4 kOhm at
         tt
3        Attempt 1 with the rule's crossover target at 2.38 MHz           trial1; t3 (slow_cold,
                                                                          fast), t3c_tt, r3_slow,
                                                                          r3_fast_hot
3b       Attempt 1 with the rule's crossover target at 2.42 MHz           trial1; t3b, r3b_fast
=======  ===============================================================  ===========================

The next table gives the figures at slow_cold and fast, for each N, as crossover / bandwidth in MHz
and trim code. The phase margin lay between 61.0 and 63.1 degrees in every run.

=========  ====  =================  =================  =================  =================  =================
Corner     N     reference (t0)     attempt 1          attempt 2          attempt 3          attempt 3b
=========  ====  =================  =================  =================  =================  =================
slow_cold  12    2.013 / 3.239, 11  2.048 / 3.312, 11  2.040 / 3.286, 11  2.157 / 3.519, 12  2.157 / 3.519, 12
slow_cold  14    2.091 / 3.387, 12  2.128 / 3.464, 12  2.121 / 3.438, 12  2.128 / 3.464, 12  2.128 / 3.463, 12
slow_cold  16    1.982 / 3.180, 11  2.016 / 3.252, 11  2.012 / 3.233, 11  2.016 / 3.252, 11  2.123 / 3.455, 12
fast       12    2.511 / 3.901, 14  2.460 / 3.808, 14  2.517 / 3.912, 14  2.460 / 3.808, 14  2.531 / 3.935, 15
fast       14    2.529 / 3.935, 14  2.478 / 3.841, 14  2.475 / 3.836, 14  2.478 / 3.841, 14  2.478 / 3.841, 14
fast       16    2.538 / 3.950, 15  2.486 / 3.855, 15  2.494 / 3.870, 14  2.486 / 3.855, 15  2.486 / 3.855, 15
=========  ====  =================  =================  =================  =================  =================

Attempt 1 moved R from 21.53 to 21.99 kOhm at slow_cold and from 17.28 to 16.86 kOhm at fast (the
model's fit of the vctrl node) and left every band and trim code as it was, so the crossover rose 1.7
to 1.8 % at slow_cold and fell 2.0 to 2.1 % at fast. The fit's C1 rose by 3 to 4 fF with the wider
strip. Attempt 2 gave about the same gain at slow_cold (pump 14.75 uA at code 11 against 14.46 uA),
but it also moves the ring's reference, which comes from the same mirror: at fast the search chose
bands 17 and 9 for N = 12 and 16 instead of 18 and 10, N = 16 took code 14 instead of 15, and the
bandwidth at N = 12 stayed at 3.91 MHz. Attempt 2 also moves the ring's fixed share and the preset
step against the ring's own resistors, and the ring bench was not run on it.

Attempt 3 kept attempt 1's cells and moved the target to the middle of the window left by attempt 1
(crossover 2.016 to 2.486 MHz against 2.0 to about 2.57 MHz). The trim codes are whole steps of about
4 %, so the target moves a figure only where the rule's quotient crosses a half unit. The gain counts
(high less low, over 256 reference cycles) were 65, 64 and 66 at slow_cold and 58, 59 and 57 at fast
for N = 12, 14 and 16. At 2.38 MHz only slow_cold N = 12 took the next code; the worst figures at the
two ends stayed those of attempt 1. Lifting slow_cold N = 16 needs a target of at least 2.411 MHz,
and from 2.389 MHz fast N = 12 also takes the next code (attempt 3b).

Attempt 3b took the next code at slow_cold for every N (crossover 2.123 MHz and more) and at fast for
N = 12 (bandwidth 3.935 MHz). Its least margins are 6 % on the crossover and 1.6 % on the bandwidth,
against 0.8 % and 3.6 % for attempt 1. Its fast run did not finish within the bench's 15 minutes on a
loaded machine (run t3b, noise runs included); the fast figures in the table are from the same
calibration and block runs without the noise runs (script build/runs/crossover/rows.py, run r3b_fast),
which gave attempt 1's figures exactly for N = 14 and 16. Attempt 3b was run at slow_cold and fast
only.

The runs t3b and t3c_tt, and the jitter figures in them, took edge-noise sources that were added to
the model bench's working copy while the attempts ran; the three rows of this record do not depend on
the noise runs.

4 Attempts 1 and 3 at every corner
----------------------------------

The table gives attempt 1 at the five corners (model bench, runs t1 and t1b), least and most over N.

======================  ======  ======  ======  =========  ========
Figure                  tt      slow    fast    slow_cold  fast_hot
======================  ======  ======  ======  =========  ========
crossover, least (MHz)  2.232   2.118   2.460   2.016      2.312
crossover, most (MHz)   2.377   2.158   2.486   2.128      2.341
bandwidth, least (MHz)  3.478   3.360   3.808   3.252      3.560
bandwidth, most (MHz)   3.746   3.435   3.855   3.464      3.611
phase margin (deg)      63.4    63.3    63.0    61.1       63.3
======================  ======  ======  ======  =========  ========

Attempt 1 meets the three rows at every corner, with margins of 0.8 % on the crossover (slow_cold,
N = 16) and 3.6 % on the bandwidth (fast, N = 16). The trim codes at tt, slow and fast_hot were 15 and
16, 18 and 19, and 21 and 22.

The next table gives attempt 3 (target 2.38 MHz) at the five corners in the same form. tt,
slow_cold and fast are from the model bench (runs t3c_tt and t3); slow and fast_hot are from the
same calibration and block runs on attempt 1's cells without the noise runs (runs r3_slow and
r3_fast_hot, script build/runs/crossover/rows.py).

======================  ======  ======  ======  =========  ========
Figure                  tt      slow    fast    slow_cold  fast_hot
======================  ======  ======  ======  =========  ========
crossover, least (MHz)  2.362   2.154   2.460   2.016      2.312
crossover, most (MHz)   2.401   2.211   2.486   2.157      2.341
bandwidth, least (MHz)  3.719   3.426   3.808   3.252      3.560
bandwidth, most (MHz)   3.790   3.535   3.855   3.519      3.611
phase margin (deg)      63.4    63.1    63.0    61.0       63.3
======================  ======  ======  ======  =========  ========

At 2.38 MHz the codes rose by one at tt (N = 12), slow (N = 12 and 16) and slow_cold (N = 12), and
not at fast and fast_hot, so the worst figures of the two rows are those of attempt 1.

5 Why the margin stays small
----------------------------

With the two resistors of one width, Icp·R follows vdd/6 through the pump reference, the pump's mirror
and the rule's rounding. Against the rule's Icp·R (0.75 uA·(code + 12) times 20 kOhm) the pump and
filter of attempt 1 give 0.922 at slow_cold (N = 16) and 1.059 at fast (N = 16), a ratio of 1.15, of
which the supply (1.71 against 1.89 V) is 1.105 and the pump's mirror and the rule's rounding the
rest. The model's crossover at slow_cold is a further 6 % under Icp·R·Kvco/(2π·N) of its own
parameters (Kvco at lock), and 2 % under it at fast; this difference was not traced in these attempts.
The trim codes step by 3.6 to 4.3 %, and between N at one corner the crossover differs by up to 6.5 %
(tt: 2.232 to 2.377 MHz). With these three terms the crossover spans 1.23 to 1 over the corners and N,
against 1.28 to 1 that loop_crossover and loop_bandwidth leave together.

6 Outcome
---------

Attempt 1 is kept: it meets loop_crossover, loop_bandwidth and phase_margin at the five corners on
the schematic (model bench, runs t1 and t1b) and changes one device and no rule. The crossover target
stays at 2.35 MHz, so the trim table of kc_control is unchanged. A target of 2.38 MHz (attempt 3)
changes neither row's worst figure, and 2.42 MHz (attempt 3b, two corners only) trades bandwidth
margin for crossover margin. The loop bench, the ring bench and the spur bench were not run on
attempt 1, and no layout holds the wider strip yet.
