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
with its gate driven to the rail. up and rst pass a guard pair of two inverters, then a phase split
of an inverter against an always-on pass gate, and then skewed drivers. The PMOS gates fall fast and
rise slowly, and the NMOS gates rise fast and fall slowly, so the two gates of a pair cross near the
rail that turns both devices on. Both sides of each pair therefore conduct through every edge
(make-before-break), and the cascode nodes never lose their current.

The sample switch is a low-threshold transmission gate between Cs and vctrl. A NOR3 of up, rst and a
busy state drives its NMOS gate, so it opens one gate after either input rises, three gates ahead of
the steering. It closes only when the guard pair carries no pulse, both Cs gates are off and a further
two-gate delay has passed.

The dummy node carries nine Icp units from a PMOS copy, which is what the steered currents take from
it between pulses, and a fixed 24 uA. A shunt NMOS sinks the fixed current, and its gate is driven by
two transconductors that share one output, one with an NMOS input pair and one with a PMOS input pair,
so one pair conducts anywhere in the control window. The shunt gate is an integrator on 1 pF with
20 kOhm as its zero, which keeps the loop stable with the dummy node's 19 pF of MIM capacitance. That
capacitance holds the node through the pulses, because a reset pulse moves up to 400 uA in 0.2 ns,
which no buffer of this power can follow. The buffer input is vctrl in operation and vpreset when
preset is high, and the preset switch then joins the dummy node to vctrl.

2 Ports
-------

The table gives the port behaviour.

=============  ======  =====================================================================
Port           Dir     Behaviour
=============  ======  =====================================================================
vdd            supply  1.8 V, current sources and buffer
vreg           supply  1.5 V, steering and switch gating
vss            supply  ground
up             in      vreg level, high steers Icp onto Cs, about 5 fF of gate
rst            in      vreg level, high steers Irst onto Cs, about 5 fF of gate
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
is an ideal 6 uA. Each 20 ns window holds one event: idle, an UP pulse of 2 ns (ten reset widths), a
reset pulse of 0.2 ns, UP with the reset overlapping its end as in lock, and an UP pulse of 2.5 ns for
the excursion. The deck runs this train at trim codes 0 and 31, and after each transient three
operating points on a fourth pump whose Cs is forced: Icp at 0.8 V, Irst at 0.8 V and Icp at the
window top plus the measured excursion.

The charge of a pulse is the integral of the vctrl source current over its window, less the idle
window's. Its error is taken against Icp or Irst times the pulse width at the pump input, at half of
vreg, and the largest of the three levels and both pulse types is printed as charge_error_pct. The
dummy error is the largest difference between the dummy node and vctrl over the whole train, through
every steering phase, at both codes. Between pulses Cs equals vctrl, and a steered current returns to
Cs only from that level, so this is the difference that a steering edge sees. The guards run from
the switch opening to the Cs gate crossing half of vreg, and from that gate's return to the switch
closing. Power is the vdd and vreg current of the middle pump over the lock-like window, counted at
vdd. A corner takes about 9 min of CPU.

4 Measured figures
------------------

The table gives the figures of the pump bench at the five corners, from ``signoff sim`` of bench
pump at each corner on the schematic. Budgets are those of the Kohlinkclock architecture, section 4.
The source is counted as compliant while it keeps at least 95 % of its current at 0.8 V. The bench
feeds an ideal 6 uA for icp_ref at every corner, so Icp sits near its nominal value everywhere. In the
loop kc_bias gives 4.8 to 7.5 uA, and the excursion at code 31 scales with it, to about 225 mV at the
fast corner.

===========================  ============  ==========  ==========  ==========  ==========  ==========
Figure                       Budget        tt          slow        fast        slow_cold   fast_hot
===========================  ============  ==========  ==========  ==========  ==========  ==========
charge_error_pct (%)         at most 10    11.8        23.3        13.7        23.3        13.9
UP, code 0 (%)               at most 10    5.9         7.2         6.1         13.8        12.5
reset, code 0 (%)            at most 10    11.8        11.1        13.7        20.7        10.7
UP, code 31 (%)              at most 10    8.1         8.8         8.5         9.4         11.7
reset, code 31 (%)           at most 10    8.7         23.3        11.5        23.3        13.9
dummy_error_mv (mV)          at most 5     9.7         8.3         10.2        5.8         20.2
Icp, code 0 (uA)             9             9.29        9.26        9.36        9.16        9.45
Icp, code 31 (uA)            32.25         32.6        32.5        32.9        31.5        33.2
Irst/Icp, code 0             10            10.21       10.33       10.04       10.41       10.04
Irst/Icp, code 31            10            10.05       9.98        10.02       10.11       9.93
Cs excursion, code 31 (mV)   at most 250   154         137         176         132         179
window top + excursion (V)                 1.304       1.287       1.326       1.282       1.329
source_current_top_ua                      32.0        31.7        32.3        30.9        31.8
source_current_top_pct (%)   at least 95   98.3        97.8        98.1        98.3        95.7
guard, opening (ps)          at least 50   98          111         77          181         77
guard, closing (ps)          at least 50   356         451         275         605         294
power, code 0 (mW)           0.5 at tt     0.35        0.33        0.37        0.32        0.34
power, code 31 (mW)          0.5 at tt     0.92        0.86        0.98        0.83        0.89
===========================  ============  ==========  ==========  ==========  ==========  ==========

