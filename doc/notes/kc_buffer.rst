kc_buffer
=========

1 Design
--------

The buffer turns the ring's differential vreg-domain outputs into a 1.8 V clock for the link's
200 fF clock driver. Two mirror-loaded NMOS pairs of opposite polarity take outp and outn
directly, so each input sees the same two gates. Every edge reaches the latch once through a
mirror and once directly, and a weak cross-coupled inverter pair between the two latch nodes
averages the slow and the fast path. Rising and falling output edges therefore share the same
delay. The pairs are low-threshold devices, but at the ring's common mode of 0.47 V they are
below threshold at every corner. They switch only once an input has risen well past the ring's
crossing, and their tails sit in triode. The tails take their gate from a long diode NMOS fed by
ib_buf (20 uA from the bias cell), and their width sets the pairs' current once an input is high.
The mirror outputs are twice their diodes and the latch inverters are 3 and 7.5 um wide, which
keeps the amplifier and latch nodes fast and their offsets small (section 4).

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
2. Two short runs at vmid, in bands 2 and 14, at steps of 24 and 40 ps, give the line of ring
   period against band code. The period is close to linear in the code, so the line places each
   target within about half a band step. Both runs start at the operating point's rail load, which
   lengthens the period by 0.04 % against a settled rail (0.005 of a band step, slow_cold).
3. In the band nearest each target, the line's period at vmid is the first reading, with no run.
   It lies within 0.1 % of a short run there at tt and slow_cold and within 0.6 % at fast_hot.
   vctrl then moves, by a gain of 0.8 of the target per volt from the first two readings and then
   by secant steps between measured readings, until the ring lies within 0.5 % of the target.
   vctrl stays inside vmid ± 0.25 V, and a first reading within the target leaves it at vmid.
4. Every run is a whole duty run, 17 output cycles at 100 steps a cycle, except a short run (9
   cycles at 50 steps a cycle) where the first reading is over 2 % off. A duty run's ring frequency
   over its 8 measured cycles is the search's reading, so the run that lands within 0.5 % gives the
   figures. A short run that lands is followed by one duty run at its vctrl, and after four readings
   that miss, a duty run at the last step gives the figures. After six cycles of settling, the deck times the
   first 9 rising crossings of out through half of vdd and the first falling crossing after each
   of the first 8 rising ones. The duty is the sum of the 8 high times over the span of the 8
   whole cycles.
5. In the duty run, the open plate of the highest bit on p2, a ring node that is high at the kick,
   must swing by at least half of p2's swing. Its lowest point is printed.

Each measure is first set to -1, and the deck checks that every one has found its crossing. A
missing crossing, or a plate that does not follow p2, prints a line beginning ``Error:`` in place
of the figures, which voids the run. duty_pct is printed once for each frequency, and signoff
judges every printed value, so the locked rows see the worse of the two. duty_mismatch runs its
30 samples at each of the five corners. In the whole run of commit b5cef90 their lowest duty was
48.43 (tt), 48.02 (slow), 48.68 (fast), 47.32 (slow_cold, sample 10) and 48.75 % (fast_hot), and
their highest 51.69 % (slow_cold, sample 28). For that row signoff runs the deck with the kit's mismatch
sections (tt_mm, ss_mm, ff_mm) and a fixed seed for each sample, and the deck keeps its sample
across its alter and tran commands. The printed figures are listed below.

===================== ==================================================================
Figure                Meaning
===================== ==================================================================
duty_pct              output duty at 600 MHz, then at 800 MHz (rows duty, duty_mismatch)
duty_600_pct          output duty at 600 MHz
duty_800_pct          output duty at 800 MHz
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

