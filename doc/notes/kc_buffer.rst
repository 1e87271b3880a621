kc_buffer
=========

1 Design
--------

The buffer turns the ring's differential vreg-domain outputs into a 1.8 V clock for the link's
200 fF clock driver. Two mirror-loaded NMOS pairs of opposite polarity take outp and outn
directly, so each input sees the same two gates. Every edge reaches the latch once through a
mirror and once directly, and a weak cross-coupled inverter pair between the two latch nodes
averages the slow and the fast path. Rising and falling output edges therefore share the same
delay. The pairs are low-threshold devices, which keeps their 120 uA tails in saturation at the
ring's common mode. The tails mirror ib_buf (20 uA from the bias cell) into a long diode NMOS.

The amplifiers and the latch run from vreg. Only the two driver stages run from vdd, and the
first of them (Nd2, Pd2) makes the level shift for the 0 to vreg swing. The width of Nd2 sets
that stage's trip point, and with it the balance of the output's rising and falling delays, so
it is the cell's duty adjustment (section 4). Moving the amplifiers and the latch to vreg took
the supply sensitivity at the typical corner from 0.18 to 0.12 ps/mV (section 4).

The ports are listed below.

======== ========= ==========================================================
Port     Direction Notes
======== ========= ==========================================================
vreg     supply    1.5 V, amplifiers and latch
vdd      supply    1.8 V, drivers
vss      supply
ib_buf   input     20 uA sourced from vdd, sunk by a diode NMOS
inp, inn input     ring outputs, 5 to 10 fF each (.ac at 1 GHz, tt)
out      output    1.8 V clock, in phase with inp, into 200 fF
======== ========= ==========================================================

2 Bench
-------

``benches/buffer.sp`` is a plain ngspice deck that loads the ring as kc_loop does. kc_bias feeds
kc_regulator, ib_ring, ib_buf and ib_pfd, and kc_regulator's vreg supplies the ring, the prescaler,
the counter, the detector and the buffer. The ring drives kc_prescaler and kc_buffer, the
prescaler clocks kc_counter, and the counter's div feeds kc_pfd. The counter divides by N/2 with N
the target over 50 MHz (12 at 600 MHz, 16 at 800 MHz), and its div_vdd carries 5 fF of logic input.
The detector is out of preset and takes the 50 MHz reference from off chip through 200 Ohm with
80 ps edges, as the loop bench drives it. Its up and rst outputs carry the pump's input gates, 19.5
and 23 um of gate, as 21 and 25 fF (1.1 fF/um from an .ac run at tt). The pump and the filter are
not in the deck, and vctrl is an ideal source. The buffer's out carries the link's 200 fF. No trim
is applied anywhere.

The band and control voltage that give 600 and 800 MHz differ from corner to corner, and under
mismatch from sample to sample, so no fixed pair serves one deck. The deck therefore finds them in
its own control section, from the ring it is simulating.

Every transient starts from the state in which the oscillating ring holds the rail and the band
capacitors, because a start from the operating point drifts for microseconds (section 6). Three
parts of the deck do this.

- Iload draws from vreg in the operating point what the oscillating ring, dividers, detector and
  buffer draw beyond their operating-point current, and drops to zero 1 ps into the run. The
  regulator, its compensation node and the rail then start where the oscillating load holds them.
  Its value is kload times the target, where kload is the rise of the metered vreg load per hertz
  of ring frequency, measured in the band line's first run and afterwards in every duty run.
- An open band switch leaves the lower plate of its capacitor on the switch's leakage alone. Until
  4 ring cycles into each run, a B source on every plate applies a junction law to vss (0.2 uA
  times 2^k for bit k), which places the plate's lowest point a few thermal voltages below vss, as
  the switch's own leakage does in steady operation. The band line's runs hold the plates until
  2 ns before their first reading.
- The counter's and the detector's dynamic nodes start at a logic level (counter state 0, detector
  reset), and vmid comes from a transient's initial solution. Left to the operating point, those
  nodes cost three to five times its iterations.

The search itself is unchanged.

