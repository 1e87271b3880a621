kc_pump layout: drawn pump and sample-hold
==========================================

1 Design
--------

The layout of kc_pump is drawn by ``layout/kc_pump.py`` with gdstk, and ``make layout`` writes
``build/gds/kc_pump.gds``. The script reads the W, L and nets of every device from
``cells/kc_pump.sp`` at draw time, so a resize in the schematic needs no edit of the script. The
script itself holds only the floorplan: the order of the rows, the islands of each row and the
capacitor column. It stops with a message when the floorplan and the netlist name different
devices, when an island mixes models, lengths or finger widths, or when its fingers do not chain
through shared diffusion.

Each transistor is drawn as fingers of one width in a diffusion island, and neighbouring fingers share
a source or drain column. The matched groups are listed finger by finger. Every other island is a
chain of devices, and the script cuts each device into the fewest fingers that stay within the row's
widest finger (6 um in the pulse rows), so a wider drive device gets more fingers, not a taller row.
A chain whose devices end up with different finger widths, or no longer share diffusion, is drawn
as one island per device.

A row holds one device type on one body net. It has a body tap at its start and a contacted tap
stripe along its top. A row whose fingers are taller than 13 um has a second stripe below its gate
pads, and the two keep every diffusion within the 15 um of the latch-up rules. Each PMOS row has its
own n-well on its body net, so the up steering row sits on vreg apart from the vdd wells of the source
rows. Gates leave below the row on poly pads at two alternating levels, and sources and drains leave
above it. Each terminal drops on metal 1 to a horizontal metal 2 strap, straps of one band that do not
overlap share a level, and straps reach vertical metal 3 trunks. The nets of the pulse path (the
steering pairs, their cascodes and the drive) take trunks over their own columns at 1.2 um pitch,
on tracks counted from the rows' right edge. All other nets, the supplies and the capacitor nets run
in a trunk field between the rows and the capacitors. Ports are labelled on metal in the top cell in
the schematic's order, and cs, dummy, sw_close, g_ucs and g_rcs are labelled as well, since the
benches probe them.

2 Floorplan
-----------

The rows are right-aligned on the trunks, so the narrow rows of the pulse path sit next to them. The
table lists the rows from the bottom of the cell.

=====================  ========  =====  ===================================================================
Row                    Devices   Body   Content
=====================  ========  =====  ===================================================================
source mirror          lvt PMOS  vdd    Mcomp on both sides of Mpd, Mup and Mrep, Mfix, Mcb_p and Mcb_pm,
                                        Mbp_tail, Moff (standard threshold)
source cascodes        lvt PMOS  vdd    Mcompc, Mpdc, Mrepc, Mupc (Mupc next to the UP pair)
up steering            lvt PMOS  vreg   injection dummy Msd_p with the sample switch Mtg_p, UP pair
                                        (drawn upside down)
pulse pmos             PMOS      vreg   UP drive, switch gating, reset drive, each chain in signal order
pulse nmos             NMOS      vss    the same order as the row above
reset steering         lvt NMOS  vss    injection dummy Msd_n with the sample switch Mtg_n, reset pair
sink cascodes          lvt NMOS  vss    Mndc, Mrstc (drawn upside down)
sink mirror            NMOS      vss    Mcb_nd, Mnd between two islands of Mrst
trim mirror            NMOS      vss    Mref, Mbase, Mt2 to Mt4 in 4 um fingers, Mt1 and Mt0 alone
trim switches          NMOS      vss    Ms0 to Ms4, Msb, Men
preset nmos            NMOS      vss    preset inverter, buffer input mux, preset switch
preset pmos            PMOS      vdd    the same three
buffer nmos            NMOS      vss    Mcb_n and Mbn_tail, Mbn_1 and Mbn_2, Mbp_m1 and Mbp_m2, shunt Msh, Rc
buffer pmos            lvt PMOS  vdd    Mbn_m1 and Mbn_m2, Mbp_1 and Mbp_2
=====================  ========  =====  ===================================================================

