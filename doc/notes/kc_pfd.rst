kc_pfd: phase-frequency detector
================================

1 Design
--------

The detector is two TSPC flip-flops of six transistors each, with a NOR of their inverted outputs as
the reset condition, after the detector of "A PLL with a Unipolar Charge Pump and a Loop Filter
Consisting of a Sample-Hold Capacitor and a Second-Order RC Filter", section III.2. It runs on vreg.
The reference enters through an inverter pair on vreg, because a 1.8 V high level only holds the input
PMOS further off, so no level shifter is needed. The divider input has a matching inverter pair.

When both flip-flops are set, the NOR output (node both) rises. It releases a ramp node precharged to
vreg and connects it to an NMOS that copies ib_pfd 28 times, so about 280 uA discharges 35 fF of MIM
capacitance and the node's own load. An inverter with a strong NMOS and a weak PMOS trips on the ramp,
and its output both resets the flip-flops through two buffers and ends the reset pulse. The output rst
is the NOR of the inverted both and the trip, so the pulse starts on the later flip-flop edge and ends
on the trip, and the reset propagation back through the flip-flops stays out of t_rst.

The ramp time grows with vreg, because the ramp starts at vreg and trips near a fixed 0.6 V. The gate
delays inside the pulse fall with vreg. The weak pull-up of the trip inverter sets how much gate delay
the pulse holds, and it was sized so that the two cancel at the typical corner (section 5). The
ib_pfd node carries a MOS decoupling capacitor, because the ramp edges otherwise couple into the
high-impedance bias node and stretch the ramp.

While clear is high, both flip-flops are held in reset. An NMOS beside each reset discharge device
holds the flip-flop's first node low, and a PMOS in series with each precharge device, at its vreg
end, keeps the precharge from fighting it. The four devices add a minimum-width drain to each first
node and nothing to the path of the reset pulse, so t_rst and the reset delay stay as they were
(section 7).

The four devices are driven by node hold, which follows clear through a small latch on vreg. hold
rises as soon as clear rises, and falls only while the reference is low. When clear falls while the
reference is high, hold stays high until the reference falls, so a reference edge that comes just
before the release is never half taken. A keeper holds the latch while the reference is high. Its
pull-down is gated by the reference, so it is off whenever the release path conducts. clear and the
reference drive the latch at vdd level, which only holds its PMOS further off, as at the reference
input.

2 Ports
-------

The table gives the port behaviour.

=========  ======  ==========================================================================
Port       Dir     Behaviour
=========  ======  ==========================================================================
vreg       supply  1.5 V (vdd·5/6)
vss        supply  ground
ref        in      1.8 V clock, rising edge active, about 6 fF of gate (two inverters, clear latch)
div        in      vreg-level clock, rising edge active, about 4 fF of gate
ib_pfd     in      10 uA sunk by an in-cell NMOS diode of 1/0.5 um (about 0.75 V)
up         out     vreg level, high from the ref edge to the reset
rst        out     vreg level, high for t_rst from the later of the two edges
clear      in      vdd level, active high, holds both flip-flops in reset, released while ref is
                   low, about 2 fF of gate
=========  ======  ==========================================================================

3 Bench
-------

``benches/pfd.sp`` is a plain deck that signoff runs at each corner (bench pfd). Seven copies of the
detector run in one transient: at nominal supplies, at vreg ± 20 mV and at vdd ± 20 mV, one with the
divider leading, and one that drives the reset alone. Each copy has its own kc_bias, which supplies
ib_pfd and icp_ref, and its own kc_pump as the load of up and rst, with vctrl held at 0.8 V and trim
code 1. clear is held low. The reference swings to that copy's vdd and the divider to its vreg, each
through 1 kOhm with 80 ps edges, and the reference leads by 2 ns, about the lock offset, except in the
copy where the divider leads. The second reference cycle is measured. t_rst is the width of rst at
half of its own vreg, which is where the pump's input stage switches. The slopes are the width
differences over the 40 mV steps. The reset delay runs from the divider's rising edge to the end of
up. Power is the vreg current of the detector and the ib_pfd current, both counted at vdd.

