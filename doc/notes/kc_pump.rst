kc_pump: unipolar pump and sample-hold switch
=============================================

1 Design
--------

The pump follows "A PLL with a Unipolar Charge Pump and a Loop Filter Consisting of a Sample-Hold
Capacitor and a Second-Order RC Filter", section III.3, with the steering and dummy node of the
Kohlinkclock architecture, section 2. icp_ref (6 uA) enters an NMOS diode of eight 0.75 uA units. A
trim mirror of twelve fixed units and binary legs of 1 to 16 units, each behind a switch gated by a
trim bit, sets Icp = 0.75 uA·(code + 12). pump_en low opens the trim mirror and pulls the PMOS gate
line to vdd, which turns every current off.

Icp flows through a cascoded PMOS replica. The UP source repeats that replica, and a second copy feeds
a cascoded NMOS replica whose 10x copy is the reset sink. Every mirror is of the wide-swing kind: each
replica leg holds the same cascode as its output, so the ratios hold at every trim code although the
cascode gates come from fixed 6 uA legs. vbpc sits about 0.72 V below vdd and vbnc about 0.71 V above
vss, which keeps the UP cascode saturated up to about 1.35 V at vdd = 1.71 V and the sink cascode
down to about 0.3 V.

Each current flows at all times and is steered either onto Cs (cap_mim_m3_1, about 0.5 pF) or into the
dummy node. The UP pair is lvt PMOS and the reset pair lvt NMOS, each sized for the largest current
with its gate driven to the rail. up and rst pass a guard pair of two inverters, then a phase split,
and then skewed drivers. In the UP chain the split is an inverter against an always-on pass gate. In
the reset chain the true phase comes from the inverted one through a further inverter, so the dummy
gate follows the Cs gate one stage later (section 8). The PMOS gates fall fast and rise slowly, and
the NMOS gates rise fast and fall slowly, so the two gates of a pair cross near the rail that turns
both devices on. Both sides of each pair therefore conduct
through every edge (make-before-break), and the cascode nodes never lose their current.

The sample switch is a low-threshold transmission gate between Cs and vctrl, 8 um NMOS and 12 um PMOS,
which settles Cs within the 17 ns sample window at slow_cold, where its resistance in the middle of
the window is highest. A NOR3 of up, rst and a busy state drives its NMOS gate, so it opens one gate
after either input rises, three gates ahead of the steering. It closes only when the guard pair
carries no pulse, both Cs gates are off and a further two-gate delay has passed.

The dummy node carries nine Icp units from a PMOS copy, which is what the steered currents take from
it between pulses, and a fixed 24 uA. A shunt NMOS sinks the fixed current, and its gate is driven by
two transconductors that share one output, one with an NMOS input pair and one with a PMOS input pair,
so one pair conducts anywhere in the control window. Their mirror loads are 2 um long. The shunt gate is an integrator on 1 pF with 20 kOhm as its zero, which keeps the loop stable
with the dummy node's 19 pF of MIM capacitance. That capacitance holds the node through the pulses,
because a reset pulse moves up to 400 uA in 0.2 ns, which no buffer of this power can follow. The
buffer input is vctrl in operation and vpreset when preset is high, and the preset switch then joins
the dummy node to vctrl.

2 Ports
-------

The table gives the port behaviour.

=============  ======  =====================================================================
Port           Dir     Behaviour
=============  ======  =====================================================================
vdd            supply  1.8 V, current sources and buffer
vreg           supply  1.5 V, steering and switch gating
vss            supply  ground
up             in      vreg level, high steers Icp onto Cs, 13.5 um of gate, 10.3 fF of wiring
rst            in      vreg level, high steers Irst onto Cs, 17 um of gate, 13.3 fF of wiring
icp_ref        in      6 uA sunk by an in-cell NMOS diode (about 0.65 V)
trim0..trim4   in      1.8 V logic, trim0 the LSB, Icp = 0.75 uA·(code + 12)
pump_en        in      1.8 V logic, low turns every pump current off
preset         in      1.8 V logic, high drives vctrl to vpreset through the buffer
vpreset        in      high-impedance buffer input, used only while preset is high
vctrl          out     filter node, joined to Cs through the sample switch
=============  ======  =====================================================================

Internal nodes named for the loop model and for initial conditions are cs (the sample capacitor),
dummy (the dummy node), sw_close (high while the sample switch is closed), g_ucs and g_rcs (the Cs-side
steering gates).

3 Bench
-------

``benches/pump.sp`` is a plain deck that signoff runs at each corner (bench pump). Three pumps hold
vctrl at 0.45, 0.8 and 1.15 V, the bottom, middle and top of the control window, with ideal sources
that take the charge. up and rst come from pulse sources with 60 ps edges through 1 kOhm, and icp_ref
is an ideal 6 uA. A 10 ns idle window is followed by 20 ns windows that each hold one event: an UP
pulse of 2 ns (ten reset widths), a reset pulse of 0.2 ns, UP with the reset overlapping its end as
in lock, an UP pulse of 2.5 ns for the excursion, and the reset alone at 120 and at 350 ps. The deck
runs this train at trim codes 0 and 31, and after each transient three operating points on the
middle pump with its Cs forced: Icp at 0.8 V, Irst at 0.8 V and Icp at the window top plus the
measured excursion. For these operating points two 0 V sources in the middle pump's input path
raise up or rst, and Rforce ties Cs to a source at 1 mOhm. Rforce is 1e15 Ohm in the transients,
where it moves under 1e-22 C a window.

