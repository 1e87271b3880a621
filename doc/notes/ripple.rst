ripple: output jitter from supply ripple
=========================================

1 Design
--------

The ripple bench (``benches/ripple.py``, bench ripple) estimates the output jitter that 20 mV
peak-to-peak on vdd gives at 5 MHz and at 100 MHz. Three paths carry the ripple to the output. The
ring's frequency follows the regulator's output, its fixed-share reference on vdd and its own devices.
The detector's lock offset follows the PFD's reset width and delays and the pump's currents. The
output buffer's delay follows vdd directly. The first two paths are measured open-loop on transistors
and go through the model's sampled closed-loop transfer H(f) at the same corner. The buffer is
outside the loop and adds its delay modulation unchanged.

The bench calibrates the loop for N = 16 by ``params.loop_params`` on block runs at the corner, as
the model bench does. This gives the band, the trim code, the lock voltage, Icp, the lock offset and
H(f). Two transistor runs then follow, one after the other, because signoff counts a command bench as
one core. Both use KLU as the solver.

======================  ==========================================================================
Run                     Content
======================  ==========================================================================
Ring                    kc_bias, kc_regulator, kc_ring with kc_prescaler and kc_buffer (200 fF) as
                        loads, vctrl held at the lock voltage, 200 ns after 20 ns of start, 50
                        steps a ring cycle, trap
Detector                kc_bias, kc_regulator, kc_pfd, kc_pump at the calibrated trim and
                        kc_filter, reference through 200 Ω at a fixed 1.8 V swing, divider edges
                        at the lock offset on the rail of the counter, vctrl held at the lock
                        voltage, 40 reference cycles after 20 ns, 25 ps largest step, trap, the
                        run stopped half a period after the window's last reference edge; vreg
                        loaded by kc_ring at the calibrated band with kc_prescaler, kc_buffer
                        (200 fF) and kc_counter at N, the ring on the held vctrl
======================  ==========================================================================

Each run holds two copies of its blocks, one on the rippled vdd and one on a clean vdd, and reads their
difference. A single copy drifts for microseconds after the start (the pump's charge a cycle moved
from 1.8 to 6 fC over 400 ns in a hand run at tt), and a polynomial beside the tone cannot take that
out. The twins share the time grid, so its error cancels as well. Both tones are applied together, one
sine source of 20 mV peak-to-peak each in series with vdd, and the fit separates them. This assumes
that the blocks respond linearly to 10 mV.

The ring's modulation is the rippled ring's edge times less the quiet ring's, fitted with a sine at
each tone and a quadratic trend. The buffer's modulation is the same fit on the difference of the two
buffers' delays, from the ring's differential crossing to clk_out crossing half of its own vdd, where
the link's clock driver switches. The detector's modulation is the charge a reference cycle that the
twins' difference current into the holding source carries at each tone, divided by Icp, which is the
reference edge shift that gives the same charge. The bench fails when the quiet twin's charge a cycle
moves by more than a quarter of one reset pulse's charge over the window, because a pump that changes
state during the run gives no steady response to read.

The detector samples once a reference cycle, so a tone near 100 MHz reaches the loop at its alias.
Exactly at 100 MHz the alias sits at DC and each cycle sees one phase of the tone. The detector run
therefore moves the upper tone to 102.5 MHz, so that its 40 cycles hold two periods of the 2.5 MHz
alias. The ring run uses 100 MHz itself.

The difference current also holds a part at the tone itself, which flows straight into the filter
as a fast ripple. Summed over each reference cycle, that part would fold onto the alias as well, so
the bench does not cut the current into cycles. It fits the running charge on a 0.1 ns grid with a
sine at each alias and a cubic trend, and turns each sine into the charge a cycle that a slow current
of that size gives. At slow_cold the bench repeats the detector run on a 20 ps step and prints the
move of the 100 MHz share, which the row ripple_100mhz_repeat holds under 2 ps.

The ring and the dividers in the detector run are there for their current on vreg, which sets the
regulator's operating point and so its rejection. Without them the regulator carries only the
detector and the pump's drivers, tens of microamperes against the 0.5 to 4 mA of the loop. Their
outputs drive nothing, and the divider edges that the detector sees still come from the source at the
lock offset. The ring free-runs at the lock voltage, within 0.1 % of N times the reference.

