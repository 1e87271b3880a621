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
==========  ===============================  ===================================================

The run planned 3.06 us (fast) to 5.36 us (slow) of simulated time. When it was stopped it had
reached 1.33 us (tt), 1.61 us (slow), 1.20 us (fast), 1.44 us (slow_cold) and 1.52 us (fast_hot), so
no figure was measured. At that rate a corner needs 75 to 110 minutes beside other runs, because the
ring's own time steps set the pace at these tolerances for the whole settling span. The run must be
repeated alone on five free cores, and its figures entered here.