The charge of a pulse is the integral of the vctrl source current over its window, less twice the
idle window's, because the idle current is steady (at tt the idle charge from 5 to 15 ns is half of
that from 5 to 25 ns to four digits). Its error is taken against Icp or Irst times the pulse width at
the pump input, at half of vreg, and the largest of the three levels and both pulse types is printed
as charge_error_pct.
The dummy error is the largest difference between the dummy node and vctrl over the whole train, through
every steering phase, at both codes. Between pulses Cs equals vctrl, and a steered current returns to
Cs only from that level, so this is the difference that a steering edge sees. The guards run from
the switch opening to the Cs gate crossing half of vreg, and from that gate's return to the switch
closing. Power is the vdd and vreg current of the middle pump over the lock-like window, counted at
vdd.

The two last windows sweep the reset width over the detector's range (section 9). They follow the
row's own windows, whose measures stop at 95 ns, so the row's figure is taken as before. Their
errors are taken against Irst at 0.8 V times each pulse's own width at the pump input, as for the
0.2 ns reset, and reset_sweep_error_120ps_pct, _200ps_pct and _350ps_pct print the largest over the
three levels and both codes. The 200 ps point is the row's own reset window. Signed figures at 0.45
and 1.15 V are printed as reset_sweep_lo_* and reset_sweep_hi_*, positive where more charge leaves Cs
than Irst times the width.

Every measure of a transient starts from a value that no run can give, and the deck prints no figure
and an error line when any measure keeps it, because ngspice keeps a failed measure's old value and
the code-31 run would otherwise reuse the code-0 value. The train is 135 ns long. The time step is
held near 5 ps from 0.1 ns before each input edge to 1.5 ns after each pulse's end, and near 20 ps
through the middle of the long UP pulses and the charge sharing that follows each pulse. Elsewhere
ngspice sets it, up to 200 ps. The deck reads its own grid after each transient and prints no
figure, with an error line, if a step in those windows is longer than 5.25 or 21 ps. The grid and
the run times are given in section 11.

The deck uses the KLU solver. At tt on 2026-12-21 it printed the same figures to every digit as the
default solver on the schematic (charge error 11.83 %, dummy error 9.40 mV) in 5.6 against 6.2 minutes.
Steps of at most 10 ps in place of 5 ps halved the run and moved the schematic's charge errors by under
0.1 points, but the ideal stand-in pump of the deck's test then read 4.1 % for an exact pump. Its
current steps at half of vreg, between time points, so a coarser grid misplaces each step by up to
half a step. The deck keeps 5 ps at the edges.

4 Measured figures
------------------

The table gives the figures of the pump bench at the five corners, from ``signoff sim`` of bench
pump at each corner on the schematic (2026-12-21, drive sized for the drawn wiring, section 8, with no
wire loads in the netlist). Budgets are those of the Kohlinkclock architecture, section 4. The source
is counted as compliant while it keeps at least 95 % of its current at the window top plus the Cs
excursion. The bench feeds an ideal 6 uA for icp_ref at every corner, so Icp sits near its nominal
value everywhere. In the loop kc_bias gives 4.8 to 7.5 uA, and the excursion at code 31 scales with
it.

===========================  ============  ==========  ==========  ==========  ==========  ==========
Figure                       Budget        tt          slow        fast        slow_cold   fast_hot
===========================  ============  ==========  ==========  ==========  ==========  ==========
charge_error_pct (%)         at most 10    14.5        11.6        15.8        17.3        10.9
UP, code 0 (%)               at most 10    1.4         1.8         2.1         2.3         8.2
reset, code 0 (%)            at most 10    14.5        11.6        15.8        17.3        10.9
UP, code 31 (%)              at most 10    4.3         4.4         4.6         2.6         9.6
reset, code 31 (%)           at most 10    5.6         5.0         7.3         9.6         5.6
dummy_error_mv (mV)          at most 5     9.5         11.4        10.1        4.7         28.6
Icp, code 0 (uA)             9             9.33        9.30        9.40        9.17        9.59
Icp, code 31 (uA)            32.25         32.7        32.6        33.1        31.5        33.6
Irst/Icp, code 0             10            10.22       10.34       10.05       10.43       10.05
Irst/Icp, code 31            10            10.06       10.00       10.02       10.13       9.94
Cs excursion, code 31 (mV)   at most 250   161         145         182         136         194
window top + excursion (V)                 1.311       1.295       1.332       1.286       1.344
source_current_top_ua                      31.8        31.5        32.2        30.5        30.3
source_current_top_pct (%)   at least 95   97.3        96.4        97.3        97.0        90.2
guard, opening (ps)          at least 50   96          117         73          147         83
guard, closing (ps)          at least 50   615         764         486         1019        543
power, code 0 (mW)           0.5 at tt     0.36        0.34        0.38        0.33        0.36
power, code 31 (mW)          0.5 at tt     0.87        0.83        0.92        0.80        0.85
===========================  ============  ==========  ==========  ==========  ==========  ==========

The reset alone at code 0 is the worst charge case at every corner. UP stays within 5 % except at
fast_hot, where it reads 8 to 10 % low. The dummy-node error is largest at fast_hot (28.6 mV), and
there the source keeps only 90.2 % of its current at the window top, against 95.1 % with the first
drive. Neither change at fast_hot has been traced yet. Power is counted from vdd and vreg at vdd,
icp_ref included.

5 Design failures met
---------------------

The first cut drove regular-threshold steering pairs from vreg with complementary edges that crossed
near 0.7 V, so both sides were off at every edge and the cascode nodes collapsed (69.6 % charge error
at tt). Its dummy buffer, two five-transistor stages driving the dummy node directly, could not both
source and sink the steered currents and left the node up to 74 mV from vctrl.

On the way to this cell the following failed and were changed:

- NOR and NAND latches for make-before-break drive. A gate rose only after the other had fallen, which
  is make-before-break, but each latch loop took two gate delays of 60 to 80 ps, so a 0.2 ns reset
  pulse either never turned the dummy side off or lost most of its charge (22.8 % at tt, code 0).
  Skewed inverters gave the same overlap without the loop.