The up steering and sink cascodes rows are drawn upside down, so that the source node faces the
cascode drains below it and the sink node faces the reset pair below it. The source mirror, source
cascodes and sink cascodes rows carry the second tap stripe.

The large devices are cut into few wide fingers, which the table gives. The drive, gating and
switch devices are single fingers at their present widths, and so are Mt1 and Mt0.

=======================  ==========  ======================
Device                   W (um)      Fingers
=======================  ==========  ======================
Mcomp, Mcompc            432         18 of 24 um each
Mpd, Mup, Mrep           48          4 of 12 um each
Mpdc, Mupc, Mrepc        48          2 of 24 um each
Mrst                     80          10 of 8 um
Mnd                      8           1 of 8 um
Mrstc                    80          4 of 20 um
Mndc                     8           1 of 8 um
Mref, Mbase              8, 12       2 and 3 of 4 um
Mt2, Mt3, Mt4            4, 8, 16    1, 2 and 4 of 4 um
Mbn_tail                 16          2 of 8 um
Mfix, Msh, Mcb_n         12, 10, 8   1 each
Mtg_p, Mtg_n             12, 8       2 of 6 um, 2 of 4 um
=======================  ==========  ======================

The capacitors form a column beside the trunk field. Two pairs of dummy-node units sit at the bottom,
Cs is level with the steering rows, three more pairs lie above it and Cc is at the top beside the
buffer. All bottom plates are one metal 3 plate on vss. The ten dummy-node top plates are joined on
metal 4 by a strap across each pair and a bar over the right-hand units, which keeps the bar clear of
Cs.

.. figure:: ../plots/kc_pump_layout.png

   kc_pump as drawn by ``layout/kc_pump.py``, rendered with KLayout from its GDS.

3 Matching
----------

The table gives the arrangement of each matched group.

=========================  ===========================================================================
Group                      Arrangement
=========================  ===========================================================================
UP source, replica, copy   Mpd, Mup, Mrep in pairs of 12 um fingers as A B C C B A (common centroid)
                           with an off finger at each end, in one island between two islands of nine
                           24 um fingers of Mcomp
Reset sink and replica     Mrst in ten fingers of 8 um, five on each side of the one Mnd finger, with an
                           off finger at each end, so the ratio of 10 comes from one unit
Trim mirror                Mref, Mbase and Mt2 to Mt4 in 4 um fingers, symmetric about the drain of Mt3
                           with an off finger at each end. Mt1 and Mt0 stand alone, 7.2 um either side
                           of the centre
Steering pairs             Msu_cs and Msu_dm, Msr_cs and Msr_dm as A B B A about the shared tail
Buffer pairs and loads     Mbn_1 and Mbn_2, Mbp_1 and Mbp_2, Mbn_m1 and Mbn_m2, Mbp_m1 and Mbp_m2 as A B B A
=========================  ===========================================================================

The sink is set by Mrep, which lies in the row of the UP source, so the source and the sink both come
from the one PMOS mirror. The three source cascodes have equal fingers, so each replica leg repeats
its output leg. The reset cascode Mrstc and its replica Mndc have fingers of 20 and 8 um, since the
ratio of ten is set by Mrst and Mnd below them. A single finger cannot share its drain, so Mnd is an
island of its own, and the two Mrst islands end in drain columns facing it. Mnd and the two Mrst
fingers beside it therefore have a diffusion edge at 0.33 um from the gate. The extracted netlist
passes no diffusion lengths (sa, sb) to the models, so the stress effect of that edge is not
simulated.

The trim mirror is drawn from the left as off finger, Mt4 pair, Mref, then Mbase, Mt1, the centre
island of Mt2, the Mt3 pair and Mbase, then Mt0, Mbase, Mref, Mt4 pair and off finger. Mt4, Mt3 and
Mref have their centroids on the centre, Mt2 lies 3.5 um from it and Mbase 1.2 um. Mt1 and Mt0 are
narrower than the unit finger, and at l = 2 um a narrow finger carries less current per micrometre.
The table gives the current of each leg in units of an eighth of Mt3, which has the width of Mref in
every plan, from an operating point of three finger plans (6 uA into Mref, 1.0 V on every drain) at
tt, ss and ff and at -40, 27 and 125 °C. The schematic column holds its single devices of 1 to 16 um.

