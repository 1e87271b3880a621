kc_ring
=======

1 Design
--------

kc_ring is a three-stage pseudo-differential ring on vreg. Each stage is a pair of lvt inverters and a
cross-coupled pair of 0.15 strength that holds the two halves in antiphase. The inverter NMOS are
0.22 um long, 1.5 times the minimum, as a compromise between flicker noise and the speed that the slow
corner needs from the available headroom. The stages run from a virtual rail, vring, that is decoupled
by 2 pF of MOS capacitance and fed by a current, so the ring is current-controlled and its outputs swing
from vss to vring.

The current comes from a pfet_01v8_lvt mirror of ratio 7.5 with an output cascode. Both output devices
are 1800 um wide, the mirror at L = 0.8 um and the cascode at L = 1.2 um, so that the pair stays in
saturation with the 0.42 V that a 1.43 V rail leaves above vring at the slow corners. The cascode gate
comes from a narrow lvt diode on vreg through about 0.8 MOhm, and a MOS capacitor and the cascode
gates hold it to vreg.

The mirror input carries two currents. The fixed share, about 60 % at vmid, is an NMOS copy (22 units of
2/4) of ib_ring, a reference current that kc_bias sources from vdd into an NMOS diode in this cell. The
diode's gate reaches the copies through about 0.8 MOhm and 7 pF, a corner near 30 kHz that keeps bias
noise, the resistor's own noise and supply ripple out of the ring current (section 9). The other share
is the VCR, seven lvt NMOS units of 1.4/1 over one 2.9 kOhm res_high_po, driven by vctrl. Its
degeneration is light on purpose. The convex current of a lightly degenerated VCR cancels the concave
frequency against current of the ring, and a strongly degenerated VCR gave 6 to 7 % of gain spread
(section 7). kc_bias holds one VCR unit over seven of the same resistors at the unit's current at vmid,
so vmid tracks the VCR over PVT.