- A pass gate that fed the true phase through a heavy driver input lagged the inverted phase by
  about 100 ps. The pass gate and the split inverter were resized so that both phases load alike.
- The sample switch of 1 um devices did not settle Cs within the 17 ns sample window, so a pulse's
  charge leaked into the next window. It became 3 um NMOS and 6 um PMOS.
- The first switch gating closed the switch again when the raw inputs fell, before the guard chain
  had delivered the pulse to the steering. The late taps of the chain now hold it open.
- The reset drivers' pull-downs of 0.42 um left the dummy-side NMOS half on through the whole reset
  pulse, which lost 24 % of the reset charge at the window bottom. They are now 2 um.
- The PMOS transconductor of the first buffer had its inputs swapped, which latched the dummy node
  at vss in the operating point.
- A guard chain of four inverters, with the switch opening two gates after the inputs, shrank the
  0.2 ns reset pulse at the slow corner to about 1.2 V of swing and let the inverted phase lag the
  pass-gate phase, so both NMOS were off at the crossing. The reset lost 27 to 38 % of its charge at
  slow. A weak cross-coupled pair between the two phases did not help (11 to 13 fC of 19 fC). The
  chain is now two inverters and the switch opens through the NOR3 one gate after the inputs.
- The UP cascode at 0.5 um with a 0.65 V cascode bias let the source current fall 5 % at 1.3 V with
  vdd at 1.71 V. A 1 um cascode and a 0.72 V bias bring that to about 2 %.
- The sample switch of 3 um NMOS and 6 um PMOS is about 13 kOhm in the middle of the window at
  slow_cold, a 6.5 ns time constant with Cs, so part of each pulse's charge crossed into the next 20
  ns window. At 0.8 V the UP read -13.8 % and the following reset -20.3 % at code 0 in the probe deck
  of "kc_pump: repair attempts", and -4.1 and +7.4 % with 8 um and 12 um (attempt 1 there). The pump
  bench at slow_cold now reads 16.2 % in all, at 0.45 V, against 23.3 % before.
- The reset chain's split inverter at 1 um NMOS and 2 um PMOS lagged the pass gate by about 30 ps, so
  at the reset's rising edge the dummy gate fell before the Cs gate rose. Both steering NMOS were off
  for a moment and the sink node fell by 120 mV at 1.15 V, then took that charge back from Cs
  (+11.8 % at tt, code 0). With the inverter doubled and the larger sample switch the same probe
  deck reads +7.7 %.
- The buffer's mirror loads at 2 um leave a static offset of up to 5 mV at the window top, where only
  the NMOS pair conducts and its output load sits about 0.5 V below its diode. At 4 um (twice the
  width as well) the offset at tt, code 31, 1.15 V fell from 3.2 to 2.6 mV, but the loads' larger gate
  capacitance slowed the mirror pole, and the buffer's loop showed a narrow resonance near 16 MHz in
  the impedance of vctrl at fast. The model's fit of the vctrl node (C1, switch, Cs, R and C2) then
  missed by 8.5 % at that one frequency and the model and loop benches stopped. The loads were
  returned to 2 um, and the fit at fast came back within 1.7 %. The figures of section 4 are from the
  4 um loads and are replaced by the sign-off run's.
- At slow_cold the sample switch's NMOS left about 2.6 fC on vctrl for as long as the switch was open,
  and the PMOS, about 0.9 V above its bulk, cancelled little of it. vctrl dipped by 8 mV for 4.4 ns
  each cycle, and the reference spur read -32.1 dBc against -35. Half-size devices on vctrl with drain
  and source joined, XMsd_n on sw_open and XMsd_p on sw_close, take the charge back. The spur bench on
  the schematic (2026-12-21) then read -43.8 dBc at slow_cold and -42.1 to -53.6 dBc at the other
  corners ("reference_spur: attempts").
- With 20 mV of ripple at 100 MHz on vdd, the output jitter at slow read 46.0 ps against 30. About
  29 fF of junction and overlap from vdd onto the UP source node and Cs, mostly the UP cascode XMupc
  at 96/1 and the vdd well under the UP steering pair and the switch's PMOS, passed the supply's slope
  into Cs for the length of each UP pulse. The PMOS cascodes XMpdc, XMupc and XMrepc are now 48/0.5,
  and XMsu_cs, XMsu_dm, XMtg_p and XMsd_p sit in a well on vreg. The ripple bench then read 26.0 ps at
  slow (schematic, 2026-12-21). The trace and attempts are in "ripple: attempts on the 100 MHz supply
  ripple row".

6 Spur with and without the sample-hold
---------------------------------------

The spur bench was run once with the sample switch held closed, so that Cs sits in parallel with C1 and
the filter sees the pulses themselves. At tt, on the cells of that day (schematic, detector before its
reset buffer), the reference spur read -36.0 dBc at trim 16 and -39.3 dBc at trim 15 with the switch held
closed, against -49.4 and -54.0 dBc with the sample-hold, and the ripple on vctrl fell from 30.3 to
7.1 mV pp. The runs and the harmonics are in doc/notes/spur.rst, section 3.

7 Budgets not met
-----------------

7.1 Charge error
................

The charge error is 14.5, 11.6, 15.8, 17.3 and 10.9 % at tt, slow, fast, slow_cold and fast_hot
against 10 % (section 4). With the first drive it was 11.8, 23.2, 10.1, 16.2 and 16.3 %, worst for the
reset alone at 0.45 V and code 31. The attempts on that drive and their figures are recorded in
"kc_pump: repair attempts", section 3. With the drive of section 8 the worst case is the reset alone
at code 0.