==========  =======  ==============  ==============  ==============
Leg         Units    This layout     1 um fingers    Schematic
==========  =======  ==============  ==============  ==============
Mt0         1        0.69 to 1.08    1.00            0.57 to 1.01
Mt1         2        1.81 to 1.85    2.00            1.50 to 1.73
Mt2         4        4.00            4.00            3.32 to 3.74
Mt4         16       16.00           16.00           16.47 to 17.45
Mbase       12       12.00           12.00           12.24 to 12.72
One step             0.69 to 1.50    1.00            0.57 to 4.04
==========  =======  ==============  ==============  ==============

Mt0 and Mt1 together fall at most half a trim step short, at ss and -40 °C, so every step lies
between 0.69 and 1.50 units and the code stays monotonic. The largest is from code 15 to 16 there.
Calibration chooses the code from the measured gain, so the residual error after trim grows by at
most half a step.

Cs sits in the capacitor column, away from the pulse rows. Its bottom plate is the vss plate, which
shields the top plate from the substrate, and its lead on metal 4 crosses only the dummy and vss
trunks.

4 Checks and area
-----------------

The table gives the drawn checks as ``signoff run signoff/kc_pump.toml --only drc,lvs,pex`` printed
them on 2026-12-21, on the layout of the script as it stands in the working tree on top of commit
ea13341. The device count is that of the MOS instances in ``build/extracted/kc_pump.spice`` from
``signoff extract signoff/kc_pump.toml kc_pump``.

=========================  ====================================================================
Check                      Result
=========================  ====================================================================
drc                        no violation (Magic full rules and the kit's KLayout deck)
lvs                        122 devices and 15 ports match
pex                        2401 fF of wiring capacitance, no resistors
extracted MOS devices      195, of them 8 with drain and source joined (6 off fingers, Msd_n,
                           Msd_p); 245 with the trim mirror in 1 um and the sink in 4 um fingers,
                           321 with the first fingers
kc_pump.area_um2           43877 (154.8 x 283.5 um), 48267 with the previous fingers
fault layout_well_rail     caught by lvs
=========================  ====================================================================

The trim mirror now fills one row, which is narrower than the source rows, so the cell lost 13.4 um of
width and 3.4 um of height.

The fault ``faults/layout_well_rail.patch`` was planted by hand in a copy of the project, which was
drawn and run through ``signoff run signoff/kc_pump.toml --only drc,lvs``. DRC stayed clean, and LVS
failed with "in the layout, port vdd also has 4 pfet_01v8_lvt body; in the layout, port vreg lacks 4
pfet_01v8_lvt body". ``signoff run signoff/kc_pump.toml --only faults`` reports the same catch.

The floorplan was also drawn once from a copy of the netlist with wider drive devices (Mra_n 3.5 um,
Mrb_n 7.5 um, Mub_n, Mgu1_n, Mrb_p, Mgr1_p and Msc_p2 at four times their width, Mqc_n1 at 2 um), Cc
at 31 x 31 um and Rc 7 um long, with no edit of the script. It gave 203 MOS fingers in 44793 um2,
and drc and lvs against that netlist passed in the same way.

With the drive sized for the drawn wiring (kc_pump note, section 8) the script draws 200 MOS fingers
in 44515 um2 (154.8 x 287.6 um). ``signoff run signoff/kc_pump.toml --only drc,lvs,pex`` on that
netlist (2026-12-21) found no DRC violation and matched 122 devices and 15 ports. The tables of this
note otherwise describe the drawing before that resize, whose pulse-path wiring it keeps.

With the closing chain sized for the drawn wiring (kc_pump note, section 10) the script draws 122
devices in 205 fingers in 44608 um2 (154.8 x 288.2 um), with no edit of the script.
``signoff run signoff/kc_pump.toml --only drc,lvs,pex`` in a scratch copy of the project found no
DRC violation in Magic or the kit's KLayout deck and matched 122 devices and 15 ports (2026-12-22,
``build/runs/pumpfix/r2_checks.log``). Both planted faults' patches still apply. On the changed nets
``signoff extract`` reads ucs_on 19.6 fF, quiet_c 17.0 fF, qd1 16.0 fF, quiet_d 16.9 fF, sw_nbd
15.9 fF, sw_close 31.6 fF, sw_open 23.1 fF, up 10.8 fF and rst 13.1 fF, counting every capacitor
on the net. ``doc/plots/kc_pump_layout.png`` shows this drawing.