The equations are listed below with their sources.

====  ==============================================================  ==========================================
No.   Equation                                                        Source
====  ==============================================================  ==========================================
1     A sine of peak deviation Δf at f_m gives a phase of peak        Haykin, Communication Systems, section on
      Δf/f_m, or Δf/(2π·f_m·f0) of edge timing                        narrow-band frequency modulation
2     A tone at f seen by a detector sampling at f_ref appears at     Oppenheim and Schafer, Discrete-Time
      the distance from f to the nearest multiple of f_ref            Signal Processing, section on the
                                                                      frequency-domain representation of
                                                                      sampling
3     Below f_ref/2, ring modulation A reaches the output as          Gardner, Charge-Pump Phase-Lock Loops,
      2·A·abs(1 − H(f)) peak-to-peak, and detector modulation as      its discrete-time analysis (the model's
      2·A·abs(H(f))                                                   H, as in the model note)
4     Above f_ref/2 the loop cannot follow the ring's tone, which     equations 2 and 3
      passes unchanged, and its samples return through H at an alias
      that an unlocked ripple can place anywhere, so the ring adds
      2·A·(1 + max abs(H)) and the detector 2·A·max abs(H)
5     Total = ring + detector + buffer, each at its worst phase       sum of peak-to-peak shares
====  ==============================================================  ==========================================

The bench prints ``jitter_pp_5mhz_ps`` and ``jitter_pp_100mhz_ps`` with the shares ``ring_pp_*``,
``detector_pp_*`` and ``buffer_pp_*``, the open-loop figures ``ring_open_pp_*`` and ``offset_pp_*``,
and the peaking of H in dB. At slow_cold it adds ``detector_finer_pp_*`` from the repeat and
``detector_shift_*``, the move of each detector share.

2 Measured figures
------------------

2.1 Present bench
.................

The table gives the ripple bench's figures for N = 16 at the five corners, each from one
``signoff sim signoff/kohlinkclock.toml ripple`` on 2026-12-24 with the bench as described in section 1
(extracted pump, every other block from its schematic, H from the model), in the run folders
``build/runs/r27/new_<corner>`` (``new_sc`` at slow_cold). The open-loop offset modulation is given in
brackets.

==============================  ============  ============  ============  ============  ============
Figure                          tt            slow          fast          slow_cold     fast_hot
==============================  ============  ============  ============  ============  ============
jitter_pp_5mhz_ps               8.80          10.19         7.32          14.88         8.04
ring_pp_5mhz_ps                 2.05          2.76          2.23          3.29          2.85
detector_pp_5mhz_ps             6.19 (12.45)  6.88 (14.73)  4.60 (8.01)   9.92 (23.51)  4.91 (9.28)
buffer_pp_5mhz_ps               0.56          0.55          0.48          1.67          0.27
jitter_pp_100mhz_ps             6.83          15.92         8.57          18.38         9.91
ring_pp_100mhz_ps               0.12          0.11          0.14          0.15          0.12
detector_pp_100mhz_ps           6.30 (5.38)   15.44 (13.54) 8.10 (6.76)   16.96 (14.56) 9.63 (8.06)
buffer_pp_100mhz_ps             0.41          0.37          0.33          1.27          0.15
detector_shift_100mhz_ps                                                  0.16
h_peak_db                       1.38          1.14          1.57          1.32          1.55
charge_mean_fc                  0.78          1.66          -0.69         6.00          -1.14
minutes                         15.4          14.0          16.8          27.2          14.6
==============================  ============  ============  ============  ============  ============

The whole run of commit b5cef90 gave the same figures to the digits printed, in 11.5 to 14.1 minutes
a corner and 24.1 minutes at slow_cold with the repeat. Both rows are met at every corner, the 100 MHz
row by 11.6 ps at slow_cold. The repeat on a 20 ps step
moved the 100 MHz detector share at slow_cold by 0.16 ps and the 5 MHz share by 0.91 ps. The minutes
are those the bench prints, with the five corners and other work on the machine's 8 cores at once. The
tables that follow were read with the detector's current cut into cycles over 20 cycles (section 4.5)
and are kept as the records of their runs.

