reference_spur: attempts
========================

1 Row
-----

This record holds the attempts on the row reference_spur (spur.ref_spur_dbc, at most -35 dBc at every
corner), which the spur bench missed at slow_cold. The table gives the row in the last whole run
(schematic, cells of commit 37bb464) and in a reference run of this record on unchanged copies of the
same cells (run build/runs/spurfix/baseline, slow_cold, 2026-12-21).

=========================  =======  =======  =======  =========  ========
Run                        tt       slow     fast     slow_cold  fast_hot
=========================  =======  =======  =======  =========  ========
last whole run (dBc)       -40.33   -43.10   -39.41   -32.06     -42.13
reference run (dBc)        not run  not run  not run  -32.06     not run
=========================  =======  =======  =======  =========  ========

At slow_cold the bench takes trim 11 at N = 16 (ring gain 678 MHz/V) and trim 12 at N = 14 (595
MHz/V). The first harmonic of the ripple on vctrl is 3679 and 3486 uV, which gives -32.06 and
-33.67 dBc. The first harmonic is the highest spur in both cases.

2 Cause
-------

2.1 The ripple in one cycle
...........................

The lock waveform of the reference run (trim 11) was read cycle by cycle. As the sample switch opens,
0.4 to 0.6 ns after the reference edge, vctrl falls by 7.8 mV and Cs by 3.5 mV. vctrl stays about 6 to
8 mV under its level before the opening for the 4.4 ns that the switch is open, recovering only slowly
through R, and rises by about 9 mV as the switch closes. It then stands about 3 mV above its level
before the opening and relaxes through R over the rest of the cycle.

The table splits the first harmonic of the mean cycle into the parts of the cycle. Each figure is the
part's contribution along the whole harmonic.

====================  =============  ===================
Part of the cycle     Time (ns)      First harmonic (uV)
====================  =============  ===================
before the opening    0 to 0.38      -24
opening step          0.39 to 0.68   182
switch open           0.69 to 4.75   2403
closing step          4.75 to 5.05   57
after the closing     5.05 to 20     1080
whole cycle           0 to 20        3698
====================  =============  ===================

The dip while the switch is open sets two thirds of the harmonic. The part after the closing holds the
step that Cs brings at the closing and the return of the charge that R moved from C2 during the dip.

2.2 The switch alone
....................

A hand deck at slow_cold (build/runs/spurfix/switch, script periodic.py) holds the sample switch, Cs,
C1 and the ring's input as 95 fF on vctrl, and R and C2 as 21.5 kOhm and 19.16 pF, with the switch
gates driven by ideal ramps and no pump. The gate edges were read from a development lock deck at
slow_cold, from before the filter's R was redrawn, rerun with the gates saved
(build/runs/spurfix/probe). The NMOS gate sw_close falls from 0.40 to 0.58 ns after the reference
edge, sw_open rises from 0.53 to 0.75 ns, and both return between 4.8 and 5.4 ns. With these edges the
switch alone gives 2693 uV at the first harmonic, -34.8 dBc at 678 MHz/V, with the same pattern over
the higher harmonics as the bench. With one device switching and the other held off, the NMOS alone
moves vctrl by -10.3 mV at the opening and the PMOS alone by +2.0 mV (80 ps edges).

At slow_cold vctrl lies at 0.80 to 0.85 V, so the low-threshold PMOS sees a source-to-bulk voltage of
about 0.9 V and carries little channel charge, while the NMOS gate swings the full 1.42 V of vreg. The
NMOS's channel charge and overlap therefore leave a net negative charge on vctrl for as long as the
switch is open. The node holds only C1 and the ring's input (268 fF in the model's fit) while Cs is
cut off, so the charge of about 2.6 fC is the dip of 8 to 10 mV. The switch also stays open longest at
slow_cold, since the model's lock offset is 2.58 ns there against 1.71 ns at tt and 1.08 ns at
fast_hot, and the ring gain is the highest there (678 MHz/V against 569 and 474 MHz/V for the cases
that set the row at tt and fast_hot).

3 Method
--------

Each attempt copied the nine cells into its own folder (build/runs/spurfix/cells_a1 to cells_a3) with
one change, and ran the spur bench through a private configuration of that folder (``signoff sim
build/cfg/spurfix_a<k>.toml spur --corner slow_cold``). An attempt that met the row was then run at
the other corners. An attempt that moved the vctrl node was run on the model bench at slow_cold for
phase_margin (at least 50 degrees, and held here to at least 60 degrees, near the last whole run's
60.9), loop_crossover and loop_bandwidth (2 to 4 MHz). Every figure is from the schematic and dated
2026-12-21. The switch deck of section 2.2 screened attempts 1 and 2 and the size of C1 before the
bench runs.

