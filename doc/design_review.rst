Kohlinkclock design review
==========================

1 Findings and their cover
--------------------------

The plan was reviewed before design work, and each finding below was fixed in the plan. The table
gives the failing case, its severity, the fix, and the test or run that covers it with its status.
Figures are from the schematic at the typical corner unless the row names another, and each names the
bench that made it. "Pending" rows stand in signoff/pending with their reason.

.. list-table::
   :header-rows: 1
   :widths: 7 24 8 22 39

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR-01
     - Ring range set at tt only. The corner spread leaves fmax near 730 to 800 MHz at slow and fmin
       near 546 to 593 MHz at fast.
     - serious
     - 32 bands, about 400 MHz to 1.35 GHz at tt, each target within vmid ± 0.1 V at every corner.
     - ``benches/ring.py`` at the five corners. fmin 263, 200, 356, 172, 350 MHz, fmax 1239, 978,
       1555, 1072, 1261 MHz, least overlap 69.5 MHz (slow), reach margin at least 205 mV (tt, slow,
       fast, slow_cold, fast_hot). Met.
   * - DR-02
     - The lock offset is nine reset widths, so supply ripple on t_rst reaches the output nine times
       over.
     - serious
     - PFD on vreg, t_rst from a delay starved by the beta multiplier, at most 0.05 ps/mV of either
       supply.
     - ``benches/pfd.sp`` at the five corners, see RV-03. Slope to vdd at most 0.021 ps/mV, met. Slope
       to vreg met at tt, fast and slow_cold, open at slow and fast_hot (rv-03). The ripple bench (sign-off run of commit f7fadf7) reads 6.1 to 10.1 ps at 5 MHz
       and 2.8 to 26.0 ps at 100 MHz, met.
   * - DR-03
     - A five-transistor amplifier cannot give both stability at 0.5 mA and loop gain at 5 MHz.
     - serious
     - Passive rejection from at least 400 pF with the pass gate tracking vdd, ring current-fed.
     - ``benches/regulator.py`` with kc_bias at the five corners (RV-07): worst rejection 22.9 dB at
       5 MHz and 35.8 dB at 100 MHz, worst phase margin 51.2°. Met. The ripple bench (sign-off run of commit f7fadf7) reads 6.1 to 10.1 ps at 5 MHz
       and 2.8 to 26.0 ps at 100 MHz, met.
   * - DR-04
     - A 3 MHz crossover gives a -3 dB bandwidth of 4.6 to 5.7 MHz.
     - serious
     - Crossover 2.35 MHz, zero at fc/5, pole at 5·fc, gain spread within ±10 % after trim.
     - ``benches/model.py`` at the five corners and its unit test against an analytic loop. -3 dB
       bandwidth 3.29 to 3.94 MHz, met. Crossover 1.96 MHz at slow_cold, open.
   * - DR-05
     - A switched 10x sink recharges its own node each pulse and inflates the pulse ratio.
     - serious
     - Both currents flow at all times, steered to Cs or to a dummy node held at vctrl.
     - ``benches/pump.sp`` at the five corners with codes 0 and 31, see RV-01 (open). The closed loop
       row lock_pulse_ratio is measured by the loop bench.
   * - DR-06
     - A fixed-ratio vmid leaves no overdrive on the VCR at ss, cold and low supply.
     - serious
     - vmid from a replica of the degenerated VCR at its nominal current.
     - Built in kc_bias. ``benches/ring.py`` gives vmid 0.815, 0.855, 0.787 V at tt, slow and fast.
       The ring and model benches run at slow_cold, where every N calibrates.
   * - DR-07
     - When the reference stops, the reference-clocked logic stops with it and keeps locked set.
     - serious
     - A divider-clocked counter cleared by the synchronised reference sets reference lost.
     - ``benches/logic.py`` cases that stop the reference high and low after lock and that stop the
       divider. Met.
   * - DR-08
     - vpreset charging C2 through R reads the gain low during calibration.
     - moderate
     - The pump's buffer drives the preset, and 64 reference cycles pass before counting.
     - The logic waits 64 reference cycles after each psel or band change (logic bench). No preset
       step bench has been run.
   * - DR-09
     - The ring's phase noise share was under-budgeted.
     - moderate
     - L(1 MHz) at most -97 dBc/Hz at 600 MHz at slow, ring share 4.8 ps.
     - ``benches/model.py`` at slow: jitter 18.2 ps against 15, led by the ring's fixed-share current.
       Open (row jitter).
   * - DR-10
     - The sample capacitor swings past 250 mV at the top of the window.
     - moderate
     - Icp at most 32 uA and t_rst at most 0.25 ns.
     - ``benches/pump.sp`` at code 31 and the longest UP pulse: 132 to 179 mV at the five corners.
       Met. In lock the spur bench (sign-off run of commit f7fadf7) reads a Cs excursion of 56.8 to
       88.4 mV at the largest trim code in use.
   * - DR-11
     - The power budget counted vreg blocks at 1.5 V.
     - moderate
     - Every block budgeted as current from vdd at 1.8 V.
     - ``benches/loop.py`` row power, from vdd over the last ten reference cycles: 4.65 mW at tt. Met.
       The split by block comes from the block benches only.
   * - DR-12
     - A prescaler that drops edges in the fastest bands misleads the band search.
     - moderate
     - The prescaler counts up to the fastest band at vmid + 0.15 V at every corner.
     - ``benches/divider.py`` (a script since replaced by the deck ``benches/divider.sp``): counted right from 0.3 to 2.4 GHz at tt, slow and fast with a
       full-swing stand-in drive, and the real ring's top band at tt. A fixed 1.8 GHz input drops
       edges at slow while vreg is below about 1.35 V.
   * - DR-13
     - Trim step and pump reference drifting apart leaves ±20 % bandwidth error.
     - moderate
     - Both from one vdd-ratio voltage over matched res_high_po.
     - ``benches/bias.py`` (a script since replaced by the deck ``benches/bias.sp``): the preset steps are 0.083 of vdd at every corner. The
       model bench calibrates at 1.71 and 1.89 V (slow, fast, the crossings); crossover stays within
       2.12 to 2.47 MHz except slow_cold (1.96 MHz).