The errors differ by level and corner. At tt and the fast corners the reset at 1.15 V reads high
(+11 to +14 % at code 0) and UP at 1.15 V reads low (-6 to -12.5 %). At slow the reset reads low at
every level, most at 0.45 V (-23 % at code 31). At slow_cold the reset and UP at 0.8 V read low (-21
and -14 % at code 0, -23 % for the reset at code 31), while 0.45 and 1.15 V stay within 11 %. The
slow_cold case at 0.8 V has not been traced. The dummy-node error is largest at fast_hot (20 mV).
Power is counted from vdd and vreg at vdd, icp_ref included.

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
  charge leaked into the next window. It is now 3 um NMOS and 6 um PMOS.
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

6 Budgets not met
-----------------

6.1 Charge error at the window edges
....................................

The charge error is within 10 % at 0.8 V, but not at every level and code at the window's edges. The
attempts, each run with the pump bench (schematic), were:

1. NOR and NAND latch drive behind a guard chain of minimum inverters: 88.3 % at code 0. The chain
   shrank the 0.2 ns pulse and the latch never turned the dummy side off.
2. Skewed inverter drive with 0.42 um pull-downs on the NMOS gates and the 3/6 um sample switch:
   22.8 % at code 0, the reset alone at 0.45 V (5.5 % at 0.8 V, 1.5 % at 1.15 V).
3. 2 um pull-downs, vbnc lowered to 0.71 V, a four-gate guard chain and a 1 um UP cascode: 10.9 % at
   code 0 and 16.3 % at code 31 at tt, both the reset alone at 0.45 V, and 38.3 % at slow, where the
   chain lost the reset pulse. UP at 1.15 V read 6.6 % and 8.6 % at tt.
4. A two-gate guard pair with the switch opened by a NOR3 of the inputs (the cell as it stands):
   11.8 % at tt, code 0, the reset at 1.15 V (+11.8 %). At tt the reset reads -2.6, +6.2 and +11.8 %
   at 0.45, 0.8 and 1.15 V at code 0, and -8.7, +1.9 and +7.2 % at code 31. UP reads -1.3 to -5.9 %
   at code 0 and -1.2 to -8.1 % at code 31. The other corners are in section 4.

In the lower half of the window the NMOS that steers the reset onto Cs is in triode, so its tail node
(the sink cascode's drain, about 45 fF with the overlap capacitance) follows Cs down by the reset step.
The charge it takes leaves through the dummy side when the pulse ends. The UP tail does the same in the
upper half of the window, where the PMOS is in triode and Cs rises. The error is about the tail
capacitance over Cs, 8 to 11 %, and at code 31 the 130 mV reset step also takes Cs to 0.32 V, where
the sink cascode leaves saturation. A narrower cascode lowers the tail capacitance but costs the
headroom that the compliance needs. Steering pairs held in saturation would keep the tail still, but
their drivers need an on-level rail near 0.9 V for the NMOS and 0.85 V for the PMOS, and the PMOS
version leaves too little headroom for the source at 1.71 V. Neither has been built. In lock the reset
arrives while Cs sits above vctrl by about nine tenths of the reset step, so the reset alone at
0.45 V is the bench's worst case and not the lock condition.

At the window top a second share appears. Both the reset and UP lose 1 to 2 fC per pulse to the
sample switch there, where its 6 um PMOS carries most of the channel charge and the switch closes on
the slow edge of a NOR3 but opens on a fast one, so the charge it releases on opening and takes back on
closing does not cancel. Half-size dummy devices on the Cs side, driven by the inverse gates, and
matched opening and closing edges would remove most of it. This has not been tried.

6.2 Dummy-node error
....................

The dummy node stays within 9.7 mV of vctrl through every phase at tt and within 20 mV at fast_hot,
against 5 mV. The attempts at tt were:

1. Two five-transistor stages driving the dummy node directly, with 1.8 pF: 74 mV at code 0.
2. Nine Icp units and a fixed 24 uA into the node, a shunt driven by two transconductors with 1 um
   mirror loads, 19 pF: 8.2 mV at code 0, of which 5.6 mV is a static offset.
3. The same with 2 um mirror loads: 3.7 mV static, 9.4 mV worst at code 31 (1.15 V), and 9.7 mV
   with the final steering drive (5.8 to 20.2 mV over the corners, section 4).

The figure below shows the dummy node against vctrl through the bench's pulse train at tt, from a
hand run of the pump bench with the three dummy nodes written out (schematic, the same figures as the
signoff run). The idle offset is -1.6 to -3.7 mV at code 0 and -3 to +3 mV at code 31. It comes
from the NMOS-input transconductor, whose PMOS mirror sits 0.4 V above the shunt gate, and from the
nine Icp units not matching the sink exactly, which moves the shunt's idle current with the code. Each
pulse then steps the node by 2 to 5 mV (the 2.5 ns UP pulse at code 31 removes 80 fC, a reset adds
65 fC, on 19 pF), and the integrating loop takes about 20 ns to return, so the steps add up within the
train. Meeting 5 mV needs a faster loop with a lower offset, about 40 pF, or both.

.. figure:: ../plots/kc_pump_dummy_tt.png

   Dummy node minus vctrl at 0.45, 0.8 and 1.15 V, codes 0 and 31, pump bench at tt (schematic).

6.3 Power
.........

The pump draws 0.35 mW at code 0 and 0.92 mW at code 31 at tt, against 0.5 mW. The 10x sink current is
steered and never switched, so it flows from vdd at all times, and alone it is 10·Icp·vdd, 0.59 mW at
code 31. The budget can hold only up to about code 12 with both currents steered.
