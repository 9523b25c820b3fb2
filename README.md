# Wien-bridge FLL temperature sensor on IHP SG13G2

This is the on-die temperature sensor of a microcontroller: a Wien-bridge frequency-locked loop at transistor level, on IHP SG13G2 with the 1.2 V sg13_lv devices. A ring VCO runs at four times the bridge frequency, a divide-by-4 of standard cells drives the bridge with a square wave and makes a chop clock 90 degrees behind it, and an NMOS chopper demodulates the bridge current into an integrator. The loop settles where the bridge phase is zero, so the locked frequency follows 1/(RC) of the rsil bridge resistors and with it the die temperature.

Both integrator inputs are virtual grounds for the bridge. The summing node is held by the OTA (C_int = 50 pF, 11 to 14 MHz in the integrator loop, so about 1/(2 pi GBW C_int), 340 to 520 Ohm over the corners), and the reference node by a two-stage vcm follower. Both take their currents from a cascoded constant-gm bias, so these impedances move by less than 1% over the supply range.

```
           drive_p/drive_n (f_b)                     chop/chop_b (f_b, +90 deg)
   +-------------------------------+         +------------------------------+
   |                               v         v                              |
   |   +---------+  bridge_p/n  +---------+  sum/vcm  +------------+        |
   |   | wien_   |------------->| chopper |---------->| integrator |        |
   |   | bridge  |              +---------+           |  (ota)     |        |
   |   +---------+                                    +------------+        |
   |                                                        | vint          |
   |                                  drive_p/drive_n ->+-----------+       |
   |                                                    |    zoh    |       |
   |                                                    +-----------+       |
   |                         vtest, test_mode --------->| vctrl_mux |       |
   |                                                    +-----------+       |
   |                                                        | vctrl         |
   |   +---------+        clk (4 f_b)                   +-----------+       |
   +---| divider |<-------------------------------------|    vco    |       |
       +---------+ ---> fout (f_b)                      +-----------+       |
      bias: vbp, vbpc to the integrator and the vcm buffer; vcm buffer:
      vcm to the integrator's reference input and the chopper; en to all --+
```

## Results

The chopper, the OTA, the vcm buffer and the bias are simulated from their extracted layouts in every bench of the loop configuration (doc/layout.rst), the other blocks from their schematics. The figures marked "extracted" are from the CI run on a clean clone of the commit "Chop drivers back on the supply ..." (`bash .ci/run`, which calls `signoff run` on every configuration in signoff/); the run times tabled below are those of the CI run of commit 2af0f5b. The lock figures come from `make lock-trim` (signoff/long/lock_trim.toml, outside CI), on the same extracted core. The model, agree, logic and flow rows come from the CI run on a clean clone of commit 7d7a50a ("Divider block run: ...", 35.7 minutes on 8 cores, SIGNOFF OPEN, exit 0), which also gave the same loop, ota_ac, zterm and startup figures as the table shows. The CI run on a clean clone of commit 2af0f5b (same circuits) gave every one of these figures again, and the supply figure below.

