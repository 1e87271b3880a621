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
2026-12-22  commit b8a147d (cells of         tt, slow, fast and slow_cold finished after 59.8,
            54fe830), a clone in /work/      66.5, 49.4 and 60.5 minutes, side by side with four
            lockrun, four corners only       other single-thread simulations on the 8 cores
==========  ===============================  ===================================================

The first run planned 3.06 us (fast) to 5.36 us (slow) of simulated time and was stopped at 1.2 to
1.6 us. The runs of f3678c2 and b8a147d together give every corner's figures, on the same cells.

3 Figures
---------

The whole loop on every transistor with the extracted pump, N = 16, from the run folders
build/runs/lock-corners/CORNER of the clones: fast_hot from the run of commit f3678c2, the other
four from the run of commit b8a147d. Every corner locks, and every lock figure is within its limit.

==========================  ==========  ==========  ==========  ==========  ==========  ==============
Figure                      tt          slow        fast        slow_cold   fast_hot    Limit
==========================  ==========  ==========  ==========  ==========  ==========  ==============
phase wander (ps)           0.399       1.307       0.151       0.280       0.218       at most 20
count error                 0           0           0           0           0           0
UP to reset width ratio     9.86        9.56        10.19       8.98        10.25       8 to 12
power (mW)                  3.84        3.34        4.71        2.95        4.29        at most 14 (tt)
step error to model (%)     11.3        14.4        11.1        7.5         15.8        at most 20
settling time (us)          1.23        1.40        0.79        1.51        0.79
cycles before the window    172         232         117         196         not kept
start error (ps)            +390.6      -746.4      -1857.1     +283.3      +180.6
lock offset (ps)            1893.4      2136.5      1777.5      2388.4      1266.3
model's lock offset (ps)    1925.6      2265.3      1728.5      2779.7      1209.3
vctrl margin (mV)           217         225         242         240         231
band, trim                  4, 16       1, 19       10, 15      1, 11       7, 22
run minutes                 59.8        66.5        49.4        60.5        116.4
==========================  ==========  ==========  ==========  ==========  ==========  ==============

The start error is measured from the first divider edge after release to the lock offset the loop
settles to. The release aims 1 ns off the lock offset that the preset run estimates, and that estimate
is 270 to 430 ps short of the settled offset, so the measured start error is not 1 ns. The step error
is the largest difference between the transistors' offset and the model's over the cycles after the
0.5 ns reference step, as a share of the step. The model's lock offset misses the transistors' by
up to 391 ps (slow_cold). The model's charge per pulse is not yet taken from the drawn pump (rv-16
in signoff/pending).