Antenna and density rules are not run by signoff for this block.

5 Wiring loads
--------------

The table gives the sum of all wiring capacitance on each net, to ground and to other nets, from
``signoff extract``. The previous column is the layout of 245 fingers, drawn from the same netlist and
extracted on the same day.

===========  =========  ===========
Net          Previous   This layout
===========  =========  ===========
source       12.1 fF    12.1 fF
sink         16.6 fF    16.6 fF
cs           55.2 fF    55.2 fF
dummy        999 fF     999 fF
vctrl        50.6 fF    50.1 fF
up           10.3 fF    10.3 fF
up_1         7.4 fF     7.4 fF
up_s         24.2 fF    24.2 fF
up_n         11.6 fF    11.6 fF
up_p         11.6 fF    11.6 fF
g_ucs        21.0 fF    21.0 fF
g_udm        17.6 fF    17.6 fF
rst          13.3 fF    13.3 fF
rst_1        11.7 fF    11.7 fF
rst_s        17.3 fF    17.3 fF
rst_n        11.1 fF    11.1 fF
rst_p        10.0 fF    10.0 fF
g_rcs        17.2 fF    17.2 fF
g_rdm        7.3 fF     7.3 fF
sw_close     24.1 fF    24.1 fF
sw_open      18.7 fF    18.7 fF
sw_nbd       13.2 fF    13.2 fF
buf_in       31.6 fF    31.6 fF
sh_g         34.2 fF    34.2 fF
vbp          121.9 fF   121.3 fF
vbpc         108.5 fF   108.0 fF
vbnc         56.2 fF    54.6 fF
vbn_d        54.9 fF    50.4 fF
===========  =========  ===========

The rows of the pulse path are unchanged, and every node from source to sh_g is within 0.1 fF of the
previous layout. vbn_d lost 4.5 fF with the ten gates of Mrst in place of 20. Of the 12.1 fF on
source, 5.2 fF is to up_m, and of the 16.6 fF on sink, 8.4 fF is to rst_m, between the drain and
source strips of the cascode fingers. Most of the 999 fF on dummy is to vss (876 fF), through the
joined metal 4 top plates over the vss plate, and 30 fF of the 55 fF on cs is to vss. Both add to
capacitors of 19 pF and 0.5 pF. The gate nodes sw_close and sw_open carry the gates of the injection
dummies as well.

6 Extracted pump
----------------

With the drive sized for the drawn wiring, the reset and UP pulses reach Cs at every corner on the
extracted layout, and the pump bench reads 19.2 (tt), 11.0 (slow), 22.3 (fast), 12.2 (slow_cold) and
16.3 % (fast_hot). Those runs and their cause and fix are in the kc_pump note, section 8. The rest of
this section records the first drive on the extracted layout.

The table gives the pump bench at tt, from ``signoff sim signoff/kc_pump.toml pump --corner tt`` on
2026-12-21, on the schematic (``--schematic``), on the extracted layout of 245 fingers and on the
extracted layout of section 4, all from the same netlist. Its drive is still the first one, sized
with 1 fF wire estimates. The time is the CPU time of the whole ``signoff sim`` run.

