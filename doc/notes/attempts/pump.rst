kc_pump: repair attempts
========================

1 Rows
------

This record holds the attempts on the three pump rows that the repaired pump still misses. The table
gives each row and its figure before the attempts, from the last whole run of the pump bench on the
schematic (``signoff sim`` of bench pump at each corner).

=====================  ==============  ======  ======  ======  =========  ========
Row                    Limit           tt      slow    fast    slow_cold  fast_hot
=====================  ==============  ======  ======  ======  =========  ========
charge_error_pct (%)   at most 10      11.8    23.3    13.7    23.3       13.9
dummy_error_mv (mV)    at most 5       9.7     8.3     10.2    5.8        20.2
power, code 0 (mW)     0.5 at tt       0.35    0.33    0.37    0.32       0.34
power, code 31 (mW)    0.5 at tt       0.92    0.86    0.98    0.83       0.89
=====================  ==============  ======  ======  ======  =========  ========

The charge error is the row pump_charge_error of the drawn pump's configuration. The dummy node and
the power are budgets of the Kohlinkclock architecture, sections 4 and 6.

2 Method
--------

Each attempt was screened with a reduced hand deck before the pump bench was run. The deck holds one
pump at one control level and one trim code, with the pump bench's stimulus (60 ps edges through 1
kOhm): an idle window, a 2 ns UP pulse and a 0.2 ns reset pulse, 20 ns apart. Its charges and ideal
charges are those of the pump bench, so a figure of the deck is one term of the bench's maximum. The
deck's figures are signed, positive for more charge than ideal. Its dummy figure covers 85 ns without
the bench's 2.5 ns pulse, so it is only compared between attempts. A DC sweep of the forced Cs gave
the source and sink currents against the level for the compliance trials. Every figure below is from
the schematic. The cell's wire-load estimates were removed while these attempts ran, when its layout
began. The figures before the repair and attempts 1 and 2 include them, and the later attempts and the
final runs do not.

The deck screened the two cases that set the charge error at tt, the reset at 1.15 V and code 0 (the
top of the window, +11.8 % before) and the reset at 0.45 V and code 31 (the bottom, -8.7 % before),
and the slow corner's worst case, the reset at 0.45 V and code 31 (-22.8 %).

3 Charge error
--------------

3.1 Attempts
............

The table gives each attempt, the device change and the deck's figures. Sizes are W/L in um.

=======  ==========================================================  ==========  ==========  ==========
Attempt  Change against the cell before the repair                   tt, 1.15 V  tt, 0.45 V  slow,
                                                                     code 0      code 31     0.45 V,
                                                                                             code 31
=======  ==========================================================  ==========  ==========  ==========
before   none                                                        +11.8       -8.7        -22.8
1        Reset gate drivers XMgr1 and XMgr2 from n 2, p 3 to n 1,    +13.9       -17.6       -20.9
         p 5 (make-before-break at the rising edge); sample switch
         XMtg_n 3 to 8, XMtg_p 6 to 12
2        Every stage of the reset chain doubled and the gate         +16.1       -12.1       not run
         drivers at n 3, p 8, for sharper edges; switch as 1
3        Phase split aligned: inverter XMrs from n 1, p 2 to n 2,    +7.7        -11.7       -22.9
         p 4; switch as 1
