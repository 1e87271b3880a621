kc_pump layout: drawn pump and sample-hold
==========================================

1 Design
--------

The layout of kc_pump is drawn by ``layout/kc_pump.py`` with gdstk, and ``make layout`` writes
``build/gds/kc_pump.gds``. The script reads the W, L and nets of every device from
``cells/kc_pump.sp`` at draw time, so a resize in the schematic needs no edit of the script. The
script itself holds only the floorplan: the order of the rows, the fingers of each diffusion island
and the capacitor column. It stops with a message when the floorplan and the netlist name different
devices, when an island mixes models, lengths or finger widths, or when its fingers do not chain
through shared diffusion.

Each transistor is drawn as fingers of one width in a diffusion island, and neighbouring fingers share
a source or drain column. A row holds one device type on one body net. It has a body tap at its start
and a contacted tap stripe along its length, which keeps every diffusion within the 15 um of the
latch-up rules. Gates leave below the row on poly pads at two alternating levels, and sources and
drains leave above it. Each terminal drops on metal 1 to a horizontal metal 2 strap, straps of one
band that do not overlap share a level, and straps reach vertical metal 3 trunks. The nets of the
pulse path (the steering pairs, their cascodes and the drive) take trunks over their own columns at
1.2 um pitch. All other nets, the supplies and the capacitor nets run in a trunk field between the
rows and the capacitors. Ports are labelled on metal in the top cell in the schematic's order, and
cs, dummy, sw_close, g_ucs and g_rcs are labelled as well, since the benches probe them.

2 Floorplan
-----------

The rows are right-aligned on the trunks, so the narrow rows of the pulse path sit next to them. The
table lists the rows from the bottom of the cell.

=====================  ========  =====  ===================================================================
Row                    Devices   Body   Content
=====================  ========  =====  ===================================================================
source mirror          lvt PMOS  vdd    Mcomp, Mpd, Mup, Mrep interdigitated, Mfix, Mcb_p and Mcb_pm, Mbp_tail
source cascodes        lvt PMOS  vdd    Mcompc, Mpdc, Mrepc, Mupc (Mupc next to the UP pair)
up steering            PMOS      vdd    Moff, sample switch Mtg_p, UP pair (drawn upside down)
pulse pmos             PMOS      vreg   UP drive, switch gating, reset drive, each chain in signal order
pulse nmos             NMOS      vss    the same order as the row above
reset steering         lvt NMOS  vss    sample switch Mtg_n, reset pair
sink cascodes          lvt NMOS  vss    Mndc, Mrstc (drawn upside down)
sink mirror            NMOS      vss    Mcb_nd, Mrst around Mnd
trim mirror inner      NMOS      vss    Mref, Mbase, Mt1 to Mt4 in unit fingers, Mt0
trim mirror outer      NMOS      vss    the rest of the unit fingers, Mcb_n and Mbn_tail
trim switches          NMOS      vss    Ms0 to Ms4, Msb, Men
preset nmos            NMOS      vss    preset inverter, buffer input mux, preset switch
preset pmos            PMOS      vdd    the same three
buffer nmos            NMOS      vss    Mbn_1 and Mbn_2, Mbp_m1 and Mbp_m2, shunt Msh, Rc
buffer pmos            lvt PMOS  vdd    Mbn_m1 and Mbn_m2, Mbp_1 and Mbp_2
=====================  ========  =====  ===================================================================

The up steering and sink cascodes rows are drawn upside down, so that the source node faces the
cascode drains below it and the sink node faces the reset pair below it. The capacitors form a
column beside the trunk field: Cc at the bottom, Cs above it and the ten dummy-node units in five pairs
above Cs. All bottom plates are one metal 3 plate on vss, and the ten dummy-node top plates are joined
on metal 4.

.. figure:: ../plots/kc_pump_layout.png

   kc_pump as drawn by ``layout/kc_pump.py``, rendered with KLayout from its GDS.

3 Matching
----------

The table gives the arrangement of each matched group.

=========================  ===========================================================================
Group                      Arrangement
=========================  ===========================================================================
UP source, replica, copy   Mpd, Mup, Mrep in pairs of 12 um fingers as A B C C B A (common centroid),
                           with 18 fingers of Mcomp on each side and an off finger at each end
Reset sink and replica     Mrst in 20 fingers of 4 um, ten on each side of the two Mnd fingers, with an
                           off finger at each end, so the ratio of 10 comes from one unit
Trim mirror                Mref, Mbase and Mt1 to Mt4 in 1 um fingers, 25 pairs in two rows, each row
                           symmetric about its centre with an off finger at each end; Mt0 (one finger)
                           stands alone at the end of the inner row
Steering pairs             Msu_cs and Msu_dm, Msr_cs and Msr_dm as A B B A about the shared tail
Buffer pairs and loads     Mbn_1 and Mbn_2, Mbp_1 and Mbp_2, Mbn_m1 and Mbn_m2, Mbp_m1 and Mbp_m2 as A B B A
=========================  ===========================================================================