2 Cases from the second review
------------------------------

A second reading of the plan raised two cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 7 30 8 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R2-01
     - The reference-lost counter is clocked by the divider and cleared by the synchronised reference.
       In lock both run at 50 MHz, so a level clear is blind to a reference that stops high, and an
       edge clear sees no edges at all.
     - serious
     - Divide the reference by four in its own domain, synchronise that to the divider clock, and
       clear the counter on both of its edges.
     - ``benches/logic.py`` cases that stop the reference high and low after lock. Met.
   * - R2-02
     - A band chosen at one temperature end is held while the die moves to the other end.
     - serious
     - Budget the fixed-band drift inside the window, and check every process by calibrating at one
       end and holding to the other.
     - ``benches/ring.py`` row band_hold at every corner's process and supply, both ways, for 600,
       700 and 800 MHz: at least 104 mV from the window's edge. Met (RV-06).

3 Review of the first transistor loop
-------------------------------------

The first loop, with every block as first-cut transistors, locked at tt, slow and fast on the
schematic. Its netlists, benches, figures and pending list were then reviewed, and the findings below
were repaired or are open. Figures are from the schematic and name the bench that made them. Open
items stand in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 22 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - RV-01
     - The steering pairs are regular-threshold devices whose complementary drive crosses near 0.7 V,
       so both sides are off at every edge and the cascode nodes collapse (69.6 % charge error).
     - serious
     - Low-threshold steering pairs driven by skewed inverters, make-before-break at every edge,
       wide-swing cascodes.
     - ``benches/pump.sp`` (charge_error_pct, codes 0 and 31, five corners): 11.8 % (tt), 23.2 %
       (slow), 10.1 % (fast), 16.2 % (slow_cold), 16.3 % (fast_hot) against 10 % with the first
       drive. With the drive sized for the drawn wiring (kc_pump note, section 8) the schematic reads
       14.5, 11.6, 15.8, 17.3 and 10.9 %, and the extracted layout 19.2, 11.1, 22.2, 11.8 and 16.3 %
       (whole sign-off run of commit fc12372). Open, listed as rv-01 and as the drawn pump's row pump_charge_error. The attempts
       and the analysis are recorded in doc/notes/attempts/pump.rst.
   * - RV-02
     - The dummy-node buffer leaves its range over the window and cannot both source and sink.
     - serious
     - A shunt across the dummy node driven by NMOS- and PMOS-input transconductors, with a fixed
       standing current and 19 pF of MIM.
     - ``benches/pump.sp`` (dummy_error_mv): 74 mV before, 9.7 mV (tt) and 5.8 to 20.2 mV over the
       corners with the first drive, and 4.7 to 28.6 mV (28.6 at fast_hot) with the drive sized for
       the drawn wiring (schematic, 2026-12-21), against 5 mV. Open, listed as rv-02. Three attempts are recorded in
       doc/notes/attempts/pump.rst; the one that lowered the offset was taken out again, because it
       left a resonance of the buffer's loop in the impedance of vctrl.
   * - RV-03
     - t_rst of 436 ps moving -0.32 ps/mV with vreg, and window top plus Cs excursion above the
       source's compliance.
     - serious
     - Reset from a ramp discharged by a multiple of ib_pfd onto a MIM unit, with a trip inverter
       whose weak pull-up sets the vreg slope. Wide-swing UP cascode.
     - ``benches/pfd.sp``: the last ramp of the first repair gave t_rst 199, 247, 173, 319, 132 ps at
       tt, slow, fast, slow_cold, fast_hot, but its reset pulse was a runt that the pump's reset path
       lost, and the closed loop ran away (kc_pfd note, section 6). Two inverters now restore the pulse
       to the rail. A hand run of the buffered detector gave 224, 336 and 159 ps at tt, slow_cold and
       fast_hot. The bench now also prints the net charge a cycle with the divider leading, which must
       come out negative. Open at slow_cold (rv-03). ``benches/pump.sp``: the source keeps 95.7 to
       98.3 % of its current at 1.28 to 1.33 V with code 31, and the Cs excursion is 132 to 179 mV.
       Compliance met.
   * - RV-04
     - The loop bench judged lock by phase wander alone, and its fast-corner figure moved with the
       time grid.
     - serious
     - The loop bench counts clk_out cycles in each reference cycle of the window and prints f_out
       and vctrl with the window.
     - ``benches/loop.py`` (row lock_count, loop.count_error) at every corner. Met: the count error is
       0 at all five corners in the sign-off run of commit 37bb464, with wanders of 0.4 to 7.0 ps and
       68.4 ps at fast. The fast corner's wobble follows the reset width, which alternates by 10 ps with
       the 50-step grid (kc_loop note, section 2.3). The half-step record in a settled window is owed
       (lock-grid-record).
   * - RV-05
     - Ring rail sensitivity 194 to 482 MHz/V, from a fixed share referenced to vreg and a current
       source with no headroom.
     - serious
     - Fixed share from kc_bias on vdd (port ib_ring), longer mirror with a cascode held 0.14 to
       0.18 V above it.
     - ``benches/ring.py``: 34.0, 36.4, 34.4, 47.7, 37.6 MHz/V at tt, slow, fast, slow_cold, fast_hot
       against 40; gain 474 to 680 MHz/V; linearity 0.8 to 2.8 % and 6.3 % at slow_cold. Open at
       slow_cold (ring-rail-slow-cold). The ripple bench (sign-off run of commit f7fadf7) reads 6.1 to 10.1 ps at 5 MHz
       and 2.8 to 26.0 ps at 100 MHz, met.
   * - RV-06
     - A band found at one temperature end is not held at the other.
     - serious
     - ib_ring mixes two units of the vdd-ratio pump reference with a small share of the beta
       multiplier, which sets the ring's temperature slope.
     - ``benches/ring.py`` row band_hold (drift_margin_mv): 128, 104, 141, 104, 178 mV at tt, slow,
       fast, slow_cold, fast_hot against 50. Met.
   * - RV-07
     - The regulator bench fed vref and ib_reg from ideal sources, and its loop probe broke the loop.
     - serious
     - kc_bias in the bench, vref filter corner lowered (5 MHz on vdd reaches vref 23 to 27 dB
       lower), loop gain by double injection.
     - ``benches/regulator.py`` at five corners and 0.5, 2.4 and 4 mA: rejection at 5 MHz at least
       22.9 dB, at 100 MHz at least 35.8 dB, phase margin at least 51.2°. Met.
   * - RV-08
     - Ring gain at slow asked for more pump current than the trim gives; regulator and bias drew
       0.25 mW.
     - moderate
     - Ring gain held within 400 to 700 MHz/V; regulator tail, divider and pass device cut; bias
       currents trimmed.
     - ``benches/model.py`` calibrates every corner with trim codes 10 to 22, none saturated.
       ``benches/regulator.py`` bias_regulator_uw 190 uW at tt against 200. Met.
   * - RV-09
     - On a Debian python3 that refuses system-wide installs, set-up stopped at the first pip call.
     - moderate
     - Every Python run goes through a virtual environment in build/venv that the Makefile makes,
       and signoff's commands call it.
     - .ci/run on a fresh clone. Met.
   * - RV-10
     - The loop bench ran out of its 40 minutes when CI shared the cores.
     - serious
     - One pass on KLU, the band and trim from the model's block runs, a run length set by the
       model's settling from preset, and 120 minutes allowed so that a third is 40.
     - ``benches/loop.py`` in the sign-off run of commit 37bb464: 29 minutes at tt and about 24 minutes
       at each other corner, side by side with every other bench, within a third of the 120 minutes
       allowed. The plan's 20 minutes a corner is missed (loop-bench-time).