In the lower half of the window the NMOS that steers the reset onto Cs is in triode, so the sink
cascode's drain, about 55 fF with the steering pair, follows Cs down by the reset step. The charge it
gives up comes from the tail and not from Cs, about C_tail/Cs or 10 %, and the UP source loses the
same share in the upper half, where its PMOS steering pair is in triode. At slow, code 31 the 130 mV
reset step also takes Cs to 0.32 V, where the sink leaves saturation and loses 8 to 24 % of its
current. At the top of the window the pairs are saturated, and there any moment with both gates
low collapses the sink node, which is then recharged from Cs. The drive skew that prevents this
shortens the reset at the bottom, so the top and the bottom cannot both be brought inside 10 % by
sizing. Holding the tail node still needs steering devices kept in saturation, which need a driver
rail near 0.9 V, or a larger Cs, which moves the filter and the loop. In lock the reset arrives while
Cs sits above vctrl by about nine tenths of the reset step, so the reset alone at 0.45 V is the
bench's worst case and not the lock condition.

7.2 Dummy-node error
....................

The dummy node stays within 9.5, 11.4, 10.1, 4.7 and 28.6 mV of vctrl at tt, slow, fast, slow_cold
and fast_hot, against 5 mV (9.0, 7.5, 12.4, 6.6 and 19.2 mV with the first drive). The attempts are recorded in "kc_pump: repair attempts", section 4.

The figure below shows the dummy node against vctrl through the bench's pulse train at tt, from a
hand run of the pump bench with the three dummy nodes written out (schematic, the cell of section 4).
The idle offset is -0.4 to -4 mV at code 0 and -2.5 to +4 mV at code 31. It comes from the two
transconductors, whose mirror outputs meet at the shunt gate, and from the nine Icp units not matching
the sink exactly, which moves the shunt's idle current with the code. The shunt gate can sit near only
one of the two mirror diodes (about 0.5 and 1.1 V), and at each end of the window only one pair
conducts. Each pulse then steps the node by 2 to 4 mV (the 2.5 ns UP pulse
at code 31 removes 80 fC, a reset adds 65 fC, on 19 pF), and the integrating loop takes about 20 ns to
return. Meeting 5 mV needs cascoded mirror outputs or a folded stage whose output does not move with
the window, and about twice the dummy capacitance.

.. figure:: ../plots/kc_pump_dummy_tt.png

   Dummy node minus vctrl at 0.45, 0.8 and 1.15 V, codes 0 and 31, pump bench at tt (schematic).

7.3 Power
.........

The pump draws 0.36 mW at code 0 and 0.87 mW at code 31 at tt, against 0.5 mW. The 10x sink current is
steered and never switched, so it flows from vdd at all times, and alone it is 10·Icp·vdd, 0.58 mW at
code 31 and 0.36 mW at code 15, the trim code of tt at 800 MHz in the model's calibration. Read
linearly between the two codes, the pump draws about 0.60 mW at code 15. The rest is the Icp replica
and the sink copy (2·Icp), the dummy node's fixed 24 uA, the buffer's two 12 uA tails, the cascode
biases, icp_ref and about 16 uA of steering drive from vreg. Two attempts at narrower replica legs
failed ("kc_pump: repair attempts", section 5), so the budget holds only up to about code 8 with both
currents steered.

8 Drive for the drawn wiring
----------------------------

The drawn layout puts 7 to 28 fF of wiring on every node of the steering drive and the switch
gating, against about 1 fF that the drive was sized for. On the extracted layout the 0.2 ns reset
lost its charge at slow_cold (pump bench 91.9 % with the drive resized for the wiring). The true
phase of the reset split was rst_s through an always-on pass gate. The pass gate loads rst_s with
rst_p and the dummy driver, and it passes a slow rst_s only once rst_s is well above the PMOS
threshold, so at slow_cold rst_p stayed near 0.66 V and the dummy gate g_rdm never fell. Both
steering NMOS then shared the sink current through the whole pulse.

The true phase is now rst_n through one more inverter (XMrt_n and XMrt_p), which restores full
swing at every corner. The dummy gate follows the Cs gate one stage later, so both NMOS conduct at
the leading edge. At the trailing edge XMrt_n (6 um) and XMgr2_p (8 um) raise g_rdm fast, while
XMgr1_n (1.2 um) lets g_rcs fall slowly, so the dummy gate rises first. The two gates cross near
1.3 V at the leading edge and 0.9 V at the trailing edge at slow_cold (1.4 and 1.1 V at fast).
XMrs_p (6.5 um) sets the reset width on Cs, and 1.5 um of it moves the reset error by about 14
points at slow_cold. The UP chain keeps its pass gate, because its 2 ns pulse reaches full swing.

The table gives the pump bench on the extracted layout, from ``signoff sim`` of bench pump at each
corner on a private configuration of the drawn pump (2026-12-21), with the layout script of that
morning, whose pulse-path wiring the present floorplan keeps to within 0.05 fF. The sign-off run's
figures of the same bench are in the README.

===========================  =========  =========  =========  =========  =========
Figure                       tt         slow       fast       slow_cold  fast_hot
===========================  =========  =========  =========  =========  =========
charge_error_pct (%)         19.2       11.0       22.3       12.2       16.3
UP, code 0 (%)               1.0        2.0        0.8        2.3        10.2
reset, code 0 (%)            19.2       11.0       22.3       12.2       16.3
UP, code 31 (%)              2.7        3.0        3.8        2.4        10.7
reset, code 31 (%)           7.1        1.6        10.2       6.0        5.6
dummy_error_mv (mV)          8.3        8.3        10.1       4.2        26.2
guard, opening (ps)          147        176        112        233        125
guard, closing (ps)          1612       1933       1307       2744       1360
power, code 0 (mW)           0.44       0.41       0.47       0.43       0.40
power, code 31 (mW)          0.96       0.90       1.02       0.91       0.90
===========================  =========  =========  =========  =========  =========

