# Kohlinkclock

Kohlinkclock is a 600 to 800 MHz forwarded-clock PLL for the transmit side of a die-to-die link, built at
transistor level in SKY130 for a 1.8 V ±5 % supply from -40 to 125 °C. It multiplies a 50 MHz reference
by N = 12, 14 or 16. The loop uses a unipolar charge pump: the UP source current lands on a 0.5 pF sample
capacitor, a fixed-width reset pulse sinks ten times that current, and a switch gated by OR/NOR of the
two pulses passes only the net charge to a second-order RC filter, once per reference cycle. The ring
oscillator, the dividers and the detector run from the PLL's own 1.5 V regulator.

## 1 Block diagram

```
ref 50 MHz ──► kc_pfd ──up,rst──► kc_pump ──vctrl──► kc_filter
                 ▲   (vreg)       source Icp, sink 10·Icp,      │
                 │                steering, Cs, gated switch    ▼
                 │                                           kc_ring ──outp,outn──► kc_buffer ──► clk_out (200 fF)
                 │                                     (vreg, 32 bands)    │
                 └──── div ◄── kc_counter ÷6/7/8 ◄── kc_prescaler ÷2 ◄───┘
                               └── div_vdd ──► kc_control (logic, reference clock)

kc_bias (vdd): beta multiplier, vref, icp_ref, block currents, ib_ring, vpreset from a VCR replica
kc_regulator (vdd): vreg = 5/6·vdd for ring, dividers and detector
```

Each block is one hand-written SPICE subcircuit in `cells/`, with the port order of the architecture.
`cells/kc_loop.sp` connects them. The table lists the ports that were appended to the architecture's
port lists, with their reason.

| Cell | Appended port | Reason |
|---|---|---|
| kc_bias | ib_ring (output, 2.9 to 4.4 uA from vdd) | reference for the ring's fixed share, referenced to vdd, whose mix sets the ring's temperature slope |
| kc_ring | ib_ring (input) | a reference on vreg inside the ring made the frequency follow the rail (194 to 482 MHz/V) |

The calibration logic `rtl/kc_control.sv` holds the sequencer, band search, gain measurement, trim,
lock and loss-of-lock detection, the reference-lost detector and the registers. Its register map and
timing are in `doc/notes/kc_control.rst`. The band search and trim rule are written once, in counts, in
`kohlinkclock/calibration.py`, which the model, the loop bench and the logic bench's reference share.
The phase-domain model is `kohlinkclock/model.py`, with its parameters from block runs at the corner in
`kohlinkclock/params.py` (design note `doc/notes/model.rst`).

The design notes of each block, with their measured figures and the design failures met on the way,
are in `doc/notes/`. The reviews of the plan and of the first loop, with the run that covers each
finding, are in `doc/design_review.rst`.

## 2 Results

The table holds one row for each row of the specification. "Schematic" figures come from transistor
netlists with no wire loads, "extracted" figures from the drawn pump's netlist as signoff extracts it,
and "model" figures from the phase-domain model with parameters from schematic block runs at the same
corner. The pump is drawn and signed off in its own configuration (section 4), but the loop, model,
spur and ripple benches still simulate the schematic pump. Rows that are not met, and every part not
built yet, are listed in `signoff/pending`, which CI prints. The datasheet, `doc/datasheet.rst`, gives
every row's figure at each corner.

The figures are from the whole `signoff run signoff/kohlinkclock.toml` of `.ci/run` on a fresh clone of
commit fc12372 (2026-12-21), on the five corners tt, slow, fast, slow_cold and fast_hot, with the worst
corner named. It ended SIGNOFF OPEN: the one row that misses, lock_every_corner at fast, is in the
pending list, and the three planted faults were caught. The whole `.ci/run`, with the drawn pump's
configuration first, took 46 minutes on this machine's 8 cores with nothing else running. The
run of commit f7fadf7, with the pump's first drive, took 100 minutes, of which three more simulations
shared the cores for the first 38.

