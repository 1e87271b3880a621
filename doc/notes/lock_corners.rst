Whole loop from preset at the five corners
==========================================

1 Run
-----

``make lock-corners`` runs the whole transistor loop from preset (``benches/loop.py --whole``) at the
five corners at N = 16, side by side, one process a corner, outside CI. Every block is on transistors
and kc_pump is its extraction (``signoff extract``). The loop is released from preset at vmid with a
1 ns phase error of the sign that the model says settles later, runs as long as the model settles
plus five time constants of the filter's zero, then ten cycles of lock figures and a 0.5 ns reference
step. The transient uses trap with trtol=1 and reltol=1e-4.

2 Record
--------

The table lists every run of the target, failures included.

==========  ===============================  ===================================================
Date        Cells                            Result
==========  ===============================  ===================================================
2026-12-22  commit 54fe830, loop bench of    stopped unfinished after 29 minutes, beside six other
            the working tree at 00:26        simulations on the 8 cores
2026-12-22  commit f3678c2 (cells of         fast_hot finished after 116.4 minutes (figures in
            54fe830), a clone in /work/      section 3); tt, slow, fast and slow_cold were paused
            lockrun, at nice 10              during the whole CI run and then stopped at 2.99,
                                             3.66, 2.67 and 3.33 us, so they have no figures
==========  ===============================  ===================================================

The first run planned 3.06 us (fast) to 5.36 us (slow) of simulated time. When it was stopped it had
reached 1.33 us (tt), 1.61 us (slow), 1.20 us (fast), 1.44 us (slow_cold) and 1.52 us (fast_hot), so
no figure was measured. At that rate a corner needs 75 to 110 minutes beside other runs, because the
ring's own time steps set the pace at these tolerances for the whole settling span. The run must be
repeated alone on five free cores, and its figures entered here.

3 Figures of the run of commit f3678c2
--------------------------------------

The whole loop on every transistor with the extracted pump, N = 16, from the run folder
build/runs/lock-corners/fast_hot of that clone. Only fast_hot reached its window.

==========================  =========  ====================================
Figure                      fast_hot   Limit
==========================  =========  ====================================
phase wander                0.218 ps   at most 20 ps
count error                 0          0
UP to reset width ratio     10.25      8 to 12
power                       4.29 mW    at most 14 mW (a row at tt only)
step error against model    15.8 %     at most 20 %
settling time               0.79 us
start error                 180.6 ps
lock offset                 1266.3 ps  model 1209.3 ps
vctrl margin in its window  231 mV
band, trim                  7, 22
==========================  =========  ====================================

The other four corners need the run repeated alone, one core a corner; at fast_hot's pace that is
about two hours.
