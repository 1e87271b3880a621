.. ------------------------------------------------------------------------------
.. kc_regulator.rst  Regulator design note
.. ------------------------------------------------------------------------------

kc_regulator
============

1 Design
--------

kc_regulator makes vreg = vref*5/3 = vdd*5/6 (1.5 V at 1.8 V) from vdd with a
PMOS pass device (pfet_01v8, W = 860 um in 20 fingers, L = 0.25 um). A
five-transistor error amplifier with an NMOS pair and a PMOS mirror to vdd
drives the pass gate directly. Its 20 uA tail is mirrored from the 10 uA
diode that ib_reg feeds, at a ratio of two. The pair (40/1) runs at a gm/ID
of about 22, and the mirror devices (10/1) keep the current density of the
earlier 20/1 devices at 20 uA, so the amplifier's balanced output still sits
close to the pass gate voltage and the systematic error stays below 4 mV.

The loop has two integrators. The first is the output capacitor, because the
real load is a current sink (the ring behind its cascoded mirror) and adds no
conductance. The second is Ccomp, a 21 pF pfet_01v8_lvt capacitor from the
amplifier's output to vdd, reached through Rcomp (7.2 kOhm of res_high_po).
Rcomp and Ccomp put a zero near 1.1 MHz. The pass device's own gate
capacitance (1.2 pF) against Rcomp sets the next pole near 18 MHz, and the
crossover moves between 2.1 and 11 MHz as the load and corner change. The
pass device is short so that its gate capacitance is small enough for that
pole with a large Rcomp, which the 20 uA tail needs to move the gate. A
1 pF MIM capacitor (Cff) across the upper feedback resistors keeps the
pair's gate capacitance from adding a pole near the crossover. Ccomp returns
to vdd, so the pass gate follows supply ripple through it and through the
pass device's gate-source capacitance. Supply rejection above the crossover
is then passive, from the pass device's output resistance against the
output capacitance, as planned for DR-03.

The feedback divider is five equal res_high_po units of 150 kOhm (two above
the tap), 2 uA in all. The output capacitance is 88 MIM units of 30 x 30 um
(160 pF, about 80000 um2) over a 380 pF NMOS decoupling array, with Ccomp in
the same footprint. Each MIM unit is a separate instance because ngspice
ignores mult= on sky130_fd_pr__cap_mim_m3_1.

Soft start selects the amplifier's reference input (refin) through a
two-level tree of transmission gates. Code 11 takes vref itself. Codes 00,
01 and 10 take taps at 9/24, 10/24 and 11/24 of vdd from a 1 MOhm res_high_po
chain, which gives 1.125, 1.25 and 1.375 V at 1.8 V. The taps come from vdd
rather than vref because a divider on vref would load its RC filter. The
gates are lvt devices (nfet_01v8_lvt 1/0.15, pfet_01v8_lvt 1/0.35), because
regular devices are nearly off at mid-rail at the slow-cold corner (section
6). With en low the tail mirror is shorted, the pass gate is pulled to vdd
and the tap chain is cut.

Two internal nodes hold state that settles with the loop. The pass gate is
``gate`` and the compensation node between Rcomp and Ccomp is ``comp``. Both
sit at the same DC voltage. A closed-loop run that starts from preset
voltages should set both, with the values of section 4.

2 Interface
-----------

The ports are listed below in subcircuit order.

======  =========  ==========================================================
Port    Direction  Level and load
======  =========  ==========================================================
vdd     supply     1.71 to 1.89 V, 16 to 34 uA quiescent (22.5 uA at tt)
vss     supply     ground
en      input      1.8 V logic, active high, one inverter input
vref    input      vdd/2, gate load only (two transmission gates in series)
ib_reg  input      10 uA sunk by an NMOS diode
ss0     input      1.8 V logic, tap select bit 0
ss1     input      1.8 V logic, tap select bit 1, 11 is full vreg
vreg    output     vdd*5/6, 0.5 to 4 mA, 516 to 558 pF on the node
======  =========  ==========================================================

