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
| kc_ring | preset (input) | shorts the ring's two bias filters while preset is high, because through 0.8 MOhm they settle about 25 us after enable, after calibration has counted the ring |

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

The table holds one row for each row of the specification. "Extracted" figures come from benches that
simulate the drawn pump from its extraction (every bench that lists kc_pump), with the other blocks
as schematics with estimated wire loads, "schematic" figures from benches without the pump, and
"model" figures from the phase-domain model with its parameters from block runs at the same corner.
Rows that are not met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

The pump is simulated from its extraction since commit e6d9956, and its drawing is described in
section 4. Every figure below is from the whole `.ci/run` of commit b5cef90 on a fresh clone
(2026-12-24), except where the row says otherwise. Lock is shown by the specification's two runs
(section 3): the settling run for the wander and pulse ratio, and ten reference cycles on every
transistor for the count, the correction against the model and the power. Both run at one N a corner.

| Row | Limit | Figure (worst corner) | Source, bench | Status |
|---|---|---|---|---|
| ring_fmin | at most 570 MHz | 356 MHz at fast (range 172 to 356) | schematic, ring, whole run of b5cef90 | met |
| ring_fmax | at least 840 MHz | 977 MHz at slow (range 977 to 1552) | schematic, ring, whole run of b5cef90 | met |
| ring_overlap | at least 5 MHz | 69.5 MHz at slow (range 69.5 to 147) | schematic, ring, whole run of b5cef90 | met |
| ring_reach | at least 50 mV | 204 mV at slow (range 204 to 230) | schematic, ring, whole run of b5cef90 | met |
| band_hold | at least 50 mV | 160 mV at fast (range 160 to 204) | schematic, ring, whole run of b5cef90 | met |
| loop_bandwidth | 2 to 4 MHz | 4.019 MHz at fast (range 3.536 to 4.019) | model, extracted pump, whole run of b5cef90 | missed (pending) |
| loop_crossover | 2 to 4 MHz | 2.007 MHz at slow_cold (range 2.007 to 2.485) | model, extracted pump, whole run of b5cef90 | met |
| phase_margin | at least 50 deg | 59.2 deg at slow_cold (range 59.2 to 61.6) | model, extracted pump, whole run of b5cef90 | met |
| relock_time | at most 5 us | 1.52 us at slow (range 0.768 to 1.52) | model, extracted pump, whole run of b5cef90 | met |
| jitter | at most 15 ps | 12.13 ps at slow_cold (range 6.79 to 12.13) | model (estimate from device noise), extracted pump, whole run of b5cef90 | met |
| jitter_stretch | at most 12 ps | 12.13 ps at slow_cold | model (estimate from device noise), extracted pump, whole run of b5cef90 | stretch, missed |
| reference_spur | at most -35 dBc | -36.6 dBc at slow (range -52.3 to -36.6) | extracted pump and model, spur, whole run of b5cef90 | met |
| ripple_5mhz | at most 30 ps | 14.88 ps at slow_cold (range 7.32 to 14.88) | extracted pump and model, ripple, whole run of b5cef90 | met |
| ripple_100mhz | at most 30 ps | 18.38 ps at slow_cold (range 6.83 to 18.38) | extracted pump and model, ripple, whole run of b5cef90 | met |
| ripple_100mhz_repeat | at most 2 ps, slow_cold | 0.163 ps (detector share 16.96 ps, 17.12 ps on a 20 ps step) | extracted pump and model, ripple, whole run of b5cef90 | met |
| power | at most 14 mW | 3.98 mW at tt | extracted pump, ten-cycle loop run, whole run of b5cef90 | met |
| duty | 45 to 55 % | 49.59 % at slow_cold (range 49.59 to 50.25) | schematic, buffer, whole run of b5cef90 | met |
| duty_mismatch | 45 to 55 %, 30 samples at each corner | 47.32 % at slow_cold sample 10 (range 47.32 to 51.69; lowest 48.43 tt, 48.02 slow, 48.68 fast, 48.75 fast_hot) | schematic, buffer, whole run of b5cef90 | met |
| startup_band_count | at most 1.5 % | 0.091 % at slow_cold (range 0.003 to 0.091) | schematic, startup, whole run of b5cef90 | met |
| startup_gain_count | at most 0.39 % | 0.0077 % at slow_cold (range 0.0003 to 0.0077) | schematic, startup, whole run of b5cef90 | met |
| lock_typical | at most 20 ps | 0.053 ps at tt (N = 16) | settling run, extracted pump, whole run of b5cef90 | met |
| lock_every_corner | at most 20 ps | 0.938 ps at fast_hot (range 0.031 to 0.938) | settling run, extracted pump, whole run of b5cef90 | met |
| lock_pulse_ratio | 8 to 12 | 8.93 at slow_cold (range 8.93 to 10.19) | settling run, extracted pump, whole run of b5cef90 | met |
| lock_count | at most 0 | 0 at every corner | ten-cycle run, extracted pump, whole run of b5cef90 | met |
| lock_correction | 0.5 to 2 | 0.714 at slow (range 0.714 to 0.876) | ten-cycle run and model, extracted pump, whole run of b5cef90 | met |
| lock_correction_goal | 0.9 to 1.1 | 0.714 at slow | ten-cycle run and model, whole run of b5cef90 | stretch, missed |
| model_agreement | at most 20 % | 31.7 % at fast_hot (tt 21.6, slow 31.1, fast 21.5, slow_cold 12.9) | ten-cycle run and model, extracted pump, whole run of b5cef90 | missed (pending) |
| logic_failures | at most 0 | 0 | RTL in Icarus, logic, whole run of b5cef90 | met |
| logic_unknowns | at most 0 | 0 | RTL in Icarus, logic, whole run of b5cef90 | met |
| logic_calibration_failure | at least 1 | 2 | RTL in Icarus, logic, whole run of b5cef90 | met |
| flow_violations | at most 0 | 0 (routing, antenna and DRC after the flow) | routed layout, flow, whole run of b5cef90 | met |
| flow_setup_slack | at least 0 ns | 1.40 ns at slow, with 5 % derate | routed layout, flow, whole run of b5cef90 | met |
| flow_hold_slack | at least 0 ns | 0.115 ns at fast, with 5 % derate | routed layout, flow, whole run of b5cef90 | met |
| regulator_psrr_5mhz | printed | 21.2 to 24.8 dB | schematic, regulator, whole run of b5cef90 | printed |
| regulator_psrr_100mhz | printed | 35.8 to 37.2 dB | schematic, regulator, whole run of b5cef90 | printed |
| regulator_load_step | printed | 206 to 292 mV | schematic, regulator, whole run of b5cef90 | printed |
| pump_area | printed | 44608 um2 (154.8 x 288.2 um) | drawn layout, whole run of b5cef90 | printed |