The sink is set by Mrep, which lies in the row of the UP source, so the source and the sink both come
from the one PMOS mirror. Cs sits in the capacitor column, away from the pulse rows. Its bottom plate
is the vss plate, which shields the top plate from the substrate, and its lead on metal 4 crosses only
the dummy and vss trunks.

4 Checks and area
-----------------

The table gives the drawn checks as ``signoff run signoff/kc_pump.toml --only drc,lvs,pex,faults``
printed them on 2026-12-21, on the layout of the script as it stands in the working tree on top of
commit f532add.

=========================  ====================================================
Check                      Result
=========================  ====================================================
drc                        no violation (Magic full rules and the kit's KLayout deck)
lvs                        120 devices and 15 ports match
pex                        2526 fF of wiring capacitance, no resistors
kc_pump.area_um2           45863 (184.4 x 248.7 um)
fault layout_well_rail     caught by lvs
=========================  ====================================================

Antenna and density rules are not run by signoff for this block.

5 Wiring loads
--------------

The extraction replaces the wire estimates that the schematic carried. The table compares them for
the nets that had one, and adds the nodes of the reset drive. Values are the sum of all wiring
capacitance on the net, to ground and to other nets, from ``signoff extract`` of the same layout.

===========  =========  ==========
Net          Estimate   Extracted
===========  =========  ==========
vbp          8 fF       152 fF
vbpc         8 fF       131 fF
vbnc         3 fF       54 fF
vbn_d        3 fF       63 fF
tsum         3 fF       8 fF
source       2 fF       21 fF
sink         3 fF       24 fF
cs           3 fF       64 fF
dummy        5 fF       995 fF
g_ucs        1 fF       21 fF
g_udm        1 fF       18 fF
g_rcs        1 fF       17 fF
g_rdm        1 fF       7 fF
sw_open      2 fF       16 fF
sw_nbd       1 fF       13 fF
sw_close     2 fF       19 fF
buf_in       2 fF       32 fF
sh_g         2 fF       35 fF
rst                     13 fF
rst_1                   12 fF
rst_s                   17 fF
rst_n                   11 fF
rst_p                   10 fF
===========  =========  ==========

Most of the 995 fF on dummy is the joined metal 4 top plates over the vss plate (867 fF), and 32 fF of
the 64 fF on cs is to vss. Both add to capacitors of 19 pF and 0.5 pF. Of the 21 fF on source, 8 fF
is to up_m, between the drain and source strips of the UP cascode's fingers, and of the 24 fF on sink,
13 fF is to rst_m in the reset cascode in the same way.

6 Extracted pump
----------------

The table gives the pump bench at tt on the extracted layout, from ``signoff sim signoff/kc_pump.toml
pump --corner tt`` on 2026-12-21, next to the same bench on the schematic of the same day (``--schematic``,
no wire estimates). The extracted run used the layout drawn at 04:30 from the netlist of that time,
whose buffer mirror loads Mbn_m and Mbp_m had 4 um lengths. The netlist returned them to 2 um a moment
later, and the layout of section 4 follows it. The pulse path is the same in both.

===========================  ============  ==========  ==========
Figure                       Budget        Schematic   Extracted
===========================  ============  ==========  ==========
charge_error_pct (%)         at most 10    11.8        100.2
UP, code 0 (%)               at most 10    6.4         6.6
reset, code 0 (%)            at most 10    8.0         100.1
UP, code 31 (%)              at most 10    8.0         8.6
reset, code 31 (%)           at most 10    11.8        100.2
dummy_error_mv (mV)          at most 5     9.0         5.6
Icp, code 0 (uA)                           9.29        9.22
Irst/Icp, code 0                           10.21       10.02
Irst/Icp, code 31                          10.05       9.92
Cs excursion, code 31 (mV)   at most 250   155         139
source_current_top_pct (%)   at least 95   98.3        98.6
power, code 0 (mW)                         0.35        0.40
power, code 31 (mW)                        0.92        0.96
===========================  ============  ==========  ==========

The UP charge, the currents, the dummy node and the compliance hold on the extracted layout, but the
reset pulse of 0.2 ns never reaches Cs. signoff voids the run because the measures of the reset
guard find no crossing of g_rcs, so the row pump_charge_error has no value. A hand run of one
extracted pump with a single 0.2 ns reset at tt (``build/runs/layout/probe_rst``) shows where the
pulse is lost. The table gives the extreme of each node of the reset drive during the pulse.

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

8 Open items
------------

- The reset drive loses the 0.2 ns pulse on the extracted layout (section 6). It needs sizing for the
  extracted loads, after which the extracted pump bench has to be rerun at all five corners.
- The tails carry 21 fF (source) and 24 fF (sink) of wiring, mostly between the drain and source
  strips of the cascode fingers. With the tail capacitance of about 45 fF that sets the charge error,
  this adds to the error at the window edges.
- The layout takes its nets from the netlist, so LVS finds faults in the drawing and its wiring but
  not a wrong net in the schematic itself.
- Antenna and density rules are not checked.