The pulse now reaches Cs at every corner, but the reset error at code 0 stays high. It is positive
at 0.45 V (+11.8 % at slow_cold, +19.2 % at tt, +22.3 % at fast) and negative at 1.15 V (-12.2 %
at slow_cold in the reduced deck). With the sink near 0.35 V a steering NMOS conducts from about
0.85 V of gate, and with the sink near 0.75 V only from about 1.2 V, so the slow gate edges that
give make-before-break make the reset window on Cs depend on the window voltage. XMrs_p shifts
every corner alike (7.25 um moved fast at 0.45 V from +22.6 to +18.8 % and slow_cold at 1.15 V
from -12.2 to -20.6 %), so it cannot close the spread. The dummy node at fast_hot is 26.2 mV
from vctrl, which has not been analysed yet.

The table of section 4 gives the same drive on the schematic. There the worst case is the same, the
reset alone at code 0, at 10.9 to 17.3 %. The extracted layout adds 4.7 to 6.5 points at tt and fast
and takes 0.6 to 5.1 points off at slow and slow_cold.

9 Reset width
-------------

The detector gives reset pulses of 121 to 129 ps at fast_hot and 270 to 284 ps at slow_cold into the
extracted pump (kc_pfd note, section 8), while the row takes 200 ps at every corner. The table gives
the pump bench's sweep of the reset alone on the extracted layout, from ``signoff sim
signoff/kc_pump.toml pump`` at four corners (2026-12-21, the cell of section 8, run folders under
``build/runs/pump/sweep``). The first rows are the largest errors over the three levels and both
codes, and the others are signed. slow was not run.

==================================  ==========  ==========  ==========  ==========
Figure                              tt          fast        fast_hot    slow_cold
==================================  ==========  ==========  ==========  ==========
width at the pump input (ps)        117.5,      117.6,      117.7,      117.7,
                                    199.4,      200.5,      200.0,      200.0,
                                    350.5       350.6       350.9       350.7
largest error, 120 ps (%)           55.2        39.6        37.4        102.8
largest error, 200 ps (%)           19.2        22.2        16.3        11.8
largest error, 350 ps (%)           6.2         7.7         13.0        8.8
0.45 V, code 0, 120 ps (%)          +9.7        +39.6       +11.8       -100.0
0.45 V, code 0, 200 ps (%)          +19.2       +22.2       +16.3       +11.7
0.45 V, code 0, 350 ps (%)          +5.7        +6.1        +3.1        +8.8
1.15 V, code 0, 120 ps (%)          -55.2       +10.7       -37.4       -100.1
1.15 V, code 0, 200 ps (%)          +5.3        +11.9       +4.5        -11.8
1.15 V, code 0, 350 ps (%)          +2.7        +5.2        +2.2        +3.1
0.45 V, code 31, 120 ps (%)         -5.7        +21.0       -6.3        -100.1
0.45 V, code 31, 200 ps (%)         +7.0        +8.2        +0.8        +6.1
0.45 V, code 31, 350 ps (%)         -6.2        -7.7        -13.0       +2.4
==================================  ==========  ==========  ==========  ==========

The row's figure and every other figure of the bench are as before the sweep (charge error 19.18,
22.22, 16.33 and 11.80 %, dummy error 8.40, 9.81, 24.93 and 4.18 mV). The reset chain does not carry
a 120 ps pulse at slow_cold at all, and at tt and fast_hot the top of the window loses 37 to 55 % of
it, because the Cs gate does not reach the 1.2 V that the Cs-side NMOS needs there. At fast the
0.45 V pump takes 40 % too much from a 120 ps pulse, the slow fall of the Cs gate being a larger
share of it. At 350 ps and code 31 the reset step takes Cs from 0.45 to about 0.22 V, where the sink
leaves saturation (-13.0 % at fast_hot). With the detector's own pulse, the reset alone at 0.45 V
reads +6.5 % at tt (191 ps) and -10.2 % at slow_cold (270 ps), and at fast_hot the pump removes no
charge at all (kc_pfd note, section 8).

A sharp fall on the Cs gate was tried once and not kept ("kc_pump: repair attempts", section 6). The
Cs gate became a NAND of rst_n and the dummy gate, so that it falls fast and only after the dummy
gate has risen. That moves the end of the window on Cs one gate later, and the trim that takes the
gate out again shortens the pulse at every corner. The row read 15.3 % at tt and 14.5 % at fast, but
27.6 % at slow_cold, where the top of the window lost part of the 200 ps pulse, and a 120 ps pulse
was lost at tt. The cell keeps the drive of section 8. The cause is the speed of the reset chain,
whose nodes carry 11 to 17 fF of drawn wiring, and the fix needs a chain with fewer gates or less
wiring, or a wider reset pulse from the detector, before the fall can be made sharp.

10 Closing chain for the drawn wiring
-------------------------------------

On the extracted layout the sample switch closed 1.4 to 3.0 ns later than on the schematic. Each
gate of the closing chain (XMuo, the NOR of the steering states, XMqd2_p, the NAND and the NOR3)
drives 14 to 29 fF of drawn wiring, against the 1 to 10 fF it was sized for. The NOR3's three
series PMOS of 3 um raised sw_close over about 1.7 ns, and sw_open, which follows through one
inverter, fell only once sw_close was most of the way up. For about 0.75 ns the NMOS gate of the
switch and the PMOS dummy's gate rose with nothing falling against them, which lifted vctrl by
16 mV at slow before the switch conducted (spur note, section 4.1).

