flow: kc_control through the stock OpenROAD flow
================================================

1 Design
--------

``flow/run.sh`` takes ``rtl/kc_control.sv`` from RTL to a routed, filled and checked layout on
sky130_fd_sc_hd with the stock OpenROAD flow scripts in $FLOW_HOME, platform sky130hd. It calls the
flow's own Makefile with ``flow/config.mk`` as the design configuration, runs the targets finish
and drc, and writes every product under the folder it is given (build/flow by default), which it
empties first. The flow runs on one thread unless FLOW_CORES says otherwise. The flow's lvs target
is not used, because the platform's deck cannot read a resistor of the cells' CDL.

The table lists the project's files for the flow. None of the flow's own scripts is copied or
wrapped, and the two hooks are run through the flow's POST_CTS_TCL and POST_FINAL_REPORT_TCL.

=========================  =====================================================================
File                       Use
=========================  =====================================================================
flow/run.sh                the flow's Makefile with this configuration, targets finish and drc
flow/config.mk             design, corners, synthesis period, floorplan, repair margins, hooks
flow/constraint.sdc        clocks, drivers and loads, port budgets, crossings, derates
flow/post_cts.tcl          hook after the clock tree: constraints read again, timing repair
flow/corner_report.tcl     hook after the final report: slack and power at each corner
=========================  =====================================================================

2 Corners and derates
---------------------

The flow loads the two Liberty corners of the kit in the table, from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib, and repairs setup and hold at both in one session.
The kit has no 125 °C view of the cells, so the slow corner is taken at 100 °C and a supply below
the specification's 1.71 V.

======  ================================  =======  ===========  ==========
Corner  Liberty                           Process  Temperature  Supply
======  ================================  =======  ===========  ==========
slow    sky130_fd_sc_hd__ss_100C_1v60     ss       100 °C       1.60 V
fast    sky130_fd_sc_hd__ff_n40C_1v95     ff       -40 °C       1.95 V
======  ================================  =======  ===========  ==========

The SDC sets derates of 5 % early and late (0.95 and 1.05) on cell and net delays, data and clock
alike, and the flow writes them into every stage's constraints. Setup and hold are repaired with a
margin of 0.1 ns. Parasitics after routing come from the flow's OpenRCX extraction.

3 Constraints
-------------

The table gives the clocks. The divider clock is timed at its fastest, the ring's fastest band at
vmid + 0.15 V after N = 12, which the calibration's band search passes through.

==========  ==========  ===========  ============================
Clock       Port        Period (ns)  Uncertainty setup, hold (ns)
==========  ==========  ===========  ============================
reference   reference   20.0         0.2, 0.05
divider     div_vdd     6.667        0.2, 0.05
==========  ==========  ===========  ============================

Register inputs and every output have budgets of 20 % of the reference period (4 ns late, 0 ns
early), counted from the mean clock arrival at the registers once the tree is built. For that the
flow skips its own repair after clock tree synthesis, and the hook reads the SDC again with the
tree built and then repairs timing and legalises. Inputs are driven by sky130_fd_sc_hd__buf_2 and
outputs carry 10 fF.

The crossings of the kc_control note, section 6, are bounded by one divider period between the two
clocks, with clock latency left out and no hold check. The live status bit reference_missing
reaches locked and reg_read_data without a register, and the reader samples it on the reference,
so that path is bounded by one reference period. reset_n is bounded by one divider period to the
synchronisers' asynchronous pins and has no hold check.

4 Bench
-------

The command bench ``benches/flow.py`` runs ``flow/run.sh`` in its own run folder and reads the
reports with ``kohlinkclock/flowreport.py``. Any report that is missing, cut short or holds a line
that is not understood stops the bench with a non-zero exit and no figure. It prints the figures
below. The specification's rows judge violations, setup_slack_ns and hold_slack_ns.

=====================  ==================================================================
Figure                 Source
=====================  ==================================================================
routing_violations     last violation count of the detailed router, checked against its report
antenna_violations     nets in the last antenna check after detailed routing
drc_violations         items in the flow's KLayout DRC database of the final GDS
violations             sum of the three above
setup_slack_ns         least setup slack of the slow and fast corners, also given per corner
hold_slack_ns          least hold slack of the slow and fast corners, also given per corner
electrical_violations  slew, capacitance and fanout violators in the final report
cell_count, area_um2   final cell table without tap and fill cells
power_mw               higher of the two corners, also given per corner
=====================  ==================================================================

Slack covers setup and recovery for the late checks, hold and removal for the early ones. Power is
OpenSTA's estimate with the flow's default activity. For power alone the hook sets the divider
clock to the reference period, because in lock the divider runs at 50 MHz, so both clocks run at
50 MHz. It does so after the slack is written, and nothing is timed or written by the flow after
it.

5 Results
---------

The figures below come from ``signoff sim`` of the bench flow on 21 December 2026, on the RTL of
03:43 UTC that day, from the flow's routed layout with its OpenRCX parasitics. The flow ran for 15.7
minutes on one thread, of which 3.7 minutes were global routing and 9.0 minutes detailed routing,
while other simulations shared the machine.

=====================  ===========  ===========
Figure                 slow         fast
=====================  ===========  ===========
setup slack            1.404 ns     4.954 ns
hold slack             0.328 ns     0.115 ns
power at 50 MHz        0.854 mW     1.241 mW
=====================  ===========  ===========

Routing, antenna and DRC violations were 0, 0 and 0, and the final report held no slew,
capacitance or fanout violator. The logic has 1139 cells (190 flip-flops, 97 clock and repair
buffers) of 11,661 um² in a die of 30,870 um² at 41 % utilisation. The worst setup path is the
divider's 10-bit binary counter at 150 MHz at the slow corner. The worst hold check is the removal
of a reference-domain register's reset at the fast corner.

As a further look, the kit's own KLayout deck (sky130A_mr.drc, front and back end of line) was run
by hand on the same GDS and found no error. Magic's DRC and any LVS were not run on this layout.
Two earlier runs on the RTL of the same day, before its last change, met all three rows. The
first, with the first constraints of section 6, gave 1014 cells and 0.164 ns of setup slack at
slow, and the second, with the present constraints, gave 1012 cells and 1.468 ns.

6 Constraints changed during bring-up
-------------------------------------

The first constraints bounded every path from the divider clock into the reference clock by one
divider period, outputs included. The status path from reference_missing to reg_read_data[3] then
had 2.67 ns after the 4 ns output budget, and closed with 0.16 ns at the slow corner. The bound was
a choice of the constraints and not of the design, since the bit is read asynchronously, so
outputs now take one reference period (section 3).