3a       As 3 with the Cs gate driver XMgr1 at n 1.5, p 4            +12.3       -7.8        not run
3b       As 3 with both gate drivers at n 1, p 6                     +9.4        -18.1       not run
3c       Switch alone (XMtg_n 8, XMtg_p 12)                          +12.4       -9.5        -22.3
3d       3b with the sink cascode bias diode XMcb_nd from 3 to 1     not run     -17.8       -24.2
         (the sink's main device out of triode)
3e       3c with the reset steering pair XMsr_cs and XMsr_dm from    not run     not run     -25.5
         6 to 10 and XMcb_nd at 2
=======  ==========================================================  ==========  ==========  ==========

Attempt 1 moved the slow_cold case at 0.8 V and code 0 from -20.3 % (reset) and -13.8 % (UP) to +7.4 %
and -4.1 %, which traced that case to the sample switch's settling. At tt, attempt 3 gave -7.7, +1.4
and +7.7 % for the reset at code 0 at 0.45, 0.8 and 1.15 V, -11.7, -2.0 and +3.4 % at code 31, and UP
-1.0 to -6.5 % at code 0 and -1.0 to -8.0 % at code 31.

Two compliance trials ran as DC sweeps only. Halving the width of every cascode (UP and replica
cascodes 48/0.5, sink cascode 40/0.25) and a sink cascode of 24/0.15 both cut the tail capacitance,
but the sink then lost 3.6 to 15 % of its current at 0.45 V and code 31 at tt, against 2.0 % before.

3.2 Cell as run
...............

The cell kept attempt 3 (switch 8 and 12 um, split inverter doubled) with the buffer loads of
section 4. The table gives the pump bench at the five corners, from ``signoff sim`` of bench pump
at each corner on the schematic.

===============================  ======  ======  ======  =========  ========
Figure                           tt      slow    fast    slow_cold  fast_hot
===============================  ======  ======  ======  =========  ========
charge_error_pct (%)             11.8    23.2    10.1    16.2       16.3
UP, code 0 (%)                   6.4     7.9     6.3     4.3        14.1
reset, code 0 (%)                8.0     15.7    10.1    12.5       8.2
UP, code 31 (%)                  8.0     8.9     8.3     6.2        12.2
reset, code 31 (%)               11.8    23.2    9.2     16.2       16.3
reset at 0.45 V, code 31 (%)     -11.8   -23.2   -9.2    -16.2      -16.3
===============================  ======  ======  ======  =========  ========

The worst case is now the reset at the window bottom at every corner, and UP at the top at fast_hot.
Against the figures before, fast and slow_cold improved (13.7 to 10.1 % and 23.3 to 16.2 %), tt and
slow stayed (11.8 and 23.2 %), and fast_hot grew from 13.9 to 16.3 %, where UP at 1.15 V and code 0
moved from 12.5 to 14.1 %.

3.3 Why the row is out of reach with this topology
..................................................

Three terms set the reset's error, and they pull the two ends of the window apart.

At the bottom of the window the reset steering NMOS are in triode, so their shared tail node (the sink
cascode's drain) follows Cs down through the pulse. The cascode's drain junction and overlap are about
45 fF, 80 um of device, and the steering pair adds about 10 fF. The charge this capacitance gives up
comes from the tail and not from Cs, a loss of about C_tail/Cs, 10 % with the 0.52 pF of Cs. Device
currents in the deck at tt, 0.45 V, code 31 (attempt 3b) showed 254 to 308 uA through the Cs-side
device while the cascode carried 298 to 310 uA, and 53.6 fC reaching Cs against 65.4 fC. The UP source
loses the same share at the top of the window, where its PMOS steering pair is in triode, which is the
6 to 9 % of UP at 1.15 V and 14 % at fast_hot.

At the top the steering pairs are saturated and act as a differential pair, so the current moves
where the two gates cross. If both gates are below the sink node plus a threshold at the crossing, the
sink node collapses (by 120 mV at tt, code 0, before the repair) and is recharged from Cs, which adds
charge. The drive that keeps the crossing high (fast rises, slow falls) shortens the time the dummy
gate spends below its threshold at the bottom, where that threshold is lower, so every change of skew
that helps the top costs the bottom (attempts 1, 3a and 3b).

At the slow corner the sink at code 31 also runs out of headroom. The 0.2 ns reset takes Cs from 0.45
to 0.32 V, the steering device drops 80 to 130 mV at 327 uA, and the sink's main device already sits
at 70 mV of drain voltage, so the sink's current falls by 8 to 24 % between 0.30 and 0.20 V (DC
sweep). Neither a higher cascode bias (3d) nor wider steering devices (3e) recovered it, because each
adds to the tail capacitance or takes the headroom from the cascode.

Meeting 10 % needs the tail node held still. Two routes exist and both change the topology. Steering
devices kept in saturation need an on level near 0.9 V for the NMOS gates, which is a new driver
rail, and the PMOS version leaves the source too little headroom at 1.71 V. A larger Cs (about 1 pF
would halve the share) changes the filter's C1 and the loop, which is the filter's and the model's
decision. Neither was tried here.

4 Dummy node
------------

The table gives each attempt on the dummy buffer, with the deck's static offset (dummy minus vctrl in
the idle window) and its largest difference over the deck's train.