1. A transient's initial solution gives vmid from kc_bias (psel 00). vctrl is an ideal source set
   to that value, because vpreset is too weak a node for the ring's gate load.
2. Two short runs at vmid, in bands 2 and 14, give the line of ring period against band code.
   The period is close to linear in the code, so the line places each target within about half
   a band step. Both runs start at the operating point's rail load, which lengthens the period by
   0.04 % against a settled rail (0.005 of a band step, slow_cold).
3. In the band nearest each target, a short run at vmid (9 cycles at 50 steps a cycle) gives the
   ring frequency there. vctrl then moves, first by a gain of 0.8 of the target per volt and then
   by secant steps, until the ring lies within 0.5 % of the target. vctrl stays inside vmid ±
   0.25 V.
4. Every later run is a whole duty run, 17 output cycles at 100 steps a cycle, except a second
   short run where the first reads over 2 % off. A duty run's ring frequency over its 8 measured
   cycles is the search's reading, so the run that lands within 0.5 % gives the figures. A short
   run that lands is followed by one duty run at its vctrl, and after four readings that miss, a
   duty run at the last step gives the figures. After six cycles of settling, the deck times the
   first 9 rising crossings of out through half of vdd and the first falling crossing after each
   of the first 8 rising ones. The duty is the sum of the 8 high times over the span of the 8
   whole cycles.
5. In the duty run, the open plate of the highest bit on p2, a ring node that is high at the kick,
   must swing by at least half of p2's swing. Its lowest point is printed.

Each measure is first set to -1, and the deck checks that every one has found its crossing. A
missing crossing, or a plate that does not follow p2, prints a line beginning ``Error:`` in place
of the figures, which voids the run. duty_pct is printed once for each frequency, and signoff
judges every printed value, so the locked rows see the worse of the two. The row
duty_mismatch_settled of the unlocked configuration judges duty_800_pct alone, under mismatch at
slow_cold and fast_hot. For the mismatch rows signoff runs the deck with the kit's mismatch
sections (tt_mm, ss_mm, ff_mm) and a fixed seed for each sample, and the deck keeps its sample
across its alter and tran commands. The printed figures are listed below.

===================== ==================================================================
Figure                Meaning
===================== ==================================================================
duty_pct              output duty at 600 MHz, then at 800 MHz (rows duty, duty_mismatch)
duty_600_pct          output duty at 600 MHz
duty_800_pct          output duty at 800 MHz (row duty_mismatch_settled)
ring_600_mhz          ring frequency in the duty run, over the same 8 cycles
band_600, vctrl_600_v band and control voltage that the search found
rise_600_ps           20 to 80 % rise of out
fall_600_ps           80 to 20 % fall of out
power_600_mw          vdd times the buffer's vdd, vreg and ib_buf currents
load_600_ua           Iload in the duty run
load_run_600_ua       the vreg load's rise that the duty run measured, at its own frequency
plate_600_mv          lowest point of the open plate of the highest bit on p2
===================== ==================================================================

The 800 MHz figures carry the same names with 800. A run holds the initial solution and six to
eight transients, two for the band line and two or three for each frequency. The duty run at the
landing step is the same run whether or not a short run preceded it, so the figures agree to every
printed digit where both searches land at the same step (section 5).

The deck uses the KLU solver. At tt on 2026-12-21 (schematic) it printed the same figures to every
digit and ran in 54 against 63 s alone. The duty window was 16 cycles until 2026-12-22, and its
shortening to 8 cycles is described in section 5. A window of 8 cycles at 50 steps a cycle moved
the schematic's duty by 0.02 points at tt, but the deck's test read 49.84 % against 50 % for an even
buffer at 600 MHz, and the deck keeps 100 steps a cycle.