4 Review of the drawn pump's landing
------------------------------------

The loop as it stood once the drawn pump was signed off on its own was reviewed again from its
netlists, benches, figures and pending list. The findings RV-11 to RV-15 and RV-20 are repaired by the
two lock runs, the extracted pump in every bench and the detector's clear, and their figures below are
from the whole CI run of commit 1b41a47 unless a row names another run. RV-16 to RV-19 and RV-21 to RV-26 are not repaired yet
and stand in signoff/pending under their own keys.

.. list-table::
   :header-rows: 1
   :widths: 7 26 8 22 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - RV-11
     - The lock figure sat below the loop bench's numerical resolution: on 50 steps a ring cycle the
       reset width scattered by up to a step, ten times over in UP width, and the window fell inside
       the zero's settling tail (23.5 ps at fast on a locked loop).
     - serious
     - The settling run: bias, regulator, detector, extracted pump and filter on transistors, the
       oscillator and dividers behavioural and fitted at the corner, trap with trtol=1 and
       reltol=1e-4, the window after the model's settling plus five time constants of the zero.
     - ``benches/settle.py`` (rows lock_typical, lock_every_corner, lock_pulse_ratio) at the corner's
       own N, and every N by ``make lock-sweep``, with the approach at reltol=1e-3 and a window run
       restarted from every node voltage. Worst wander of the three N 0.246 ps (tt), 0.245 ps (slow), 0.221 ps (fast), 0.430 ps
       (slow_cold) and 1.204 ps (fast_hot); pulse ratio 8.93 to 10.30. Half-step record and the
       restart's agreement with continuous runs in the settling run's note. The printed settling time
       carries the approach's error (settle-time in signoff/pending).
   * - RV-12
     - A converged whole loop did not fit CI: the loop bench took 8 to 37 minutes a corner at 50 steps,
       trtol=1 costs 1.7 times that, and every N three times the runs.
     - serious
     - Ten reference cycles on every transistor, started in lock with an error of each sign, in place
       of the whole loop; the whole loop from preset as ``make lock-corners`` outside CI; the two
       configurations side by side in ``make test``.
     - ``benches/loop.py`` (rows lock_count, lock_correction, model_agreement, power) at the corner's
       own N: count error 0 at every corner, correction ratio 0.71 (slow) to 0.88 (slow_cold), power
       3.98 mW at tt, 22.7 to 30.3 minutes a corner (whole run of commit 763d9ef). model_agreement
       reads 12.9 to 31.7 % against 20 and is pending
       (see RV-16). ``make lock-corners`` ran at all five
       corners on the cells of commit 54fe830 (runs of commits f3678c2 and b8a147d): every corner
       locks with wander 0.15 to 1.31 ps, count error 0, pulse ratio 8.98 to 10.25 and step error
       7.5 to 15.8 % ("Whole loop from preset at the five corners", section 3). The whole CI time is
       in the README.
   * - RV-13
     - Every loop figure came from a pump that was not the drawn one.
     - serious
     - kc_pump's layout key in the PLL's configuration, so every bench that lists it simulates the
       extraction. The extracted pump lost the detector's reset at fast_hot and closed its switch 1.4
       to 3.0 ns late, so the detector's reset output and the pump's closing chain were sized for the
       drawn wiring (kc_pfd note, section 9; kc_pump note, section 10).
     - settle, loop, model, spur and ripple benches at every corner: spur -44.8 (tt), -36.5 (slow),
       -52.3 (fast), -48.8 (slow_cold), -43.1 dBc (fast_hot); loop bandwidth 4.025 MHz at fast is
       pending. The pfd bench drives the extracted pump
       but is not run by CI.
   * - RV-14
     - The pump was judged only with an ideal 200 ps reset, while the detector gives 130 to 322 ps.
     - serious
     - The pfd bench drives the extracted pump and prints the charge that each reset removes from Cs
       against the sink current times the measured width; the pump bench sweeps the reset from 120 to
       350 ps. One attempt with a sharp fall on the Cs gate was made and not kept.
     - ``benches/pfd.sp`` (reset_charge_error_pct: +6.5 % at tt, +10.6 % at fast_hot and -3.8 % at
       slow_cold after the reset output repair), ``benches/pump.sp`` sweep (37 to 103 % at 120 ps, 6
       to 13 % at 350 ps). pump_charge_error stays pending; the attempt is in
       doc/notes/attempts/pump.rst, section 6.
   * - RV-15
     - The detector had no clear, so a divider start-up pulse left DN held and the loop slipped a
       cycle at fast; the loop bench started from the sign that settles sooner.
     - serious
     - kc_pfd's appended clear port holds both flip-flops while preset is high and releases them while
       the reference is low; the settling run starts from the sign that the model says settles later.
     - settle bench at every corner and N from the later-settling sign; kc_pfd note, section 7.
   * - RV-16
     - The model is loosely tied to the transistors' charge per pulse and loop gain.
     - serious
     - Not repaired yet.
     - Pending (rv-16). The ten-cycle run's correction ratio of 0.79 to 0.91 is the first measure.
   * - RV-17, RV-21
     - The jitter estimate leaves out the detector's and divider's edge noise and treats the ring's
       devices as one source.
     - serious
     - Not repaired yet.
     - Pending (rv-17, rv-21).
   * - RV-18
     - Crossover and bandwidth met by about 1 %.
     - moderate
     - Not repaired yet. With the extracted pump the bandwidth misses at fast.
     - Pending (rv-18, and the row loop_bandwidth).
   * - RV-19
     - Documents disagree with the runs.
     - moderate
     - Power by block is now measured by the ten-cycle run; the datasheet does not read it yet.
     - Pending (rv-19).
   * - RV-20
     - N = 12 and 14 were never run on transistors, and their held-out runs read up to five times the
       lock limit on the 50-step grid.
     - serious
     - Both lock runs take one N a corner in sign-off, N = 14 at slow and 12 at slow_cold, and
       ``make lock-sweep`` runs every N at a corner.
     - settle and loop benches at N = 14 (slow) and 12 (slow_cold); every N at every corner in the
       settling run of commit 7790e23 (settling run's note, section 7.9).
   * - RV-22
     - The ripple bench's detector run saw a regulator with almost no load.
     - moderate
     - The detector run loads vreg with the ring, the prescaler, the counter and the buffer.
     - ``benches/ripple.py`` at every corner on the extracted pump: 14.9 and 18.4 ps at slow_cold
       (ripple note, section 2.1).
   * - RV-23 to RV-26
     - The logic's lock detection, restart and count checks.
     - serious, moderate
     - Not repaired yet.
     - Pending (rv-23 to rv-26).
   * - RV-27
     - Duty under mismatch fell to 42.7 % at slow_cold, 800 MHz.
     - moderate
     - Wider tails, mirror outputs and latch inverters in kc_buffer.
     - ``benches/buffer.sp`` with a settled start, row duty_mismatch with 30 samples at every corner:
       47.32 to 51.69 % (whole run of commit b5cef90).
   * - RV-28
     - Calibration from power-up counted a ring at 41.6 % of its frequency (tt), its bias filters
       still settling.
     - moderate
     - Preset-gated switches short the ring's two bias filters.
     - ``benches/startup.sp`` at every corner: within 0.091 % of the settled ring.
   * - RV-29
     - The ripple bench's 100 MHz figure at slow_cold moved 23 ps with no change on its path.
     - serious
     - The detector's running charge is fitted over 40 cycles, so current at the tone no longer
       folds onto the alias.
     - Row ripple_100mhz_repeat: 0.16 ps on a 20 ps step.
