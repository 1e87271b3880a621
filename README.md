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
netlists with estimated wire loads, and "model" figures from the phase-domain model with parameters
from schematic block runs at the same corner. Nothing has been drawn or extracted yet. Rows that are
not met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

The figures are from the whole `signoff run signoff/kohlinkclock.toml` of `.ci/run` on a fresh clone,
on the five corners tt, slow, fast, slow_cold and fast_hot, with the worst corner named. It took 45.5
minutes on this machine's 8 cores and ended SIGNOFF FAIL, because the pending list did not yet hold the
loop rows, and the filter fault was aimed at loop_crossover, which fails without it. The loop rows are now
listed and the fault is aimed at phase_margin (48.5° with the fault at tt). The whole run has not been
repeated since those two changes.

| Row | Limit | Figure | Source, run | Status |
|---|---|---|---|---|
| ring_fmin | at most 570 MHz | 356 MHz (fast) | schematic, ring bench | met |
| ring_fmax | at least 840 MHz | 978 MHz (slow) | schematic, ring bench | met |
| ring_overlap | at least 5 MHz | 69.5 MHz (slow) | schematic, ring bench | met |
| ring_reach | at least 50 mV | 205 mV (slow) | schematic, ring bench | met |
| band_hold | at least 50 mV | 104 mV (slow, slow_cold) | schematic, ring bench | met |
| loop_bandwidth | 2 to 4 MHz | 3.28 (slow_cold) to 3.98 MHz (fast) | model bench | met |
| loop_crossover | 2 to 4 MHz | 1.96 (slow_cold) to 2.49 MHz (fast) | model bench | missed at slow_cold |
| phase_margin | at least 50° | 59.2° (slow_cold) | model bench | met |
| relock_time | at most 5 us | 1.47 us (slow) | model bench | met |
| jitter | at most 15 ps rms | 6.7 (fast_hot) to 12.1 ps (slow_cold), 9.6 ps at slow | model bench | met |
| jitter_stretch | at most 12 ps rms | 12.1 ps (slow_cold) | model bench | stretch, missed at slow_cold |
| reference_spur | at most -35 dBc | not built yet | schematic, spur bench | pending |
| ripple_5mhz | at most 30 ps pp | not built yet | schematic and model, ripple bench | pending |
| ripple_100mhz | at most 30 ps pp | not built yet | schematic and model, ripple bench | pending |
| power | at most 14 mW at tt | 4.00 mW | schematic, loop bench at tt | met |
| duty | 45 to 55 % | not signed off yet | schematic, buffer bench | pending |
| duty_mismatch | 45 to 55 %, 30 samples | not signed off yet | schematic, buffer bench | pending |
| lock_typical | at most 20 ps | 18.8 ns, the loop runs away | schematic, loop bench at tt | missed (loop-runaway) |
| lock_every_corner | at most 20 ps | 99.8 ps at fast, runs away at the other corners | schematic, loop bench | missed |
| lock_count | 0 | 1 to 2 | schematic, loop bench | missed |
| lock_pulse_ratio | 8 to 12 | 10.83 at fast, 3.5 to 4.6 elsewhere | schematic, loop bench | missed |
| model_agreement | at most 20 % | 12.2 % at fast, no settled response elsewhere | model and schematic, loop bench | missed |
| logic_failures | 0 | 0 | RTL in Icarus, logic bench | met |
| logic_unknowns | 0 | 0 | RTL in Icarus, logic bench | met |
| logic_calibration_failure | at least 1 | 2 | RTL in Icarus, logic bench | met |
| flow_violations | 0 | not built yet | flow | pending |
| flow_setup_slack | at least 0 ns | not built yet | flow | pending |
| flow_hold_slack | at least 0 ns | not built yet | flow | pending |
| regulator_psrr_5mhz | printed | 21.2 dB (slow) to 24.8 dB (fast) | schematic, regulator bench with kc_bias | measured |
| regulator_psrr_100mhz | printed | 35.8 dB (fast_hot) to 37.2 dB (slow_cold) | schematic, regulator bench with kc_bias | measured |
| regulator_load_step | printed | 207 to 292 mV for 0.5 to 4 mA in 1 ns | schematic, regulator bench | measured |
| pump_area | printed | not drawn yet | layout | pending |

The loop wander comes from noiseless runs, so it shows that the loop holds its phase and is not random
jitter. The jitter row is an estimate from device noise through the model, as the model note says.

The closed transistor loop is the open problem of this release. With the detector and bias of the final
repair it runs away after release at tt, slow, slow_cold and fast_hot: vctrl rises while the divider
leads, and the pulse ratio falls to 3.5 to 4.6. A development run at tt with the earlier detector and
bias, and the same pump, locked with a wander of 2.4 ps, a pulse ratio of 9.94 and a model agreement of
13.9 % (kc_loop note, section 2). At fast the loop locks, slowly, because the release at vmid leaves the
ring about 4 % fast. A short development run traced the runaway to the last change of two devices in
the detector's reset ramp. Both are listed in `signoff/pending` (loop-runaway, loop-acquisition).

## 3 Set-up and commands

Two commands do all the set-up on a fresh machine with the tools below on PATH. Both make a virtual
environment in `build/venv` with the system's python3 and install the Python packages the project
imports (NumPy, SciPy, matplotlib, pytest and cocotb, from `requirements.txt`). Every Python run of the
Makefile and of signoff's command benches goes through that environment.

| Command | What it does |
|---|---|
| `make lock` | The main job. Runs the whole transistor loop at the typical corner at N = 16, prints its figures and writes `doc/plots/lock_transient_tt.png` and `doc/plots/step_response_tt.png`. |
| `make test` | Unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. |

`signoff` is a tool the project needs. It is installed on the machine, not in this repository, and it
judges every figure against the locked limits in `signoff/kohlinkclock.limits.toml`. Only a last line of
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Other tools used: ngspice 45 and the sky130A kit under `PDK_ROOT`, Icarus Verilog (installed by
`.ci/run` where missing). Block benches run one at a time with `make ring`, `make regulator`, `make pump`,
`make pfd`, `make model` and so on, at the corner given by `CORNER=tt|slow|fast|slow_cold|fast_hot`, and
`make logic` runs the logic bench. `make tables` rebuilds the device tables in `tables/`, which are
generated by `kohlinkclock/devtables.py` and committed.

The loop bench is the longest run. It takes the band and trim from the model's block runs, releases
the preset after 100 ns with a 1 ns phase error, runs as many reference cycles as the model needs to
settle (at most 70), ten more for the lock figures, and twenty after a 0.5 ns reference step. It took
about 30 minutes a corner in the whole CI run, with the five corners side by side on this machine's 8
cores, and is allowed 120 minutes in sign-off, a third of which is 40. The model bench takes 4 to 6 minutes a corner, the ring bench 6 to 10, the pump
deck about 9, the detector deck about 5, and the regulator bench under one.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells and the top level `kc_loop` |
| `benches/` | Block benches: plain ngspice decks where one simulation gives the figures, Python scripts where several runs or the model are needed |
| `benches/dev/` | Behavioural stand-ins and the development loop used to bring the loop up block by block (never signed off) |
| `kohlinkclock/` | Corner headers, ngspice runs, ring runs, calibration rule, model and its parameters, waveform measurements, device tables |
| `rtl/` | Calibration logic kc_control in SystemVerilog |
| `faults/` | Planted faults that signoff applies to a copy of the project |
| `tests/` | Unit tests of the measurements, calibration rule, model and table generator; the logic's cocotb testbench in `tests/logic/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, block notes and plots |