``tests/test_buffer_bench.py`` runs the deck around ideal cells (``tests/cases/buffer_standin.sp``)
whose duty is known from the buffer's comparator offset and from unequal rising and falling
delays. The stand-in's comparator turns over across 0.15 V of its input, several time steps, so
that the solver places its edges (section 5). Its rail sits 50 Ohm behind its set point with 200 pF
on it when a test asks, its ring then draws 2 mA per GHz once running, and the rail's sag adds to
the comparator's offset, so the duty is known only for a rail that starts settled. Its band plates
follow their ring nodes through capacitors alone, and the lowest point that the deck prints is
known from the junction law. The test also checks that a stopped output, a still ring or plates
that do not follow p2 fail, that a ring landing at vmid keeps vmid, and that a search that cannot
reach its target ends at the window's edge within five runs a frequency.

3 Measured figures
------------------

All figures are schematic, from ``signoff sim`` of bench buffer on 2026-12-23, on the cells of
commit 67180c3 with the bench of section 2 (uncommitted on that commit) and the locked mismatch
row at every corner. The runs are in ``build/runs/buffer_settled`` (``nominal`` for the five
corners, ``mismatch_CORNER`` for each corner's 30 samples). The table gives each corner at 600 and
800 MHz against the specification's duty and the architecture's edge and power budgets.

========================== ============= ============= ============= ============= ============= =========
Figure                     tt            slow          fast          slow_cold     fast_hot      Budget
========================== ============= ============= ============= ============= ============= =========
Duty at 600 MHz (%)        49.76         51.16         48.89         47.87         49.70         45 to 55
Duty at 800 MHz (%)        49.46         51.19         48.36         46.94         49.52         45 to 55
Band, 600 / 800 MHz        10 / 4        5 / 1         18 / 10       5 / 1         15 / 7
vctrl, 600 / 800 MHz (V)   0.767 / 0.746 0.751 / 0.769 0.797 / 0.797 0.826 / 0.783 0.718 / 0.725
Ring, 600 / 800 MHz (MHz)  600.7 / 802.0 601.7 / 798.2 599.0 / 797.4 601.6 / 799.0 602.5 / 802.6
Rise 20-80 %, 800 MHz (ps) 73.2          87.0          61.7          93.2          74.1          150
Fall 80-20 %, 800 MHz (ps) 61.4          78.7          45.5          65.5          68.6          150
Power at 800 MHz (mW)      1.11          1.00          1.23          0.93          1.15          2.5
========================== ============= ============= ============= ============= ============= =========

The mismatch rows ran 30 samples at every corner, at both frequencies. The table gives the range of
the 60 duty values at each corner, the standard deviation of the 30 samples at 600 and at 800 MHz,
and the worst sample with its number. At slow_cold 8 of the 60 values lie below 45 %, samples 1,
7, 14, 16, 20 and 29 at 800 MHz (43.16 to 44.86 %) and samples 1 and 14 at 600 MHz (44.75 and
44.47 %), so the locked row duty_mismatch and the row duty_mismatch_settled are missed there.

========== ======= ================ ================ ========================
Corner     Samples Duty range (%)   Std. dev. (%)    Worst sample
========== ======= ================ ================ ========================
tt         30      47.18 to 52.65   1.07 / 1.26      47.18 % (800 MHz, 1)
slow       30      48.72 to 54.66   1.19 / 1.41      54.66 % (800 MHz, 10)
fast       30      46.49 to 51.45   0.93 / 1.08      46.49 % (800 MHz, 14)
slow_cold  30      42.75 to 52.37   1.67 / 2.03      42.75 % (800 MHz, 14)
fast_hot   30      48.07 to 51.63   0.79 / 0.91      48.07 % (800 MHz, 1)
========== ======= ================ ================ ========================

The deck does not measure the delay's sensitivity to vdd or the delay from input to output. The
earlier script bench measured them with a stand-in drive on the cell before the change of
section 4: 0.123 ps/mV at tt and 0.169 ps/mV at slow against a budget of 0.15, and 332 to 349 ps
at tt. They have not been run on the present cell.

4 Design failures met
---------------------

The first cut ran everything from vdd with four vdd stages after the amplifiers. Its duty was
49.4 to 50.1 % at tt, but its delay sensitivity was 0.18 to 0.21 ps/mV, because each inverter on
vdd added 0.02 to 0.09 ps/mV. Moving the amplifiers and the latch to vreg and driving the output
from the latch through two stages brought tt to 0.12 ps/mV. The level-shifting stage then pulled
duty to 46.7 % until its NMOS was widened to lower its trip point.

The slow corner still missed the sensitivity budget, at 0.169 ps/mV against 0.15. The two vdd
stages alone set it. Larger drivers reduced the edge time but not the sensitivity, so this miss
is open.

With Nd2 at 4.5 um, driven by the ring and biased by kc_bias, the duty at 800 MHz was 53.45 % at
slow, 51.04 % at tt, 50.84 % at fast_hot, 50.11 % at fast and 48.65 % at slow_cold (signoff sim of
bench buffer). Slow devices when hot raised it. An ideal 20 uA source in place of kc_bias's ib_buf
moved it by under 0.05 points at slow and slow_cold, so the bias current is not the cause. Under
mismatch at slow the first five samples read 52.30 to 55.11 %, and sample 3 lay above 55 %.

Narrowing Nd2 and its copy Ndd from 4.5 to 3.5 um raises the trip point of the level-shifting
stage, which delays the output's rise. In hand decks at the band and vctrl that the bench had found
(800 MHz), this lowered the duty by 1.2 to 1.9 points, most at slow, and narrowed the spread
between slow and slow_cold from 4.8 to 4.2 points. Narrowing Pd3 from 25 to 18 um lowered the duty
as much but widened that spread to 5.2 points, and was not taken.

5 Run time
----------

The deck's time goes to the transients, and each transient's operating point takes about 700
iterations of gmin stepping, because the kick leaves the prescaler's dynamic nodes without a DC
path (about 0.3 s of CPU each at tt). In the run of the previous deck by hand at tt the two band-line
runs took 5.2 s, the short search runs 1.0 to 1.4 s each and each duty run 4.0 to 4.5 s, of 19 s in
all. The change of section 2 (2026-12-22) drops the short search run whose step is then repeated by
the duty run, wherever the first step is likely to land. It saves nothing where the short run at vmid
already lands or where the first reading is over 2 % off, so the saving depends on the corner and
sample.

The table gives the CPU time and the transients of the deck before and after that change, run by
hand from the header and cells of one ``signoff sim`` run (``build/runs/decks_speed/ab_buffer``) on
the schematic, beside about ten other simulations on the 8 cores. The CPU time of one deck varied by
up to 1.7 times between such runs, so the times carry some tens of percent of noise. The transients
give the saving more reliably, since a duty run costs about four short runs.

================ ============== ============== =========== =========== ==============================
Run              CPU before (s) CPU after (s)  Transients  Transients  Figures
                                               before      after
================ ============== ============== =========== =========== ==============================
tt               19.3           15.9           8           7           equal to every printed digit
slow             23.8           22.5           7           7           equal to every printed digit
slow, sample 1   16.1           13.7           9           7           equal to every printed digit
slow, sample 2   20.2           18.4           8           7           equal to every printed digit
================ ============== ============== =========== =========== ==============================

``signoff sim`` of bench buffer with the changed deck printed duty_pct 49.891 and 49.714 % at tt
(``build/runs/decks_speed/buffer_after2_tt``) and 51.395 and 51.535 % at slow, with samples 1 and 2
between 50.426 and 50.720 % (``buffer_after2_slow``), the same as before. A version that made every
run after the first a duty run landed at the same step in three of these four runs, but in slow
sample 1 it needed two duty runs at 800 MHz and ended at another step of the search (800.03 against
799.85 MHz, duty 50.4269 against 50.4265 %), and it cost as much as before there. The 2 % threshold
came from that run.

The band line's two runs, about a quarter of a run, were left as they are. With steps of 18 and
32 ps in place of 12 and 20 ps (about 50 a cycle at fast) they would take about 10 % off a run, but
they lengthened both periods by 0.03 % at tt and at slow (1080.15 to 1080.52 ps and 1945.37 to
1945.98 ps at tt, ``band_fine_tt`` and ``band_coarse_tt`` in ``ab_buffer``). That moves each target's
band value by about 0.007, so about one band choice in 140 would change, and with it that run's
figures by more than noise. A shorter settling time there would move the periods by more (the ring is
within 0.1 % of its settled period only about 6 ns after its kick, kc_ring design note, section 10).

A first cut of the changed deck never ended its search. ngspice read ``let hit = abs(...) < 0.005``
as an input redirection from a file named 0.005, so hit never existed and the loop never met its
exit test. The comparison is written with ``lt``, and the loop is also bounded by its run count.

The deck's time per simulated nanosecond is nearly fixed. The table gives each transient of the deck
with its window of 16 cycles at tt, run by hand alone from the header and cells of one ``signoff sim``
run on the cells of commit b8a147d (``build/runs/prof/base_tt``). The two band-line runs took 28 % of
the time, the two duty runs 48 %, and the operating points about 0.25 s each.

============================ ============ =========== =========== =========
Transient                    Span (ns)    Time points Iterations  Time (s)
============================ ============ =========== =========== =========
Band line, band 2            14           1175        4155        2.21
Band line, band 14           24           1235        4472        2.00
Short run, 600 MHz           15           484         2010        1.04
Duty run, 600 MHz            40           2431        8914        3.79
Short runs, 800 MHz (two)    11 each      481, 483    1939, 1944  1.04, 1.00
Duty run, 800 MHz            30           2408        8672        3.69
Whole deck                                8697        32106       15.4 wall
============================ ============ =========== =========== =========

Read cycle by cycle at tt (``build/runs/prof/wave_tt``), the schematic's duty settles within 0.02
points by the fourth cycle after the kick and then drifts by under 0.03 points over 16 cycles. The duty
window was therefore cut from 16 to 8 cycles after the same six cycles of settling, which shortens each
duty run from 24 to 17 cycles. The transients up to the end of the shorter run are the same, so the
band, vctrl, rise and fall figures agree to every printed digit. The table gives the transient
iterations, the duty at 800 MHz, where it moved most, and the largest change of the other figures,
from hand runs of both decks alone on the headers and cells of the ``signoff sim`` runs in
``build/runs/after/buffer8_corners`` and ``buffer8_samples`` (cells of commit b8a147d, schematic).

============== ============ ============ ============ ============ ===========================
Run            Iterations,  Iterations,  Duty 800,    Duty 800,    Other figures
               16 cycles    8 cycles     16 cycles    8 cycles
============== ============ ============ ============ ============ ===========================
tt             32106        26973        49.714       49.722       duty 600 +0.004
slow           29513        24810        51.535       51.539       duty 600 +0.001
fast           31997        26707        48.426       48.438       duty 600 +0.007
slow_cold      31180        26207        47.355       47.387       duty 600 +0.021
fast_hot       28046        23361        49.627       49.633       duty 600 +0.002
slow, sample 1 29497        24865        50.426       50.434       duty 600 +0.002
slow, sample 2 29613        24899        50.720       50.726       duty 600 +0.003
slow, sample 3 27663        22960        53.179       53.181       duty 600 +0.001
fast, sample 1 31933        26679        47.349       47.359       duty 600 +0.005
fast, sample 2 31976        26710        48.246       48.257       duty 600 +0.006
fast, sample 3 31771        26555        49.244       49.253       duty 600 +0.005
============== ============ ============ ============ ============ ===========================

Every duty moved by +0.001 to +0.031 points, the ring frequency by under 0.03 %, and the power by
-0.3 to -0.9 %, since the shorter window ends before the slow drift of the rail. At tt the nominal run and all
30 mismatch samples of ``signoff sim`` (``build/runs/after/buffer8_tt_mm`` against
``build/runs/base/buffer_tt``, same seeds) moved each duty by +0.002 to +0.011 points, with every
band and vctrl the same. Those 31 runs took 6.8 minutes one after another, 13.2 s a run with
signoff's own work, beside other work on the machine. A run took about 15 %
less time, 11.3 to 14.3 s against 13.4 to 16.6 s alone. At 8 cycles the deck's earlier stand-in read
43.17 % against 43.59 % with a comparator offset at 800 MHz. Its comparator turned over within about
1 ps, so each edge fell on a point of the solver's grid of 12.5 ps, and the error drifted with the
ring's phase to the grid over about 30 cycles (0.42 points over the window). An RC of 2 or 10 ps
after it did not help, since its input still stepped at a grid point. With the comparator turning
over across 0.15 V the stand-in's duty is flat from cycle to cycle within 0.01 points, and it reads
43.54 % against 43.59 %.

Two other ways to a shorter run were tried on 2026-12-22 and were not taken.

1. Duty runs at 50 steps a cycle kept 2482 time points in place of 4822, but the solver then took
   about twice the iterations a point, and the deck ran in 15.0 against 15.5 s. The rise time at
   600 MHz read 78.6 against 73.6 ps (``build/runs/prof/wave50_tt``). Looser tolerances (reltol 3e-3,
   trtol 14, abstol 1e-10 with chgtol 1e-15) changed the iterations by -6 to +1 % and moved the band
   line. A .nodeset on the prescaler's nodes did not spare the operating point its gmin stepping.
2. The band line's own period at the chosen band, in place of the short run at vmid, read within
   0.05 % of that run at tt and printed every duty within 0.01 points of the deck with 16 cycles at
   all five corners (``signoff sim``, ``build/runs/after/buffer_corners``). Its larger error at other
   corners led to more duty runs, however, and the deck took 13.5, 17.8, 14.5, 19.8 and 20.8 s at tt,
   slow, fast, slow_cold and fast_hot, against 16.5, 17.2, 18.7, 19.5 and 17.3 s (hand runs alone,
   ``build/runs/prof/ab_*``), 3 % less in all.

A run of that deck took 11 to 14 s alone. The deck of section 2, with the counter and the detector
on the rail and the settled start, takes 22 to 28 s alone (tt 27.8, slow 21.8, fast 25.3, slow_cold
24.4 and fast_hot 23.6 s, and 25.4 to 27.6 s for four slow_cold samples, hand runs of the deck from
the headers of ``signoff sim`` runs on 2026-12-23), so the bench's limit stays at 2 minutes.

6 Settled start
---------------

A start from the operating point leaves two slow states behind. The regulator sits at the
operating point's load, and the ring's start draws about 0.19 mA more from vreg (slow_cold,
800 MHz), which the regulator takes about a microsecond to follow. An open band switch leaves its
capacitor's lower plate on the switch's leakage alone. The operating point puts each plate at
0 V, so the plates on ring nodes that are high at the kick swing down to about -0.46 V, and they
are still about -0.40 V at their lowest after 1.5 us. Both lengthen the ring's period and move the
duty, the plates by far the more.

The table compares the deck's duty at 800 MHz with runs of 1.5 us from the same band and vctrl,
read over 1.3 to 1.5 us. "Plain" starts from the operating point, as the deck did before, and
"settled" from the deck's start of section 2. The runs are hand runs on the schematic of commit
67180c3 with the deck of section 2, on 2026-12-23, and their windowed figures are in
``build/runs/buffer_settled/long/summary.txt``.

============================= ============= ================ ================ =================
Run                           Deck (%)      0.10 to 0.12 us  1.00 to 1.02 us  1.30 to 1.50 us
============================= ============= ================ ================ =================
slow_cold, settled            46.911        46.882           46.900           46.901
slow_cold, plain              47.408        47.156           47.383           47.376
slow_cold sample 14, settled  42.727        42.691           42.711           42.711
fast_hot, settled             49.534        49.542           49.517           49.516
fast_hot, plain               49.619        49.571           49.602           49.597
============================= ============= ================ ================ =================

The settled start reads within 0.02 points of its own run at 1.3 to 1.5 us, and its ring frequency
within 0.03 %. The plain runs end 0.47 points (slow_cold) and 0.08 points (fast_hot) above the
settled ones, because their plates have not settled after 1.5 us. The plate law's strength was
varied in three runs at slow_cold (0.7, 1.3 and 1.6 times the law's current), which moved the duty
read in the deck's window by under 0.01 points.