4 Attempts
----------

The table gives each attempt. Sizes are W/L in um.

=======  ==============================================================  ==================
Attempt  Change against the cells of commit 37bb464                      Run folder
=======  ==============================================================  ==================
1        kc_pump: two devices on vctrl with drain and source joined,     a1_dummies
         gated in antiphase to the switch, NMOS 4/0.15 lvt on sw_open
         and PMOS 6/0.35 lvt on sw_close, half of each switch device
2        kc_pump: sample switch NMOS 8/0.15 to 4/0.15 and PMOS 12/0.35   a2_switch
         to 24/0.35, so that the two devices' charges cancel, and the
         sw_open driver XMso from n 1, p 2 to n 2, p 4 for the larger
         gate
3        kc_filter: C1 from 9/9 to 13/13 (about 0.17 to 0.34 pF), so     a3_c1,
         that the same charge moves vctrl less                           a3_c1_model
=======  ==============================================================  ==================

The next table gives the spur bench's figures at slow_cold for each attempt.

==============================  =========  =========  =========  =========
Figure                          reference  attempt 1  attempt 2  attempt 3
==============================  =========  =========  =========  =========
ref_spur_dbc                    -32.06     -43.80     -42.72     -34.93
ref_spur_dbc_trim_low (11)      -32.06     -44.61     -42.72     -34.93
ripple_first_uv_low             3679       868        1078       2645
ref_spur_dbc_trim_high (12)     -33.67     -43.80     -46.99     -36.31
ripple_first_uv_high            3486       1086       752        2573
ripple_pp_uv_low                13320      17770      7125       7626
offset_ps_low (model 2576)      2567       2580       2568       2586
C1 / Cs resistance in the fit   268 fF /   279 fF /   275 fF /   469 fF /
                                6.4 kOhm   6.3 kOhm   3.2 kOhm   6.4 kOhm
==============================  =========  =========  =========  =========

Attempt 1 removes the dip. In its lock waveform vctrl stays within about 1 mV of its level through the
open switch. The devices act one inverter after the switch, so spikes of about 7 mV and a few tenths
of a nanosecond remain at the opening and at the closing. They raise the peak-to-peak ripple but land
mostly on the higher harmonics. What is left at the first harmonic is the step at the closing. Cs then
stands about 2.4 mV above vctrl and shares with it through the switch over most of the cycle.

Attempt 2 cancels the charge inside the switch, without further devices. At 0.80 V it leaves a dip of
about 1 mV, and trim 11 reads 1.9 dB above attempt 1. The doubled PMOS halves the switch's resistance
in the fit, and without the delayed devices of attempt 1 the peak-to-peak ripple falls to half of the
reference's. The balance of the two devices moves with vctrl and the corner.

Attempt 3 misses the row by 0.07 dB. The model bench at slow_cold on its cells gave a crossover of
1.976 MHz at N = 16, which misses loop_crossover, and a phase margin of 58.6 degrees, 2.3 degrees
under the last whole run.

5 Attempts 1 and 2 at the other corners
---------------------------------------

The table gives attempt 1 at the five corners (spur bench, runs a1_dummies, a1_dummies_tt,
a1_dummies_slow, a1_dummies_fast and a1_dummies_fast_hot) against the last whole run. Each entry is
the case that sets the row at that corner, and the first harmonic is the highest spur in every case.

==============================  ======  ======  ======  =========  ========
Figure                          tt      slow    fast    slow_cold  fast_hot
==============================  ======  ======  ======  =========  ========
ref_spur_dbc, last whole run    -40.33  -43.10  -39.41  -32.06     -42.13
ref_spur_dbc, attempt 1         -53.60  -42.11  -51.95  -43.80     -46.98
first harmonic, last (uV)       1692    1406    2008    3679       1650
first harmonic, attempt 1 (uV)  367     1577    426     1086       944
ripple_pp, last (mV)            18.7    19.3    20.6    13.3       27.3
ripple_pp, attempt 1 (mV)       27.9    27.7    30.8    17.8       44.3
==============================  ======  ======  ======  =========  ========

