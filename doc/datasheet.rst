.. ------------------------------------------------------------------------------
.. datasheet.rst  Kohlinkclock datasheet
.. ------------------------------------------------------------------------------

Kohlinkclock: 600 to 800 MHz forwarded-clock PLL
=================================================

1 General description
---------------------

Kohlinkclock is an integer-N charge-pump PLL for the transmit side of a die-to-die link in SKY130.
It multiplies a 50 MHz reference by N = 12, 14 or 16 to give a 600, 700 or 800 MHz forwarded clock,
which drives the link's 200 fF clock driver. It runs from a 1.8 V ±5 % supply between -40 and
125 °C.

The loop uses a unipolar charge pump. Each reference edge steers the source current Icp onto a
0.5 pF sample capacitor Cs, and each divider edge starts a reset pulse of fixed width that steers
ten times that current off it. A switch gated by the OR and NOR of the two pulses then passes the
net charge to a second-order RC filter, once per reference cycle. In lock the UP pulse is ten reset
widths long, so the reference leads the divider by a fixed offset of about nine reset widths, which
a forwarded clock tolerates. The control ripple, and with it the reference spur, is small because
the filter never sees the pulses themselves.

The oscillator is a three-stage differential ring with a voltage-controlled resistor and 32
switched-capacitor bands. The ring, the dividers and the detector run from the PLL's own 1.5 V
regulator, so that the switching logic that rings the shared supply reaches neither the oscillator
nor the reset pulse that sets the phase offset. Calibration logic clocked by the reference
soft-starts the regulator, finds the band, measures the ring's gain, trims the pump current so
that the loop bandwidth holds over N and corners, closes the loop and watches the lock.

Every analog block is a hand-written transistor netlist of the SKY130 kit (``cells/``), the logic
is synthesisable SystemVerilog (``rtl/kc_control.sv``), and the pump with its sample-hold is drawn
by a script (``layout/``).

2 Block diagram
---------------

The figure shows the blocks, their supplies and the signals between them.

.. figure:: plots/block_diagram.png
   :width: 100%

   Blocks of Kohlinkclock (drawn by ``doc/plots/block_diagram.py``).

The table lists the blocks.

==============  ===========  ===================================================================
Block           Supply       Function
==============  ===========  ===================================================================
kc_bias         vdd          Beta multiplier, vdd-ratio reference, pump reference, preset voltages
kc_regulator    vdd          vreg = 5/6 vdd for the ring, dividers and detector, four soft-start taps
kc_pfd          vreg         TSPC phase-frequency detector with NOR reset and a starved delay cell
kc_pump         vdd, vreg    UP source Icp and reset sink 10·Icp, steering, Cs, gated switch, preset
kc_filter       none         C1 in parallel with R in series with C2
kc_ring         vreg         Three-stage differential ring, VCR tuning, 32 bands
kc_prescaler    vreg         E-TSPC divide by 2
kc_counter      vreg, vdd    TSPC divide by 6, 7 or 8, with a 1.8 V copy of its output
kc_buffer       vreg, vdd    Differential to single-ended buffer to 1.8 V
kc_control      vdd          Sequencer, band search, trim, lock detection and registers
==============  ===========  ===================================================================

3 Pins
------

3.1 Analog macro
~~~~~~~~~~~~~~~~

The analog macro kc_loop (``cells/kc_loop.sp``) has the pins below, in netlist order. Every
control input is driven by kc_control and is a static 1.8 V CMOS level while the loop runs.

============  =========  ======  ==========  ========================================================
Pin           Direction  Supply  Level       Function
============  =========  ======  ==========  ========================================================
vdd           supply     \-      1.8 V       Supply, ±5 %
vss           supply     \-      0 V         Ground
ref           in         vdd     1.8 V CMOS  50 MHz reference, rising edge active
en            in         vdd     1.8 V CMOS  Bias and regulator enable
ss0, ss1      in         vdd     1.8 V CMOS  Regulator soft-start tap, 11 is the full rail
psel0, psel1  in         vdd     1.8 V CMOS  Preset level: 00 vmid, psel0 vmid - 0.15 V, psel1 vmid + 0.15 V
pump_en       in         vdd     1.8 V CMOS  Pump enable
preset        in         vdd     1.8 V CMOS  Preset switch, holds vctrl at the preset level
band0..band4  in         vdd     1.8 V CMOS  Ring band, band0 least significant, band 0 the fastest
trim0..trim4  in         vdd     1.8 V CMOS  Pump trim, Icp = 0.75 uA × (code + 12)
nsel0, nsel1  in         vdd     1.8 V CMOS  Counter modulus: 00 for N = 12, nsel0 for 14, nsel1 for 16
clk_out       out        vdd     1.8 V CMOS  Forwarded clock, 600 to 800 MHz into 200 fF
div_vdd       out        vdd     1.8 V CMOS  Divider output for kc_control, 50 MHz in lock
============  =========  ======  ==========  ========================================================

