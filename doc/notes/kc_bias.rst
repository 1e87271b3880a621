kc_bias
=======

1 Design
--------

kc_bias runs from vdd. A beta multiplier (nfet_01v8 at L = 4 um, pfet_01v8_lvt mirror at L = 4 um,
four 20 um res_high_po units) sets a unit current of about 4.7 uA. A weak start-up branch kicks it out
of the zero-current state and turns off once the multiplier runs. PMOS mirror outputs source ib_reg,
ib_pfd and ib_buf from vdd into the consumers' NMOS diodes.

vref comes from a divider of six equal 60 kOhm res_high_po units and two RC sections of 240 kOhm and
2 pF each. The second section was added so that vref carries much less of a supply tone at 5 MHz
(section 2). The divider's vdd/6 tap, filtered by 60 kOhm and 2 pF, is held across four 12 kOhm units
by an amplifier and an lvt NMOS, which gives the pump reference icp_ref = vdd/(6R). The amplifier has a
pfet_01v8 input pair, whose high threshold keeps its tail above the output that drives the NMOS gate.

ib_ring, the reference for the ring's fixed share, is two units of the pump reference's mirror and
about a sixth as much from the beta multiplier. The beta multiplier's current rises by about 54 % from -40 to
125 °C and the pump reference falls by about 7 %, so the mix sets the ring's temperature slope (see the
kc_ring note, section 5). Because most of ib_ring follows vdd/R, it moves with the supply at low
frequency, which the loop tracks, while the filters on the vdd/6 tap and inside kc_ring keep a 5 MHz
tone out of it.

vmid is the gate voltage of a replica of one of the ring's seven VCR units, over seven of the ring's
degeneration resistors in series, at the unit's current at vmid, about 5.5 uA at tt from the same mix
as ib_ring. The preset steps come from
a 1.6 uA copy of the pump reference through eight more of the same 12 kOhm units. The step is therefore
(vdd/6)(8R)/(4R)/4, a fixed fraction of vdd with no absolute resistance in it, and its ratio to
icp_ref is a fixed resistance ratio (DR-13). A source and a sink of the step current are always on and
are steered between vpreset and the replica node, so the replica's net current stays zero in every
psel code and vmid does not move with the code. en low pulls the multiplier and the amplifier off and
opens the divider at the top.

The ports are listed below. ib_ring is appended after the ports of the Kohlinkclock architecture,
section 3, for the ring's fixed share.

========= ========= =====================================================================
Port      Direction Level or current
========= ========= =====================================================================
vdd, vss  supply    1.8 V
en        in        1.8 V logic, low turns every branch off
vref      out       vdd/2 through two sections of 240 kOhm, high impedance load only
icp_ref   out       6 uA sourced from vdd, into an NMOS diode
ib_reg    out       10 uA sourced from vdd, into an NMOS diode
ib_pfd    out       10 uA sourced from vdd, into an NMOS diode
ib_buf    out       20 uA sourced from vdd, into an NMOS diode
psel0/1   in        1.8 V logic, 00 vmid, 01 vmid - 0.15 V, 10 vmid + 0.15 V
vpreset   out       through about 95 kOhm, for a high-impedance buffer input only
ib_ring   out       3.5 uA at tt sourced from vdd, into kc_ring's NMOS diode
========= ========= =====================================================================

2 Measured figures
------------------

The figures of the present cell below are schematic, from hand decks of kc_bias alone with every output
into a diode-connected NMOS of the consumer's size (``build/runs/ring/biasac/run.py C`` for the
operating point and an .ac run with 1 V on vdd, ``start.py C`` for a 0 to vdd ramp in 2 us with en tied
to vdd). The first cut's figures come from the same decks with the cell as it stood before ib_ring and
the second filter section.