In the copy for the reset alone, rst drives a pump whose up input is held low and whose vctrl is held
at 0.45 V, the bottom of the control window, where the pump's charge error is largest. up drives a
second pump with its own kc_bias, whose reset input is held at vreg and whose Cs is held at 0.8 V by
a source on its cs node, so that this source carries the sink current Irst between UP pulses. Each
detector output therefore sees exactly one pump input, as in the loop. The deck prints the reset
width at the first pump's input (reset_width_ps), Irst (reset_sink_ua), the charge that the pulse
removes from Cs over the cycle (reset_charge_fc), Irst times the width (reset_charge_ideal_fc), the
signed difference (reset_charge_error_pct, positive for more charge than ideal) and the pulse's peak
(reset_peak_v). The charge is read from the vctrl source over 20 to 40 ns with no idle window
subtracted, as for charge_lead_fc.

Every measure starts from a value that no run can give, and the deck prints no figure and an error
line when any measure keeps it, because ngspice keeps a failed measure's old value. With the extracted
pump a corner took 7.0 to 8.1 minutes beside up to five other simulations (2026-12-21), against 5.9
minutes at tt for the deck without the copy for the reset alone.

4 Measured figures
------------------

The table gives the figures of the detector bench at the five corners, from ``signoff sim`` of bench
pfd at each corner on the schematic, against the PFD budget of the Kohlinkclock architecture,
section 4.

=========================  =============  ==========  ==========  ==========  ==========  ==========
Figure                     Budget         tt          slow        fast        slow_cold   fast_hot
=========================  =============  ==========  ==========  ==========  ==========  ==========
t_rst (ps)                 150 to 250     199         247         173         319         132
slope to vreg (ps/mV)      at most 0.05   -0.017      -0.159      +0.032      -0.051      -0.090
slope to vdd (ps/mV)       at most 0.05   -0.012      -0.010      -0.013      -0.021      -0.009
reset delay (ps)                          856         1068        678         1335        732
up width, 2 ns lead (ps)                  2616        2764        2489        2995        2509
power (mW)                 0.1 at tt      0.053       0.052       0.056       0.042       0.061
=========================  =============  ==========  ==========  ==========  ==========  ==========

t_rst and both slopes meet their budgets at tt and fast. At slow the width holds (247 ps) but the
slope to vreg is -0.16 ps/mV. At slow_cold the pulse is 319 ps with -0.051 ps/mV, and at fast_hot it
is 132 ps with -0.090 ps/mV, so both crossings miss the width and fast_hot also the slope. The slope
to vdd, which reaches t_rst through kc_bias's ib_pfd, is within budget at every corner. The reset
delay, from the divider edge to the end of up, is t_rst plus the flip-flop reset and the up driver,
0.68 to 1.34 ns.

5 Design failures met
---------------------

The first cut ended the pulse on the flip-flop reset, with five gate delays on vreg inside it, and
gave 0.5 ns and -0.5 ps/mV. Its successor ended the pulse on a ramp trip and gave 436 ps and
-0.32 ps/mV at tt. Three causes stood behind the remaining width and slope. Node both rose in about
150 ps, because its series PMOS were small. The output NAND and inverter took another 100 ps after the
trip. The ramp's switch sat between the ramp and the starved NMOS, so the switch's internal node was
discharged between pulses and pulled the ramp down by a share of vreg when the pulse started.

The attempts on width and slope are recorded below (tt unless stated, detector loaded by the pump,
ideal 10 uA for ib_pfd in the hand runs under build/runs/pfd).

1. Ramp charged upward from a PMOS copy of ib_pfd through two series switches gated by the flip-flop
   outputs, tripping near 0.6 V. The switches limited the current, so the ramp became an RC curve
   towards vreg: 1.04 ns and +0.53 ps/mV. With wider switches the charge stored on the source node at
   vreg made a step proportional to vreg: 147 to 237 ps and -0.20 to -0.32 ps/mV.