The chain was resized for the drawn wiring, and the late input of each series stack was moved next
to the output, so that the middle node is already charged when that input switches. The table gives
the change. Sizes are W in um at L of 0.15 um.

========  ===============================  ==========================================
Device    Before                           Now
========  ===============================  ==========================================
XMuo      n 0.42, p 0.84                   n 2.5, p 3
XMqc_p1   2, gate ucs_on, at vreg          3, gate g_rcs, at vreg
XMqc_p2   1, gate g_rcs, at quiet_c        8, gate ucs_on, at quiet_c
XMqd1_n   1                                4
XMqd2_p   1                                6
XMnb_n1   1, gate quiet_b, at sw_nbd       3, gate quiet_d, at sw_nbd
XMnb_n2   1, gate quiet_d, at vss          3, gate quiet_b, at vss
XMsc_p1   3                                9
XMsc_p2   3                                9
XMsc_p3   3                                9
XMso      n 2, p 4                         n 6, p 8, skewed low so sw_open falls early
========  ===============================  ==========================================

The layout script places the wider devices with no edit of its own. The cell is drawn with 122
devices in 205 fingers (kc_pump_layout note, section 4).

A hand run of the spur bench's deck at slow_cold with the chain's nets saved (an intermediate cell
with XMuo n 1.5, XMqc_p1 6 at ucs_on, XMqc_p2 3 at g_rcs, XMqd1_n 2, XMqd2_p 3 and XMso n 4,
``build/runs/pumpfix/probe_sc``) read the following delays after UP ends: 830 ps to g_ucs, then
260, 310, 180, 210, 130 and 440 ps through ucs_on, quiet_c, qd1, quiet_d, sw_nbd and sw_close,
and sw_open fell 210 ps after sw_close crossed vreg/2. The steering drive's 830 ps up to g_ucs is
left as it is, because it sets make-before-break.

The table gives the switch guard from the model bench's detector run, from the later pulse's end to
sw_open falling through vreg/2. The rows now are from ``signoff sim signoff/kohlinkclock.toml model``
at fast and ``spur`` at slow and slow_cold, on the extracted pump with the detector of the kc_pfd note,
section 9 (2026-12-22, run folders ``build/runs/pumpfix/r3_model_fast``, ``r3_spur_slow`` and
``r3_spur_slow_cold``). The other rows have the earlier detector. At fast and slow_cold they are the
model bench's runs of 2026-12-21 on the schematic and on the extracted pump (run folders
``build/runs/extracted/model_fast_schematic_runs``, ``model_slow_cold_schematic_runs``,
``model_fast_runs`` and ``model_slow_cold_extracted_runs``), and at slow they are the figures of the
spur note, section 4.1.

=================  ==========  ==========  ==========
Guard (ps)         fast        slow        slow_cold
=================  ==========  ==========  ==========
schematic          820         1400        1729
extracted, before  2171        3447        4686
extracted, now     1081        1730        2305
=================  ==========  ==========  ==========

The switch now closes 0.26 to 0.58 ns later than on the schematic. Most of the rest is the steering
drive's own delay to g_ucs, which has grown with its wiring.

The table gives the pump bench at tt on the extracted layout, from ``signoff sim signoff/kc_pump.toml
pump --corner tt`` in the scratch copy (2026-12-22, ``build/runs/pumpfix/r3_pump_tt``, 6.9 minutes
beside up to four other simulations), against the run of section 9 (``build/runs/pump/sweep``). Other
corners were not run.

==============================  ==========  ==========
Figure at tt                    Before      Now
==============================  ==========  ==========
charge_error_pct (%)            19.18       19.76
UP, code 0 (%)                  0.89        0.23
reset, code 31 (%)              7.02        7.97
UP, code 31 (%)                 3.03        3.21
dummy_error_mv                  8.40        8.36
guard, opening (ps)             147         130
guard, closing (ps)             1612        636
power, code 0 (mW)              0.420       0.435
power, code 31 (mW)             0.937       0.952
largest error, 120 ps (%)       55.2        69.3
largest error, 350 ps (%)       6.2         6.5
==============================  ==========  ==========

The closing guard at tt is back to within 21 ps of the schematic's 615 ps. The row's figure rose by
0.6 points, and the 120 ps pulse at 1.15 V loses 69 % of its charge against 55 %. The likely cause
is the added gate load of XMsc_p2 on rst and of XMqc_p1 on g_rcs, which no run has separated.

The model bench on the extracted pump (``signoff sim signoff/kohlinkclock.toml model``, run folders
``build/runs/pumpfix/r3_model_fast`` and ``r3_model_slow_cold``, 1.9 and 1.6 minutes) reads a
bandwidth of 4.026 MHz at fast, against 4.045 MHz before and a limit of 4 MHz, and a crossover of
2.009 MHz at slow_cold, against 1.996 MHz before. The bandwidth at fast is still missed. The model's
fit of the vctrl node gives C1 285 fF and Cs 552 fF there, against 239 and 479 fF on the schematic,
and the guard's change moved the bandwidth by only 0.02 MHz.

11 Run time
-----------

11.1 Time grid
..............