3.2 Logic
~~~~~~~~~

The logic kc_control has the host-side pins below, besides the control outputs of section 3.1 and
the div_vdd input. It is clocked by the reference and runs from vdd.

==============  =========  =====  ==================================================================
Pin             Direction  Width  Function
==============  =========  =====  ==================================================================
reference       in         1      50 MHz reference, rising edge active
reset_n         in         1      Asynchronous reset, low active, released through two flip-flops
reg_address     in         3      Register address
reg_write       in         1      Write strobe, sampled on the rising reference edge
reg_write_data  in         16     Write data
reg_read_data   out        16     Read data of reg_address, combinational
locked          out        1      Lock status, as STATUS bit 3
==============  =========  =====  ==================================================================

4 Registers
-----------

A write takes effect on the rising reference edge with reg_write high. A read is combinational, so
STATUS can be read while the reference is stopped. Every register resets to 0, and unused bits and
addresses read 0. The table gives the map.

=======  =======  ======  ======  ==================================================================
Address  Name     Access  Bits    Field
=======  =======  ======  ======  ==================================================================
0        CONTROL  RW      0       Enable
                          1       Auto calibration
                          3:2     nsel (nsel1, nsel0)
                          4       Relock on loss of lock
1        BAND     RW      4:0     Band. A write sets the override code, a read gives the band driven
                          5       Override
2        TRIM     RW      4:0     Trim. A write sets the override code, a read gives the trim driven
                          5       Override
3        STATUS   R, W1C  0       Regulator ready
                          1       Calibration done
                          2       Calibration failed
                          3       Locked
                          4       Loss of lock, sticky, cleared by writing 1
                          5       Reference lost, sticky, cleared by writing 1
4        COUNT    R       9:0     Divider count of the last 256-cycle lock window
=======  =======  ======  ======  ==================================================================

Clearing enable returns the sequencer to idle with every analog control low, and clears STATUS
bits 0 to 3. With auto calibration off, or with both overrides set, the sequencer goes from
soft-start straight to the settling step. With auto calibration off, the loop closes on each code
whose override bit is set, and otherwise on the last calibration's code (0 after reset), so both
override bits are set for manual codes. A band override alone skips the band search, and a trim
override alone skips the gain measurement.

5 Power-up and calibration
--------------------------

5.1 Sequence
~~~~~~~~~~~~

Writing CONTROL with enable and auto calibration set starts the sequence. The table gives each step
in reference cycles of 20 ns, from the edge at which en rises. The lengths are fixed in the logic.

===========================  ==============  ============  ===============================================
Step                         Cycles          Time (us)     Outputs and action
===========================  ==============  ============  ===============================================
Soft-start                   4 × 128         10.24         en, preset, ss1 ss0 = 00, 01, 10, 11
Band trials                  5 × 130         13.0          band = trial, 64 settling, 2 synchroniser, 64 counting
Check count                  0 or 130        0 or 2.6      chosen band, as a trial
Gain low                     322             6.44          psel0, 64 settling, 2 synchroniser, 256 counting
Gain high                    322             6.44          psel1, as gain low
Trim scan and decision       2 to 33         0.04 to 0.66  psel 00
Settling at vmid             64              1.28          psel 00
Closed loop                                                pump_en high, preset low, lock windows of 256
===========================  ==============  ============  ===============================================

The pump is therefore enabled 1872 to 2033 cycles (37.4 to 40.7 us) after en. Lock is declared
after four windows in a row whose divider count is within one of 256, so at the earliest 1024
cycles (20.5 us) after the loop closes. While preset is high the ring's bias filters are shorted, so
the band trials and gain counts see the ring on settled bias from the first trial.