=========================== ======= ======= ======= ========= ======== ===========================
Figure                      tt      slow    fast    slow_cold fast_hot Budget or first cut
=========================== ======= ======= ======= ========= ======== ===========================
vdd current (uA)            82.6    77.9    91.6    61.8      113.5    83.2 at tt before
power at tt (mW)            0.149                                      0.2 with the regulator
ib_ring (uA)                3.54    2.88    4.36    2.89      4.05
icp_ref (uA)                6.02    4.80    7.54    5.16      6.32     unchanged
vref (V)                    0.898   0.853   0.943   0.853     0.853    vdd/2
vref per V of vdd, 5 MHz    -58.8   -64.1   -53.5   -62.5     -55.0    -33.8, -36.6, -31.0, -35.8,
(dB)                                                                   -31.8 before
vdd/6 tap per V of vdd,     -36.4   -39.3   -33.6   -38.5     -34.4    -21.3, -23.1, -20.1, -22.5,
5 MHz (dB)                                                             -20.4 before
vpreset at 00 (V)           0.777   0.751   0.797   0.803     0.738    vmid, 0.7 to 0.9
settling after the ramp     10.8                                       5.1 before
(us, tt)
=========================== ======= ======= ======= ========= ======== ===========================

vref now carries 23 to 27 dB less of a 5 MHz tone on vdd than the first cut did. The price is
settling. vref and vpreset reach 5 mV of their final values 10.8 us after the ramp at tt, against
5.1 us before, so the regulator's last soft-start tap, which takes vref itself, must not be trusted
within 5 mV before about 11 us. The regulator's own rejection with this cell is measured in its bench.

The power includes every output current, which the consumers sink. The regulator note gives 40.6 uW
for the regulator's own branches at tt, so regulator and bias together draw about 0.19 mW against
0.2 mW. The replica now runs at the VCR unit's current at vmid (5.5 uA instead of 9.4 uA), which pays
for ib_ring.

The first cut's bias bench (``benches/bias.py`` (a script since replaced by the deck ``benches/bias.sp``)) gave the figures below, before ib_ring. It instantiates
the cell with the first cut's ports, and does not run on the present cell until its Xbias line carries
ib_ring and a diode for it.

==================== ======= ======= ======= ==========================
Figure               tt      slow    fast    Budget
==================== ======= ======= ======= ==========================
ib_reg (uA)          10.0    10.4    9.99    10
ib_pfd (uA)          9.96    10.3    9.97    10
ib_buf (uA)          20.0    20.8    19.9    20
step down (mV)       150.0   143.8   156.8   0.15 V, scales with vdd
step up (mV)         148.9   141.2   156.9   0.15 V, scales with vdd
step/vdd             0.0830  0.0833  0.0830  fixed
step/icp_ref (kOhm)  24.8    29.7    20.8    tracks R
start-up (us)        5.1     6.3     4.2
current with en low  0.6 nA  14 nA   0.1 nA  off
==================== ======= ======= ======= ==========================

The step is a fixed fraction of vdd at every corner and icp_ref is vdd/6 over a res_high_po, so icp_ref
over the step scales as 1/R, which the filter's own res_high_po cancels in the loop gain (DR-13). The
step circuit and the output mirrors did not change. vmid follows the ring's VCR over the corners,
which is the purpose of the replica, and the ring bench shows what it gives in frequency.

3 Design failures met
---------------------

With the pump reference first held at vdd/6 across a 50 kOhm resistor by an amplifier with an lvt PMOS
input pair, the amplifier's output could not rise far enough above its input to drive the NMOS, and the
reference sat 30 % low. An lvt NMOS of 16/0.5 alone was not enough. A pfet_01v8 input pair, whose
threshold is near 1 V, lifts the tail and fixed it.

With en low the first cut still drew 8.7 uA. The start-up node floated high, so the start-up device
connected the disabled mirror gate at vdd to the disabled diode at vss. A pull-down on the start-up node
fixed it (0.6 nA left).

The mirror units were first of unequal widths (1 um and 4 um), and narrow-width effects made the preset
step 11 % large. Unit devices of one width, repeated, fixed it.

The replica first kept three of its resistors at the old length when the ring's VCR changed, so vmid
belonged to no unit of the ring. The chain is now seven copies of the ring's own resistor.

A divider of 120 kOhm units saved 2.5 uA but put 180 kOhm in front of the reference filter, and vref
then took 12.9 us to settle. The 60 kOhm units were kept.
