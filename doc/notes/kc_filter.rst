kc_filter: loop filter
======================

1 Design
--------

The filter is C1 in parallel with R in series with C2, all from the kit's passives. R is one
res_high_po strip, C2 is five equal cap_mim_m3_1 plates and C1 is one small plate. C1 is only the part
of the 0.69 pF shunt capacitance that the sample capacitor Cs (0.5 pF, inside kc_pump) and the ring's
control input (taken as 20 fF until the ring cell is final) do not already give, because Cs is in
parallel with C1 whenever the sample switch is closed (Kohlinkclock architecture, section 2).

With fc = 2.35 MHz the zero at fc/5 needs R·C2 = 0.34 us and the pole at 5·fc needs a series
combination of about 0.68 pF, which gives the values below.

2 Values
--------

The table lists the elements. The values were read from a typical-corner operating point and a
low-frequency AC run of the cell (schematic).

======== ============================ =========== ===================
Element  Device                       Target      Measured, tt
======== ============================ =========== ===================
R        res_high_po w=1 l=60.6       20 kOhm     20.06 kOhm (operating point)
C2       5 x cap_mim_m3_1 41.2 x 41.2 17 pF       about 17 pF (3.2 pF per 40 x 40 plate)
C1       cap_mim_m3_1 9 x 9           0.17 pF     about 0.17 pF
======== ============================ =========== ===================

3 Design notes
--------------

The kit's MIM capacitor ignored mult=5 in this setup (a 40 x 40 plate with mult=5 measured 3.2 pF), so
C2 is drawn as five separate instances.

R was first a strip 0.35 um wide. The pump's reference current is vdd/(6R) across res_high_po units
1 um wide in kc_bias, and the two widths spread differently over the resistor corners: their ratio
moved by -2.3 % at slow and slow_cold and +2.3 % at fast and fast_hot, so Icp·R fell at the slow end and
the model's crossover read 1.98 MHz at slow_cold against at least 2 MHz. Drawn at 1 um, R tracks the
reference units within 0.2 %, and the model bench then gave a crossover of 2.016 to 2.486 MHz and a
bandwidth of at most 3.855 MHz over the five corners (hand runs with a trial configuration, recorded
in doc/notes/attempts/loop_crossover.rst).