All figures are schematic, from ``signoff sim`` of bench buffer on 2026-12-23, with the deck of
section 2 and the cell as changed in section 4 (commit 536b6a0 with the cell's change). The runs
are in ``build/runs/buffer_fix`` (``nominal`` for the five corners, ``mismatch_CORNER`` for each
corner's 30 samples). The table gives each corner at 600 and 800 MHz against the specification's
duty and the architecture's edge and power budgets.

========================== ============= ============= ============= ============= ============= =========
Figure                     tt            slow          fast          slow_cold     fast_hot      Budget
========================== ============= ============= ============= ============= ============= =========
Duty at 600 MHz (%)        50.07         50.15         50.06         49.76         49.82         45 to 55
Duty at 800 MHz (%)        50.04         50.26         50.04         49.60         49.97         45 to 55
Band, 600 / 800 MHz        10 / 4        5 / 1         18 / 10       5 / 1         15 / 7
vctrl, 600 / 800 MHz (V)   0.768 / 0.747 0.751 / 0.770 0.797 / 0.797 0.826 / 0.785 0.719 / 0.725
Ring, 600 / 800 MHz (MHz)  600.6 / 802.0 601.3 / 798.1 598.7 / 796.7 601.7 / 799.0 602.5 / 802.4
Rise 20-80 %, 800 MHz (ps) 71.5          83.7          60.0          91.9          71.4          150
Fall 80-20 %, 800 MHz (ps) 61.0          78.3          45.4          65.2          68.2          150
Power at 800 MHz (mW)      1.25          1.12          1.41          1.02          1.29          2.5
========================== ============= ============= ============= ============= ============= =========

The mismatch rows ran 30 samples at every corner, at both frequencies. The table gives the range of
the 60 duty values at each corner, the standard deviation of the 30 samples at 600 and at 800 MHz,
and the lowest and highest samples with their numbers.

========== ======= ================ ================ ==============================
Corner     Samples Duty range (%)   Std. dev. (%)    Lowest, highest sample
========== ======= ================ ================ ==============================
tt         30      48.04 to 51.97   0.75 / 0.81      1 and 10, both at 800 MHz
slow       30      48.06 to 52.19   0.84 / 0.90      1 and 10, both at 800 MHz
fast       30      48.42 to 51.78   0.64 / 0.69      1 and 10, both at 800 MHz
slow_cold  30      46.65 to 52.34   0.97 / 1.14      1 and 10, both at 800 MHz
fast_hot   30      48.45 to 51.32   0.59 / 0.63      1 at 600 MHz, 10 at 800 MHz
========== ======= ================ ================ ==============================

The deck does not measure the delay's sensitivity to vdd or the delay from input to output. Hand
decks of section 4 measured the sensitivity on the present cell, -0.022 ps/mV for the rising edge
and -0.102 ps/mV for the falling edge at tt, and -0.065 and -0.177 ps/mV at slow_cold, against a
budget of 0.15 ps/mV, which the falling edge misses at slow_cold.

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

Under mismatch at slow_cold the duty at 800 MHz fell below 45 %. The figures below come from hand
decks built from the header and cells of ``signoff sim`` runs on 2026-12-23 (schematic, run folder
``build/runs/buffer_design/hd``). The ring drives the buffer as the loop wires them, with kc_bias,
kc_regulator, kc_prescaler, kc_counter and kc_pfd as the other loads, 200 fF on clk_out, vctrl at
vmid in the band that the bench finds for each target, and no trim. A run of 1.5 us read the duty
from 1.4 to 1.5 us, after vreg had settled. The mismatch runs and the offset runs restart from the
node voltages at 1.0 us of a nominal run and read 12 to 18 cycles after 10 ns. Both ways gave the
same duty within 0.2 points at slow_cold (seeds 1, 8, 10 and 14, and the nominal cell). The cell
before the change read 47.31 % at 806.7 MHz at slow_cold, and its 30 seeded mismatch samples read
43.39 to 51.54 % with a standard deviation of 2.03 points (1.64 at 600 MHz, ``mcall_base``),
against 0.79 to 1.36 points at the other corners.

The cause is the input pairs. At the ring's common mode of 0.47 V each pair device carries 10 nA
at slow_cold, against 0.5 uA at tt (threshold 0.68 against 0.55 V), and the tails sit in triode
below 80 mV. The pairs therefore switch only high on the ring's edge, where it is slow, and each
following node slews slowly. The delay from the ring's crossing to clk_out was 656 ps at
slow_cold against 476 ps at tt. A threshold offset moves an edge by about the slew time of its
node times the device's gm/I, so the same offset moves the duty furthest at slow_cold. One gate at
a time was offset by one sigma of the kit's threshold mismatch in a copy of the cells, and the
effects were summed in quadrature (``sens_sc800``). The sum was 1.81 points at slow_cold, against
1.13 at tt, 1.21 at slow, 0.98 at fast and 0.86 at fast_hot, all at 800 MHz. The table lists the
contributions at slow_cold in points for one sigma. A linear sum of them over the signoff bench's
own 30 samples reproduced that bench's duties with a correlation of 0.99.

=============================================== ===================================================
Devices                                         Points for one sigma at slow_cold, 800 MHz
=============================================== ===================================================
Amplifier a, mirror path                        Poa 0.93, Pma 0.60, Nma 0.57
Latch                                           Nsa 0.52, Nxa 0.52, Psa 0.49, Nsb 0.22
Amplifier b, mirror path                        Pob 0.50, Nmb 0.35, Pmb 0.31
Amplifier a, direct path, and drivers           Npa 0.20, Nd2 0.15, Pd2 0.10
Ring output stages, seen through the buffer     xi3np 0.33, xi3pp 0.33, xi1 0.17 each, xi2 0.15 each
=============================================== ===================================================

The ring's devices moved the ring's own differential duty by 0.29 points in quadrature. The
buffer reads their effect on each output's single-ended edge, since it switches high on that edge.

The sizings tried are listed below, with the quadrature sum at slow_cold and 800 MHz and the
nominal duty at slow_cold and 800 MHz and over all five corners at 600 and 800 MHz. Sizes not
named are those of the cell before the change, widths are in um, and the latch entry gives Nsa
and Nsb, then Psa and Psb. Only the last row was taken.

========================================================= ========= =========== ==============
Sizing                                                    Sum (pts) slow_cold,  All corners
                                                                    800 MHz (%) (%)
========================================================= ========= =========== ==============
Cell before the change                                    1.81      47.31       47.31 to 51.43
Pma, Poa, Pmb, Pob 4                                      1.81      46.43       46.43 to 50.71
Nsa, Nsb 2/0.3 um, Nxa, Nxb 0.84/0.3 um                   1.89      43.40       43.40 to 49.06
Tails 24                                                  1.57      47.32       47.32 to 51.58
Tails 48                                                  1.48      47.33       47.33 to 51.65
Tails 24, pair devices 5                                  1.48      47.80       47.80 to 51.88
Tails 48, Nxa, Nxb 0.84/0.3 um                            1.50      44.67       44.67 to 50.19
Tails 48, Nsa, Nsb 2/0.3 um                               1.44      45.83       45.83 to 50.14
Tails 48, Poa, Pob 4                                      1.17      44.62       44.62 to 49.02
Tails 48, Poa, Pob 4, latch 2 and 5                       1.07      47.46       47.46 to 49.18
Tails 48, Poa, Pob 6, latch 2 and 5                       1.03      45.01       45.01 to 47.89
Tails 48, Poa, Pob 4, latch 3 and 7.5                     1.11      48.88       48.88 to 49.44
Tails 48, Poa, Pob 6, latch 3 and 7.5                     1.07      45.70       45.70 to 47.94
Tails 48, Poa, Pob 4, Pma, Pmb 3, latch 3 and 7.5         1.19      50.81       50.32 to 51.38
Tails 48, Poa, Pob 6, Pma, Pmb 3, latch 3 and 7.5         1.12      47.47       47.47 to 48.88
Tails 96, Poa, Pob 4, latch 3 and 7.5                     1.07      49.27       49.27 to 49.65
Tails 48, Poa, Pob 4, latch 3 and 7.5, Nd2, Ndd 4         1.11      49.66       49.66 to 50.07
The same with Nxa, Nxb 1, Pxa, Pxb 2.5                    1.08      48.53       48.53 to 49.69
The same with pair devices 4                              0.97      50.31       49.90 to 50.63
Tails 96, Poa, Pob 4, latch 3 and 7.5, Nd2, Ndd 4         1.07      50.04       49.88 to 50.42
========================================================= ========= =========== ==============

Wider mirror devices, or longer latch NMOS, raised the devices' gm/I or slowed the amplifier nodes
as much as they cut the offsets. Wider tails let the pairs carry more current once an input is
high, and a mirror output twice its diode raises the current that lifts the amplifier node. Larger
latch inverters cut the latch's offsets and let each latch node follow its amplifier sooner, which
also drew the corners together, since slow_cold lost most of its extra delay. Nd2 then centred the
duty. Pair devices of 4 um cut the sum to 0.97 points, but their gate load slowed the ring by
0.6 % at tt, and they were not taken. A mirror output three times its diode moved the duty down by
2.5 to 3.2 points and cut the sum by 0.04 points.

The change widens the tails from 12 to 96 um, Poa and Pob from 2 to 4 um, Nsa and Nsb from 1 to
3 um, Psa and Psb from 2.5 to 7.5 um, and Nd2 and Ndd from 3.5 to 4 um. The table gives the 30
seeded samples at each corner before and after it, as mean, standard deviation and range in
percent (``mcall_base``, ``mcall_final``). Runs of 1.5 us at slow_cold read 50.04 % for the nominal
cell and 46.88 and 52.18 % for the lowest and highest samples (``lmc_final``). The bench of
section 2 read 42.75 to 52.37 % at slow_cold over its 30 samples before the change, with 8 of the
60 values below 45 % (``build/runs/buffer_settled/mismatch_slow_cold``), and 46.65 to 52.34 % after
it (section 3).

============== ======================== ========================= ========================
Corner         Before, 800 MHz          After, 800 MHz            After, 600 MHz
============== ======================== ========================= ========================
tt             49.55, 1.24, 47.12-52.15 50.14, 0.83, 48.04-51.78  50.06, 0.76, 48.14-51.57
slow           51.42, 1.36, 48.77-54.00 50.30, 0.93, 47.99-52.16  50.17, 0.86, 48.04-51.89
fast           48.38, 1.04, 46.36-50.65 50.04, 0.71, 48.24-51.41  50.01, 0.66, 48.33-51.26
slow_cold      47.17, 2.03, 43.39-51.54 49.86, 1.15, 46.84-52.17  49.83, 1.00, 47.14-51.85
fast_hot       49.61, 0.91, 47.92-51.31 49.98, 0.66, 48.34-51.20  49.80, 0.62, 48.25-50.95
============== ======================== ========================= ========================

After the change the quadrature sum is 1.07 points at slow_cold and 0.78 at tt. The pair devices
(Nma 0.48, Npa 0.44 points), the mirror of amplifier a (Poa 0.43, Pma 0.33) and the ring's output
stages (xi3np 0.33, xi3pp 0.32) now set it. In the same decks the rise and fall at 800 MHz were
92.0 and 65.4 ps at slow_cold and 71.5 and 60.8 ps at tt, within a picosecond of the cell before,
and the power at tt and 800 MHz rose from 1.13 to 1.27 mW. The input capacitance on inp, as the
charge drawn over a 0 to 1 V swing at 800 MHz, rose from 7.67 to 8.07 fF at tt and from 6.90 to
7.24 fF at slow_cold (.ac at the common mode, 6.15 to 6.25 fF at tt). Bench ring at slow_cold
moved fmax from 1072.3 to 1070.9 MHz and the reach and hold margins by about 1 mV, and all its rows
held (``build/runs/buffer_design/ring_sc_before`` and ``ring_sc_after``).

The delay's sensitivity to vdd was measured on the buffer alone, driven by recorded ring outputs
with vreg and ib_buf ideal, from vdd 20 mV below to 20 mV above the corner. The rising edge moved
from -0.001 to -0.022 ps/mV at tt and from -0.032 to -0.065 ps/mV at slow_cold, and the falling
edge from -0.115 to -0.102 and from -0.194 to -0.177 ps/mV. The rising edge lost part of a
cancellation in the first driver stage, whose delay grows with vdd where lat_a rises slowly. Bench
ripple at slow_cold gave ripple_100mhz 32.43 ps before and 9.20 ps after, and ripple_5mhz 10.92 and
16.81 ps (``build/runs/buffer_design/ripple_sc_before`` and ``ripple_sc_after``). The buffer's own share went
from 0.94 to 1.28 ps at 100 MHz and from 1.54 to 1.70 ps at 5 MHz. The rest of both changes is in
the detector's share (31.36 to 7.76 ps and 6.23 to 11.81 ps), which the change reaches only
through the load on vreg, so the 100 MHz figure is not credited to the change. Both detector figures
were read with the current cut into cycles, whose error the ripple note, section 4.5, describes. A
trace at slow_cold with the tone at exactly 100 MHz gave 13.65 ps of open-loop offset modulation with
the buffer before the change and 13.52 ps after it (ripple attempts note, section 6).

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

The band line's two runs, about a quarter of a run, were at first left as they are. With steps of 18 and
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

Two other ways to a shorter run were tried on 2026-12-22. The first was not taken, and the second
was taken later, as below.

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

The band line at 24 and 40 ps and its period as the first reading (item 2) were taken on 2026-12-24
(commit afbde78), when the whole CI passed its two hours. Hand runs of the deck before and after at
tt, fast and fast_hot, six at once beside the whole CI, took 91, 83 and 80 s of CPU before and 74, 75
and 94 s after (schematic, ``build/runs/cost/ab_*``), about 4 % less in all. At fast_hot the first reading was
0.6 % off, and each frequency took two duty runs. Every duty moved by at most 0.011 points at tt,
fast, slow_cold and fast_hot (``build/runs/cost/bufnew_*`` against ``bufold_*`` and ``buffer_sc``);
slow was not run before the change. The saving
is small, and a band choice at the line's edge can differ from the finer line's, as above. The
time of the CI is set by the settling and ten-cycle runs (README, section 3).

A run of that deck took 11 to 14 s alone. The deck of section 2, with the counter and the detector
on the rail and the settled start, takes 21 to 28 s alone. ``signoff sim`` of one corner alone took
26.8 (tt), 21.1 (slow), 25.3 (fast), 23.9 (slow_cold) and 23.0 s (fast_hot), and hand runs of the
five slow_cold samples with the most transients (nine) took 24.8 to 27.7 s (2026-12-23, commit
536b6a0, ``build/runs/buffer_settled/alone``). In the whole run of commit 763d9ef a run took
1.17 minutes on average and 2.26 at the longest beside the other benches, so the bench's limit is
7 minutes. Beside two other runs of the same bench, 31 runs of a corner took
4.9 to 6.4 minutes on three cores.

6 Settled start
---------------

A start from the operating point leaves two slow states behind. The regulator sits at the
operating point's load, and the oscillating ring, dividers, detector and buffer draw about
0.19 mA more from vreg (slow_cold, 800 MHz). An open band switch leaves its capacitor's lower
plate on the switch's leakage alone, and the operating point puts every plate at 0 V. The plates
on ring nodes that are high at the kick then swing about 0.7 V below vss, and the switch's leakage
lifts them only slowly. Both lengthen the ring's period and move the duty, the plates by far the
more.

Hand runs of 1.5 us at slow_cold, band 1 and vctrl 0.7965 V, with the counter and the detector on
the rail and no settled start, showed both (``build/runs/buffer_settled/development/hand``, cells
of commit 67180c3). vreg fell by 11 mV to 1.4120 V at 68 ns as the oscillating load came on
(0.954 against 0.763 mA at the operating point) and was back within 1 mV of 1.4237 V by 0.7 us.
nref, pcas, vref and ib_buf stayed within 1 mV. The duty read 47.36 % in the deck's window and
47.33 % over 1.3 to 1.5 us, and the ring 799.7 and 802.3 MHz (``long_sc.sp``). With the load step
placed in the operating point (0.191 mA, ``long_sc_ie.sp``), vreg stayed within 0.2 mV of
1.4235 V, but the duty still fell from 47.48 to 47.33 % and the ring rose from 800.2 to 802.3 MHz.
In that run the plates on p2, n1 and outn dipped to -0.73 V at first and still reached -0.42 V
after 1.5 us, while those on p1, outp and n2 sat at -12 mV from the start (``long_caps.sp``). A
run of kc_loop itself, with the pump and the filter, preset held, pump off, band 1 and no trim,
read 47.31 % at 806.2 MHz over 1.3 to 1.5 us from the same kind of start (``loopwire_sc.sp``), so
the bench's loads match the loop's.

The table compares the deck's duty at 800 MHz with runs of 1.5 us at the band, vctrl and rail load
of the same deck run, read over 1.3 to 1.5 us. "Settled" starts as the deck does, and "plain"
starts from the operating point with neither Iload nor the plate law, as the deck did before.
The runs are hand runs on the schematic of commit 536b6a0, whose buffer is the cell before the
change of section 4, on 2026-12-23. They start from the headers of the ``signoff sim`` runs in
``build/runs/buffer_settled`` (``nominal``, ``mismatch_slow_cold`` and ``mismatch_fast_hot``), and
they and their windowed figures are in ``long`` there (``long/summary.txt``).

============================= ============ ============ ============ ============================
Run                           Deck (%)     Settled (%)  Plain (%)    Plates' lowest, settled and
                                                                     plain (mV)
============================= ============ ============ ============ ============================
slow_cold                     46.945       46.933       47.387       -34 to -47, -398
slow_cold sample 14           42.754       42.737       43.204       -34 to -47, -403
slow_cold sample 1            43.157       43.146       not run      -34 to -47
fast_hot                      49.524       49.526       49.599       -49 to -74, -202
fast_hot sample 1             48.070       48.074       not run      -49 to -74
============================= ============ ============ ============ ============================

The settled start reads within 0.02 points of its own run at 1.3 to 1.5 us, and its ring frequency
within 0.04 %. The plain runs end 0.44 to 0.45 points (slow_cold) and 0.08 points (fast_hot)
above the settled ones, because their plates have not settled after 1.5 us. No plain run was long
enough for the switches' own leakage to settle the plates, which takes far longer than any
transient here. The plates' steady level is therefore the law's, and the duty depends little on
it. Shifting the law's level by -30 and +30 mV read 46.947 and 46.941 % against 46.945 % at
slow_cold, and releasing the plates at 3 or 5 cycles in place of 4 read 46.948 and 46.944 %
(``long/sc_law_*``, ``long/sc_rel*``).

The law's first version drew 10 uA on every plate. Its reverse current moved the smallest plates
by up to about 1 V a cycle, so they froze wherever the release found them, down to -0.30 V for
cp11 at slow_cold. A law in step with each plate's capacitor (0.2 uA times 2^k) left every plate
at -25 to -65 mV, and moved the duty by 0.011 points. With 0.05, 0.2, 0.5 and 1 uA for the unit
plate the duty read 46.962, 46.937, 46.932 and 46.927 %, so the weakest law had not settled the
plates in 4 cycles (``development/clamp2``, runs c, b, d and e, from the headers of the first
law's runs in ``development/first_law_runs``). Iload need not be exact. It lay 35 % above the
duty run's own measured load (225 against 167 uA) in an early fast_hot run, and moved the duty
by 0.016 points against a run at the measured load (``development/long_early/fh_nom_*``). In the
nominal runs of ``build/runs/buffer_settled`` it lies within 1 % of the measured load at slow_cold
and 10 % at fast_hot.

On the same cell, the deck of section 2 reads the duty at 800 MHz lower than the deck before it
by 0.26 (tt), 0.35 (slow), 0.08 (fast), 0.44 (slow_cold) and 0.11 points (fast_hot), against the
figures of section 5's table. The counter and the detector also move the kit's mismatch draws
from one sample to another, because the draws follow the order of the devices. The deck before
this change read 44.95 to 49.90 % at slow_cold and 800 MHz under mismatch on the same seeds, with
a standard deviation of 1.31 points (``development/oldmm``). The deck of section 2 with a plain
start, and with 31 and 37 fF on up and rst, read 43.17 to 52.19 % on the present draws, with a
standard deviation of 2.04 points, and 0.32 to 0.59 points above the settled start sample for
sample (``development/plainmm``).

The bench's figures for the cell of commit 67180c3, as it stood before the change of section 4,
are in ``nominal`` and ``mismatch_CORNER`` of ``build/runs/buffer_settled`` (``signoff sim`` on
2026-12-23, commit 536b6a0, schematic). The table gives the nominal duty at 800 MHz, the range of
the 60 mismatch values, the standard deviation at 600 and 800 MHz and the worst sample.

========== =============== ================ ================ ==============================
Corner     Nominal, 800    Duty range (%)   Std. dev. (%)    Worst sample
           MHz (%)
========== =============== ================ ================ ==============================
tt         49.46           47.18 to 52.65   1.07 / 1.26      47.18 % (800 MHz, 1)
slow       51.19           48.72 to 54.66   1.19 / 1.41      54.66 % (800 MHz, 10)
fast       48.36           46.49 to 51.45   0.93 / 1.08      46.49 % (800 MHz, 14)
slow_cold  46.94           42.75 to 52.37   1.67 / 2.03      42.75 % (800 MHz, 14)
fast_hot   49.52           48.07 to 51.63   0.79 / 0.91      48.07 % (800 MHz, 1)
========== =============== ================ ================ ==============================

At slow_cold 8 of the 60 values lay below 45 %, samples 1, 7, 14, 16, 20 and 29 at 800 MHz (43.16
to 44.86 %) and samples 1 and 14 at 600 MHz (44.75 and 44.47 %), so duty_mismatch missed there.
The other corners met it.

The settled start costs time. The counter and the detector raise the time of each Newton iteration
by about 40 % (0.68 against 0.48 ms at slow_cold), and left to the operating point their dynamic
nodes took 3510 iterations for a plain operating point and 2231 for a transient's, against 719
with the deck's initial levels. The law's sources cost no measurable time.