===========================  ============  ==========  ==========  ===========
Figure                       Budget        Schematic   Previous    This layout
===========================  ============  ==========  ==========  ===========
charge_error_pct (%)         at most 10    11.4        100.1       100.1
UP, code 0 (%)               at most 10    4.2         3.6         3.6
reset, code 0 (%)            at most 10    7.8         100.1       100.1
UP, code 31 (%)              at most 10    7.2         6.5         6.9
reset, code 31 (%)           at most 10    11.4        100.1       100.1
dummy_error_mv (mV)          at most 5     9.4         7.8         8.2
Icp, code 0 (uA)                           9.33        9.25        9.25
Irst/Icp, code 0                           10.22       10.03       10.03
Irst/Icp, code 31                          10.06       9.96        9.96
Cs excursion, code 31 (mV)   at most 250   159         147         146
source_current_top_pct (%)   at least 95   97.3        98.2        97.7
power, code 0 (mW)                         0.35        0.41        0.39
power, code 31 (mW)                        0.86        0.93        0.91
CPU time (s)                               143         499         421
===========================  ============  ==========  ==========  ===========

The reset pulse of 0.2 ns still never reaches Cs, and signoff voids the run because the measures of
the reset guard find no crossing of g_rcs, so the row pump_charge_error has no value. The UP charge,
the currents and the compliance hold. With Mref in 4 um fingers, the copies of icp_ref in 8 um fingers
(Mcb_n, Mbn_tail) and the bias legs that follow Mcb_n carry about an eighth less than with 1 um
fingers, and vdd draws 10 to 12 uA less. They still carry about a tenth more than in the schematic,
where Mcb_n has the width of Mref. The extracted layout
of 195 devices takes 16 % less CPU time than that of 245 and 2.9 times that of the schematic. The
layout of 321 fingers took 904 s. Where the rest of the time goes was not traced.

A hand run of one extracted pump with a single 0.2 ns reset at tt, on an earlier drawing whose drive
and drive wiring were the same as now, showed where the pulse is lost. The table gives the extreme
of each node of the reset drive during the pulse.

==========  ================  ==========  ==========
Node        Extreme           Schematic   Extracted
==========  ================  ==========  ==========
rst         high              1.50 V      1.48 V
rst_1       low               -0.02 V     0.08 V
rst_s       high              1.50 V      1.05 V
rst_n       low               -0.07 V     0.63 V
rst_p       high              1.50 V      0.75 V
g_rcs       high              1.61 V      0.03 V
g_rdm       low               -0.07 V     1.39 V
==========  ================  ==========  ==========

The guard pair shrinks the pulse at rst_s to 1.05 V, and the phase split and the skewed drivers then
lose it. Each node of the drive carries 7 to 17 fF of wiring where the schematic was sized with 1 fF,
which about doubles the load of the minimum inverters at the head of the chain. The drive has to be
sized for loads of this order, or the pulse widened at the pump input, before the extracted pump can
meet the row. No other corner was run on the extracted layout.

7 Design failures met
---------------------

- One tap at each row's start left diffusion up to 80 um from a tap (LU.2, LU.3). Each row now has a
  tap stripe along its top, contacted every 10 um.
- The resistor's NPC ended 5 nm from the row's NPC band (npc.2). It now overlaps the band.
- The tap stripe ran 0.4 um above the resistor (poly.9, 0.48 um), and the resistor's PSDM ended
  0.28 um from the stripe's (psdm.1). The resistor now counts 0.4 um taller, and its PSDM joins the
  stripe's.
- Trunks at 0.75 um pitch left 0.35 um between a trunk and the wide vss plate (met3.3d, 0.4 um
  beside metal 3 wider than 3 um). The pitch is now 0.85 um.
- The first extracted layout lost the reset pulse. Every net ran a strap across its row to one trunk
  field beside the capacitors, which gave 45 to 70 fF on each node of the steering drive. On the pump
  bench at tt the reset gate g_rcs never crossed half of vreg, the reset charge error was 100 % and
  the UP error at code 0 was 17.7 %. The drive and gating now share one row pair between the steering
  pairs, each chain in signal order, with trunks over their own columns and straps packed into
  levels, which brings those nodes to 7 to 26 fF.