2. Ramp discharged by the NMOS copy, pulse ended by a NOR on the trip, trip inverter balanced. Slopes
   from +0.36 to -0.25 ps/mV depending on the number of gates after the trip. A pair of inverters after
   the trip moved the slope by about -0.35 ps/mV, too coarse to tune.
3. The same with a NOR of both_b and the trip, a strong NMOS in the trip inverter and a weak PMOS
   pull-up as the fine adjustment. A pull-up of 0.6 to 0.7 um gave a slope near zero when measured at a
   fixed 0.75 V threshold, but the rst pulse then did not reach the rail and its width at half of
   vreg moved by -0.2 ps/mV. With the threshold at half of vreg, as the pump sees it, and the final
   pump as load, the hand runs gave: 1.0 um pull-up and 24x ramp copy, 211 ps and +0.061 ps/mV;
   0.85 um and 24x, 236 ps and +0.013 ps/mV; 0.85 um and 32x, 172 ps and -0.044 ps/mV; 0.85 um and
   28x, 198 ps and -0.017 ps/mV. The last is the cell as it stands.

The slope is a balance of a ramp term that grows with vreg against gate delays that fall with it. It
holds at the typical corner, but gate delays grow faster than the ramp towards the slow corner, so the
slope turns negative there and the width moves outside 0.15 to 0.25 ns at the ends of the process
range. A reset width set by a supply-independent ramp alone would need gate delays in the pulse of
under about 40 ps, which four gates on vreg at 1.5 V do not reach in this process.

6 The closed loop with the last ramp values
-------------------------------------------

The last attempt set the ramp source to 28 times ib_pfd and the trip pull-up to 0.85 um, from 24 times
and 1 um. With those values the whole transistor loop of the sign-off run ran away after release at tt,
slow, slow_cold and fast_hot, with vctrl rising while the divider led (kc_loop note, section 2).

The cause was found in a hand run at tt (kc_bias, kc_pfd and kc_pump with vctrl held at 0.75 V, code 0,
one reference cycle measured after two). The trip inverter's weak pull-up makes trip rise slowly, so it
starts to turn off the output NOR's series PMOS before rst has reached vreg. The reset pulse is
therefore a runt, and the pump's reset path, which passes it through several gates, shortens it
further. The table gives the net charge into vctrl a cycle for both ramps.

=======================  ===============  ===============  ===============  ===============
Ramp source, pull-up     rst peak         Reference leads  Divider leads    Ideal, divider
                                          by 2 ns          by 2 ns          leads
=======================  ===============  ===============  ===============  ===============
24x, 1 um                1.29 V           +4.2 fC          -11.4 fC         -12.5 fC
28x, 0.85 um             1.17 V           +8.9 fC          +6.0 fC          -11.2 fC
=======================  ===============  ===============  ===============  ===============

With the shorter, lower pulse the pump's reset sink no longer fires, so a leading divider gives a net
UP charge and the loop runs away. The detector bench measures the pulse's width at half of vreg, where
the runt still has its full width, and so did not show it.

Returning the two values was not enough. The loop bench with 24 times and 1 um still ran away at
slow_cold and fast_hot, where the reset pulse peaked at 1.03 V (slow_cold, 308 ps wide) and about 1.05 V
(fast_hot) against vreg at 1.42 V. Two inverters now follow the NOR and drive the pump's reset input
from rail to rail. With them the pulse is wider at half of vreg, so the ramp source went back to 28
times ib_pfd. A hand run of the buffered detector with the pump as load gave these widths and net
charges a cycle, at vctrl 0.75 V and code 0.

======================  =========  =========  =========  ================================
Ramp source             tt         slow_cold  fast_hot   Charge, divider leads by 2 ns
======================  =========  =========  =========  ================================
24x                     257 ps     395 ps     176 ps     -19.3, -19.7, -12.6 fC
28x (in the cell)       224 ps     336 ps     159 ps     -16.3, -15.0, -10.5 fC
32x                     199 ps     277 ps     144 ps     -13.8, -5.6, -8.4 fC
======================  =========  =========  =========  ================================