| Row | Limit | Figure (worst corner) | Source, bench | Status |
|---|---|---|---|---|
| ring_fmin | at most 570 MHz | 356 MHz at fast (range 172 to 356) | schematic, ring | met |
| ring_fmax | at least 840 MHz | 978 MHz at slow (range 978 to 1555) | schematic, ring | met |
| ring_overlap | at least 5 MHz | 69.6 MHz at slow (range 69.6 to 147) | schematic, ring | met |
| ring_reach | at least 50 mV | 205 mV at slow (range 205 to 229) | schematic, ring | met |
| band_hold | at least 50 mV | 161 mV at fast (range 161 to 205) | schematic, ring | met |
| loop_bandwidth | 2 to 4 MHz | 3.88 MHz at fast (range 3.46 to 3.88) | model | met |
| loop_crossover | 2 to 4 MHz | 2.02 MHz at slow_cold (range 2.02 to 2.46) | model | met |
| phase_margin | at least 50 deg | 61.5 deg at slow_cold (range 61.5 to 63.1) | model | met |
| relock_time | at most 5 us | 1.52 us at slow (range 0.768 to 1.52) | model | met |
| jitter | at most 15 ps | 12.03 ps at slow_cold (range 6.98 to 12.03) | model (estimate from device noise) | met |
| jitter_stretch | at most 12 ps | 12.03 ps at slow_cold (range 6.98 to 12.03) | model (estimate from device noise) | stretch, missed |
| reference_spur | at most -35 dBc | -37.4 dBc at slow (range -54.5 to -37.4) | schematic and model, spur | met |
| ripple_5mhz | at most 30 ps | 9.88 ps at slow_cold (range 5.59 to 9.88) | schematic and model, ripple | met |
| ripple_100mhz | at most 30 ps | 24.1 ps at slow (range 2.69 to 24.1) | schematic and model, ripple | met |
| power | at most 14 mW | 3.77 mW at tt | schematic, loop | met |
| duty | 45 to 55 % | 47.4 % at slow_cold (range 47.4 to 51.5) | schematic, buffer | met |
| duty_mismatch | 45 to 55 %, 30 samples | 53.4 % at slow sample 24 (range 47.3 to 53.4) | schematic, buffer | met |
| lock_typical | at most 20 ps | 13.8 ps at tt | schematic, loop | met |
| lock_every_corner | at most 20 ps | 23.5 ps at fast (range 0.045 to 23.5) | schematic, loop | missed (pending) |
| lock_count | at most 0 | 0 at tt (range 0 to 0) | schematic, loop | met |
| lock_pulse_ratio | 8 to 12 | 10.7 at fast_hot (range 10.1 to 10.7) | schematic, loop | met |
| model_agreement | at most 20 % | 18.7 % at slow (range 10.3 to 18.7) | model and schematic, loop | met |
| logic_failures | at most 0 | 0 | RTL in Icarus, logic | met |
| logic_unknowns | at most 0 | 0 | RTL in Icarus, logic | met |
| logic_calibration_failure | at least 1 | 2 | RTL in Icarus, logic | met |
| flow_violations | at most 0 | 0 (routing, antenna and DRC after the flow) | routed layout, flow | met |
| flow_setup_slack | at least 0 ns | 1.40 ns at slow, with 5 % derate | routed layout, flow | met |
| flow_hold_slack | at least 0 ns | 0.115 ns at fast, with 5 % derate | routed layout, flow | met |
| regulator_psrr_5mhz | printed | 21.2 to 24.8 dB | schematic, regulator | printed |
| regulator_psrr_100mhz | printed | 35.8 to 37.2 dB | schematic, regulator | printed |
| regulator_load_step | printed | 206 to 292 mV | schematic, regulator | printed |
| pump_area | printed | not measured in this run, whose kc_pump has no layout key; 44515 um2 in the drawn pump's own configuration (section 4) | drawn layout | printed |

The loop wander comes from noiseless runs, so it shows that the loop holds its phase and is not random
jitter. The jitter row is an estimate from device noise through the model, as the model note says.

The logic's flow figures are from the flow bench in the same run. In a development run of the same flow (doc/notes/flow.rst) kc_control took 1139 cells and 11661 um2, and OpenSTA estimated 0.85 mW at slow and 1.24 mW at fast with both clocks at 50 MHz and its default activity.

## 3 Set-up and commands

Two commands do all the set-up on a fresh machine with the tools below on PATH. Both make a virtual
environment in `build/venv` with the system's python3 and install the Python packages the project
imports (NumPy, SciPy, matplotlib, pytest, cocotb and gdstk, from `requirements.txt`). Every Python run of the
Makefile and of signoff's command benches goes through that environment.

| Command | What it does |
|---|---|
| `make lock` | The main job. Runs the whole transistor loop at the typical corner at N = 16, prints its figures and writes `doc/plots/lock_transient_tt.png` and `doc/plots/step_response_tt.png`. |
| `make test` | Unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. |
| `make flow` | Takes kc_control through the stock OpenROAD flow at slow and fast with 5 % derates (about 15 minutes on one thread). |
| `make layout` | Draws kc_pump into `build/gds/kc_pump.gds`; `make layout-plot` renders `doc/plots/kc_pump_layout.png` with KLayout's Python module. |
| `make datasheet` | Writes the datasheet's generated tables, `doc/datasheet_electrical.rst`, from the reports of the last whole sign-off run, with COMMIT and DATE of that run. |

