spur: reference spur in lock
============================

1 Design
--------

The spur bench (``benches/spur.py``, bench spur) reads the ripple that the pump and filter leave on
vctrl in lock and turns it into the reference spur through the ring's gain. kc_bias, kc_regulator,
kc_pfd, kc_pump and kc_filter run at the corner, with kc_ring on vctrl as its load at the calibrated
band. The ring's own loads are left out, because the ring is here only as the input capacitance on
vctrl. The reference comes through 200 Ω with 80 ps edges, and the divider edges come on the rail of
the counter at the lock offset, so the loop is open but sits where the closed loop would settle.

Calibration by ``params.corner_params`` on block runs at the corner gives the band and trim code for
N = 12, 14 and 16, the lock voltage, Icp, the model's lock offset and the ring's gain at the lock
point of the calibrated band. The bench runs the smallest and the largest trim code in use. Where
several N share a code, it takes the one with the highest ring gain, which gives the higher spur for
the same ripple.

The model's lock offset is close to the pump's own but not equal to it, because the pump's charge
error moves the balance by tens to hundreds of picoseconds, and a net charge of 1 fC a cycle leaves a
staircase on vctrl of about 1.3 mV a step. Each case therefore runs twice. The first run is at the
model's offset. Its drift over the window, times the whole node capacitance (C1, Cs and C2 from the
model's fit) over Icp, gives the offset of the second run, at least 100 ps away. The pump's charge is
linear in the UP width over that step and the filter is linear, so the weighted sum of the two runs
whose drift over the window is zero is the run at lock. The weight must lie between −2 and 3, or the
bench fails. The cases run two at a time. A first version stepped a fixed 100 ps, and at slow the lock
fell at 6.8 steps, where the bench failed, so the second run now follows the first's drift.

Each run lasts 9 reference cycles from the release of the .ic at the lock voltage, 50 steps a ring
cycle, trap. The last 6 cycles are the window. The line through vctrl once a cycle is removed, a Hann
window is applied, and the first ten harmonics of 50 MHz are read at their bins.

The equations are listed below with their sources.

====  ==============================================================  ==========================================
No.   Equation                                                        Source
====  ==============================================================  ==========================================
1     A control ripple of amplitude A_k at k·f_ref gives a tone of    Haykin, Communication Systems, section on
      peak deviation K·A_k, so the modulation index is                narrow-band frequency modulation
      β_k = K·A_k/(k·f_ref), and each sideband stands at
      20·log10(β_k/2) dBc
2     K is the slope of the ring's tuning curve at the lock point     model bench, section 2 (tuning curve,
      of the calibrated band                                          Kvco)
3     The reported spur is the highest of the ten harmonics           sideband levels of equation 1
====  ==============================================================  ==========================================

The bench also reads Cs during UP in each window cycle of the largest code. ``cs_peak_v`` is the
highest Cs, ``cs_excursion_mv`` the largest rise from the reference edge to the peak, and
``source_at_peak_pct`` the slope of Cs between 80 and 95 % of its rise over its slope between 20 and
40 %. Cs is isolated while UP charges it, so this ratio is the UP source's current near the peak
against its current early in the pulse, and it reads the source's compliance at that point.

2 Measured figures
------------------

The table gives the spur bench's figures at the five corners from the whole sign-off run of commit
f7fadf7 (2026-12-21, schematic cells, kc_pump with the sample switch's injection dummies and the
cascodes and well of the ripple fix).

==============================  ==========  ==========  ==========  ==========  ==========
Figure                          tt          slow        fast        slow_cold   fast_hot
==============================  ==========  ==========  ==========  ==========  ==========
ref_spur_dbc                    -52.2       -37.2       -49.6       -44.5       -46.2
trim_low                        15          18          14          11          21
n_low                           12          12          14          16          12
ref_spur_dbc_trim_low           -53.0       -39.6       -50.5       -45.2       -48.9
trim_high                       16          19          15          12          22
n_high                          16          16          16          14          16
ref_spur_dbc_trim_high          -52.2       -37.2       -49.6       -44.5       -46.2
kvco_mhz_per_v_high             570         498         593         595         474
ripple_first_uv_high            433         2783        560         1003        1034
offset_ps_high                  1685        1580        1592        2591        1020
model_offset_ps_high            1710        2045        1557        2576        1084
cs_peak_v                       0.819       0.829       0.894       0.918       0.792
cs_excursion_mv                 70.6        56.8        88.4        73.0        69.0
source_at_peak_pct              99          105         99          102         99
minutes                         16.3        15.8        19.7        17.6        17.6
==============================  ==========  ==========  ==========  ==========  ==========

The row is met at every corner, with 2.2 dB to spare at slow and 9.5 dB or more elsewhere. The first
harmonic is the highest at every corner. Before the injection dummies the sign-off run of commit
37bb464 read -32.1 dBc at slow_cold, where the switch's NMOS left about 2.6 fC on vctrl while it was
open ("reference_spur: attempts"). At slow the ripple fix's well on vreg cost about 5 dB against the
dummies alone, for a reason not traced. The lock offset that the bench finds lies up to 465 ps from the
model's, because the model takes Irst·t_rst/Icp with ideal charges and the pump's charge error moves
the balance.

For the design review's DR-10, Cs at the largest code in use (22 at fast_hot) peaks at 0.79 V, and the
largest rise is 88 mV at fast, far under the pump's compliance top of 1.25 V. The largest code in use
is 15 to 22, not the 31 of the review's case, which the bench does not run. ``source_at_peak_pct`` reads
99 to 105 %, so the source shows no loss of current at the peak, but the ratio is not a calibrated
compliance figure.

3 The sample-hold and the spur
------------------------------

The spur bench was run with the sample switch held closed (``benches/spur.py --hold-closed``). The
gate of the switch's NMOS is forced to vreg and that of its PMOS to ground, over the gating's own
drivers, so Cs sits in parallel with C1 and every pump pulse reaches vctrl as it happens. Everything
else is as in the bench.

The table compares the two at tt, each from a run of the bench script on the schematic cells of
commit 9eafbfc (2026-12-21), with kc_pump not yet drawn.

===============================================  ==============  ==============
Figure                                           Sample-hold     Switch closed
===============================================  ==============  ==============
ref_spur_dbc, trim 15 (N = 12, 432 MHz/V)        −54.0           −39.3
ref_spur_dbc, trim 16 (N = 16, 569 MHz/V)        −49.4           −36.0
First harmonic on vctrl, trim 16 (µV)            594             2799
vctrl peak-to-peak over the window, trim 16      7.1 mV          30.3 mV
Lock offset found, trim 16 (model 1537 ps)       1502 ps         1365 ps
===============================================  ==============  ==============

The sample-hold lowers the spur by 13.4 dB at trim 16 and by 14.7 dB at trim 15. With the switch
closed, every UP pulse lifts vctrl by about 27 mV for 2 ns before the reset sink takes its charge back,
and that pulse is the ripple. With the sample-hold, vctrl sees only the net charge once a cycle and
the switch's own charge. In the lock waveform at trim 16, vctrl dips by a 4.5 mV spike and settles
1.4 mV low while the switch is open, then rises by a 2.4 mV spike as it closes, so the switch's charge
injection and feedthrough now set the remaining spur.