2.2 Schematic pump
..................

The table gives the ripple bench's figures for N = 16 at the five corners, from the whole sign-off run
of commit f7fadf7 (2026-12-21, schematic cells, kc_pump with the cascodes and well of section 4), and
from the model for H. Each share is peak-to-peak at the output, and the open-loop offset modulation is
given in brackets.

==============================  ============  ============  ============  ============  ============
Figure                          tt            slow          fast          slow_cold     fast_hot
==============================  ============  ============  ============  ============  ============
jitter_pp_5mhz_ps               6.1           6.2           5.5           10.1          5.5
ring_pp_5mhz_ps                 1.9           2.5           2.1           3.1           2.8
detector_pp_5mhz_ps             3.8 (7.0)     3.4 (7.4)     3.1 (5.4)     5.5 (12.7)    2.7 (5.1)
buffer_pp_5mhz_ps               0.39          0.20          0.29          1.54          0.07
jitter_pp_100mhz_ps             10.3          26.0          2.8           13.9          11.9
ring_pp_100mhz_ps               0.12          0.10          0.13          0.13          0.11
detector_pp_100mhz_ps           10.0 (8.6)    25.6 (22.5)   2.6 (2.1)     12.9 (11.1)   11.5 (9.7)
buffer_pp_100mhz_ps             0.23          0.28          0.13          0.94          0.27
ring_deviation_5mhz_khz         19.6          25.4          22.6          31.1          28.9
h_peak_db                       1.28          1.12          1.55          1.27          1.51
band                            4             1             10            1             7
trim                            16            19            15            11            22
charge_mean_fc                  0.05          0.80          -1.37         3.29          2.02
minutes                         19.7          18.5          18.8          15.3          13.9
==============================  ============  ============  ============  ============  ============

Both rows are met at every corner, the 100 MHz row by 4 ps at slow, where nearly all of it is still the
detector's path. The run of commit 37bb464, before the fix of section 4, read 46.0 ps there. The ring's
deviation is 20 to 31 kHz at 5 MHz. Through the ring's rail sensitivity of about 35 MHz/V that equals
about 0.6 to 0.9 mV peak on its rail, about 20 dB under the 10 mV peak on vdd, although part of it enters
through the ring's reference current on vdd. In that run the buffer added under 1 ps at slow_cold and under
0.5 ps elsewhere. The buffer as changed for its duty under mismatch (kc_buffer note, section 4)
adds 1.70 ps at 5 MHz and 1.28 ps at 100 MHz at slow_cold, against 1.54 and 0.94 ps before the change
(``signoff sim`` of bench ripple on 2026-12-23, ``build/runs/buffer_design/ripple_sc_before`` and
``ripple_sc_after``). The minutes are of runs beside the other benches of the whole run.

2.3 Extracted pump
..................

The table gives the ripple bench's figures for N = 16 with kc_pump simulated from its extracted layout
and every other block from its schematic, each from ``signoff sim signoff/kohlinkclock.toml ripple`` at
one corner on the cells of commit e6d9956 (2026-12-21). The first three columns are the bench as it
stood, with no load on vreg in the detector run (run folders build/runs/extracted/ripple_<corner>_runs).
The last columns are the bench with the ring and dividers on vreg (ripple_loaded_<corner>_runs). The
open-loop offset modulation is given in brackets.

==============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Figure                          tt,         slow,       fast,       tt,         slow,       fast,       slow_cold,
                                no load     no load     no load     loaded      loaded      loaded      loaded
==============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========
jitter_pp_5mhz_ps               8.8         8.8         7.6         8.5         8.7         9.4         14.1
ring_pp_5mhz_ps                 2.0         2.6         2.2         2.0         2.6         2.2         3.2
detector_pp_5mhz_ps             6.4 (12.3)  6.0 (13.4)  5.1 (8.9)   6.1 (11.6)  5.9 (13.3)  6.9 (11.9)  9.3 (22.5)
buffer_pp_5mhz_ps               0.39        0.20        0.29        0.39        0.20        0.29        1.54
jitter_pp_100mhz_ps             2.9         13.1        9.1         9.1         10.5        14.8        35.9
detector_pp_100mhz_ps           2.5 (2.2)   12.7 (11.1) 8.8 (7.3)   8.8 (7.5)   10.1 (8.8)  14.6 (12.1) 34.9 (29.7)
charge_mean_fc                  3.03        2.54        0.22        1.46        2.35        -0.58       9.05
signoff sim, minutes            2.8         3.2         3.1         7.5         7.3         6.5         7.1
==============================  ==========  ==========  ==========  ==========  ==========  ==========  ==========