`signoff` is a tool the project needs. It is installed on the machine, not in this repository, and it
judges every figure against the locked limits in `signoff/kohlinkclock.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Other tools used: ngspice 45 and the sky130A kit under `PDK_ROOT`, Icarus Verilog (installed by
`.ci/run` where missing). Block benches run one at a time with `make ring`, `make regulator`, `make pump`,
`make pfd`, `make model`, `make buffer`, `make bias`, `make divider` and so on, at the corner given by `CORNER=tt|slow|fast|slow_cold|fast_hot`, and
`make logic` runs the logic bench. `make tables` rebuilds the device tables in `tables/`, which are
generated by `kohlinkclock/devtables.py` and committed.

The loop bench is the longest run. It takes the band and trim from the model's block runs, releases
the preset after 100 ns with a 1 ns phase error, runs the reference cycles the model needs to settle
plus 25 (60 to 75), ten more for the lock figures, and twenty after a 0.5 ns reference step. It is
allowed 120 minutes in sign-off, a third of which is 40. In the run of commit f7fadf7 it took 30
minutes at tt and about 25 minutes at each other corner, side by side with the other benches and three
more simulations. signoff starts the runs in the order of the specification's rows, so the loop's
other four corners wait for the buffer bench's 95 runs (five corners and 30 mismatch samples at each of
tt, slow and fast, up to 2.5 minutes each), and they end the run. The longest runs of the other benches
there were 19.7 minutes (ring, ripple and spur), 17.5 (flow) and 9.6 (model). The model and ring
benches passed a third of their minutes there, so they are now allowed 30 and 60 minutes, and the
ripple, spur and flow benches, close to a third, 75. The whole run of commit fc12372 took 46 minutes
with no other load.

## 4 Drawn pump

`layout/kc_pump.py` draws kc_pump with gdstk (`make layout`, which `make test` runs first), and
`doc/plots/kc_pump_layout.png` shows the drawing. The script reads every size and net from
`cells/kc_pump.sp`, so the schematic's wire estimates are gone from the cell. `signoff/kc_pump.toml`
signs the drawing off on its own: DRC in Magic's full rules and the kit's KLayout deck, LVS in Magic
and netgen, the capacitance-only extraction, the pump bench on the extracted netlist at the five
corners, and a planted layout fault (`faults/layout_well_rail.patch`, the UP steering row's well tied
to vdd instead of vreg), which LVS catches. The layout's floorplan, matching and wiring loads are in
`doc/notes/kc_pump_layout.rst`.

The drawing puts 7 to 24 fF of wiring on each node of the steering drive, where the first drive was
sized for 1 fF, and on the extracted layout that drive lost the 0.2 ns reset pulse at four corners.
The drive is now sized for the drawn wiring, and the reset's true phase comes from an inverter in
place of a pass gate (`doc/notes/kc_pump.rst`, section 8). The table sets the pump's figures on the
schematic and on the extracted layout side by side.

| Figure | Limit | Schematic | Extracted | Runs |
|---|---|---|---|---|
| pump_charge_error | at most 10 % | 14.5 (tt), 11.6 (slow), 15.8 (fast), 17.3 (slow_cold), 10.9 % (fast_hot) | 19.2, 11.1, 22.2, 11.8, 16.3 % | schematic: pump bench of `signoff/kohlinkclock.toml` by `signoff sim` on the cells of commit 0a5223f; extracted: whole sign-off run of commit fc12372 |
| pump_area | printed | | 44515 um2 (154.8 x 287.6 um) | drawn checks in the whole sign-off run of commit fc12372 |
| devices | | 109 MOS | 200 fingers, 122 devices after LVS merges them | layout script and LVS |

The charge error misses its limit on both netlists and is pending with its figures. The extracted
pump has not yet been run in the closed loop, so `signoff/kohlinkclock.toml` gives kc_pump no layout
key and its rows keep the schematic pump (layout-config in `signoff/pending`).

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells and the top level `kc_loop` |
| `benches/` | Block benches: plain ngspice decks where one simulation gives the figures, Python scripts where several runs or the model are needed |
| `benches/dev/` | Behavioural stand-ins and the development loop used to bring the loop up block by block (never signed off) |
| `kohlinkclock/` | Corner headers, ngspice runs, ring runs, calibration rule, model and its parameters, waveform measurements, device tables |
| `rtl/` | Calibration logic kc_control in SystemVerilog |
| `flow/` | Configuration, constraints and hooks of the logic's stock OpenROAD flow |
| `layout/` | The gdstk script that draws kc_pump |
| `faults/` | Planted faults that signoff applies to a copy of the project |
| `tests/` | Unit tests of the measurements, calibration rule, model and table generator; the logic's cocotb testbench in `tests/logic/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review, block notes, recorded attempts on unmet rows, and plots |
