ripple: attempts on the 100 MHz supply ripple row
=================================================

1 Row
-----

The row ripple_100mhz of the Kohlinkclock specification limits the output jitter from 20 mV
peak-to-peak on vdd at 100 MHz to 30 ps peak-to-peak. The table gives the row's figures in the
sign-off run of commit 37bb464 (ripple bench, schematic cells, the model's H).

=============  ======  ======  ======  =========  ========
Figure         tt      slow    fast    slow_cold  fast_hot
=============  ======  ======  ======  =========  ========
jitter (ps)    20.5    46.0    9.1     27.5       23.4
=============  ======  ======  ======  =========  ========

At slow all but 0.4 ps of it is the detector's share, from an open-loop offset modulation of 40.1 ps
peak-to-peak (development run of the same cells). This record holds the trace of that share, three
attempts on it and their runs. Every figure below is from the schematic cells at slow unless a corner
is named, and every run is of 2026-12-21.

2 Trace
-------

2.1 Deck
........

The trace used a hand deck built from the ripple bench's detector run, with the same blocks, twins,
reference and divider edges, holding source and time step. It holds the lock point of the bench at
slow (trim 19, vctrl 0.780 V, offset 2.043 ns, Icp 18.99 uA). The rippled twin's vdd is split into
three supplies, one each for kc_bias, kc_regulator and kc_pump, so that the tone can be put on any of
them while the others stay on the quiet supply. Zero-volt meters sit in series with the UP cascode's
drain, the reset cascode's drain, the Cs side of each steering pair, icp_ref and ib_pfd.

The deck applies one tone of 20 mV peak-to-peak at 105 MHz and reads 10 reference cycles after 20 ns,
so the charges of the cycles hold the tone's alias at 5 MHz. A continuous waveform is fitted at the
tone itself, and each figure is the rippled twin less the quiet one. The deck's offset figure is twice
the fitted charge over Icp, as the bench's offset_pp, but it comes from one tone over 10 cycles. It is
compared between decks and not with the bench. One deck takes about 4 minutes.

2.2 Where the ripple enters
...........................

The table gives the deck's figures with the tone on each part of the supply. The charges are peaks
at the alias.

===================================  ===============  ===================  ======================
Tone on                              Offset (ps pp)   UP charge into Cs    Reset charge from Cs
                                                      (fC)                 (fC)
===================================  ===============  ===================  ======================
vdd of every block                   45.6             0.494                0.220
vdd of kc_pump alone                 45.2             0.495                0.228
vdd of kc_bias and kc_regulator      0.55             0.003                0.008
===================================  ===============  ===================  ======================

The pump's own vdd carries the share, and the bias and regulator add about 1 % of it. The next table
gives the tone on the narrower parts in the run with every block rippled, as a peak for 10 mV peak on
vdd, with the phase against vdd where it was read.

=====================================  ======================================
Node or current                        Tone
=====================================  ======================================
vdd less vbp (the UP source's Vsg)     0.07 mV
vdd less vbpc (the cascode's gate)     0.35 mV
vreg (the PFD's and drivers' rail)     0.006 mV
icp_ref current                        0.024 uA of 4.80 uA
ib_pfd current                         0.023 uA of 10.3 uA
UP width at the Cs steering gate       0.13 ps of 2803 ps
Reset width at the Cs steering gate    0.08 ps of 229 ps
UP source current (cascode drain)      0.185 uA of 18.97 uA, 74° ahead of vdd
Reset sink current                     0.86 uA of 193.4 uA, 10° behind vdd
vbn_d (the sink's gate line)           0.75 mV, 14° ahead of vdd
UP source node (held by Cs)            1.1 mV, 58° ahead of vdd
=====================================  ======================================

The gate lines follow vdd, so the UP source's Vsg moves by under 1 % of the tone, and the suspected
gate line vbp is not the path. The regulator holds vreg 64 dB under the tone, and the pulse widths
move by a fraction of a picosecond, so the PFD and the bias are not the path either.

2.3 Traced device
.................

The current of the UP source moves by 1 % and leads vdd by 74°, so most of it is a displacement
current. It flows through about 29 fF between the UP source node, which the steering pair and Cs hold
still, and nodes that follow vdd. The largest part is in the UP cascode XMupc (96/1), the junction of
its drain with the vdd well and its gate overlap to vbpc, which follows vdd. Taking the drain junction
of XMupc out of the deck (a diagnostic only) cut the tone from 0.185 to 0.129 uA and the offset from
45.2 to 32.1 ps. The junctions of the UP steering pair and of the sample switch's PMOS with the vdd
well add a share on the source node and on Cs.

Within one UP pulse this current brings C·(vdd at the pulse's end less vdd at its start) into Cs, about
0.46 fC for 29 fF over the 2.8 ns pulse at 105 MHz, and nothing returns it. At 5 MHz the same term is
twenty times smaller. The reset sink's 0.45 % comes from the same displacement in the sink copy's
cascode XMrepc, mirrored ten-fold through vbn_d and delayed by that node's pole. It lands at the end of
the UP pulse and cancels only a part, with 0.228 fC at 135° from the UP pulse's 0.495 fC.

3 Attempts
----------

3.1 Screening decks
...................

The table gives the changes screened in the trace deck with the tone on kc_pump's vdd alone. Sizes are
W/L in um. The PMOS cascodes are XMpdc, XMupc and XMrepc, which must stay equal for the mirror ratios.

=======  ==========================================================  ========  ========  ========  ========
Deck     Change against the cell                                     Offset    UP        Reset     Icp tone
                                                                     (ps pp)   (fC)      (fC)      (uA)
=======  ==========================================================  ========  ========  ========  ========
none     none                                                        45.2      0.495     0.228     0.185
d1       drain junction of XMupc removed (diagnostic only)           32.1      0.369     0.225     0.129
d2       PMOS cascodes 48/0.5                                        33.4      0.329     0.166     0.111
d3       as d2, with the UP steering pair's body on its source       27.1      0.262     0.164     0.113
d4       PMOS cascodes 32/0.35                                       28.8      0.266     0.141     0.084
d5       UP steering pair and sample switch PMOS XMtg_p with their   37.5      0.444     0.224     0.190
         body on vreg
d6       d2 and d5 together                                          24.2      0.270     0.162     0.114
=======  ==========================================================  ========  ========  ========  ========

A narrower cascode at the same W/L keeps its overdrive and halves its drain junction and overlap. The
body of the UP steering pair and of XMtg_p may sit on vreg, because Cs, vctrl and the source node stay
under vreg in the control window. Their junctions then face a rail that the regulator keeps quiet.

A DC sweep of the UP source node at slow (icp_ref held at 4.80 uA) gave the compliance cost of the
narrower cascodes. The table gives Icp at three levels of the node and its change from 0.3 to 1.3 V.

====================  ====  ==========  ==========  ==========  ==================
Cascodes              Code  0.3 V       1.3 V       1.45 V      0.3 to 1.3 V
====================  ====  ==========  ==========  ==========  ==================
96/1 (the cell)       19    19.20 uA    18.75 uA    18.25 uA    -2.3 %
48/0.5                19    19.32 uA    18.72 uA    18.05 uA    -3.1 %
32/0.35               19    19.26 uA    18.71 uA    17.95 uA    -2.9 %
96/1 (the cell)       31    26.60 uA    25.68 uA    24.79 uA    -3.4 %
48/0.5                31    26.86 uA    25.60 uA    24.38 uA    -4.7 %
====================  ====  ==========  ==========  ==========  ==================

3.2 Bench attempts
..................

Each attempt ran the ripple bench at slow through ``signoff sim`` on a copy of the cells that holds the
change. The table gives the row's figure, the open-loop offset modulation and the 5 MHz row.

=======  ======================================================  ============  ============  ============
Attempt  Change against the cell (screening deck)                jitter at     offset at     jitter at
                                                                 100 MHz (ps)  100 MHz (ps)  5 MHz (ps)
=======  ======================================================  ============  ============  ============
before   none (sign-off run of commit 37bb464, offset from a     46.0          40.1          11.7
         development run of the same cells)
1        PMOS cascodes XMpdc, XMupc, XMrepc from 96/1 to 48/0.5  26.0          22.6          6.2
         and the body of XMsu_cs, XMsu_dm and XMtg_p on vreg
         (d6)
2        body of XMsu_cs, XMsu_dm and XMtg_p on vreg alone (d5)  41.1          35.8          6.7
3        PMOS cascodes from 96/1 to 48/0.5 alone (d2)            32.4          28.2          11.1
=======  ======================================================  ============  ============  ============

Attempt 1 was run first (09:04 UTC), since the screening decks put it lowest, and it meets the row at
slow. Attempts 2 and 3 (09:32 and 09:40 UTC) then split its gain between its two changes. Neither
change alone meets the row. The body on vreg takes 4.9 ps off, the narrower cascodes 13.6 ps, and both
together 20.0 ps, about the sum of the two. The bench's ordering follows the screening decks' (d5, d2,
d6), and the bench's offset is 0.84 to 0.95 of the deck's, as the two differ in tones and cycles.

The body change also takes the 5 MHz row from 11.7 to 6.7 ps, while the cascodes alone leave 11.1 ps.
The 5 MHz share was not traced, so which of the three bodies carries it is not known.

3.3 Attempt 1 at the five corners
.................................

The table gives attempt 1 at the five corners, against the sign-off run of commit 37bb464.

==============================  ==========  ==========  ==========  ==========  ==========
Figure                          tt          slow        fast        slow_cold   fast_hot
==============================  ==========  ==========  ==========  ==========  ==========
jitter at 100 MHz, before (ps)  20.5        46.0        9.1         27.5        23.4
jitter at 100 MHz (ps)          10.2        26.0        2.9         14.9        11.9
offset at 100 MHz (ps)          8.5         22.6        2.2         12.0        9.7
jitter at 5 MHz, before (ps)    10.1        11.7        9.1         13.7        9.0
jitter at 5 MHz (ps)            6.0         6.2         5.5         10.1        5.5
charge a cycle, quiet (fC)      0.05        0.80        -1.50       3.25        2.04
==============================  ==========  ==========  ==========  ==========  ==========

Attempt 1 about halves the row at tt, slow_cold and fast_hot as well, takes fast from 9.1 to 2.9 ps
and lowers the 5 MHz row at every corner. The quiet twin's charge a cycle stayed within the bench's
steadiness check at every corner. Fast ran last, at 10:13 UTC, after the pump bench runs of section 4.

4 Analysis
----------

The share that follows vdd within a pulse is not a change of the sources' bias but the charge of the
junctions and overlaps that the UP source node and Cs have towards vdd. The steering and the
sample-hold keep those nodes still, so the supply's slope across them flows into Cs for exactly the
length of the UP pulse. The two changes take on the two parts of that capacitance. Halving the PMOS
cascodes halves the drain capacitance of XMupc and of its sink copy XMrepc, and moving the body of the
UP steering pair and of the sample switch's PMOS to vreg takes their junctions off vdd. What is left is
mostly the gate overlap and junction of the narrower XMupc.

The attempts change the pump, so the pump bench was run at slow with attempt 1 and with the cell as
committed, both through ``signoff sim`` on the bench deck of commit f5d0b80. The table gives its
figures.

===============================  ==========  ==========
Figure (pump bench, slow)        cell        attempt 1
===============================  ==========  ==========
charge_error_pct (%)             24.1        23.8
UP, code 0 (%)                   8.7         6.8
UP, code 31 (%)                  9.3         8.9
reset, code 0 (%)                15.7        15.5
reset, code 31 (%)               24.1        23.8
dummy_error_mv (mV)              8.3         11.3
source_current_top_pct (%)       97.8        96.5
power, code 31 (mW)              0.86        0.81
===============================  ==========  ==========

The charge error falls a little, most for UP, whose source node now carries less capacitance. The
dummy node moves 3 mV further from vctrl at the top of the window, which is a budget already missed
(rv-02). Its cause was not traced. One candidate is the dummy node's nine-unit copy, whose cascode
XMcompc (432/0.5) now repeats the replica's W/L where before it did not, so the copy's current at the
top of the window changed. The pump bench was not run at the other corners, and the pfd, spur and
loop benches were not run with the change. With the body on vreg, the ring's current ripple on vreg
reaches Cs through the same junctions. The ripple bench's detector run holds no ring, so only the spur
and loop benches can show it. Drawn, the change needs a separate n-well on vreg for XMsu_cs, XMsu_dm
and XMtg_p, and the drawn wiring's capacitance from the source node and Cs to vdd lines adds to the
29 fF.

5 Merged
--------

kc_pump holds attempt 1 since 2026-12-21, together with the half-size injection dummies of the sample
switch that the reference spur needed ("reference_spur: attempts"), with the dummy PMOS in the same
well on vreg as the switch's PMOS. The table gives the benches run on the merged cell before the
sign-off run, each once through ``signoff sim`` on the schematic.

===============================  ==========  ==========
Figure                           slow        slow_cold
===============================  ==========  ==========
jitter_pp_100mhz_ps (ps)         26.0
jitter_pp_5mhz_ps (ps)           6.2
ref_spur_dbc (dBc)               -37.2       -44.5
charge_error_pct (%)             23.8
dummy_error_mv (mV)              11.3
===============================  ==========  ==========

The spur at slow is 5 dB above the -42.1 dBc that the dummies alone gave there, and still meets the
row by 2.2 dB. The cause was not traced. One candidate is the ring's current ripple on vreg, which now
reaches Cs through the junctions that were on vdd before and which the ripple bench's detector run,
with no ring, does not hold.


6 Extracted pump
----------------

With kc_pump simulated from its extracted layout and the detector run's vreg loaded by the ring and
dividers, the row reads 35.9 ps at slow_cold, from 29.7 ps of open-loop offset modulation, and 9.1 to
14.8 ps at tt, slow and fast (ripple note, section 2.3, runs of 2026-12-21 on the cells of commit
e6d9956). The same deck with a 0.66 mA sink in place of the ring gives 27.3 ps of open-loop
modulation, so the regulator's loaded operating point sets it. Those figures were read with the
detector's current cut into cycles, which folds a share of the tone itself onto the alias (ripple
note, section 4.5). Read from the running charge over 40 cycles, the row is 18.4 ps at slow_cold and
met at every corner (ripple note, section 2.1).

The path at slow_cold was traced on 2026-12-24 in the bench's detector deck at its lock point, with
the tone at exactly 100 MHz started at four phases and the twins' steady charge difference read over
the last four cycles (``build/runs/r27/trace``). The table gives the open-loop offset modulation with
the tone on each part of the supply. The parts add to 13.45 ps against 13.52 ps with the tone on all
of vdd.

=====================================  ===============  ==================
Tone on                                Offset (ps pp)   vreg tone (mV peak)
=====================================  ===============  ==================
vdd of every block                     13.52            0.0525
the same, kc_buffer before the         13.65            0.0508
change of its duty under mismatch
vdd of kc_pump alone                   11.92            0.0001
vdd of kc_bias and kc_regulator        5.56             0.0527
vdd of kc_bias alone                   5.86             0.0003
vdd of kc_buffer and kc_counter        0.02             0.0003
=====================================  ===============  ==================

The pump's own vdd still carries most of it, through the displacement path of section 2, and the
bias's share through the reset width enters at another phase and cancels a part. The buffer's change
raised the load on vreg by 52 uA and moved the figure by 0.13 ps. Since the row is met, no attempt
was made. The screening deck gave 3.7 ps with an ideal 200 ohm and 50 pF filter on the pump's vdd,
which would cost 47 mV of the UP source's headroom and was not run in any bench.