With no load on vreg the bench failed at slow_cold and at fast_hot (section 4). With the load it runs
at slow_cold and reads 35.9 ps at 100 MHz there, 5.9 ps over the row. The load raises the 100 MHz
figure from 2.9 to 9.1 ps at tt and from 9.1 to 14.8 ps at fast, lowers it from 13.1 to 10.5 ps at
slow, and moves the 5 MHz figures by under 2 ps. fast_hot was not run with the load, since the pump
takes no reset charge there in either deck. The ring's and the buffer's shares are as on the
schematic, since neither path passes the pump. The minutes are the wall time of the whole command alone among the benches of this work, with two to four
simulations of other work on the machine's 8 cores. The detector run with the ring in both twins sets
the bench's time at about 7 minutes a corner, against about 3 without it, because the rings' edges
set its time steps.

2.4 Run time
............

The bench's two transistor runs went side by side until they were put one after the other, because
signoff counts a command bench as one core. Every transient deck of the bench and of its block runs
now takes KLU as its solver, the calibration's ring runs start their operating points from one stored
operating point (model note, section 2), and the detector run stops half a period after its window's
last reference edge, 20 ns earlier than before. The table gives the figures for N = 16 before and
after at tt and slow_cold, each from one ``signoff sim signoff/kohlinkclock.toml ripple`` at that
corner on the cells of commit 54fe830 with the extracted pump. The run folders are
``build/runs/supply_speed/base_ripple_tt`` and ``final_ripple_tt`` at tt, and
``build/runs/development/ripple_slow_cold`` (the same bench and cells) and
``build/runs/supply_speed/final_ripple_slow_cold`` at slow_cold.

==============================  ==========  ==========  ==========  ==========
Figure                          tt,         tt,         slow_cold,  slow_cold,
                                before      after       before      after
==============================  ==========  ==========  ==========  ==========
jitter_pp_5mhz_ps               9.234       9.220       11.030      10.918
ring_pp_5mhz_ps                 1.969       1.969       3.145       3.145
detector_pp_5mhz_ps             6.871       6.857       6.342       6.231
buffer_pp_5mhz_ps               0.394       0.394       1.542       1.542
jitter_pp_100mhz_ps             3.837       3.770       33.867      32.426
detector_pp_100mhz_ps           3.495       3.429       32.797      31.355
offset_pp_5mhz_ps               13.060      13.035      15.016      14.752
offset_pp_100mhz_ps             2.997       2.940       28.166      26.929
charge_mean_fc                  0.723       0.729       6.003       6.008
lock offset (ns)                1.926       1.926       2.776       2.780
minutes                         12.0        9.4         14.5        9.2
detector run, minutes           11.3        7.4
CPU, minutes                                8.7                     8.5
==============================  ==========  ==========  ==========  ==========

The ring's and the buffer's shares are the same to the digits printed. The detector's figures moved
by 0.2 % at tt and 5 MHz, by 1.9 % at tt and 100 MHz, and by 1.8 and 4.4 % at slow_cold, where the
lock offset that the model's detector run gives moved by 4 ps with the solver. These are the
detector run's own numerical noise (section 4.4). The minutes are those the bench prints, with other
work on the machine's 8 cores (a load average of 11 to 12 for the runs in build/runs/supply_speed, not
recorded for the run in build/runs/development), and the detector run is its ``detector.sp`` deck alone.
Started together under the same load, the detector deck at slow_cold had reached 386 ns with KLU when
it had reached 266 ns with the default solver (run folders ``build/runs/supply_speed/prof/rdsc_klu`` and
``rdsc_trim``). The detector run, 20 reference cycles with two copies of every block, still sets the
bench's time. Scaling the development runs' 7 minutes alone before the change by the times here gives
an estimate of about 5.5 minutes a corner alone; the bench alone was not timed. A shorter window or a larger step would need the
figures' noise removed first (sections 4.3 and 4.4).