The settling run's wander comes from a noiseless run, so it shows that the loop holds its phase and is
not random jitter. The jitter row is an estimate from device noise through the model, as the model
note says. The model's crossover at slow_cold and bandwidth at fast now share a window under 1 %
wide, which the pending list names (rv-18).

The logic's flow figures are from the flow bench in the whole run of commit b5cef90. In a development run of
the same flow (doc/notes/flow.rst) kc_control took 1139 cells and 11661 um2, and OpenSTA estimated
0.85 mW at slow and 1.24 mW at fast with both clocks at 50 MHz and its default activity.

## 3 Set-up and commands

Two commands do all the set-up on a fresh machine with the tools below on PATH. Both make a virtual
environment in `build/venv` with the system's python3 and install the Python packages the project
imports (NumPy, SciPy, matplotlib, pytest, cocotb and gdstk, from `requirements.txt`). Every Python run of the
Makefile and of signoff's command benches goes through that environment.

| Command | What it does |
|---|---|
| `make lock` | The main job. Runs the two lock runs at the typical corner with the extracted pump: the settling run at N = 12, 14 and 16, which writes `doc/plots/lock_transient_tt.png`, and the ten-cycle run on every transistor, which writes `doc/plots/step_response_tt.png`. Each plot's title names its run. |
| `make lock-sweep` | Both lock runs at N = 12, 14 and 16 at `CORNER` with the extracted pump, outside CI, into `build/runs/lock-sweep/`. |
| `make lock-corners` | The whole transistor loop from preset with the extracted pump, trtol=1 and reltol=1e-4, at the five corners and N = 16, side by side, outside CI. Its figures go to `build/runs/lock-corners/` and are recorded in `doc/notes/lock_corners.rst`. |
| `make test` | Unit tests, then `signoff run` on both configurations in `signoff/` side by side (`signoff/kohlinkclock.toml` on 7 cores and `signoff/kc_pump.toml` on 1, each with its log in `build/logs/`), then prints `signoff/pending`. |
| `make flow` | Takes kc_control through the stock OpenROAD flow at slow and fast with 5 % derates (about 15 minutes on one thread). |
| `make layout` | Draws kc_pump into `build/gds/kc_pump.gds`; `make layout-plot` renders `doc/plots/kc_pump_layout.png` with KLayout's Python module. |
| `make datasheet` | Writes the datasheet's generated tables, `doc/datasheet_electrical.rst`, from the reports of the last whole sign-off run, with COMMIT and DATE of that run (design note `doc/notes/datasheet_tables.rst`). |