=======  ====================================================  ===================  ============
Attempt  Change                                                Case                 Offset, max
=======  ====================================================  ===================  ============
before   none                                                  tt, code 0, 1.15 V   5.1, 6.1 mV
                                                               tt, code 31, 1.15 V  3.2, 6.7 mV
                                                               tt, code 31, 0.45 V  2.9, 5.9 mV
1        Shunt XMsh from 10/0.5 to 2/1, so the shunt gate      tt, code 0, 1.15 V   0.9, 1.7 mV
         sits near the PMOS mirror diode                       tt, code 31, 0.45 V  98.5, 99.7 mV
2        Shunt XMsh at 4/0.5                                   tt, code 31, 1.15 V  0.3, 3.8 mV
                                                               tt, code 31, 0.45 V  11.4, 14.0 mV
3        Mirror loads at 4 um: XMbn_m1, XMbn_m2 16/4,          tt, code 31, 1.15 V  2.6, 6.1 mV
         XMbp_m1, XMbp_m2 8/4                                  tt, code 31, 0.8 V   1.1, 4.6 mV
=======  ====================================================  ===================  ============

With attempt 3 the pump bench read 9.0, 7.5, 12.4, 6.6 and 19.2 mV at tt, slow, fast, slow_cold and
fast_hot (section 3.2's runs), against 9.7, 8.3, 10.2, 5.8 and 20.2 mV before. Attempt 3 was then
taken out again: its loads' gate capacitance left a narrow resonance of the buffer's loop near 16 MHz
in the impedance of vctrl at fast, which the model's fit of the vctrl node could not follow (kc_pump
note, section 5). The cell holds the 2 um loads.

The static offset comes from the two transconductors whose mirror outputs both sit at the shunt gate.
The NMOS pair's PMOS mirror diode sits near 1.1 V and the PMOS pair's NMOS diode near 0.5 V, so the
shunt gate can match only one of them. At the top of the window only the NMOS pair conducts and wants
the shunt gate high; at the bottom only the PMOS pair conducts and wants it low (attempts 1 and 2). On
top of the offset, each pulse steps the node by the steered charge over its 19 pF: 4.2 mV for the
2.5 ns UP pulse at code 31 and 3.4 mV for the reset, which the 20 ns loop cannot follow. The step
alone takes most of the 5 mV. Meeting the budget needs cascoded mirror outputs or a folded single
stage whose output does not move with the window (devices added), and about twice the dummy
capacitance. Neither was tried.

5 Power
-------

The table gives the attempts on the pump's power.

=======  ============================================================  ========================
Attempt  Change                                                        Result (tt, code 31)
=======  ============================================================  ========================
1        Icp replica XMpd, XMpdc and the sink copy XMrep, XMrepc at    Icp 117.5 uA: the replica
         a quarter width, sink replica XMnd, XMndc at 2 um, fixed      is the trim mirror's
         current XMfix at 12 uA                                        input, so a narrower
                                                                       replica raised every copy
2        Sink copy XMrep, XMrepc at a quarter width with XMnd, XMndc   ratio 11.7, dummy node
         at 2 um, fixed current XMfix at 12 uA                         177 mV off (shunt out of
                                                                       range), 0.86 mW
=======  ============================================================  ========================