| Row | Limit | typ | slow | fast | State |
|---|---|---|---|---|---|
| f_lock_typ, locked bridge-drive frequency | 450 to 550 kHz at typ | 504.74 kHz (extracted) | | | met |
| f_lock, the same at every corner | 250 to 1000 kHz | 504.74 kHz (extracted) | 815.87 kHz (extracted) | 304.78 kHz (extracted) | met |
| power, supply power of the locked loop | at most 80 uW at typ | 59.3 uW (extracted) | (49.6 uW) | (95.1 uW) | met |
| ota_gain, OTA DC gain at the corner's own lock voltage | at least 60 dB | 75.1 dB (extracted) | 78.1 dB (extracted) | 60.5 dB (extracted) | met |
| ota_pm, phase margin of the integrator loop | at least 55 deg | 82.6 deg (extracted) | 75.4 deg (extracted) | 75.4 deg (extracted) | met |
| bias_startup, reference current 20 us after a 100 us supply ramp | 95 to 105 % | 99.5 % (extracted) | 97.0 % (extracted) | 100.0 % (extracted) | met |
| supply_sensitivity | at most 0.5 C/V | see below | | | unmet after three attempts, pending (see below) |
| lock_time, error 150 us after enable, at -40 / 27 / 125 C | at most 1 % | 2.9e-4 / 2.1e-4 / 1.3e-3 % (extracted, outside CI) | 8.8e-4 / 5.2e-4 / 1.2e-3 % (extracted, outside CI) | not finished / not finished / 2.9e-3 % (extracted, outside CI) | pending: not run in CI (doc/lock_trim.md) |
| residual_error, after a three-point trim | at most 0.5 C | not measured | not measured | not measured | pending: first runs failed the settling check (doc/lock_trim.md) |
| termination_ratio (project's row), 6R/5 over the larger input impedance | at least 100 | 164 (extracted) | 126 (extracted) | 190 (extracted) | met |
| termination_supply (project's row), the impedance's change over the supply | at most 0.1 C/V | 0.020 C/V (extracted) | 0.045 C/V (extracted) | 0.026 C/V (extracted) | met |
| resolution, rms of the lock over 10 ms | at most 5 mK | 16.5 mK (model) | 13.2 mK (model) | 15.3 mK (model) | unmet after three attempts, pending (see below) |
| resolution_stretch | at most 1 mK (stretch) | 16.5 mK (model) | 13.2 mK (model) | 15.3 mK (model) | unmet, gates nothing |
| model_agreement, model's lock against the transistor loop's | at most 0.5 % | -0.05 % (504.48 against 504.74 kHz, extracted) | -0.10 % (815.01 against 815.82 kHz, extracted) | -0.24 % (304.03 against 304.77 kHz, extracted) | met |
| logic_bench, failed checks of the test-mode bench | 0 | 0 | | | met |
| logic_reset, outputs unknown after reset (Icarus) | 0 | 0 | | | met |
| flow_slack_slow, flow_slack_fast, worst setup and hold slack with a 5 % derate | at least 0 ns | 0.468 ns (slow), 0.192 ns (fast), both hold | | | met |
| flow_violations, detailed-routing violations | 0 | 0 | | | met |

The supply row is unmet after three recorded attempts (doc/failures.rst). The largest mechanism is the chopper switches' gate tunnelling current, which flows into the summing node and grows fivefold from 1.08 to 1.32 V with the chop gates at the supply. A shunt-regulated rail for the chop drivers (tools/chop_supply.spice, since removed) took the open-loop diagnostics from 2.5 to 1.6 C/V at typ and from 21.5 to 0.33 C/V at fast, but from 0.87 to 1.6 C/V at slow, and with it the loop bench no longer settled at any corner, so it was taken out again. The best figure of the supply row so far is about 2.4 C/V at typ (attempt 2, schematic core, read from the last periods of the supply run in the CI run of commit 2d19412, which failed its settling check); in the CI run of 27b8c12 with the extracted core the supply bench gave no settled figure at any corner. Over ten mismatch samples at typ with the rail in place (doc/monte_carlo_supply.md) five settled, at 1.0 to 5.8 C/V. Since the supply bench starts each corner from its own lock estimate (benches/supply.py), the CI run of 2af0f5b settled at typ on the extracted core: 505.102 and 504.263 kHz at 1.08 and 1.32 V, 2.23 C/V. At slow the windows scattered by 0.00093% (too noisy for the 0.003% limit), and at fast the last windows at 1.08 V (308383, 308382, 308379 Hz) moved by steps that grew, so those corners have no figure.

The plan's fix is a regulated rail for the timing section (R17 to R21 in doc/design_review.rst). The diagnostics with ideal rails (doc/supply_diagnostics.md, `make supply-diagnostics`) put what is left at 0.06, 0.27 and 0.24 C/V in the open loop, and at 0.03 C/V (fast) and 0.11 C/V (slow) in the closed loop with the VCO, the divider, the zoh and the mux on an ideal 0.95 V source. A first build of the rail was run and not kept: against the bias's vref its branches moved 5.3 to 6.5 mV over the supply range instead of at most 1 mV, it sat at 0.757 V at ff and -40 C where vref is 0.21 V, and its PI capacitors' slow state spoilt the near-lock restarts (doc/failures.rst).

The lock row holds with a wide margin wherever it ran: the worst error 150 us after en is 2.9e-3 % (fast, 125 C), against 1 % (doc/lock_trim.md, `make lock-trim` at commit a0e4ab7, extracted core, outside CI). The loop is released 18 to 39 us after en, and vcm moves by up to 153 mV after the release. At the fast corner the runs at -40 and 27 C had not finished after 138 and about 150 minutes on a machine shared with other runs, and were stopped (at -40 C by hand, to give CI's check run the machine), so the row has no figure there yet. The test-mode case at typ and 27 C failed the bench's check that the loop moved from its preset: after test mode the integrator's reset level is 0.571 V and the lock 0.552 V, within the 20 mV of the check. That case now judges the movement from vtest instead (0.6 V), which a loop still held in test mode would sit at. Its rerun was stopped before the test-mode case ended, so the case has no figure with the new check yet. The residual_error row has no figure. The trim bench was started over three mismatch samples at every corner and stopped after the first run (15 C) of three of the five samples that had run failed the settling check, with steps of the window frequencies that changed sign. The cause is that each restart of a near-lock deck takes the bias lines from the operating point, which kicks the settled loop by 170 ppm and makes it overshoot with the bias's own 11 us (doc/failures.rst). Copying the bias lines removes the kick, but the first run of a bench then needs a start for them that a plain operating point cannot give at the slow corner, so that is not mended yet.

The resolution row is unmet after three recorded attempts (doc/failures.rst). The model puts almost all of the 16.5 mK at typ on the OTA's input-referred flicker noise, 15.7 uV rms from 1 to 50 Hz, which converts to frequency as the offset does, at 0.34% per mV. 96% of that noise power comes from the OTA's NMOS mirror load XM3/XM4 (3u/1u), which was sized for gain and offset but not for flicker. A mirror of 16 times the area gave 5.6 mK at typ but 13.1 mK at fast, a degenerated mirror 6.1, 4.9 and 7.8 mK (schematic), and every attempt also took the OTA gain at fast below 60 dB. At the fast corner the NMOS threshold at long channels is so low that the mirror falls into triode under its cascode, and the input pair alone already gives 3.4 to 4.4 mK. Meeting 5 mK needs a chopped or auto-zeroed OTA, which changes the architecture, so the drawn OTA is kept.

The model (wienfll/model.py, doc/model.md) sums the square drive's and chop's harmonics through the bridge with its shunt capacitance, drivers, switches and termination, and adds the OTA's offset at its lock voltage, the chopper switches' gate current, the divider's skew and the zoh's droop as terms of the current into the summing node. Its parameters come from block runs at the corner (wienfll/characterise.py). At fast the gate current alone moves the model's lock by -1.54% and the zoh's droop by -0.19%, at typ the termination by -0.32%. The loop bench's drive-to-chop skew at fast (864 ps) is not reproduced by the divider and zoh runs (about 5 ps and -0.8 ns), and its cause is not found. The model agrees with the transistor loop within 0.05 to 0.24%. Solved at 34 temperatures, the model's residual error after the three-point trim is at most 0.062, 0.118 and 0.277 C at the seven check temperatures at typ, slow and fast (doc/records/model_temperature.md), largest at fast, where the OTA's systematic offset grows from -0.05 to -0.64 mV between -40 and 125 C. Over 200 draws of rsil sheet resistance, OTA offset and divider skew at typ the worst residual is 0.082 C (doc/records/model_draws.md). The offset's spread there is 2.0 mV over 20 mismatch samples, far above the plan's 0.15 mV, from the same small NMOS mirror, but the trim takes it out since it moves the lock nearly alike at every temperature. These are model figures. The transistor row has no figure yet.

The datasheet (doc/datasheet.md) collects the figures with their runs, the pins, the test-mode and trim procedures and what was not verified.

The OTA as first drawn left the integrator loop 50.5 deg at typ, and only 33.1 deg at 125 C, because the first stage's output n1 carried 97 fF of wiring, 39 fF of it to mir1 and 24 fF to inn. n1 now runs on its own tracks beside a ground track (39 fF, under 2 fF to mir1 and inn), and the compensation capacitor grew from 40 to 44 um a side (2.4 to 2.9 pF). The least margin over the bench's three lock voltages (-40 C, the corner, 125 C) is now 69.8 deg at typ, 69.3 deg at slow and 75.4 deg at fast (extracted), and the least gain 65.8, 70.1 and 60.5 dB. The larger capacitor raised the summing-node impedance by 19% at typ. doc/failures.rst and doc/layout.rst give the figures before and after and the diagnostic runs.

Other figures, not rows of the specification:

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| impedance at the summing node at f_b, 1.08 / 1.32 V | 459.9 / 458.6 Ohm | 406.1 / 404.5 Ohm | 592.2 / 588.5 Ohm | zterm, extracted |
| impedance at the reference node at f_b, 1.08 / 1.32 V | 368.8 / 367.0 Ohm | 406.9 / 404.0 Ohm | 520.5 / 517.2 Ohm | zterm, extracted |
| limit, 1/100 of the bridge's 6R/5 | 754 Ohm | 514 Ohm | 1123 Ohm | zterm |
| change over the supply range, sum / ref (limit 1.3 %, 0.8 % at slow) | -0.29 / -0.50 % | -0.38 / -0.70 % | -0.62 / -0.64 % | zterm, extracted |
| OTA lock voltage at -40 C, the corner, 125 C | 0.659, 0.553, 0.427 V | 0.760, 0.760, 0.460 V | 0.637, 0.420, 0.420 V | ota_ac, extracted |
| OTA gain at the lock voltage at -40 and 125 C | 77.8, 65.8 dB | 78.1, 70.1 dB | 77.8, 60.5 dB | ota_ac, extracted |
| phase margin at the lock voltage at -40 and 125 C | 86.1, 69.8 deg | 75.4, 69.3 deg | 89.9, 75.4 deg | ota_ac, extracted |
| unity-gain frequency of the integrator loop | 10.3 MHz | 12.8 MHz | 9.7 MHz | ota_ac, extracted |
| locked control voltage | 0.552 V | 0.756 V | 0.415 V | loop, extracted |
| step between the two held control levels (zoh) | 0.098 mV | 0.116 mV | 0.218 mV | loop, extracted, CI 2af0f5b |
| glitch of the control about its held level at the drive edges | 14.5 mV | 21.8 mV | 12.2 mV | loop, extracted, CI 2af0f5b |
| ripple at the integrator output, peak to peak | 39.1 mV | 43.8 mV | 42.6 mV | loop, extracted |
| drive-to-chop skew against a quarter bridge period | 100 ps | 45 ps | 864 ps | loop, extracted |
| settling correction of the loop figure (limit 0.006 %) | 0.0007 % | 0.0012 % | 0.0001 % | loop, extracted |
| vcm | 0.261 V | 0.270 V | 0.261 V | startup, extracted |
| chopper switch, share of a bridge resistor (extracted) | 0.0099 % | 0.0298 % | 0.0055 % | signoff run signoff/chopper.toml |

The loop bench used to print the control voltage's peak-to-peak excursion as a ripple (22.5 mV at typ). That was the glitch at each drive edge, when the zoh swaps its hold capacitors; the two held levels themselves differ by about a tenth of a millivolt. The bench now prints the step between the held levels (hold_step_mv) and the largest departure from them (hold_glitch_mv) as separate figures.

The lock estimate of benches/lock_estimate.sp (the bridge's phase zero times 1.067, and the VCO's tuning) gave 0.553 V at typ against 0.5536 V in the locked loop. The OTA's gain at the fast corner's hot end (60.5 dB at 0.42 V) is the thinnest margin of the rows; the 80 dB design target is not met there.

## Settled figures

Every figure of the loop, supply, lock and trim benches is a settled one. `wienfll/settle.py` cuts the end of a run into three equal windows of whole bridge periods (four, six for supply), from the rising edges of the drive. The steps between their frequencies must shrink with a ratio between 0 and 0.9, the final frequency is extrapolated geometrically, and the run fails when that moves the last window by more than 0.006% (loop, lock, trim) or 0.003% (supply). Steps within four standard deviations of the run's own period scatter, and never below a tenth of the limit, count as settled, and a run too noisy for its limit fails. Each bench prints its correction as `f_corr_pct`. These decks run at reltol 1e-4, since at 2e-4 the period scatters by up to 2.8e-5 at typical.

The near-lock benches find their own lock. A coarse run of 20 us from a generic 0.55 V start (the supply bench: six periods from the control voltage of the lock estimate, benches/supply.py) gives three one-period means of the control voltage, whose Aitken limit is the estimate. Where the steps shrink more slowly than 0.8 a window, as at 1.08 V on the fast corner, that limit rests on a small difference of two steps and overshoots, so the estimate goes at most four steps on and the next stage measures over windows of up to four periods. The deck then restarts (`alterparam`, `reset`) from a copy of every slow node taken just after a rising drive edge: bridge capacitors, summing node, vcm, integrator and its Miller node, hold capacitors and ring, with the divider's flops preset to the same quarter and the integrator and hold moved onto the estimate. A restart from only the integrator and hold kicks the loop by 7 to 10% of frequency (doc/failures.rst). Short stages of three windows and two spare periods, timed by the slower of the last and the estimated frequency, repeat this while the estimate was capped or still moves by more than ten times the accuracy (four stages at most), then the settled run lasts tau ln(e0/limit) and the three windows. `benches/near_lock.spice` holds the circuit and this control code for both decks, and `benches/settled.py` prints their figures. The trim bench starts each temperature from a copy of the nearest run, moved onto the control voltage extrapolated from the runs already made.

## Simulation time

A microsecond of the whole loop costs 4 to 10 s of CPU alone (6.2 at typ, 10.3 at slow, 4.3 at fast, loop bench, measured on the circuit before the integrator change; the new integrator was not timed alone) with the options that run it to the end (gear, reltol 2e-4, chgtol 1e-16, and `klu` in every transient deck), and the near-lock decks tighten reltol to 1e-4 for their windows. The VCO's ramps take about 70% of the timepoints (doc/failures.rst). CI runs eight or more single-thread jobs at once, which about doubles each run's time, and with twelve at once it took 26 to 36 s of CPU per simulated us at typ.

So the lock bench (nine runs of 157 us from en, and a second run at typ and 27 C for the test-mode exit) and the trim bench (seven settled runs a sample, nine samples) do not fit CI's budget, and CI does not run them. They have a configuration of their own, signoff/long/lock_trim.toml, with the loop configuration's corners, rows, cells and options and time limits set by their runs' need, and `make lock-trim` runs both at every corner and writes doc/lock_trim.md with tools/lock_trim_table.py. Their rows stay on the pending list with the figures of that record.

The extracted core costs about 30% more. The loop bench at typ took 585 s of CPU for 63.8 us on the extracted core (9.2 s per us) against 415 s for 58.5 us (7.1 s per us) in a schematic run made beside it with `--schematic`, both with four to seven other single-thread jobs on the machine. Magic's own netlists keep every finger as a transistor (192 in the chopper alone) and took 1381 s for 62.4 us (22.1 s per us), so the loop simulates them with their parallel fingers merged (`make netlists`, doc/layout.rst). What the merged core still adds is mostly the bias's 96 resistor segments.

`python3 tools/cpu_table.py` prints the time of every run of the last signoff run of the loop configuration, with the total. The times of the CI run on a clean clone of commit 2af0f5b (58 minutes on 8 cores in all, SIGNOFF OPEN, exit 0), the wall time of each single-thread run, with the chopper, OTA, vcm buffer and bias extracted:

| Bench | Run | Seconds | End |
|---|---|---|---|
| agree | fast | 496 | finished |
| agree | slow | 830 | finished |
| agree | typ | 773 | finished |
| flow | typ | 125 | finished |
| logic | typ | 13 | finished |
| loop | fast | 951 | finished |
| loop | slow | 1209 | finished |
| loop | typ | 1022 | finished |
| model | fast | 304 | finished |
| model | slow | 433 | finished |
| model | typ | 339 | finished |
| ota_ac | fast | 395 | finished |
| ota_ac | slow | 577 | finished |
| ota_ac | typ | 432 | finished |
| startup | fast | 156 | finished |
| startup | slow | 315 | finished |
| startup | typ | 221 | finished |
| supply | fast | 1637 | finished |
| supply | slow | 2169 | finished |
| supply | typ | 2091 | finished |
| zterm | fast | 7 | finished |
| zterm | slow | 19 | finished |
| zterm | typ | 13 | finished |
| total | 23 runs | 242.1 CPU minutes | |

The longest job is the supply bench at slow, 2169 s. For its first 20 minutes this run shared the machine with other simulations (up to six more single-thread runs), so its times are about 1.5 to 2 times those of the CI run of commit 7d7a50a (35.7 minutes in all, 125.1 CPU minutes, with the supply bench at 15 to 19 minutes a corner from a generic start). The loop bench simulated 71.4, 59.5 and 126.1 us at typ, slow and fast, and the supply bench, which now starts from its lock estimate, 175.0 us in its two runs at typ. The planted faults of the loop configuration took another 1137 s.

## Sign-off

The project needs the `signoff` tool (installed on the build machines at /opt/signoff). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The rows of the specification are copied unchanged from the locked limits into `signoff/wien_fll.limits.toml`. signoff/wien_fll.toml adds two rows of the project's own on the zterm bench (termination_ratio, termination_supply). Each drawn block has a configuration of kind analog (signoff/chopper.toml, ota.toml, vcm_buffer.toml, bias.toml) with DRC, LVS and one row on the extracted block, and signoff/wien_fll.toml simulates the same four blocks from their extraction.

Four planted faults are [[fault]] entries, each a patch in tests/faults that signoff applies to a copy. Two are in circuits: the OTA's compensation capacitor at a tenth of its area (miller_tenth.patch, caught by ota_pm) and the bridge outputs' wire loads typed in pF instead of fF at the top level (bridge_wire_pf.patch, caught by model_agreement, since the loop sees it and the model's block runs do not). One is in the layout, the chopper's pads stopping one stripe short (chopper_last_stripe.patch, caught by the chopper's LVS), and one in the logic, the edge detector's history flop reset to 0 (history_reset_low.patch, caught by logic_bench). A fault on the resolution row, such as an input pair at a sixteenth of its area, could not serve, because that row already fails.

## Getting started

On a fresh machine of this kind (ngspice, the IHP kit under /opt/pdk and signoff installed), two commands do all the set-up and the work:

    make loop     # simulate the locked loop at the typical corner
    make test     # the measurement tests, then signoff run on every configuration

`make layout` draws the chopper, the OTA, the vcm buffer and the bias into build/layout (doc/layout.rst), and `make netlists` extracts them and merges their parallel fingers into build/merged, which the loop configuration simulates. `make test`, `make loop` and `make sim` do both before they simulate. `make supply-diagnostics` runs the loop open, with an ideal clock in place of the VCO (tools/open_loop.sp), and finds the lock at 1.08 and 1.32 V with one mechanism at a time changed, at every corner, on the schematic (diagnostics only, doc/supply_diagnostics.md). `make sim BENCH=ota_ac CORNER=slow` runs any one bench at one corner, and `make sim BENCH=ron` the on-resistance fixtures, which no row uses. `bash .ci/run` is what CI runs.

The test logic (rtl/test_counter.sv, doc/test_logic.md) counts fout over 2^k cycles of a 10 MHz reference. `make logic` runs its self-checking bench around a behavioural model of the macro and its reset test in Icarus (benches/logic.sh, the logic bench), and `make flow` takes it through the kit's stock OpenROAD flow in build/flow and times the routed design at the slow and fast Liberty corners with a 5% derate in OpenSTA, one corner at a time (flow/run.sh, the flow bench, about 4 minutes).

The model's records run outside CI, from signoff/records/model.toml. `make model-temperature` solves the model at 37 temperatures at every corner from its block runs and writes doc/records/model_temperature.csv and .md, and `make model-draws`, after it, runs 20 mismatch samples of the block runs at typ for the spreads of the OTA offset and the divider skew, then repeats the trim over 200 draws (doc/records/model_draws.csv and .md). Each block run takes about two CPU minutes, so the temperature record costs about four CPU hours.

`make crossed` runs each block's shortest bench once at four crossed corners, which the specification's ranges allow and the three locked corners leave out: the fast corner at 1.08 V (ff_low), the slow corner at 1.32 V (ss_high), the slow corner with the passives at wcs (ss_wcs) and the fast corner with the passives at bcs (ff_bcs). Each moves one thing away from a locked corner, so a block that stops working there has one cause to look at. The crossings and benches are in signoff/crossed/crossed_corners.toml, outside signoff/*.toml, so CI never runs them. Like the loop configuration, it simulates the chopper, OTA, vcm buffer and bias from their extracted layouts (`make netlists`). The target runs two simulations at a time, then tools/crossed_table.py writes doc/crossed_corners.md from the logs in build/crossed, with the known cause of a failed row from signoff/crossed/causes.toml. It exits non-zero when a check fails or did not run, and writes the table either way. The run on commit 995b1f9 took 93 minutes of wall time beside other jobs on an 8-core machine. The four loop runs took most of it, about 30 minutes at ff_low and 40 at ss_high.

That run (`make crossed` at commit 995b1f9, extracted core) gave a figure at every crossing, and one row is missed. The OTA gain at ff_low is 59.81 dB against 60 dB. At 1.08 V the loop locks at 0.357 V, below the fast corner's 0.415 V, and the gain falls as the output moves down. We keep the drawn OTA, and the row stays on the pending list. The phase margin at ff_bcs, 45.4 deg on the first run's schematic OTA, is now 56.4 deg with the 44 um compensation capacitor, at a 14.7 MHz crossover. It is the least margin of any crossing, and we think it follows gm1/C_int, which the bcs bias resistor and MIM capacitors both raise. The whole loop locked at all four crossings. The thinnest pass is the bias start-up at ss_wcs, 95.1% of the reference current against 95% (97.3% on the first run's schematic bias). The four runs that gave no figure in the first run (schematic, commit 1097ccb) were mended in the benches, as doc/failures.rst describes. The near-lock estimate no longer extrapolates far where the loop approaches slowly, the lock estimate runs its cold 0.3 V point for 30 us, and the vco bench starts each point discharged because KLU found its powered-down operating point singular at ss and -40 C.

| Crossing | Loop lock | Control voltage | Power | OTA gain (ota_gain) | Phase margin (ota_pm) |
|---|---|---|---|---|---|
| ff_low | 308.38 kHz | 0.357 V | 67.2 uW | 59.81 dB, fails | 76.8 deg |
| ss_high | 815.53 kHz | 0.755 V | 64.8 uW | 78.49 dB | 76.7 deg |
| ss_wcs | 510.37 kHz | 0.691 V | 36.4 uW | 78.43 dB | 94.4 deg |
| ff_bcs | 490.19 kHz | 0.466 V | 124.2 uW | 61.66 dB | 56.4 deg |

`make lock-trim` runs the lock bench at -40, 27 and 125 C and the trim bench over three mismatch samples at typ, slow and fast, the two side by side (`LOCK_JOBS` 4 and `TRIM_JOBS` 5 runs at once), on the extracted core. tools/lock_trim_table.py then writes doc/lock_trim.md with a row for every run, its figures or the reason it gave none, and the commit of each bench's runs. The target fails after writing the record when a run failed or gave no figure. On a machine shared with other runs the lock runs took 40 minutes to over two hours each (the fast corner's at -40 and 27 C longest), and a trim sample would take two to three hours.

`make monte-carlo-supply` runs the supply bench at typ over ten mismatch samples (`signoff sim signoff/wien_fll.toml supply --corner typ --samples 10`) and writes doc/monte_carlo_supply.md with tools/monte_carlo_supply.py. The record has a row for every sample, with its seed, both locked frequencies and the sensitivity, or the reason from its post log where it did not settle, followed by the mean, sigma and worst of the settled samples and the count of failures. signoff numbers the samples 1 to N and seeds each with its own number, so a rerun draws the same circuits, and leaves each run in build/monte_carlo_supply/spec/supply/typ_sample_N. The supply_sensitivity row has no samples of its own, so the same command also runs typ without mismatch, which the record quotes. `SAMPLES` sets the count (signoff draws at least two) and `JOBS` the runs at once (3). A sample took 19 CPU minutes at typ (141 us simulated), so the whole record costs about 3.5 CPU hours. The target fails after writing the record when any sample did not settle. The ten-sample record on commit 69af940 (schematic core, chop drivers on the regulated rail that was later taken out) has five samples that settled, at 1.0 to 5.8 C/V (mean 2.9 C/V), and five that failed the bench's settling check.

The datasheet (doc/datasheet.md) takes its curves from small CSV records in doc/records, each with a first line that names the command and commit that generated it. `make datasheet-records` (outside CI) runs the ota_ac bench of the loop configuration and the vco bench of signoff/records/datasheet.toml at typ, slow and fast, two runs at a time, and tools/datasheet_records.py copies the integrator loop gain at each corner's own temperature and lock voltage into ota_loop_gain_CORNER.csv and the VCO tuning into vco_tuning.csv. The six runs took about 10 minutes of wall time. The model's own target writes model_temperature.csv. `make datasheet-plots` then draws the datasheet's plots into doc/ with tools/datasheet_plots.py, and fails with the name of every record that is missing or unreadable.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, and the top level wien_fll |
| benches/ | ngspice benches, the Python command benches (ota_ac, lock, trim, model, agree), the model's block decks, the logic benches and the settled-figure post script |
| rtl/ | the production test logic in SystemVerilog |
| flow/ | the test logic's OpenROAD configuration, constraints and flow script, and its report reader |
| wienfll/ | measurement code and the model: figures, deck assembly, settling, lock estimate, the trim fit, the model's equations and its block runs |
| tests/ | pytest tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (the loop, and each drawn block), the locked limits and the pending list; crossed/ holds the crossed corners and the known causes of their failed rows, long/ the lock and trim benches, and records/ the datasheet's vco bench and the model's records, which only `make crossed`, `make lock-trim`, `make datasheet-records` and the model's record targets run |
| layout/ | the klayout.db script that draws the chopper, OTA, vcm buffer and bias from the kit's PCells (`make layout`), and its picture script |
| tools/ | the CPU table of a sign-off run, the supply diagnostics, the crossed-corner table, the records of the supply bench over mismatch samples and of the lock and trim benches, the datasheet's records and plots, and the finger merger for the extracted netlists |
| doc/ | datasheet with its plots and records (records/), the model, the test logic, design review, design failures, layout, supply diagnostics, crossed corners, supply over mismatch, lock and trim |