The deck's time goes to its two transients, and each time point costs about as much as the three
pumps in the netlist. Before commit 3d3c5f5 the step was held at 5 ps over the whole 135 ns train,
about 27000 time points a transient, although only the edges need it (section 11.2). The deck now
holds the step near 2.5 ps in fine windows, from 0.1 ns before each input edge to 1 ns after a rising
edge and 1.5 ns after a pulse's end. Medium windows hold it near 20 ps through the middle of the
long UP pulses and from 1.5 to 4 ns after each pulse's end. There the sample switch closes at the
slow corners (2.0 ns after the UP pulse's end at slow_cold), and Cs shares its charge with vctrl.
Elsewhere ngspice's truncation-error control sets the step, up to 200 ps.

ngspice's tran takes a single maximum step, so a pacer sets the windows. Three 1 fF capacitors on
their own nodes follow sines 120 degrees apart, of 57 GHz in the fine windows and 7 GHz in the
medium ones, switched by a PWL envelope. Their charge stays under chgtol, so each one's truncation
error limits the step to a fixed share of its period, and the three phases keep that limit within a
few percent over a cycle. The deck reads its grid after each transient and withholds every figure,
with an error line, if a step inside a fully opened window is longer than 2.625 ps (fine) or 21 ps
(medium). The operating point at the window top at code 0, which no figure read, was removed.

The table gives the grids tried by hand at tt on the extracted pump, with the header and extracted
netlist of ``signoff sim`` (run folders under ``build/runs/speed/exp``). The changes are from the
5 ps deck at tt (``build/runs/speed/before_tt``). These runs had their fine pacer at 27.5 GHz, with
steps of up to 5.19 ps. Their CPU times carry about 30 % of noise from the load of the machine.

=====  ==================================================  ======  =======  =======  =====
Run    Grid                                                Points  Reset,   UP,      CPU
                                                           a run   code 0   code 0   (s)
=====  ==================================================  ======  =======  =======  =====
A_tt   5 ps to 3 ns after each pulse, 100 ps elsewhere     6956    -0.032   +0.011   57
E_tt   5 ps to 1 ns after each edge, 100 ps elsewhere      3906    -1.207   +0.769   36
F_tt   5 ps to 1.5 ns after each pulse, 100 ps elsewhere   5050    -0.144   +0.637   43
G_tt   as F_tt, 25 ps elsewhere                            8553    -0.052   -0.013   65
H_tt   as F_tt, trtol=1                                    5288    -0.194   +0.042   43
I_tt   as F_tt, 20 ps from 1.5 to 4 ns after each pulse    5740    -0.028   +0.014   50
J_tt   as I_tt, 20 ps inside long UP, 500 ps elsewhere     4472    -0.029   +0.014   37
K_tt   as J_tt, 200 ps elsewhere                           4769    -0.029   +0.014   57
=====  ==================================================  ======  =======  =======  =====

The changes are in points of charge error. The charge that a pulse leaves on Cs still moves onto
vctrl for some nanoseconds after the switch closes, and 100 ps steps there cost 0.1 to 0.6 points,
while 20 ps steps cost nothing measurable. With 500 ps steps between pulses the power read 0.003 mW
(0.7 %) high at tt, against 0.001 mW with 200 ps, so the deck keeps 200 ps. The deck as committed
takes 4904 points a transient at tt (``build/runs/speed/exp/final_tt``).

The table gives the figures at every corner before and after, from ``signoff sim
signoff/kc_pump.toml pump`` on the extracted pump (2026-12-22, the deck before at commit b8a147d
and after at commit 3d3c5f5, run folders ``build/runs/speed/before_CORNER`` and ``after_CORNER``).
Each cell holds the value before and after.

===========================  =================  =================  =================  =================  =================
Figure                       tt                 slow               fast               slow_cold          fast_hot
===========================  =================  =================  =================  =================  =================
charge_error_pct (%)         19.756 / 19.713    11.599 / 11.604    22.417 / 22.375    20.639 / 20.619    15.631 / 15.570
UP, code 0 (%)               0.228 / 0.244      2.061 / 2.048      1.000 / 1.080      1.282 / 1.273      11.476 / 11.473
UP, code 31 (%)              3.208 / 3.205      3.102 / 3.109      4.419 / 4.434      2.604 / 2.611      11.255 / 11.254
reset, code 31 (%)           7.974 / 7.961      2.085 / 2.088      10.653 / 10.598    8.137 / 8.139      4.649 / 4.638
dummy_error_mv (mV)          8.365 / 8.365      8.914 / 8.914      9.793 / 9.792      4.179 / 4.179      24.923 / 24.923
source_current_top_pct (%)   97.73 / 97.73      96.84 / 96.84      97.72 / 97.72      97.56 / 97.56      91.45 / 91.45
cs_excursion_mv (mV)         148.54 / 148.54    136.15 / 136.15    166.02 / 166.02    127.16 / 127.16    176.74 / 176.74
guard, opening (ps)          129.78 / 129.75    151.79 / 151.77    99.35 / 99.30      217.52 / 217.51    103.66 / 103.65
guard, closing (ps)          635.81 / 635.80    721.78 / 721.78    507.34 / 507.32    1039.05 / 1039.06  536.47 / 536.45
power, code 0 (mW)           0.4351 / 0.4362    0.4096 / 0.4106    0.4644 / 0.4656    0.4020 / 0.4029    0.4209 / 0.4219
power, code 31 (mW)          0.9519 / 0.9530    0.8982 / 0.8991    1.0138 / 1.0149    0.8758 / 0.8768    0.9206 / 0.9216
reset sweep, 120 ps (%)      69.327 / 69.420    100.120 / 100.122  42.046 / 42.008    101.240 / 101.262  56.505 / 56.606
reset sweep, 350 ps (%)      6.481 / 6.471      5.707 / 5.705      7.183 / 7.192      9.465 / 9.455      12.929 / 12.931
wall time (min)              2.78 / 0.99        3.01 / 1.07        4.38 / 0.97        4.12 / 0.96        4.00 / 0.78
===========================  =================  =================  =================  =================  =================

The row's figure moved by 0.06 points at most, at fast_hot. Of the other percentages the signed
reset-sweep figures moved most, by up to 0.20 points (reset_sweep_hi_120ps_pct_code0 at fast), which
is within the 5 ps deck's own error on the sweep's short pulse (section 11.2). Power reads 0.001 mW
(0.1 to 0.25 %) higher at every corner. The currents, ratios and compliance are unchanged, the
excursion moved by under 0.01 mV, the dummy error by under 0.001 mV, the guards by under 0.05 ps and
the measured widths by under 0.02 ps.

The runs before at tt, slow and slow_cold shared the 8 cores with four to six other simulations,
and those at fast and fast_hot and every run after with one to three, so part of the 3 to 5 times
shorter wall time is the lighter load. The time points fell 5.5 times, and the CPU time at tt from
166 to 59 seconds. The bench's minutes were first set to three times 4.5, rounded up to 14. The longest corner
after took 1.07 minutes (slow), and the whole run of commit 3dda5cd took 4.2 times as long at slow
(12.6 minutes) as the run before in this table (3.01). No whole run has used these minutes yet.

With the fine pacer at 28.5 GHz the bench's stand-in test of a fixed extra reset charge missed its
3 % tolerance at 120 ps (14.84 % against 15.40 %), because the stand-in's ideal currents stop between
time points about 5 ps apart and half a step of the reset current is up to 5 % of that charge. The
fine pacer is therefore 57 GHz, which holds the step near 2.5 ps in the fine windows, and the deck
withholds its figures above 2.625 ps there. At tt and slow (``signoff sim``, run folders
``build/runs/speed/fine57_tt`` and ``fine57_slow``) the row reads 19.710 and 11.647 % against 19.756
and 11.599 % on the 5 ps deck, and the bench took 1.5 and 1.7 minutes against 1.0 and 1.1 with
the 28.5 GHz pacer, beside three other simulations. The medium windows are unchanged. At the whole
run's 4.2 times slower pace 1.7 minutes is 7.1, so the bench's minutes were set to 22. In the whole run
of commit 1b41a47 the bench took 1.3 to 1.6 minutes a corner and its row read 19.71 (tt), 11.65 (slow),
22.38 (fast), 20.66 (slow_cold) and 15.57 % (fast_hot), so its minutes are now 5.

11.2 Earlier changes
....................

The time step was held at 5 ps, so a 145 ns train took
29087 time points with no step rejected (code 0, tt, ``build/runs/decks_speed/prof_pump``), and each
step costs about as much as the pumps in the netlist. On 2026-12-22 the fourth pump, which served only
the operating points, was removed and its operating points moved to the middle pump (section 3), and
the idle window was shortened to 10 ns. Three pumps and a 135 ns train leave every transient pump's
circuit and time grid as before.

The table compares the deck before and after that change on the extracted pump, beside about ten
other simulations on the 8 cores. The two runs at slow ran at the same time, and the run at slow
before ran the previous deck by hand with the same header and extracted netlist as ``signoff sim``.
The run at tt before started on a nearly idle machine.

=========================== ============ ============ ============ ============
Figure                      tt, before   tt, after    slow, before slow, after
=========================== ============ ============ ============ ============
charge_error_pct (%)        19.7556      19.7556      11.5989      11.5989
dummy_error_mv              8.36454      8.36454      8.91412      8.91412
reset_sweep_error_pct (%)   69.3273      69.3273      100.120      100.120
CPU time (min)              8.1          4.2          8.3          5.6
wall time (min)             8.3          5.2          10.2         6.7
=========================== ============ ============ ============ ============

The run folders are ``build/runs/decks_speed/pump_before_tt``, ``pump_after2_tt``,
``pump_before_slow`` and ``pump_after2_slow``. Every printed figure is equal to its printed digits,
except two signed reset-sweep figures at slow that moved by 0.0005 points. The final deck, whose only
change since is the names of the two 0 V sources, printed the same figures at tt in 5.5 minutes of
CPU (``pump_after3_tt``), so the CPU times on this loaded machine carry about 30 % of noise.

The runs below were tried at tt and not taken, because they moved the row's figure by more than the
deck's own numerical error. Steps of at most 5, 10 and 25 ps gave 19.756, 19.848 and 20.396 % for the
reset error at code 0, close to the square of the step, so the 5 ps figure lies about 0.03 points from
a converged one.

===================================================== ============ ============ ============
Run (``build/runs/decks_speed/...``)                  Reset error, UP error,    CPU time
                                                      code 0 (%)   code 0 (%)   (min)
===================================================== ============ ============ ============
5 ps steps, the deck (``pump_before_tt``)             19.756       0.228        8.1
10 ps steps (``prof_pump/t_10p``, code 0 only)        19.848       0.525
25 ps steps (``prof_pump/t_25p``)                     20.396       0.206        2.6
50 ps steps with trtol=1 (``prof_pump/t_50p_tr1``)    19.443       0.284        2.1
10 ns windows, lock window 20 ns (``pump_after1_tt``) 19.849       0.260        5.6
===================================================== ============ ============ ============

The 10 ns windows cut off the slow tail of each pulse's charge. A pump still moves 0.3 to 1.2e-18 C
a nanosecond onto vctrl 10 to 12 ns after a pulse, so the charge in a 10 ns window differs from that
in the 20 ns reference cycle by up to 2.4e-17 C, 0.1 to 0.2 points of error. The 120 ps
reset error moved from 69.33 to 68.27 % at 10 ps steps, so the sweep's short pulse is the figure most
sensitive to the step.

Before the pacer of section 11.1 the deck stayed above the 2.5 minutes a corner alone that the time
budget of the whole sign-off run aims at, with 4.2 minutes of CPU at tt and 5.6 at slow beside about
ten other simulations. The two windows of the
reset-width sweep take about 30 % of it. On 2026-12-21, by hand at tt on the extracted pump, the deck
took 5.2 minutes with the sweep and 3.7 minutes without it.