The rst peak is within 0.1 V of vreg at every corner and ramp. The detector bench now also prints the
net charge a cycle with the reference leading and with the divider leading by 2 ns (charge_lead_fc and
charge_lag_fc, the second negative in a working loop) and the reset pulse's peak (rst_peak_v). The
width and slope figures of section 4 are from the unbuffered 28x ramp and are replaced by those of the
sign-off run.

7 Clear during preset
---------------------

7.1 Cause
.........

At fast the divider gives one short pulse at start-up, before the ring's first divided edge, and the
detector took it as a divider edge. The pump is off during preset, so this showed only after release.
Every reference edge then found DN already set, the loop read the divider as leading by most of a
reference cycle instead of the reference as leading by the loop bench's phase error, and it slipped a
reference cycle before it locked ("loop_fast: attempts", section 4.1). The detector is now held in
reset while preset is high (section 1), so it leaves preset with both flip-flops reset.

7.2 Release on a reference edge
...............................

The sequencer runs on the rising reference edge and releases preset on one (kc_control note,
section 1), so on silicon clear falls a flip-flop delay after that edge. With clear wired straight to
the flip-flops' clear devices, a hand run at fast with clear falling 0.4 ns after a reference edge
lost that edge, because the UP flip-flop's first node stayed low while its clock was high. The
divider edge 2 ns later set DN, and every later reference edge gave a UP pulse of 0.51 ns, the same
divider-leads state as the start-up pulse left (build/runs/pfdclear/hand, run fast_25.4ns).

The clear now passes through the latch of section 1, which lets it fall only while the reference is
low. A release just after a reference edge is held until that reference pulse ends, so the detector
skips that cycle, divider edge included, and the next reference edge sets UP.

7.3 Hand runs
.............

The hand runs (build/runs/pfdlatch/hand, ``clear_check.py`` with the corner as argument) place one
detector with its own kc_bias and kc_pump as in the bench. The divider gives a 115 ps pulse at 1 ns,
then the reference leads it by 2 ns every 20 ns from 5 ns on. Three twins share the deck: clear falls
0.4 ns after the reference edge at 25 ns, clear falls at 20 ns while the reference is low, and clear is
held low. The table gives the results at three corners. The release is measured where hold crosses
half of vreg, and the first UP is the first pulse after the release.

========================================  ==========  ==========  ==========
Figure                                    tt          fast        slow_cold
========================================  ==========  ==========  ==========
Clear 0.4 ns after the edge at 25 ns
hold falls, after the reference falls     0.26 ns     0.20 ns     0.43 ns
first UP (start, width)                   45.28 ns,   45.23 ns,   45.38 ns,
                                          2589 ps     2472 ps     2935 ps
Clear at 20 ns, reference low
hold falls, after clear                   0.34 ns     0.28 ns     0.53 ns
first UP (start, width)                   25.28 ns,   25.23 ns,   25.38 ns,
                                          2589 ps     2472 ps     2935 ps
Both twins
UP width from the second cycle on         2590 ps     2474 ps     2940 ps
first reset pulse, later ones (ps)        215, 227    194, 203    277, 339
UP, rst and first nodes while held, peak  14 mV       14 mV       10 mV
Clear held low
UP width from 25 ns on                    642 ps      511 ps
========================================  ==========  ==========  ==========

In both cases the detector gave no UP or reset pulse while it was held, and the first reference edge
after the release set UP for the 2 ns lead plus the reset delay. When clear fell after the reference
edge, the divider edge 2 ns later was held out too, and hold fell 0.2 to 0.43 ns after the reference.
The twin with clear held low shows the divider-leads state at tt and fast. At slow_cold the reset
that followed its reference edge at 5 ns still held both flip-flops when the divider rose at 7 ns, so
that divider edge was lost and the twin came out of the divider-leads state. While the detector runs,
hold stays below 10 mV.

A first cut of the latch had an ungated keeper of 0.42/1 um. At fast its NMOS held hold_b at 0.52 V
against the release pair, and hold never fell. The keeper's pull-down is therefore gated by the
reference, so it is off while the release path conducts.