3 Bench
-------

benches/regulator.py runs at one corner per call, as a command bench. Every
copy of the regulator in its decks has its own kc_bias, and one vdd source
feeds both cells, so vref and ib_reg carry the bias cell's own response to
supply ripple. The other bias outputs sink into NMOS diodes of their
consumers' sizes. Zero-volt sources split the vdd current between the two
cells. The logic inputs are tied to vdd or ground through 1 kOhm, so an
asserted ss0 or ss1 carries the supply ripple as logic on vdd would.

The loop gain is measured by Middlebrook's double injection at the gate of
Xpair_fb, which breaks no DC path. The bench makes a copy of the cell with
that gate on a net of its own and joins it to the divider tap through a
dc 0 source. One copy drives that source with 1 V (ac) and gives
Tv = -v(tap)/v(gate). A second copy pushes 1 A (ac) into the gate side and
gives the current iy that returns from the tap through the source, so that
Ti = -iy/(1 + iy). The return ratio is (Tv*Ti - 1)/(Tv + Ti + 2). The phase
margin is the worst over every unity crossing. On the kept design, Tv alone
(the earlier bench's single injection) reads the margin 5 to 8 deg high
(61.6 against 55.8 deg at tt and 4 mA), because the gate capacitance of the
pair is not small against the divider and Cff near the crossover. The loop gain is measured with
current-sink loads of 0.5, 2.4 and 4 mA, which add no conductance and damp
the loop the least.

The figures printed by the bench are listed below. Rejection is read with
both resistive and current-sink loads, and the printed figure is the worst of
the six.

=====================  ========================================================
Figure                 Definition
=====================  ========================================================
psrr_5mhz_db           -20 log of vreg/vdd at 5 MHz, worst of the loads
psrr_100mhz_db         the same at 100 MHz
pm_deg                 phase margin, worst of the three loads
load_step_mv           largest excursion of vreg for a current-sink load
                       stepped from 0.5 to 4 mA in 1 ns and back after 4 us
step_settle_ns         time after either step until vreg stays within 5 mV
                       of its final value
settle_ns              time after each soft-start code step (00 to 01, 01 to
                       10, 10 to 11, every 2.56 us, 2.4 mA) until vreg stays
                       within 5 mV of that code's operating point, worst
vreg_v                 vreg at 2.4 mA
vreg_error_mv          vreg less vdd*5/6, worst of the loads
pass_margin_mv         vds less vdsat of the pass device at 4 mA
quiescent_ua, _uw      regulator vdd current less the load current, at
                       0.5 mA; ib_reg is drawn by kc_bias and is not in it
bias_uw                kc_bias vdd power, with every output current
bias_regulator_uw      the sum of the two
cout_pf                capacitance on vreg at 20 MHz with the cell disabled
=====================  ========================================================

4 Results
---------

The schematic figures below were measured with ``PYTHONPATH=.
build/venv/bin/python benches/regulator.py --corner C`` at the five corners,
with kc_bias as it stands in its own file. The budgets are those of the
Kohlinkclock architecture, section 4, and of the sequencer's tap period.

================================  ======  ======  ======  =========  ========  ==========
Figure (schematic)                tt      slow    fast    slow_cold  fast_hot  Budget
================================  ======  ======  ======  =========  ========  ==========
vreg at 2.4 mA (V)                1.498   1.424   1.573   1.423      1.425     vdd*5/6
Worst vreg error (mV)             -2.3    -1.9    -2.5    -3.2       2.1       10
Pass vds less vdsat, 4 mA (mV)    111     63      152     117        65        > 0
Phase margin, 0.5 mA (deg)        64.6    62.5    65.4    63.9       63.5      >= 45
Phase margin, 2.4 mA (deg)        60.5    60.8    61.4    56.1       63.8      >= 45
Phase margin, 4 mA (deg)          55.8    56.9    57.0    51.2       60.1      >= 45
Crossover, 0.5 mA (MHz)           2.55    2.12    2.98    2.65       2.40
Crossover, 4 mA (MHz)             9.7     8.1     11.0    9.1        9.6
PSRR 5 MHz, worst load (dB)       27.7    22.9    29.0    25.0       25.3      >= 15
PSRR 100 MHz, worst load (dB)     36.9    37.1    35.9    37.2       35.8      >= 25
Output capacitance (pF)           538     553     522     558        516       >= 400
Soft-start settling, worst (ns)   793     999     636     901        646       < 2560
Load step 0.5 to 4 mA (mV)        234     261     207     292        209       printed
Load step settling (ns)           838     1083    646     1037       724
Quiescent current (uA)            22.5    22.7    23.2    15.9       33.6
Quiescent power (uW)              40.6    38.9    43.9    27.2       57.4
kc_bias power (uW)                150     137     170     104        202
Regulator and bias (uW)           190     176     214     131        259       200 at tt
================================  ======  ======  ======  =========  ========  ==========

Below about 100 kHz vreg follows vdd*5/6 by design, so the rejection there is
1.6 dB. The worst rejection at 5 MHz is always at 4 mA with the current-sink
load, and at 100 MHz at 4 mA. At the end of each 2.56 us soft-start step vreg is
within 0.7 mV of its code's operating point at every corner. The Bode plot
of rejection and loop gain at slow is doc/plots/regulator_bode_slow.png,
written by the same bench with ``--plot``.

.. image:: ../plots/regulator_bode_slow.png

The preset voltages with a 1.8 mA current-sink load are given below.

========  ========  ========  ========  =========  ========
Node      tt        slow      fast      slow_cold  fast_hot
========  ========  ========  ========  =========  ========
vreg      1.499 V   1.424 V   1.573 V   1.423 V    1.425 V
gate      0.788 V   0.846 V   0.786 V   0.549 V    0.907 V
comp      0.788 V   0.846 V   0.786 V   0.549 V    0.907 V
========  ========  ========  ========  =========  ========

The bench takes 29 to 38 s a corner with two corners running side by side on
a loaded machine, against 10 minutes allowed. In ``signoff sim`` runs of
2026-12-22 at tt and slow, side by side and beside about ten other
simulations, it took 28 and 21 s of CPU (34 and 28 s of wall time, run
folders ``build/runs/decks_speed/regulator_tt`` and ``regulator_slow``). That
is well inside the 2 minutes a corner alone that the time budget of the whole
sign-off run aims at, so the bench was left as it is.

5 Limitations
-------------

Rejection at 5 MHz depends on the reference path of kc_bias. Its RC filter
passes part of the supply ripple to vref, and that share reaches vreg with a
phase that partly cancels the direct path near 3 MHz. A lower filter corner
in kc_bias removes that share. A development run with vref held through a
0.16 Hz filter (not a bench) gave the regulator's own figure at 5 MHz: 25.2,
21.8, 26.1, 23.1 and 23.5 dB at tt, slow, fast, slow_cold and fast_hot, with
phase margins of at least 50.0 deg. These are the figures to expect once the
bias filter is lowered. A development .noise run at slow with 2.4 mA gave
174 uV rms on vreg from 10 kHz to 25 MHz, against 238 uV rms for the design
before the power cut.

The load step is larger than before the power cut (180 mV at tt and 209 mV
at slow on the earlier 40 uA tail, with a resistive step in place of the
current sink). To move the pass gate the amplifier must drive Rcomp and
Ccomp, and the 20 uA tail limits how fast it can, so the response to a
3.5 mA step in 1 ns is slew limited. The figure is printed with no limit.

Start-up from en is slew limited in the same way, because the tail must pull
the pass gate and Ccomp down from vdd. In a development transient (not a
bench) with kc_bias already running, code 00 and a 2.4 mA resistive load,
vreg settled within 5 mV of its tap 3.8 us after en at slow_cold (2.6 us
before the power cut) and 1.5 us at fast_hot. The sequencer must therefore
hold code 00 for at least 4 us after it asserts en.

The regulator and bias meet their 0.2 mW at tt only while kc_bias stays at
or below 159 uW. Mismatch was not run.

6 Design failures met
---------------------

The first design was far too slow for its load. A 2 uA tail drove a pass
gate loaded with 130 pF to vdd, so the gate slewed at about 15 mV/us and the
crossover sat near 100 kHz. The loop was rebuilt around the output capacitor
as its dominant integrator, with Ccomp behind Rcomp.

A wider input pair, taken for more transconductance, added a pole near
10 MHz at the feedback tap and cut the margin at 4 mA to 29 deg at tt.
Cff across the upper divider fixed it.

With 5/1 mirror devices at 20 uA a side the amplifier's balanced output sat
about 0.3 V below the pass gate, and the error reached 7.2 mV at 0.5 mA and
slow. Devices at a quarter of that current density brought it to 3.5 mV.

The first deck drew the bias diode with its gate on a separate net, so the
tail had no bias and the operating point settled with the pass device off.
The diode was tied drain to gate.

Once kc_bias was in the bench, the slow-cold corner gave 12.7 dB of
rejection at 5 MHz and 43.0 deg of margin at 0.5 mA. The soft-start
transmission gates were regular-threshold minimum devices. At 1.71 V and
-40 C, with vref near 0.85 V, both halves of each gate were nearly off, so
refin floated on the coupling from the ss lines and from the amplifier
output through Xpair_ref. refin carried 0.17 of the supply ripple at 5 MHz
(0.011 at tt), and with the loop opened the pass gate followed only 0.93 of
the ripple on vdd. lvt gates of 1 um fixed it (27.1 dB and 49.5 deg at
slow_cold on the 40 uA design). The earlier bench ran tt, slow and fast only,
where the gates conduct.

7 Power cut
-----------

The quiescent power at tt was 79 uW (43.9 uA, of which 37 uA in the tail),
with kc_bias at 150 uW, 229 uW in all against 0.2 mW. The attempts below
were run with this bench's decks on copies of the cell, at slow_cold first
because it has the least margin, and are listed in order.

==  ==============================================  ====================================
No  Change                                          Result (schematic, current sinks)
==  ==============================================  ====================================
1   tail 40 to 20 uA, mirror 10/1, regular gates    32 uW at slow_cold, but 32.4 deg at
                                                    0.5 mA: crossover 1.2 MHz below the
                                                    2 MHz zero
2   as 1 with lvt gates and 2 pF on refin,          54.1 deg and 22.9 dB at slow_cold,
    Rcomp 3.6 to 5.4 kOhm                           20.9 dB at slow
3   as 2, divider 5 to 2 uA, tap chain cut at       vreg 15 to 18 mV high at slow: the
    code 11 by two series devices                   taps float to vdd and the off lvt
                                                    gates leak into refin at 125 C
4   as 2 with the 2 uA divider and the tap chain    soft start to vref not settled after
    always on                                       2.56 us: the 2 pF on refin shares
                                                    charge with the kc_bias filter
5   as 4 without the capacitor on refin             49.0 deg, 22.4 dB and 893 ns at
                                                    slow_cold, 40.6 uW at tt, but the
                                                    load step grew to 348 mV at tt and
                                                    440 mV at slow_cold
6   as 5 with Rcomp 7.2 kOhm                        345 mV at slow_cold, but 41.0 deg
                                                    at 4 mA: the gate pole fell to
                                                    10 MHz
7   as 6 with the pass device 860/0.25 in place     51.2 deg, 25.0 dB and 292 mV at
    of 1200/0.35 (kept)                             slow_cold, 40.6 uW at tt
==  ==============================================  ====================================

The kept design draws 22.5 uA at tt: 18.5 uA of tail, 2 uA of divider and
1.8 uA of tap chain. ib_reg (10 uA) is counted in kc_bias. Halving ib_reg in
kc_bias, with the tail mirror ratio doubled here, would save another 9 uW
from vdd.