- A trunk pitch of 1.7 um for the pulse path pushed trunks away from their columns and raised the
  reset nodes to 35 to 39 fF. At 1.2 um they are 10 to 12 fF.
- With the switch gating's NOR of the late taps at the far end of the gating, rst_s carried 26 fF.
  That NOR now stands next to the reset drive, and rst_s carries 17 fF.
- Fingers of 24 um with the top stripe alone left the lower part of the diffusion more than 15 um
  from a tap (LU.3, 44 places). Rows with fingers taller than 13 um now have a second stripe
  below the gate pads.
- The first drawing with the lower stripe drew the n-well of a row without one around its stripe
  only, so the PMOS rows lost their wells (nwell.1, nwell.4, diff/tap.11) and LVS found the supplies
  shorted through the substrate. The well now spans the whole row.
- With the pulse tracks counted from the cell's left edge, the narrower source rows moved every
  pulse trunk against its columns, and the pulse nodes changed by -2.3 to +0.9 fF. The tracks are now
  counted from the rows' right edge, which keeps the pulse path as it was drawn.
- With Cs at the foot of the column, the taller source rows stretched the cs trunk to 109 um and cs
  rose to 66 fF. Cs now sits level with the steering rows, and cs carries 55 fF.
- The planted fault pump_trim_bit4_gate gates XMs4 by trim3, so no device uses the port trim4, and
  the script stopped with "port trim4 is not drawn" on the patched cell. The fault's build step draws
  the layout, so the fault could not be caught. A port that reaches no device now gets a pin of its
  own, a 1 um square of metal 2 with its label 3 um below the cell, and the script says so. The
  patched cell draws in 45056 um2, and ``signoff run signoff/kc_pump.toml --only drc,lvs,pex`` in a
  copy of the project passed DRC and LVS with trim4 as an open port (2026-12-21,
  ``build/runs/pump/faultcheck``). The unpatched cell draws the same shapes as before, and the fault
  layout_well_rail is still caught by LVS with the same message.
- With the pump extracted in every bench, the fault pump_trim_bit4_gate was judged on
  loop_bandwidth, which already misses at fast without it (model bench on the extracted pump, 4.026
  MHz in the development run of commit 54fe830), so its failing row could not tell the fault from the
  design. Cause: the fault named a row that is open. Fix: it is judged on loop_crossover, which passes
  without it. In the whole run of commit 705df91 the fault's model runs on the extracted, patched pump
  put the crossover outside 2 to 4 MHz at 3 of the 5 corners, worst 1.056 MHz at slow, and the faults
  check passed.

8 Open items
------------

- The extracted pump's charge error misses the 10 % limit at every corner (section 6), and the closed
  loop has not yet been run on the extracted pump.
- The extracted netlist holds 195 MOS devices. The 50 single-finger devices of the pulse rows and the
  36 fingers of Mcomp and Mcompc make up 86 of them, and the source group and its cascodes another 20.
  The source group cannot share diffusion in 24 um fingers and keep its common centroid, and the pulse
  rows are kept as drawn, so a count much lower needs taller rows or a new arrangement of the source.
- The schematic draws the trim legs as single devices of 1 to 16 um, whose current per micrometre
  differs with width, so its step from code 15 to 16 is up to 4.0 units at ss and -40 °C (section 3).
  The benches run codes 0 and 31 only and check neither the schematic's steps nor the layout's.
- The tails carry 12.1 fF (source) and 16.6 fF (sink) of wiring, mostly between the drain and source
  strips of the cascode fingers. With the tail capacitance of about 45 fF that sets the charge error,
  this adds to the error at the window edges.
- The layout takes its nets from the netlist, so LVS finds faults in the drawing and its wiring but
  not a wrong net in the schematic itself.
- Antenna and density rules are not checked.