The first reset pulse after the clear is 9.5 to 63 ps shorter than the later ones. The twin with clear
held low shows a like shortfall on its first pulse after the idle start, so it belongs to the reset
pulse after an idle spell, not to the latch.

7.4 Bench figures
.................

The table gives the detector bench with clear held low against the cell as committed, with the other
cells of commit f7fadf7 (``signoff sim`` of bench pfd on the schematic, 2026-12-21).

=========================  ==========  ==========  ==========  ==========
Figure                     tt,         tt, clear   fast,       fast, clear
                           committed   latched     committed   latched
=========================  ==========  ==========  ==========  ==========
t_rst (ps)                 227.34      227.34      203.29      203.30
slope to vreg (ps/mV)      -0.0613     -0.0611     -0.0321     -0.0318
slope to vdd (ps/mV)       -0.0110     -0.0113     -0.0114     -0.0114
reset delay (ps)           830.75      830.95      663.96      664.11
up width, 2 ns lead (ps)   2591.0      2590.4      2474.8      2474.0
power (mW)                 0.05676     0.05683     0.05987     0.05994
charge_lead_fc             2.055       2.052       3.630       3.622
charge_lag_fc              -15.816     -15.808     -18.174     -18.168
rst_peak_v                 1.5854      1.5855      1.6655      1.6657
=========================  ==========  ==========  ==========  ==========

The clear devices move the reset delay by 0.2 ps and t_rst by less than 0.01 ps. The UP width is 0.6 ps
(tt) and 0.8 ps (fast) shorter than with the committed cell. A corner took 6.5 to 7 minutes beside another run.

The behavioural stand-in (kc_pfd_beh) sets its clear at once and releases it through a latch that is
open while the reference is low. In the hand deck of section 7.3 run on it
(build/runs/pfdlatch/hand/beh), both releases gave their first UP pulse on the next reference edge,
2.21 ns wide.

8 Reset charge on the extracted pump
------------------------------------

The pfd bench now simulates kc_pump from its extracted layout. The table gives its figures at three
corners, from ``signoff sim signoff/kohlinkclock.toml pfd`` at each corner on the drawn pump
(2026-12-21, run folders under ``build/runs/pump/pfd``). The detector and kc_bias are schematics.
fast and slow were not run.

==========================  ==========  ==========  ==========
Figure                      tt          fast_hot    slow_cold
==========================  ==========  ==========  ==========
t_rst_ps                    202.2       128.7       283.6
trst_sens_vreg_ps_per_mv    +0.050      -0.023      +0.796
trst_sens_vdd_ps_per_mv     -0.014      -0.013      -0.034
reset_delay_ps              879.9       767.5       1339.1
t_up_lead_ps                2573.8      2484.6      2892.2
power_mw                    0.062       0.069       0.050
charge_lead_fc              +5.83       +23.38      +5.63
charge_lag_fc               -11.33      +6.21       -9.23
rst_peak_v                  1.371       1.104       1.262
reset_width_ps              191.4       121.2       270.0
reset_sink_ua               99.8        109.6       82.8
reset_charge_fc             20.34       0.009       20.09
reset_charge_ideal_fc       19.10       13.29       22.36
reset_charge_error_pct      +6.5        -99.9       -10.2
reset_peak_v                1.289       1.056       1.184
==========================  ==========  ==========  ==========

At fast_hot the reset pulse reaches the pump's input at 121 to 129 ps with a peak of 1.06 to 1.10 V
against vreg at 1.43 V, and the pump removes no charge from Cs. With the divider leading by 2 ns the
net charge a cycle is then +6.2 fC, so the loop has no downward path at fast_hot. At tt and slow_cold
the pulse peaks 0.13 to 0.24 V below vreg as well. The pump's rst input carries 13.3 fF of drawn
wiring besides about 17 um of gate (XMra, XMsc_n2 and XMsc_p2). The output inverters XMrb2_n and
XMrb2_p were sized with the schematic pump, which has no wiring, so they no longer bring a short
pulse to the rail. The reset width at slow_cold is 284 ps here, against 322 ps with the schematic pump, and its
slope to vreg has grown to +0.80 ps/mV.