Attempt 1 meets the row at every corner, with 7.1 dB to spare at slow and more elsewhere. It gains 5
to 13 dB at four corners and loses 1.0 dB at slow. At slow (125 C) the last whole run's lock waveform
shows a spike at the opening and no dip after it, so the two devices of the switch nearly cancel there
already. The ripple at slow comes from the step at the closing, where Cs stands about 8 mV under
vctrl. The NMOS of attempt 1 releases its charge one inverter after the switch has closed, which
raises the spike at the closing from about 6 to about 15 mV over some 0.5 ns, and that spike costs the
1 dB. The peak-to-peak ripple rises at every corner for the same reason. The spikes are short, so
their energy lands on the higher harmonics, and each of those enters the spur divided by its harmonic
number.

The model bench at slow_cold on attempt 1's cells (run a1_dummies_model) gave the figures in the next
table, against the last whole run on the cells of commit 37bb464. The fit's C1 rose from 268 to 279 fF
with the two devices' gate and junction capacitance.

=====================  ============  ==============  =========
Row                    Limit         last whole run  attempt 1
=====================  ============  ==============  =========
loop_bandwidth (MHz)   2 to 4        3.466           3.469
loop_crossover (MHz)   2 to 4        2.014           2.011
phase_margin (deg)     at least 50   60.93           60.73
jitter (ps)            at most 15    12.03           12.04
=====================  ============  ==============  =========

Attempt 2 was run at fast_hot (run a2_switch_fast_hot) and missed the row there at -28.77 dBc, with a
first harmonic of 7684 uV at trim 22 (N = 16). As the switch opens, vctrl rises by 43 mV, and it is
still 29 mV high at the closing. At fast_hot the PMOS is strong, and the doubled PMOS against the
halved NMOS leaves a large positive charge on vctrl, so the balance of attempt 2 holds only near the
control level and corner it was sized at. At tt (run a2_switch_tt) attempt 2 met the row at -37.98
dBc (trim 16, N = 16, first harmonic 2216 uV), 2.3 dB above the last whole run. It was not run at
slow and fast.

6 Outcome
---------

Attempt 1 is proposed. It meets reference_spur at the five corners on the schematic, adds two devices
to kc_pump and no rule, and leaves the model's rows at slow_cold within 0.2 degrees and 0.2 % of the
last whole run. The row is therefore in reach. The switch's charge on vctrl while it is open, which
the sample-hold cannot filter, sets the spur at slow_cold, and cancelling it on vctrl removes about 70
to 76 % of the first harmonic.

The filter alone does not reach the row within the loop's rows. Twice the C1 area (attempt 3) took
only 2.9 dB at slow_cold and moved the crossover under 2 MHz. A switch that cancels its own charge
(attempt 2) holds its balance at slow_cold, reads 2.3 dB above the last whole run at tt and misses
the row at fast_hot.

What is left after attempt 1 at slow_cold is the step that Cs brings to vctrl at the closing. In a
rerun of attempt 1's lock decks with the filter's inner node saved (build/runs/spurfix/probe_a1), the
node between R and C2 sat about 3 mV below vctrl through the window and rose by 0.15 mV a cycle, so
about 3 fC a cycle passed through R while vctrl's cycle samples stayed flat. The bench's weight sets
vctrl's drift to zero, not that of C2. Whether a longer settling would lower this step was not traced.

Attempt 1 was not run on the pump bench, the ripple bench or the loop bench, and the model bench was
run at slow_cold only. The drawn kc_pump does not hold the two devices yet. The spikes at the edges
come from the one-inverter delay between sw_close and sw_open. Gating the devices from edges aligned
with the switch's own may lower them, and this was not tried.

7 Extracted pump
----------------

With kc_pump simulated from its extracted layout the row is missed again, at -34.51 dBc at slow and
-34.55 dBc at slow_cold, and cannot be measured at fast_hot (spur note, section 2.2, runs of
2026-12-21 on the cells of commit e6d9956). The drawn pump holds the injection dummies of attempt 1.
The cause is the sample switch's closing, which the drawn wiring makes 2.1 ns later at slow and whose
NMOS gate rises 0.75 ns ahead of the PMOS gate's fall (spur note, section 4.1). No attempt has been
made on the cell yet. Two copies of the extracted netlist with the closing chain's devices widened in
place, a screening only, read -36.2 and -37.2 dBc at slow against -34.5 dBc (run folders
build/runs/extracted/diag/spur_a and spur_b). With the switch held closed the extracted pump reads
-37.2 dBc at slow, so on the drawn layout the sample-hold no longer lowers the spur there.