`signoff` is a tool the project needs. It is installed on the machine, not in this repository, and it
judges every figure against the locked limits in `signoff/kohlinkclock.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Other tools used: ngspice 45 and the sky130A kit under `PDK_ROOT`, Icarus Verilog (installed by
`.ci/run` where missing). Block benches run one at a time with `make ring`, `make regulator`, `make pump`,
`make pfd`, `make model`, `make settle`, `make loop`, `make spur`, `make ripple`, `make buffer`, `make startup`, `make bias`, `make divider` and so on, at the corner given by `CORNER=tt|slow|fast|slow_cold|fast_hot`, and
`make logic` runs the logic bench. `make tables` rebuilds the device tables in `tables/`, which are
generated by `kohlinkclock/devtables.py` and committed.

Lock is shown by two runs, as the specification allows where the whole transistor loop takes over 30
minutes a corner. The settling run (`benches/settle.py`, design note `doc/notes/settle.rst`) keeps the
bias, regulator, detector, extracted pump and filter on transistors and makes the oscillator and
dividers one behavioural phase integrator fitted to ring and divider runs at the corner, so that the
reset width is resolved to about 0.1 ps. It starts from preset with a 1 ns phase error of the sign that
settles later, and runs as long as the model settles plus five time constants of the filter's zero. The ten-cycle run (`benches/loop.py`, design note `doc/notes/kc_loop.rst`) has
every block on transistors, starts in lock with a 0.35 ns error and steps the reference back by twice
that after five cycles. Both use trap with trtol=1 and reltol=1e-4 where they are judged. The settling
run reaches lock at reltol=1e-3 and restarts from every node voltage two time constants of the zero
before its window, so its printed settling time carries the approach's error (settle-time in
`signoff/pending`). In sign-off both runs take one N a corner (`kohlinkclock.params.CORNER_N`): 16 at
tt, 14 at slow, 16 at fast, 12 at slow_cold and 16 at fast_hot, so each N runs at one corner at least.
`make lock` runs the settling run at N = 12, 14 and 16 at tt, and `make lock-sweep CORNER=...` both runs
at every N at a corner (settling run's note, section 7.9, with the last figures of every N at every
corner). Each bench runs one ngspice at a time, so that signoff's count of one core a bench holds.

The whole `.ci/run` on a fresh clone of commit b5cef90 (2026-12-24, empty HOME, ../shared beside it,
alone on the 8 cores, the PLL configuration on 7 of them and the drawn pump's on 1) passed its 357 unit
tests and ended SIGNOFF OPEN for both configurations, with exit 0, in 46.5 minutes against the 45
allowed (ci-time in `signoff/pending`). The row checks took 40.5 minutes and the faults 4.7. The table
gives the minutes of each bench at each corner in that run, on the extracted pump, and each bench's
minutes. The earlier whole runs of commits 763d9ef (91.2 minutes) and b0ff134 (89.4 minutes) ran where
the settling, ten-cycle and spur runs took 2.6 to 3.7 times as long, 3.2 on average, corner by corner.
The minutes were set to three times each bench's longest corner in those runs, and the ripple bench's
to three times its slow_cold time here scaled by 3.2, because its detector run has since doubled and
gained a repeat at slow_cold.

| Bench | tt | slow | fast | slow_cold | fast_hot | minutes |
|---|---|---|---|---|---|---|
| settle (N = 16, 14, 16, 12, 16) | 7.3 | 9.1 | 6.2 | 9.8 | 5.2 | 90 |
| loop (N = 16, 14, 16, 12, 16) | 9.2 | 7.5 | 11.3 | 8.7 | 8.8 | 93 |
| ripple (with the repeat at slow_cold) | 11.5 | 11.8 | 14.1 | 24.1 | 11.7 | 230 |
| spur | 3.2 | 3.2 | 3.6 | 3.2 | 2.8 | 38 |
| ring | 2.3 | 1.7 | 2.1 | 1.7 | 1.9 | 18 |
| model | 1.6 | 1.4 | 1.7 | 1.5 | 1.4 | 14 |
| startup | 1.1 | 1.0 | 1.2 | 1.1 | 0.9 | 11 |
| regulator | 0.4 | 0.3 | 0.4 | 0.4 | 0.4 | 4 |
| buffer (a run; 155 runs, mean 0.43, longest 0.84) | | | | | | 7 |
| pump (drawn pump's configuration, a corner) | 2.1 | 3.8 | 3.1 | 2.8 | 3.3 | 15 |

The logic bench took 0.3 minutes and the flow 6.7 (flow minutes 43). The PLL's benches add up to about
270 minutes of CPU (ripple 73, buffer 66, loop 45, settle 38), 39 minutes on 7 cores even when always
busy. signoff queues the runs in the order of the locked rows, so the ten-cycle run at tt started at 7
minutes, the five settling runs at 27 and the last ten-cycle run at 33, and the row checks ended at 40.5
minutes.

## 4 Drawn pump

`layout/kc_pump.py` draws kc_pump with gdstk (`make layout`, which `make test` runs first), and
`doc/plots/kc_pump_layout.png` shows the drawing. The script reads every size and net from
`cells/kc_pump.sp`, so the schematic's wire estimates are gone from the cell. `signoff/kc_pump.toml`
signs the drawing off on its own: DRC in Magic's full rules and the kit's KLayout deck, LVS in Magic
and netgen, the capacitance-only extraction, the pump bench on the extracted netlist at the five
corners, and a planted layout fault (`faults/layout_well_rail.patch`, the UP steering row's well tied
to vdd instead of vreg), which LVS catches. The layout's floorplan, matching and wiring loads are in
`doc/notes/kc_pump_layout.rst`.

The drawing puts 7 to 24 fF of wiring on each node of the steering drive, which was sized for it in
commit 0a5223f (`doc/notes/kc_pump.rst`, section 8). In the closed loop the extracted pump then lost
the detector's reset pulse at fast_hot and closed its sample switch 1.4 to 3.0 ns late, so the
detector's reset output and the pump's closing chain were sized for the drawn wiring in commit 54fe830
(`doc/notes/kc_pfd.rst`, section 9, and `doc/notes/kc_pump.rst`, section 10). The pump bench also sweeps
the reset alone from 120 to 350 ps, and the pfd bench measures the charge that the detector's own reset
removes from Cs. The table gives the pump's figures on the extracted layout.

| Figure | Limit | Extracted | Runs |
|---|---|---|---|
| pump_charge_error | at most 10 % | 22.4 % at fast (19.7, 11.6, 22.4, 20.7, 15.6 % at tt, slow, fast, slow_cold, fast_hot) | whole run of commit b5cef90 |
| reset sweep, worst | printed | 37 to 103 % at 120 ps, 6 to 13 % at 350 ps | pump bench, development runs before commit 54fe830 |
| reset charge from the detector's pulse | printed | +6.5 % (tt), +10.6 % (fast_hot), -3.8 % (slow_cold) against Irst times the width | pfd bench, development runs |
| pump_area | printed | 44608 um2 (154.8 x 288.2 um) | drawn checks, commit 54fe830 |
| devices | | 205 fingers, 122 devices after LVS merges them | layout script and LVS |

The charge error misses its limit and is pending with its figures. `signoff/kc_pump.toml` runs the
pump bench, so `signoff/kohlinkclock.toml` does not run it again on the same extracted netlist.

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