The pump bench's sweep of the reset width (kc_pump note, section 9) shows the same loss with ideal
pulses: a 120 ps pulse at 0.45 V and code 0 reads +9.7 % at tt, +11.8 % at fast_hot and -100 % at
slow_cold, and at 1.15 V -55 % (tt) and -37 % (fast_hot).

9 Reset drive into the drawn pump
---------------------------------

9.1 Cause
.........

The pump's rst input carries 13 fF of drawn wiring and, with the closing chain of the kc_pump note
(section 10), about 23 um of gate (XMra, XMsc_n2 and XMsc_p2). The output inverters were sized with
the schematic pump's 5 fF estimate. At fast_hot they brought the 129 ps pulse only to 1.10 V, and the
pump removed no charge with it (section 8). A hand run of the model bench's detector deck at
slow_cold (``build/runs/pumpfix/probe_det``) showed a second cause. The slowly rising trip cuts the
NOR off early, so rst_nor peaks at only 0.95 V there, and an inverter on rst_nor that was widened for
the drawn load (n 4, p 3 um, with the output stage at n 6, p 12 um) left rst_b at 0.54 V. The pulse at
the pump then peaked at 0.80 V or was lost. The cell as it stood lost the first pulse of that run in
the same way (0.95 V peak).

9.2 Fix
.......

XMrb1 stays small so that rst_nor keeps its height, and it is skewed low (n 2, p 1 um) so that it
switches on the runt. Its weak rise, which ends the pulse, is helped by XMrb1_a (PMOS, 4 um), gated by
trip_b. trip_b falls only after the trip has ended the pulse, so XMrb1_a never fights the leading edge.
The output inverter XMrb2 is now n 4, p 8 um. The wire estimates (Cw lines) are unchanged. Five
variants of the two inverters were compared in hand runs of that deck at slow_cold and fast_hot, and
this one gave the narrowest pulse at slow_cold that reached vreg at both corners.

The UP output was checked in the same runs. UP reaches 1.445 V at fast_hot (vreg 1.429 V) with a
10 to 90 % rise of 288 ps, so its output stage is kept.

9.3 Bench figures
.................

The table gives the pfd bench with the drawn pump, from ``signoff sim signoff/kohlinkclock.toml pfd``
at each corner (2026-12-22, run folders ``build/runs/pumpfix/r3_pfd_fast_hot`` and
``r3_pfd_slow_cold``), against section 8. tt, slow and fast were not run with the new output stage.

==========================  ===============  ===============
Figure                      fast_hot         slow_cold
                            before, now      before, now
==========================  ===============  ===============
t_rst_ps                    128.7, 171.7     283.6, 366.7
trst_sens_vreg_ps_per_mv    -0.023, -0.137   +0.796, +0.331
trst_sens_vdd_ps_per_mv     -0.013, -0.010   -0.034, -0.028
reset_delay_ps              767.5, 804.0     1339.1, 1380.2
charge_lead_fc              +23.38, +7.98    +5.63, -2.40
charge_lag_fc               +6.21, -10.37    -9.23, -17.97
rst_peak_v                  1.104, 1.394     1.262, 1.476
reset_width_ps              121.2, 167.0     270.0, 360.2
reset_charge_error_pct      -99.9, +10.6     -10.2, -3.8
reset_peak_v                1.056, 1.352     1.184, 1.455
power_mw                    0.069, 0.074     0.050, 0.054
==========================  ===============  ===============

The reset now reaches vreg within 5 % at the pump's input at both corners, and with the divider
leading the net charge is negative, so the loop has its downward path at fast_hot again. A run took
8.7 minutes at fast_hot and 10.1 at slow_cold, each beside two to four other simulations.

t_rst is now within its budget at fast_hot but 367 ps at slow_cold, against 319 ps with the
schematic pump (section 4). The earlier 284 ps at slow_cold on the drawn pump was a pulse cut short by
its own runt. Both slopes to vreg miss their budget (-0.14 and +0.33 ps/mV). At slow_cold the lock
offset, about 9·t_rst, exceeds the bench's 2 ns lead, so charge_lead_fc is negative there.