A third attempt was not run. The floor is set by the architecture's steering: the ten-fold sink flows
from vdd at all times, 10·Icp·vdd, which is 0.58 mW at code 31 and 0.36 mW at code 15, the trim code
of tt at 800 MHz in the model's calibration. Read linearly between the bench's two codes, the pump
draws about 0.62 mW at code 15. The rest is the Icp replica and the sink copy (2·Icp), the fixed 24 uA
into the dummy node, the buffer's two 12 uA tails, the cascode biases (12 uA), icp_ref and about 16 uA
of steering drive from vreg. At code 31 the row is out of reach by the sink alone.

6 Charge error on the drawn pump: sharp fall on the Cs gate
-----------------------------------------------------------

6.1 Change
..........

On the extracted layout the reset alone at code 0 sets the row at every corner (kc_pump note, section
8). The Cs-side NMOS XMsr_cs turns off where its gate g_rcs falls through the sink node plus a
threshold, about 0.85 V with Cs at 0.45 V and 1.2 V with Cs at 1.15 V, and the slow fall of g_rcs
(XMgr1_n at 1.2 um), which gives make-before-break, turns that into a window that depends on the level
on Cs. The attempt made that fall sharp and kept make-before-break from the dummy gate instead, in a
scratch copy of the project (``/work/pumpattempt``, reachable as ``build/runs/pump/attempt``). The
table gives the change against the cell of the kc_pump note, section 8. Sizes are W in um at L of
0.15 um.

=========  =================================  ==================================================
Device     Before                             Attempt
=========  =================================  ==================================================
XMgr1_n    g_rcs from rst_n, 1.2              stack of XMgr4_n (gate g_rdm, at g_rcs) and
                                              XMgr1_n (gate rst_n, at vss), 6 each, so g_rcs
                                              falls sharply and only once g_rdm has risen
XMgr4_p    none                               1, gate g_rdm, holds g_rcs high between rst_n's
                                              rise and g_rdm's rise
XMgr1_p    8                                  10, g_rcs rise into the stack's drain
XMgr2_p    8                                  12, g_rdm rise, which now starts the Cs gate's fall
XMrs_p     6.5                                10, brings the window on Cs back by about one gate
=========  =================================  ==================================================

The layout script placed the two new devices in the reset drive's chains of the pulse rows. It drew
124 devices in 202 fingers in 44515 um2, and ``signoff run signoff/kc_pump.toml --only drc,lvs,pex``
in the scratch copy passed DRC and LVS (2026-12-21).

6.2 Screening
.............

Each variant was drawn and extracted with ``signoff extract`` in the scratch copy and screened with
hand decks on its extracted netlist (``build/runs/pump/screen``): three pumps at 0.45, 0.8 and 1.15 V
at code 0, the reset alone at several widths with the pump bench's stimulus, and errors against Irst
at 0.8 V times the width at the pump input, as in the bench. The table gives the main variants, at
0.45, 0.8 and 1.15 V (two figures: 0.45 and 1.15 V).

=========================================  ================  ================  ================  ================
Variant                                    tt, 200 ps        fast_hot, 200 ps  slow_cold, 200    tt, 150 ps
=========================================  ================  ================  ================  ================
cell of section 8                          +18.7 +6.0 +5.5   +15.8 +6.7 +4.6   +11.5 -10.6       +21.6 +0.4 -4.7
                                                                               -11.7
g_rcs an inverter of 6, g_rdm a NAND of    -34.5 to -41.1    not run           not run           not run
rst_s and rst_p (early rise from rst_s)
g_rcs a NAND of rst_n and g_rdm, stack of  +28.7 +33.1       not run           not run           not run
6 with rst_n at g_rcs, XMrs_p 6.5          +31.1
The same, stack of 12, XMrs_p 10           +10.4 -7.7 -13.5  not run           not run           not run
Stack reversed (g_rdm at g_rcs)            +5.9 +7.0 -5.7    +0.0 +4.4 -0.2    -89.2 -99.9       not run
                                                                               -99.9
Attempt as run (section 6.1)               +6.8 +13.1 +13.2  +2.4 +9.7 +13.8   +10.9 -21.5       +4.1 -17.9
                                                                               -27.5