2.5 Where the time goes
.......................

The table splits one ``signoff sim signoff/kohlinkclock.toml ripple`` at tt and at slow_cold on the
cells of commit b8a147d with the extracted pump, from the times of the files each step wrote (run
folders ``build/runs/base/ripple_tt`` and ``build/runs/base/ripple_slow_cold``). The machine ran
other work beside it, at a load average of 5 to 7. Both runs printed the figures of the after columns
of section 2.4 to every printed digit.

==============================  ==========  ==========
Step                            tt          slow_cold
==============================  ==========  ==========
Model's block runs (s)          29          29
Ring run (s)                    38          36
Ring run, time points           9859        9862
Detector run (s)                222         218
Detector run, time points       18336       18360
Whole bench (minutes)           4.81        4.70
==============================  ==========  ==========

The detector run holds 77 % of the bench. Of its steps 88 % sit at the 25 ps cap, spread evenly over
the reference cycle, so neither the rings' edges nor the detector's switching set their number. Each
point costs about 12 ms because each twin carries every block. The cap cannot rise (section 4.3). The
bench's window of 40 cycles since then about doubles the detector run (13.8 CPU minutes at slow_cold,
section 4.5), and the repeat on a 20 ps step adds 17.5 minutes there.

3 Left out
----------

Three smaller paths are not in the sum. The divider's delay on vreg has no ripple run. Ripple that
reaches vctrl through capacitance is counted in the detector's charge at 5 MHz, but at 100 MHz only its
sampled part is counted, not the continuous ripple that it leaves on C1 (an estimate of 3 fF of junction
to vdd on 0.76 pF gives under 0.1 ps). The detector run holds vctrl at the lock voltage and runs at the
model's lock offset, while the pump in that run delivers a few femtocoulombs a cycle, so the offset is
not exactly the pump's own lock (``charge_mean_fc``, −1.4 to 3.3 fC, is under 0.2 ns of UP). N = 12 and
14 are not run by the bench.

4 Design failures met
---------------------

4.1 Extracted pump
..................

On the extracted pump at slow_cold the bench first stopped with "the quiet pump's charge a cycle
moves by 34.4 fC over the window". The quiet twin's charge a cycle rose from 6.8 to 41.2 fC, the
whole UP charge, within 15 cycles. A hand run of its deck with the inner nets saved
(build/runs/extracted/probe) showed vreg sagging from 1.426 to 1.381 V over the run, with only the
detector and the pump's drivers on it, and the reset pulse's peak at the pump following it from 1.25
to 0.99 V. Below about 1.1 V the pump's reset chain drops the pulse, so the Cs steering gate no longer
rises and Cs loses no reset charge. The same deck with 0.66 mA drawn from vreg, the ring's current at
lock, held vreg within 3 mV of 1.42 V and the charge at 7.1 to 8.2 fC a cycle. The fix was made in the
bench: the detector run now carries the ring and dividers on vreg, as in the loop. The hand deck with
the 0.66 mA sink in place of the ring gave 20.5 and 27.3 ps of open-loop offset modulation at 5 and
100 MHz, against 22.5 and 29.7 ps with the ring, so the regulator's loaded operating point, not the
ring's switching, sets most of the modulation.

The pump's reset chain thus needs the detector's reset to peak above about 1.1 V, from a rail of
1.42 V, on the extracted layout at slow_cold. The pump and detector notes hold the reset path's
design.

The figure that the loaded run gave at slow_cold, 35.9 ps at 100 MHz, missed the row. The open-loop
offset modulation read 29.7 ps there, against 11.1 ps on the schematic at slow_cold in the whole run of
commit f7fadf7. Both were read with the current cut into cycles, which section 4.5 shows to add a
share of the tone itself. Read from the running charge, the same path gives 14.6 ps of open-loop
modulation and 18.4 ps at the output (section 2.1), and its trace is in the attempts note, section 6.