While preset is high, through the soft start and the calibration, two minimum lvt NMOS switches (xsf,
xsc) short xrf and xrc, so nref and pcas follow their diodes within some tens of nanoseconds (an
estimate from the switch sizes and the filters' capacitance). Both
filters start from zero at enable, and through 0.8 MOhm they would settle only about 25 us later,
after the band search has counted the ring (section 11). No DC current flows in either resistor, so
the switches open without a step when the loop closes. The charge of their channels and overlaps
moves nref and pcas by under 0.1 mV (an estimate from the sizes, not a run).

ib_ring and the replica current are one mix of references: two units of the pump reference (vdd/6 over
res_high_po) and about a sixth as much from the beta multiplier. The mix sets the temperature slope of the
ring current, which must make up for the ring itself running about 12 % slower when hot at a fixed
current.

Each of the six ring nodes carries a five-bit binary bank of MIM capacitors (10 fF unit) switched to vss
by nfet_01v8 switches of 0.5 um per unit, with the gates driven directly by the 1.8 V band bits. A higher
code adds capacitance. Every internal net carries a wire estimate, 6 fF on each ring node, 1 fF on each
capacitor bottom plate and 10 fF on the ib_ring route.

2 Ports
-------

The ports are listed below. ib_ring and preset are appended after the ports of the Kohlinkclock
architecture, section 3.

============= ========= ==========================================================================
Port          Direction Level or load
============= ========= ==========================================================================
vreg, vss     supply    1.5 V, 0.87 mA at vmid at tt (1.57 mW counted at vdd)
vctrl         in        vmid ± 0.25 V, gates of seven lvt NMOS 1.4/1, about 60 fF (estimate)
band4..band0  in        1.8 V logic, band0 the LSB, a higher code lowers the frequency
outp, outn    out       vss to vring (0.95 to 1.01 V at vmid over the corners), common mode 0.47 to 0.49 V
ib_ring       in        2.9 to 4.4 uA sourced by kc_bias, into an NMOS diode of 2/4
preset        in        1.8 V logic, high through soft start and calibration, gates of two lvt NMOS
                        0.42/0.15
============= ========= ==========================================================================

The mirror's gate node carries about 6.7 pF and the input diode's transconductance is about 1.4 mS at
tt, so vctrl reaches the ring current through a pole near 30 MHz (an estimate from the sizes, not a run).

3 Bench
-------

``benches/ring.py`` (bench ring) runs at one corner. The ring runs from kc_regulator (enabled, ss 11,
biased by kc_bias), and its outputs drive kc_prescaler and kc_buffer, whose output carries 200 fF. vmid
comes from kc_bias at psel 00. Every point is a transient that starts from a kick and measures at least
three periods after 4 ns of settling, with trap integration, the KLU solver and about 50 steps a cycle.
Points are run in batches, one ngspice deck each, and after the first batch each point's time step and
length come from a fit of 1/f against the band code, within 1.15 either way. A guessed point runs for
3.7 cycles at its lowest frequency after the settling time, which holds four rising crossings for a ring
up to 6 % slower than its guess, and a point with fewer crossings is run again without its guess.

The kick holds the first stage's outputs apart in the operating point, which leaves the prescaler's
dynamic nodes without a DC path, so each point's operating point took about 700 iterations of gmin
stepping. Each temperature's first batch is therefore preceded by one such operating point, whose node
voltages become nodesets in every later deck of that temperature. Started from them the operating point
takes about 50 iterations and reaches the same state (the largest node difference is 11 uV, on a
floating node of the prescaler's stack).

The bench runs the steps below.

1. vmid and the preset steps from kc_bias (operating point).
2. Every band at vmid ± 0.25 V, for fmin, fmax and the smallest overlap of adjacent bands.
3. For each of 600, 700 and 800 MHz, the bands whose window spans it at vmid as well, and the reach
   margin from the best of them, interpolated through vmid - 0.25, vmid and vmid + 0.25 V.
4. The gain over vmid ± 0.15 V in the band for 800 MHz, and its linearity, the largest departure of the
   local gain of a quadratic fit through five points from the mean gain.
5. The rail sensitivity, the frequency change for ± 50 mV on an ideal rail at 5/6 of vdd, in the same
   band at vmid.
6. Band hold. At -40 and 125 °C, with the corner's process and supply, the sequencer's band search of
   kohlinkclock.calibration finds the band for each N at that temperature's vmid. Each band is then held
   at the other temperature, and drift_margin_mv is the least distance of the needed vctrl from the edge
   of vmid ± 0.25 V there, over both directions and the three targets. A search that ends outside its
   count window has found no band, and its case counts as no margin. The three searches run side by
   side, one deck per search step, and a corner whose own temperature is one of the two ends reuses its
   tuning runs.

``--bands-only N`` runs ``find_band``, the sequencer's whole calibration for one N, as the loop bench
uses it. A corner takes 96 to 118 points. Run times are given in section 10.

4 Measured figures
------------------

The table holds the schematic figures of the ring bench at each corner, from ``signoff sim
build/cfg/ring.toml ring --corner C`` (the same bench and configuration as sign-off), against the ring
budget of the Kohlinkclock architecture, section 4. Figures that miss their budget are marked.

=============================== =========== =========== =========== =========== =========== ==========================
Figure                          tt          slow        fast        slow_cold   fast_hot    Budget
=============================== =========== =========== =========== =========== =========== ==========================
fmin (MHz)                      263.0       199.5       355.6       171.9       349.8       at most 570 (540 at fast)
fmax (MHz)                      1239.2      977.9       1554.5      1072.0      1260.6      at least 840 (880 at slow)
smallest band overlap (MHz)     102.3       69.5        146.8       83.4        109.6       at least 5
reach margin (mV)               216         205         229         212         223         at least 50 (150 planned)
drift margin (mV)               128         104         141         104         178         at least 50
band for 800 MHz                4           1           10          1           7
gain at vmid (MHz/V)            571         497         594         680         474         400 to 700
gain linearity (%)              1.8         0.8         1.5         6.3 m       2.8         within ± 3
rail sensitivity (MHz/V)        34.0        36.4        34.4        47.7 m      37.6        at most 40
ring current at vmid (mA)       0.870       0.739       1.042       0.667       1.044
ring power at vdd (mW)          1.57        1.26        1.97        1.14        1.78        3.1 at tt
vmid (V)                        0.777       0.751       0.797       0.803       0.738       0.7 to 0.9
vmid at -40 / 125 °C (V)        0.798/0.751 0.803/0.751 0.797/0.759 0.803/0.751 0.777/0.738
vreg (V)                        1.505       1.432       1.578       1.428       1.434
vring at vmid (V)               0.996       1.001       0.983       1.009       0.954
points                          118         96          108         96          104
minutes (three corners at once) 10.1        6.9         9.7         5.5         7.4         6.7 (a third of 20)
=============================== =========== =========== =========== =========== =========== ==========================

A figure marked m misses its budget. Every search of section 5 ended inside its count window.

The per-band tables are in ``build/runs/ring/C/tuning.csv`` after a run, and the tuning plots are
``doc/plots/ring_tuning_C.png`` (``benches/ring.py --corner C --plot``, the same circuit).

5 Band hold over temperature
----------------------------

The band found by the sequencer's search at one end of the temperature range holds every target at the
other end with at least 104 mV to the window's edge at every process and supply. The table gives the
margin of each case in mV, from the runs of section 4, with the band that the search chose in
parentheses. slow and slow_cold share their process and supply, so their cases are the same runs in
substance.

============================= =========== =========== =========== =========== ===========
Case                          tt          slow        fast        slow_cold   fast_hot
============================= =========== =========== =========== =========== ===========
-40 °C, then 125 °C, 600 MHz  196 (9)     147 (4)     224 (17)    147 (4)     223 (15)
-40 °C, then 125 °C, 700 MHz  224 (6)     180 (2)     224 (13)    180 (2)     233 (11)
-40 °C, then 125 °C, 800 MHz  219 (4)     221 (1)     232 (9)     221 (1)     233 (7)
125 °C, then -40 °C, 600 MHz  204 (9)     184 (4)     210 (17)    184 (4)     221 (15)
125 °C, then -40 °C, 700 MHz  200 (6)     179 (2)     179 (12)    179 (2)     182 (10)
125 °C, then -40 °C, 800 MHz  128 (3)     104 (0)     141 (8)     104 (0)     178 (7)
============================= =========== =========== =========== =========== ===========

At a fixed current the first cut's ring ran 9 % (band 20) to 18 % (band 0) slower at 125 °C than at
-40 °C (tt, an exploration run with an ideal current), because the bands with more MIM capacitance
depend less on the devices. The mixed reference raises the ring current with temperature by about as
much as the middle bands need, so the slow bands end a few percent fast and the fast bands a few percent
slow when hot. The least margin is always the 800 MHz band found hot and held cold. vmid moves by 40 to
55 mV over the range, and the window moves with it.

6 Budgets missed
----------------

Two budgets are missed at the slow-cold crossing alone: the rail sensitivity (47.7 MHz/V against 40)
and the gain linearity (6.3 % against ± 3 %). Both come from the headroom left to the mirror there.
The ss PMOS are at their highest threshold at -40 °C, and the narrow diode that biases the cascode then
leaves only about 0.11 V across the mirror output, which sits at the edge of triode. A wider drop for the
mirror output takes it from the cascode, which at the fast-hot crossing already sits at 39 MHz/V. The
attempts are recorded in section 8.

The linearity at slow_cold is convex, because the VCR runs near its threshold at vmid - 0.15 V in ss at
-40 °C, and the compressed mirror output adds to it. The gain there is 681 MHz/V, inside the 400 to 700 MHz/V that the trim table covers, so the
calibration still finds a code, but the trim rule sees a gain that is a few percent off the local gain at
lock.

The ring's phase noise is taken up in section 9.

7 Design failures met
---------------------

The first reference used pfet_01v8 mirror devices. Their threshold near 1 V left the multiplier at a
stable state of 0.15 uA. pfet_01v8_lvt devices fixed it.

The VCR alone gave the right range but about three times the gain, because vmid sits only a few tenths
of a volt above its threshold. A fixed share of the mirror input brought the gain to the budget.

A first mirror of 240/0.5 with a cascode biased from a narrow diode left the output at 0.14 V of drop, in
triode, and gave 380 MHz/V of rail sensitivity. The first cut then used 1000/0.35 devices and a fixed
share from a beta multiplier inside the cell on vreg, and still gave 194, 482 and 143 MHz/V at tt, slow
and fast, with 1.1 to 1.2 V of vring leaving 0.23 to 0.45 V of headroom. That reference also rose by
about 54 % over temperature, so a band found at -40 °C did not reach 800 MHz at 125 °C, and one found at
125 °C needed vctrl 88 mV above the window at -40 °C (tt). The fix was the ib_ring port with a mixed
reference from kc_bias, a weaker latch and shorter inverter NMOS (1.5x instead of 2x minimum), which
lower vring by about 0.1 V for the same frequency, and a ring current of about 0.87 mA instead of 1.36 mA
at tt.

A strongly degenerated VCR (3/0.5 units over 5 kOhm) made the gain nearly independent of temperature
but left the ring's own concave curve uncorrected: 5.7 to 7.3 % of gain spread at tt, slow and
fast_hot. The lightly degenerated 1.4/1 units over 2.9 kOhm brought it to 0.8 to 2.7 % at four corners.

During the trials one replica netlist kept three of its four resistors at the old length, so vmid did
not belong to the VCR it was meant to copy, and the temperature figures of those trials were wrong. The
replica's resistor chain is now written from the same unit as the ring's resistor.

With the ring slowed to about 170 MHz in band 31 at slow_cold, the bench's fixed time window held fewer
than four periods and the point failed as not oscillating. The window is now five periods of the lowest
frequency that the band can reach over the corners, or 4.5 periods of a guess from earlier points.

The kit's MIM model takes its value from w and l only, so the bank is sized by geometry, not by mult.

Calibration from power-up counted a ring whose bias was still settling. nref and pcas start from zero
at enable with the rest of the bias and reach their levels only through the 0.8 MOhm of xrf and xrc,
and pcas also rises with vreg through xcbc and the cascode's gate. In the first band trial the ring
ran at 41.6 % of its settled frequency at tt and 10.1 % at slow_cold, and in the check count at 94.7
and 91.3 % (start-up bench, section 11, on the cell without the switches). The band search and gain
count then saw a ring still speeding up. The fix is the pair of preset-gated switches of section 1,
which leave the filters in place for the closed loop.

8 Rail sensitivity attempts
---------------------------

The rail sensitivity budget of 40 MHz/V is met at tt, slow, fast and fast_hot and missed at slow_cold.
Each attempt below was a trial netlist of this cell, run at the corners named with the bench's own
± 50 mV step on an ideal rail, in bands 0 to 8 near vmid (exploration runs in ``build/runs/ring/trial``,
schematic). The last row is the design of section 4, from the ring bench.

=== ======================================================================== ==============================
No. Change                                                                   Rail sensitivity (MHz/V)
=== ======================================================================== ==============================
1   ib_ring from kc_bias, mirror 1320/0.8 with cascode, ring current 0.85 mA  36 to 43 (tt), 41 to 50 (slow)
2   Narrower cascode bias diode (1.2, 1.0 and 0.9 um) for more mirror drop    42 to 56 (slow), 125 to 154 at 0.9 um
3   Weaker latch, 0.22 um inverter NMOS, 1920/0.8 devices, cascode L = 1.2    26 to 30 (slow), 45 to 54 (fast_hot)
4   Mirror L = 1.0, cascode L = 1.6                                           24 to 29 (slow), 34 to 42 (fast, fast_hot)
5   Cascode biased by a replica of itself with 48 kOhm and 81 kOhm of drop    42 to 50 (slow_cold), 39 to 46 (fast_hot)
6   Design of section 4 (1800/0.8 and 1800/1.2, 1.2/1 bias diode)             34.0 to 37.6, 47.7 at slow_cold
=== ======================================================================== ==============================

The remaining share is the output resistance of the cascoded PMOS source at the 0.42 V that the slow
and fast-hot corners leave above vring. Attempts 2 and 5 show the trade: a larger drop across the mirror
output helps slow_cold and hurts fast_hot by about as much. Meeting 40 MHz/V at both crossings needs
either about 0.1 V more headroom (a lower vring at the same frequency) or a regulated cascode whose gate
is driven by an amplifier.

9 Ring current noise
--------------------

The loop model (model note, section 6.1) found that noise on the current feeding the ring set
most of the PLL's jitter, 16.9 of 18.2 ps at slow. That noise came through the fixed share. With about
0.2 MOhm and 2 pF on nref the filter's corner sat near 350 kHz, so the thermal noise of xrf and the
noise of xrd and kc_bias passed at 1 MHz, where the loop removes little of it. The cascode bias added
the noise of xcbn and xcbp, which reached the cascode gates through the diode alone.

The fix has two parts, and it leaves every DC current and voltage of the cell as it was, because no
DC current flows in either resistor.

1. xrf is four times longer (0.80 MOhm at tt, an op run) and xcf is a 40/20 MOS capacitor, so nref
   carries 6.9 pF with the gates (an AC run at tt) and its corner falls near 30 kHz.
2. xrc, another 0.80 MOhm res_high_po, now sits between the cascode bias diode (node pcasd) and the
   cascode gates (pcas). pcas carries 5.9 pF (the same AC run), so its corner falls near 35 kHz.

The cell gains about 700 um2 of MOS capacitor, 0.35/600 of res_high_po on xrf and the 0.35/800 of xrc.

9.1 Attempts
^^^^^^^^^^^^

Each attempt below was a trial netlist of this cell in the model's rail current run (ring nodes held
at the rail, current noise into the rail, band 0, vctrl 0.661 V, rail 1.434 V, slow), by hand, with a
per-device listing of the noise at 1 and 3 MHz (runs in ``build/runs/ringnoise``, schematic). The
table gives the rail current's noise density and its DC value.

=== ================================================================ ========= ========= ==========
No. Change                                                           1 MHz     3 MHz     DC current
                                                                     (pA/√Hz)  (pA/√Hz)  (uA)
=== ================================================================ ========= ========= ==========
1   Design of section 4                                              102       45        576.5
2   xrf 0.35/800, xcf 40/20                                          51        37        576.5
3   2, and 0.2 MOhm between the cascode bias diode and pcas          38        34        576.5
4   3 with 0.8 MOhm there (the design)                               37        34        576.5
5   3, and the reference units 1/8 instead of 2/4 (xfix 22/8)        30        28        593.9
6   3, and the units 1/12                                            29        27        580.4
7   4, and the units 2/12                                            30        29        560.9
8   4, and the units 2/16                                            29        28        556.0
=== ================================================================ ========= ========= ==========

In the design the filtered sources (xrf, xrc, xrd, xcbn, xcbp and kc_bias) give together less than 10
pA/√Hz at 1 MHz. What remains is the channel noise of the devices that carry the ring current
themselves: xfix (26 pA/√Hz), the mirror input xmin (21), the mirror output xmout (9) and the VCR (about
9 with its resistor). Longer reference units (attempts 5 to 8) lower the noise of xfix by 35 to 50 %,
but they raise nref by 0.2 to 0.46 V and move the ring current by 0.7 to 3.6 % at slow, through the
different drain voltages of xrd and xfix, so they would move the bands and the hold margins. They were
not adopted.

9.2 Figures
^^^^^^^^^^^

The table gives the jitter by source for N = 12, the N with the least margin at each corner, from
``signoff sim signoff/kohlinkclock.toml model --corner C`` (model, parameters from schematic block
runs). The figures before the fix come from the same bench by hand (``benches/model.py``) on the same
netlist of the other cells with this cell as in section 4, so the two columns differ in this cell
alone.

========================= ============== ============== ==============
Source (ps)               tt             slow           slow_cold
========================= ============== ============== ==============
ring current, before      15.1           16.8           21.2
ring current, after       5.5            6.7            7.2
ring nodes                2.1            2.7            2.6
pump                      6.3            5.9            9.1
filter                    1.8            2.1            2.1
regulator                 0.4            0.4            0.6
total, before             16.6           18.2           23.3
total, after              8.8            9.6            12.1
========================= ============== ============== ==============

The ring's L(1 MHz) in the same runs, at 800 MHz, moved from -85.3, -85.7 and -83.8 dBc/Hz to -95.3,
-94.0 and -93.9 dBc/Hz at tt, slow and slow_cold. The current's share is now -95.9, -94.6 and
-94.5 dBc/Hz, and the nodes' share is unchanged. The budget of -97 dBc/Hz at 600 MHz is still missed
at 800 MHz, and the model reads no 600 MHz figure. Row jitter (15 ps) is now met at the three corners,
and the stretch row (12 ps) at tt and slow but not at slow_cold (12.1 ps), where the pump leads. At fast
and fast_hot only the new design was run: 8.1 and 6.7 ps in all, of which the ring current gives 4.6
and 4.4 ps (14.7 and 12.6 ps in all in the model note, section 3, with older netlists of the other
cells).

The ring bench (``signoff sim signoff/kohlinkclock.toml ring --corner C``) was run again at all five
corners. Every figure of sections 4 and 5 came out within 0.4 % of its value there, the drift margins
0.03 to 0.05 mV lower, as expected with an unchanged DC operating point. The tables stand, apart from
one case that now rounds down: fast, 125 °C then -40 °C at 600 MHz, 209.4 mV against 209.5. Rows
ring_fmin, ring_fmax, ring_overlap, ring_reach and band_hold stay met, and the rail sensitivity at
slow_cold stays at 47.7 MHz/V.

The ring current's term is still above the nodes' term at every corner. It is now the channel noise
of xfix, xmin and xmout (section 9.1), which no filter on the reference reaches. Lowering it further
needs longer reference units with the DC shift of attempts 5 to 8 put back, or a mirror with less
transconductance for its current, which the headroom at slow_cold does not leave room for. Neither was
run through the benches.

10 Run time
-----------

Three changes of 2026-12-22 make the bench cheaper without changing what it measures: the nodesets
from one operating point a temperature (section 3), the KLU solver, and guessed points that run 3.7
cycles at their lowest frequency in place of 4.5. The reach points of the three targets also share
one deck. The table compares the bench before and after them, both by ``signoff sim`` of bench ring
on the schematic, except the slow_cold run before, which ran the same script by hand from the
previous commit's files with the same header and cells. The tt run before started on a nearly idle
machine, and the others shared the 8 cores with about ten other simulations (load average 10 to 12),
so the CPU times carry some tens of percent of noise.

=============================== ============= ============= ============= =============
Figure                          tt, before    tt, after     slow_cold,    slow_cold,
                                                            before        after
=============================== ============= ============= ============= =============
fmin (MHz)                      262.973       262.970       171.946       171.939
fmax (MHz)                      1239.24       1239.48       1072.02       1072.27
smallest band overlap (MHz)     102.337       102.336       83.395        83.397
reach margin (mV)               216.27        215.90        211.91        212.23
drift margin (mV)               195.54        195.96        204.65        205.47
gain at vmid (MHz/V)            570.90        570.52        680.30        679.97
rail sensitivity (MHz/V)        33.97         33.96         48.08         47.88
points                          117           117           96            96
CPU time (s)                    168           123           124           91
wall time (min)                 2.95          2.38          2.54          1.95
=============================== ============= ============= ============= =============

The run folders are ``build/runs/decks_speed/ring_before_tt``, ``ring_after1_tt``,
``ring_before_slow_cold`` and ``ring_after1_slow_cold``. Frequencies moved by at most 0.02 %, and the
margins by under 1 mV. A point read 4 ns after its kick still runs 0.01 to 0.1 % away from its
settled frequency (a 60 ns probe at band 16, vmid, tt), so these moves lie inside the bench's own
resolution. In both runs after the change no point was run again, and no operating point after the
first of each temperature needed gmin stepping.

A 12-point deck at tt (bands 0, 7, 16 and 31 at vmid and vmid ± 0.25 V, without guesses) read the
same frequencies to 1e-6 with the previous code and with the nodesets, in 29.4 s of CPU before and
24.7 s with the nodesets and KLU (22.5 s with the nodesets alone, so KLU gained nothing measurable on
this loaded machine; ``build/runs/decks_speed/ring_check``). The edges batch of 64 points now takes
about 1 s a point, of which the operating point is about 0.05 s.

11 Start-up
-----------

The start-up bench (``benches/startup.sp``, bench startup) follows the power-up of the datasheet,
section 5.1: en and preset rise together with psel 00, ss steps every 128 reference cycles, and the
calibration counts in five band trials, the check count and the two gain counts. The band is the one
nearest 800 MHz at vmid, found with the bias settled, and it stays fixed. The loads are those of the
ring bench, and vctrl follows vpreset.

A transient over all 38.7 us of ring cycles would take hours a corner, so the bench runs in two
parts. A trajectory run from enable holds the ring at its balance point, every stage's input tied to
its output and each pair to its twin through 1 Ohm, so that nothing switches while the mirror current
flows. vring is held at the running ring's mean level in proportion to vreg, and the prescaler is
off. The means of nref, pcas, vreg and vpreset over each count window then set a short oscillating
run, which starts nref and pcas at those means. Their filters hold them for the 40 ns of the run.
The tied ring loads the rail less than the running one, so the rail and pcas lose the trajectory
run's offset at its end. The settled reference is the same short run from the operating point, at
the window's psel. A band trial or the check count resolves one count in 64 and a gain count one in
256, which give the limits of 1.5 and 0.39 %.

The table gives the largest departure from the settled frequency after the change, from runs of
``signoff sim`` on the schematic (2026-12-23, ``build/runs/ringfix/startup_*``).

=========== ====== ================ ================ ========================
Corner      Band   Settled (MHz)    Band counts (%)  Gain counts (%)
=========== ====== ================ ================ ========================
tt          5      781.5            0.011            0.0017
slow        1      793.5            0.078            0.0060
fast        10     800.6            0.0031           0.00026
slow_cold   2      800.6            0.091            0.0077
fast_hot    7      809.6            0.0052           0.0026
=========== ====== ================ ================ ========================

Without the switches the same bench gave 58.4 % at tt and 89.9 % at slow_cold in the first band
trial, 5.3 and 8.7 % in the check count, and 2.2 and 3.8 % in the gain counts (development runs
``build/dev/startup/v2_unmended_tt`` and ``v2_unmended_slow_cold``). A first version of the bench
held nref and pcas at the window means through 1 Ohm for the whole short run. That removed their
coupling to vreg and the ring at the ring's frequency, and with the switches in place it read 12.6
to 12.9 % slow in every window at slow_cold, where nref and pcas sat within 8 mV of their settled
levels. The short runs now only start from those levels.

The two parts were checked against a transient of the whole power-up on every ring cycle, on the cell
without the switches, in band 4 at tt and band 1 at slow_cold (``build/dev/startup/full_before_*``,
about two hours each, and ``val_tt_b4``, ``val_slow_cold_b1`` for the bench in the same bands). The
table gives the ring's mean frequency in each window in MHz.

================== ========== ========== ========== ==========
Window             tt, whole  tt, bench  slow_cold, slow_cold,
                                         whole      bench
================== ========== ========== ========== ==========
First band trial        332.8      344.9       66.8       89.8
Second band trial       519.4      524.7      286.0      300.2
Third band trial        638.9      642.7      494.9      513.4
Fourth band trial       710.5      713.9      623.8      664.0
Fifth band trial        753.1      757.1      697.8      753.8
Check count             778.7      783.4      741.1      804.2
================== ========== ========== ========== ==========

The bench follows the whole run within 3.6 % at tt. At slow_cold it reads 34 % high in the first
trial, where the ring runs at a tenth of its speed, and 4 to 9 % high after it. Its short runs start the band plates and the rail from
the operating point, so their frequencies are not those of a ring that has run for microseconds, and
the band it picks can differ from calibration's by one. Each row compares two short runs that share
that start.

The deck's known-answer tests (``tests/test_startup_bench.py``) run it around behavioural cells whose
window errors follow in closed form. They do not reach the rail offset, because the stand-in rail is
ideal, nor a swap of psel between the two gain windows, which the stand-in's vctrl offset cancels.