As run, g_rdm also a NAND with g_rcs, so   +2.4 -3.6         -1.7 -0.9         -15.5 -83.8       -5.5 -76.3
it falls only after g_rcs rises                                                -90.3
=========================================  ================  ================  ================  ================

In the first variant the dummy gate came back two gates before the Cs gate fell, and the dummy side
was off for the pulse less two gate delays (68 ps of a 200 ps pulse at tt). With the stack's rst_n
device at g_rcs, rst_n's rise joined g_rcs to the discharged middle node of the stack, and g_rcs sagged
from 1.58 to 1.37 V at the pulse's end, which starved the Cs side (-13.5 % at 1.15 V). Twelve further
variants (sizes of the stack, XMgr1_p, XMgr2_p, XMrt_p and XMrs_p, and the stack's lower gate on rst_1)
read between -2 and +31 % at 200 ps at tt and fast_hot. Every variant that brought the window on Cs
within 10 % of 200 ps at tt lost most of a 200 ps pulse at slow_cold, or 37 to 76 % of a 150 ps pulse
at 1.15 V.

6.3 Bench figures
.................

The table gives the pump bench on the extracted layout of the attempt as run, from ``signoff sim
signoff/kc_pump.toml pump`` in the scratch copy (2026-12-21, ``build/runs/pump/attempt_runs``),
against the cell of section 8 from the same bench in the project (``build/runs/pump/sweep``).

==============================  ===============  ===============  ===============
Figure                          tt               fast             slow_cold
                                before, attempt  before, attempt  before, attempt
==============================  ===============  ===============  ===============
charge_error_pct (%)            19.18, 15.32     22.22, 14.51     11.80, 27.63
reset, code 0 (%)               19.18, 13.10     22.22, 13.22     11.80, 27.63
reset, code 31 (%)              7.02, 15.32      10.21, 14.51     6.07, 5.94
UP, code 0 (%)                  0.89, 0.84       0.82, 1.23       2.02, 2.20
UP, code 31 (%)                 3.03, 3.23       4.12, 4.31       2.46, 2.96
dummy_error_mv                  8.40, 8.35       9.81, 9.81       4.18, 4.17
source_current_top_pct (%)      97.73, 97.73     97.72, 97.72     97.56, 97.56
guard, opening (ps)             147, 179         112, 135         233, 278
guard, closing (ps)             1612, 1554       1307, 1257       2744, 2681
power, code 0 (mW)              0.420, 0.427     0.448, 0.455     0.389, 0.393
power, code 31 (mW)             0.937, 0.943     0.998, 1.005     0.863, 0.867
largest error, 120 ps (%)       55.2, 100.1      39.6, 18.1       102.8, 102.8
largest error, 350 ps (%)       6.2, 11.8        7.7, 15.2        8.8, 16.9
==============================  ===============  ===============  ===============

The worst case moved to the reset at code 31, at the top of the window at tt and fast, and at
slow_cold it is the reset at code 0 at 1.15 V (-27.6 %). The steering drive draws about 7 uW more.

6.4 Result
..........

The attempt was not kept. It lowered the row's figure at tt and fast but raised it at slow_cold from
11.8 to 27.6 %, where the top of the window lost part of the 200 ps pulse, and it lost the 120 ps
pulse at tt, which the cell of section 8 carries in part. The cell in the project is that of section
8, and the layout script holds no part of the attempt.

The interlock puts one more gate into the trailing edge of the window on Cs, and the trim that takes
it out again (XMrs_p) shortens the pulse by the same gate delay at every corner. The chain from rst
to g_rcs carries 11 to 17 fF of wiring at every node, and at slow_cold it has no pulse width to spare
at 200 ps. With the fall sharp, the levels still spread by 6 to 13 points at tt and fast_hot, with
0.45 V lowest, close to the tail capacitance's share estimated in section 3.3. A sharp fall can meet
the row only with a faster reset chain, with fewer gates or less wiring on rst_s, rst_n and g_rcs, or
with a wider pulse from the detector.
