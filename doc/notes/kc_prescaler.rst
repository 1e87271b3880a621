kc_prescaler
============

1 Design
--------

The prescaler divides the ring frequency by two with a dynamic E-TSPC flip-flop, after
"A PLL with a Unipolar Charge Pump and a Loop Filter Consisting of a Sample-Hold Capacitor and a
Second-Order RC Filter", section III.5. Its first two stages are ratioed two-transistor stages
(Pdat against Nfirst, Pck against Nsecond), and the third is a clocked latch whose output count
is fed back to the first stage. Count falls on the rising clock edge and rises on the falling
one, so it is high for three quarters of its period. The output inverter gives out, which rises
with the rising edge of inp and is high for half an input period.

The clock comes from inp through two inverters on vreg. The inn side carries an identical pair
of inverters into a gate load that matches the clocked devices, so that outp and outn of the
ring see the same gate and Miller capacitance (2.9 to 3.5 fF each, .ac at 1 GHz, tt, over the
input states, with 0.3 fF or less between them).

The ports are listed below.

====== ========= ============================================================
Port   Direction Notes
====== ========= ============================================================
vreg   supply    1.5 V
vss    supply
inp    input     ring output, 2.9 to 3.5 fF, drives the divider
inn    input     ring output, 2.9 to 3.5 fF, drives the matched dummy
out    output    vreg logic at f/2, rising with inp, drives kc_counter in
====== ========= ============================================================

2 Measured figures
------------------

The figures below are schematic, from ``benches/divider.py`` (a script since replaced by the deck ``benches/divider.sp``) with kc_counter as the load and
kc_pfd on div. The stand-in ring outputs are two complementary 60 ps pulses through 1 kOhm,
0.3 to 1.3 V (common mode 0.8 V). The count is checked by counting differential input edges
between successive div edges, which must equal 2N in every interval after three settling
periods, at N = 16 for the sweep. The rail ramp holds vreg at 1.2 V for 20 ns, then ramps it to
the corner's vreg in 200 ns.

The stand-in rows use the 0.3 to 1.3 V swing unless they say otherwise. The ring column drives
the cells from kc_ring at tt (band found by search, vctrl 0.8 V, and band 0 at 0.95 V for the
top), with kc_buffer as its second load.

===================================== ======= ======= ======= ======= ==========
Figure                                tt      slow    fast    tt ring Budget
===================================== ======= ======= ======= ======= ==========
Counts right, 0.3 to 1.8 GHz          yes     yes     yes     n/a     yes
Highest input counted right (GHz)     2.4     2.4     2.4     1.243   1.8 (fast)
Same, 0.5 to 1.1 V swing (GHz)        2.1     1.8     2.4
Ramp at 800 MHz counts right          yes     yes     yes     yes     yes
Ramp at 1.8 GHz counts right          yes     no      yes     n/a     see text
Ramp at the top band counts right                             yes
Current from vreg at 800 MHz (uA)     126     117     139     141
===================================== ======= ======= ======= ======= ==========

The sweep stops at 2.4 GHz, so 2.4 is a lower bound. The ring's top band at vmid + 0.15 V was
1.243 GHz at tt and counted right, including the ramp.

At slow the stand-in at a fixed 1.8 GHz drops edges while vreg is below about 1.35 V (no
division before 88 ns, one short count at 141 ns), with either swing. The ring on the same
ramping rail runs slower than its 1.8 GHz fast-corner top, so this case is harsher than the
requirement, but the ring-driven ramp at slow was not run and the case stays open.

3 Design failures met
---------------------

The first input stage was a plain inverter on each side. With the 0.5 to 1.1 V stand-in at
1.8 GHz and tt it failed to divide, because its trip point sits near 0.7 V, below the 0.8 V
common mode, so sense was high for only 29 % of the period and clk never fell below 0.69 V.
A weak cross-coupled pair between sense and mirror now holds them complementary, and the same
case counts right up to 2.1 GHz. The pair also cost margin at low vreg: before it, the slow
ramp at 1.8 GHz counted right.

The first bench runs stopped with "timestep too small" at 1.5 GHz because
the pulse breakpoints, printed with full floating-point precision, landed a few attoseconds
apart. The bench now rounds every stimulus time to 0.1 ps.

The ratioed stages draw current while they fight, and the prescaler takes more than three
times the counter's current. Together they stay inside the dividers' 0.6 mW.