5.2 Band search and trim
~~~~~~~~~~~~~~~~~~~~~~~~

The band search holds vctrl at vmid through the preset switch with the pump off. It tries five
bands by binary search from band 16, counting divider edges over 64 reference cycles, and keeps a
trial whose count reaches the target of 64. The band chosen is the nearer to the target of the two
bands whose counts straddle it, so the ring can start up to half a band step fast or slow. A check
window then counts the chosen band, unless the last trial was that band. If no trial reaches the target, band 0 is counted, and band 1 is chosen when
band 0 reaches it.

The ring's gain is measured as the difference of the divider counts over 256 cycles at
vmid + 0.15 V and vmid - 0.15 V. Because Icp and the 0.3 V step both come from one vdd-ratio
voltage over matched resistors, the trim code taken from N and that count sets the loop gain to
within one trim step. The rule is written once, in counts, in ``kohlinkclock/calibration.py``, and
the logic, the model and the loop bench follow it.

Calibration fails when the chosen band's count lies outside 60 to 68, or when the gain count lies
outside the trim table. STATUS then shows calibration done and calibration failed, the band and
trim are kept, the preset stays on and the pump stays off until enable is cleared.

5.3 Lock, loss of lock and reference lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While locked, one window whose count is more than two away from 256 clears locked and sets loss of
lock. With relock on loss of lock set, the same edge turns the pump off, sets the preset and
restarts calibration from the band search.

A counter clocked by the divider, cleared by the reference divided by four, detects a stopped
reference, because the reference-clocked logic cannot see its own clock stop. It clears locked at
once and sets reference lost. A reference lost during calibration restarts calibration from the
band search once the reference returns, and in the closed loop it restarts the lock windows.

6 Electrical characteristics
----------------------------

6.1 Conditions
~~~~~~~~~~~~~~

Every row is judged at the corners below, with resistors and capacitors following the transistors,
unless the row names fewer corners with its reason.

=========  =======  ========  ===========  ====================
Corner     Process  vdd (V)   Temp (°C)    Resistors, MIM caps
=========  =======  ========  ===========  ====================
tt         tt       1.80      27           typical
slow       ss       1.71      125          high
fast       ff       1.89      -40          low
slow_cold  ss       1.71      -40          high
fast_hot   ff       1.71      125          low
=========  =======  ========  ===========  ====================

The Source column of the table in section 6.2 says what each figure was simulated on, as defined
below.

=============================  ====================================================================
Source                         Meaning
=============================  ====================================================================
schematic                      Transistor netlists of ``cells/`` with junction areas; estimated wire loads in every cell but kc_pump, whose drawing replaced them
extracted layout               The drawn cell's netlist with its extracted wiring capacitance
schematic, kc_pump extracted   Schematic blocks around the extracted pump
model                          Phase-domain model with parameters from schematic block runs at the same corner
RTL in Icarus                  kc_control simulated as RTL around the model
logic after the stock flow     kc_control after the kit's stock OpenROAD flow
=============================  ====================================================================

The Status column reads met, not met, or not measured (no bench or no value in the run). A row
marked pending stands in the project's list of open items, with the reason given under the table.
A stretch row is printed and gates nothing, and a row whose limit reads printed is
characterisation only. The jitter rows are estimates from device noise through the model, because
ngspice's devices are silent in a transient, and the wander of the lock rows comes from noiseless
runs, so it shows that the loop holds its phase and is not random jitter.

6.2 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

Every figure in this section and in sections 7 and 8 is read from the sign-off reports by
``kohlinkclock/datasheet.py``, and none is typed by hand. The run it was read from is given in
section 6.3.

.. include:: datasheet_electrical.rst
   :start-after: .. electrical table begins
   :end-before: .. electrical table ends

The rows loop_bandwidth, loop_crossover and phase_margin come from the model's static tuning
curve. The model leaves out the ring's control lag (loop note, section 6.10), so the phase margin is
lower and the bandwidth higher than given.

6.3 Sign-off run
~~~~~~~~~~~~~~~~

.. include:: datasheet_electrical.rst
   :start-after: .. run table begins
   :end-before: .. run table ends

The tables are made again from the last whole sign-off run by ``make datasheet``, with the commit and
date of that run.