At fast_hot the bench stops with "the quiet pump delivers 36.4 fC a cycle at this offset, over 25%
of a reset pulse's 35.9 fC, so it is not near lock". The detector's 128 ps reset does not take charge
from Cs on the extracted pump there (spur note, section 4.2), so no offset brings the pump near lock,
and the bench fails as it must.

4.2 Schematic pump
..................

The detector's offset follows a supply tone near 100 MHz far more than one at 5 MHz (20 ps against 10 ps
peak-to-peak at tt, 42 against 16 ps at slow, 7.5 against 8.7 ps at fast, open loop). Its alias then
returns through the loop's peaking, which gives 24 ps at tt and 49 ps at slow against the 30 ps of the
specification. The pump's charge a cycle is the difference of two large charges, Icp·t_up and
Irst·t_rst, about 47 fC each, which the UP pulse and the reset pulse deliver 2 ns apart. A 100 MHz tone
turns by 70° in that time, so any share of either current or width that follows vdd within a pulse no
longer cancels, and 0.5 % of 47 fC over Icp is already 11 ps. At 5 MHz both pulses see the same supply
and the shares cancel.

The share was traced at slow in a hand deck of the detector run with the tone on each block's vdd in
turn (ripple attempts note, section 2). The pump's own vdd carries all of it. The
gate lines vbp and vbpc follow vdd within 1 % of the tone, vreg holds the tone 64 dB down, and the
pulse widths move by under 0.2 ps. The cause is a displacement current of about 29 fF from vdd into
the UP source node and Cs, which the steering pair and Cs hold still. It flows through the drain
junction and gate overlap of the UP cascode XMupc (96/1) and the junctions of the UP steering pair and
of the sample switch's PMOS with the vdd well. The UP source's current then moves by 1 % and leads vdd
by 74°, and each UP pulse brings C times the change of vdd across the pulse into Cs, about 0.46 fC.
The sink's copy cascode XMrepc carries the same current into vbn_d, so the reset sink moves by 0.45 %,
late and at the end of the pulse, which cancels only a part.

The fix lies in the pump. The PMOS cascodes XMpdc, XMupc and XMrepc at 48/0.5 in place of 96/1 halve
their share of that capacitance at the same overdrive, and the body of XMsu_cs, XMsu_dm and XMtg_p on
vreg takes their junctions off vdd. Together they gave 26.0 ps at slow in the ripple bench (schematic,
a copy of the cells with the change, 2026-12-21), against 46.0 ps in the sign-off run of commit
37bb464. They gave 10.2 (tt), 2.9 (fast), 14.9 (slow_cold) and 11.9 ps (fast_hot) against 20.5, 9.1,
27.5 and 23.4 ps. Either change alone missed the row at slow (41.1 and 32.4 ps). kc_pump now holds the
change, together with the sample switch's injection dummies, whose PMOS sits in the same well on vreg.
With both, the ripple bench read 26.0 ps at slow and the spur bench -37.2 dBc at slow and -44.5 dBc at
slow_cold (schematic, 2026-12-21). In the pump bench at slow it took the charge error from 24.1 to 23.8 % and moved the
dummy node from 8.3 to 11.3 mV off vctrl, and the narrower cascodes lose a further 0.8 % of Icp across
the window at slow and code 19, and 1.3 % at code 31. The pfd and loop benches were not run with it
before the sign-off run. The loop's peaking (1.1 to 1.3 dB) and N are not at fault.

4.3 Larger time step in the detector run
........................................

A 50 ps step cap in the detector run was tried to shorten the bench, on the deck of the run at
slow_cold in ``build/runs/development/ripple_slow_cold`` (extracted pump, run by hand in
``build/runs/supply_speed/prof/rdsc_step50``). It kept 10834 time points against 19203, but the quiet
twin's charge a cycle then jumped between 0.9 and 11.0 fC from cycle to cycle, against 5.0 to 7.6 fC
at 25 ps, and the open-loop offset modulation read 34.3 and 83.1 ps at 5 and 100 MHz against 15.0
and 28.2 ps. The cap stays at 25 ps.

4.4 Numerical noise of the 100 MHz figure
.........................................