7 Power
-------

Power is judged at tt and 800 MHz, as the current from vdd times vdd in lock, regulator and buffer
included (row power).

.. include:: datasheet_electrical.rst
   :start-after: .. power table begins
   :end-before: .. power table ends

The plan's power budget by block, at tt and 800 MHz, is given below for comparison. It is a design
target, not a measured figure. The block benches' own power figures are in the block notes.

============================  ============
Block                         Budget (mW)
============================  ============
Ring                          3.1
Prescaler and counter         0.6
Detector                      0.1
Pump and dummy-node buffer    0.5
Regulator and bias            0.2
Output buffer                 2.5
Logic                         0.3
Total                         7.3
============================  ============

8 Area
------

Only the pump with its reset sink, sampling switches, gating and sample capacitor is drawn. The other
blocks have no layout yet, so the area of the whole PLL is not known.

.. include:: datasheet_electrical.rst
   :start-after: .. area table begins
   :end-before: .. area table ends

9 Typical characteristics
-------------------------

The plots below were made by the benches named in each caption, outside the sign-off run. Each
caption says whether it comes from the model, the schematic or the extracted layout.

9.1 Ring tuning
~~~~~~~~~~~~~~~

.. figure:: plots/ring_tuning_tt.png
   :width: 80%

   Ring frequency over vctrl for the 32 bands at tt (schematic, ``benches/ring.py --corner tt --plot``).

.. figure:: plots/ring_tuning_slow.png
   :width: 80%

   As above at slow (schematic, ``benches/ring.py --corner slow --plot``).

.. figure:: plots/ring_tuning_fast.png
   :width: 80%

   As above at fast (schematic, ``benches/ring.py --corner fast --plot``).

.. figure:: plots/ring_tuning_slow_cold.png
   :width: 80%

   As above at slow_cold (schematic, ``benches/ring.py --corner slow_cold --plot``).

.. figure:: plots/ring_tuning_fast_hot.png
   :width: 80%

   As above at fast_hot (schematic, ``benches/ring.py --corner fast_hot --plot``).

9.2 Lock and phase step
~~~~~~~~~~~~~~~~~~~~~~~

The two plots below come from ``make lock`` (2026-12-21), the loop bench at tt on the cells of commit
f7fadf7, with the pump's first drive. It read a wander of 7.3 ps, a pulse ratio of 10.3 and a step
error of 11.8 %, as the sign-off run of those cells did at tt. With the drive sized for the drawn
wiring (commit fc12372) the sign-off run read 13.8 ps, 10.5 and 11.0 % at tt. The plots were not
remade for those cells.

.. figure:: plots/lock_transient_tt.png
   :width: 80%

   vctrl and the reference-to-divider offset from the release of the preset through the 0.5 ns
   reference step, tt, N = 16, band 4, trim 16 (schematic, ``benches/loop.py --corner tt``).

.. figure:: plots/step_response_tt.png
   :width: 80%

   Response to a 0.5 ns reference phase step after lock, transistors against the model (schematic and
   model, the same run).

9.3 Phase noise
~~~~~~~~~~~~~~~

.. figure:: plots/phase_noise_slow.png
   :width: 80%

   Output phase noise by source at slow, N = 12 (model with parameters from schematic block runs,
   ``benches/model.py --corner slow --plot``).

9.4 Regulator and pump
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/regulator_bode_slow.png
   :width: 80%

   Regulator supply rejection and loop gain at slow (schematic, ``benches/regulator.py --corner slow --plot``).

.. figure:: plots/kc_pump_dummy_tt.png
   :width: 80%

   Pump dummy node minus vctrl at 0.45, 0.8 and 1.15 V, codes 0 and 31 (schematic, pump bench at tt).

9.5 Layout
~~~~~~~~~~

.. figure:: plots/kc_pump_layout.png
   :width: 80%

   Layout of kc_pump, drawn and rendered from its GDS by ``layout/kc_pump.py``.

10 Open items
-------------

The rows that are not met stand in the tables of section 6.2 with the reason for each. Besides them,
the project's list of open items (``signoff/pending``) holds the budgets that the repaired blocks
miss and the parts not built yet. The datasheet gives no power by block from a run, no area of the
whole PLL, and no figure of the drawn pump in the closed loop.