The deck of the run at slow_cold in ``build/runs/development/ripple_slow_cold`` was rerun with KLU in place of
the default solver and stopped 1 ns or 10 ns after the window's last reference edge (run folders
``build/runs/supply_speed/prof/rdsc_klu`` and ``rdsc_klu435``, identical charges). The first 19
cycles gave the same charges to 0.01 fC. In the last cycle the charge that reached the holding source
when the sample switch closed was 0.7 fC smaller in both twins, and their difference moved by
0.033 fC. The fit then read the open-loop offset modulation as 23.4 ps at 100 MHz against 28.2 ps, and
16.0 ps at 5 MHz against 15.0 ps. The charge that the closing switch moves in a cycle thus depends on
the time steps about the closing by tenths of a femtocoulomb, and the 100 MHz tone's alias at 2.5 MHz
spans the window once beside a quadratic trend, so a single end sample weighs heavily in the fit.

The bench then cut the twins' difference current into reference cycles and fitted one alias period
over 20 cycles with a quadratic trend. Its 100 MHz figure at slow_cold read 32.4, 9.20 and 18.58 ps on
cells whose detector path had not changed (the last in the whole run of commit 763d9ef), so it did not
show the row met.

4.5 Reading the detector run
............................

The detector deck at slow_cold (extracted pump, N = 16, band 1, trim 11) was run with longer windows,
another tone, a 20 ps step cap and gear, and at exactly 100 MHz with the tone started at four phases,
where every cycle sees one phase and the twins' difference settles within a cycle. The run folders are
in ``build/runs/r27/conv`` (2026-12-24, cells of commit 479adf0). The table gives the open-loop offset
modulation at the upper tone, read by cutting the current into cycles and by fitting the running charge
as the bench does now.

==============================  ==============  ===========  ============  ============
Run                             Step            Cut into     Running       CPU
                                                cycles (ps)  charge (ps)   (minutes)
==============================  ==============  ===========  ============  ============
20 cycles, 102.5 MHz            trap, 25 ps     14.74        15.33         about 7
20 cycles, 102.5 MHz            trap, 20 ps     15.53        14.50         9.3
40 cycles, 102.5 MHz            trap, 25 ps     23.10        14.56         13.8
40 cycles, 102.5 MHz            trap, 20 ps     22.47        14.70         17.5
40 cycles, 102.5 MHz            gear, 25 ps     22.10        14.12         20.5
80 cycles, 102.5 MHz            trap, 25 ps     21.41        13.61         28.8
20 cycles, 107.5 MHz            trap, 25 ps     39.09        15.59         7.4
100 MHz, four phases            trap, 25 ps                  13.92         18.1
==============================  ==============  ===========  ============  ============

Cut into cycles, the figure followed the window and the tone, although each window agreed with its
own repeat on a finer step. The difference current holds about 0.21 fC of charge swing at the tone
itself, which reaches the filter as a fast ripple (0.83 mV peak-to-peak on vctrl at the tone in the
closed loop below). Summed over 20 ns cycles, that swing folds onto the alias and adds up to 9 ps. The running-charge fit leaves it at the
tone and agrees with the four phases at exactly 100 MHz within 0.7 ps. Over 20 cycles it still moved
from 13.5 to 71.4 ps with the trend's order, and over 40 cycles by 1.3 ps. The bench therefore takes 40
cycles and the running charge, and repeats the run on a 20 ps step at slow_cold. The 5 MHz share,
which does not alias, read 11.03 ps over 20 cycles and 9.92 ps over 40.

A closed loop at slow_cold checked the open-loop reading (``build/runs/r27/closed``, 2026-12-24). It
restarted the settling run at N = 16 from its approach to lock, with the oscillator and dividers
fitted at the corner, once with 20 mV peak-to-peak in series with the supply and once without, and
read the difference of the divider-to-reference edge error. It gave 8.5 ps peak-to-peak at 102.5 MHz
(8.6 ps on a 20 ps step) and 13.1 ps at 100.25 MHz, against the 16.3 to 17.1 ps that the open-loop
offset gives through the peak of H. The closed loop locks 390 ps earlier than the model's offset at
which the detector run holds its divider edges, which was not tested as a cause of the gap.
