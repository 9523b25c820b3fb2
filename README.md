# Wien-bridge FLL temperature sensor on IHP SG13G2

This is the on-die temperature sensor of a microcontroller: a Wien-bridge frequency-locked loop at transistor level, on IHP SG13G2 with the 1.2 V sg13_lv devices. A ring VCO runs at four times the bridge frequency, a divide-by-4 of standard cells drives the bridge with a square wave and makes a chop clock 90 degrees behind it, and an NMOS chopper demodulates the bridge current into an integrator. The loop settles where the bridge phase is zero, so the locked frequency follows 1/(RC) of the rsil bridge resistors and with it the die temperature.

Both integrator inputs are virtual grounds for the bridge. The summing node is held by the OTA (C_int = 50 pF, 11 to 14 MHz in the integrator loop, so about 1/(2 pi GBW C_int) = 300 to 500 Ohm), and the reference node by a two-stage vcm follower. Both take their currents from a cascoded constant-gm bias, so these impedances move by less than 1% over the supply range.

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

Figures are from the schematic with estimated wire loads, from the CI run (`bash .ci/run`, which calls `signoff run signoff/wien_fll.toml`) on a clean clone on 2026-12-20. The ron figures come from `signoff sim signoff/wien_fll.toml ron --corner ...` at each corner, which CI does not run because no row uses them. Only the chopper is drawn so far (doc/layout.rst), the loop still simulates the schematic, and no figure comes from the model, which does not exist yet.

| Row | Limit | typ | slow | fast | State |
|---|---|---|---|---|---|
| f_lock_typ, locked bridge-drive frequency | 450 to 550 kHz at typ | 487.3 kHz | | | met |
| f_lock, the same at every corner | 250 to 1000 kHz | 487.3 kHz | 752.7 kHz | 304.2 kHz | met |
| power, supply power of the locked loop | at most 80 uW at typ | 41.6 uW | (33.9 uW) | (70.6 uW) | met |
| ota_gain, OTA DC gain with the VCO load, at 0.6 V out | at least 60 dB | 74.0 dB | 74.7 dB | 70.7 dB | met |
| ota_pm, phase margin of the integrator loop | at least 55 deg | 68.0 deg | 70.5 deg | 65.2 deg | met |
| bias_startup, reference current 20 us after the ramp | 95 to 105 % | 100.02 % | 100.09 % | 100.01 % | met |
| supply_sensitivity | at most 0.5 C/V | 5.7 C/V | not measured | 14.0 C/V | unmet, pending; at slow the two runs pass the 30-minute run limit |
| lock_time, error 150 us after enable | at most 1 % | not measured | not measured | not measured | pending: the bench needs about 35 CPU-minutes a run and stops at its 3-minute limit |
| residual_error, after a three-point trim | at most 0.5 C | not measured | not measured | not measured | pending: the bench needs about 60 CPU-minutes a sample and stops at its 3-minute limit |
| resolution, model_agreement | 5 mK, 0.5 % | | | | not built: the model comes later |
| logic and flow rows | | | | | not built: the test logic comes later |

Other figures of the same runs, not rows of the specification:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| ripple at the VCO input, peak to peak | 22.7 mV | 27.1 mV | 30.4 mV | loop |
| ripple at the integrator output, peak to peak | 153 mV | 175 mV | 136 mV | loop |
| locked control voltage | 0.540 V | 0.718 V | 0.417 V | loop |
| drive-to-chop skew against a quarter bridge period | 60 ps | 152 ps | -7.0 ns | loop |
| drift of the control voltage over the window | -0.02 mV | 0.14 mV | -2.6 mV | loop |
| OTA gain at 0.35 V and 0.85 V out | 72.2, 73.0 dB | 73.7, 71.6 dB | 59.0, 70.8 dB | ota_ac |
| OTA unity-gain frequency in the integrator loop | 1.16 MHz | 1.19 MHz | 1.06 MHz | ota_ac |
| OTA power | 21.6 uW | 16.0 uW | 30.1 uW | ota_ac |
| locked frequency at 1.08 V and at 1.32 V | 486.04, 488.10 kHz | | 306.64, 304.16 kHz | supply |
| vcm | 0.310 V | 0.313 V | 0.325 V | startup |
| bias power (with the vcm buffer) | 10.3 uW | 8.7 uW | 13.0 uW | startup |
| chopper switch, share of a bridge resistor | 0.015 % | 0.045 % | 0.008 % | ron |
| driver pull-down and pull-up, share of a bridge resistor | 0.019, 0.034 % | 0.035, 0.063 % | 0.016, 0.019 % | ron |

At the fast corner the chop edge comes 7 ns early. The 30 mV of ripple left at the VCO input would make the four VCO periods of a bridge period unequal by about that much, but this was not checked. The slow corner's bridge resistor is 42.9 kOhm (bcs sheet resistance, -40 C) rather than the 64 kOhm the 0.03 % shares were sized on, so the chopper and the driver pull-up miss that share there. They feed the supply sensitivity, which is the open problem of this cut; the design failures and what was tried are in doc/failures.rst.

## Settled figures

Every figure of the loop, supply, lock and trim benches is a settled one. `wienfll/settle.py` cuts the end of a run into three equal windows of whole bridge periods (four, six for supply), from the rising edges of the drive. The steps between their frequencies must shrink with a ratio between 0 and 0.9, the final frequency is extrapolated geometrically, and the run fails when that moves the last window by more than 0.006% (loop, lock, trim) or 0.003% (supply). Steps within four standard deviations of the run's own period scatter, and never below a tenth of the limit, count as settled, and a run too noisy for its limit fails. Each bench prints its correction as `f_corr_pct`. These decks run at reltol 1e-4, since at 2e-4 the period scatters by up to 2.8e-5 at typical.

The near-lock benches find their own lock. A coarse run of 20 us from a generic 0.55 V start gives three one-period means of the control voltage, whose Aitken limit is the estimate. The deck then restarts (`alterparam`, `reset`) from a copy of every slow node taken just after a rising drive edge: bridge capacitors, summing node, vcm, integrator and its Miller node, hold capacitors and ring, with the divider's flops preset to the same quarter and the integrator and hold moved onto the estimate. A restart from only the integrator and hold kicks the loop by 7 to 10% of frequency (doc/failures.rst). Short stages of five periods repeat this while the estimate still moves by more than ten times the accuracy, then the settled run lasts tau ln(e0/limit) and the three windows. `benches/near_lock.spice` holds the circuit and this control code for both decks, and `benches/settled.py` prints their figures. The trim bench starts each temperature from a copy of the nearest run, moved onto the control voltage extrapolated from the runs already made.

## Simulation time

A microsecond of the whole loop costs 5 to 16 s of CPU with the options that run it to the end (gear, reltol 2e-4, chgtol 1e-16, and `klu` in every transient deck). Measured alone at typical on this cut, the loop bench simulates 58 us (a 20 us coarse run, 9 us of settling and 14 periods) in 7 minutes, and the supply bench 130 us in 15 minutes, since its second supply needs three five-period stages to find its lock 54 mV away. The lock bench runs 157 us from en for each of its nine points, 18 minutes at typical, and at typical and 27 C a second such run for the test-mode exit. The trim bench runs its seven temperatures one after another, each from a copy of the nearest run. `python3 tools/cpu_table.py` prints the time of every run of the last signoff run, for the table below, which is from before these benches settled their figures.

Times of the CI run on a clean clone (34 minutes in all on 8 cores), from `python3 tools/cpu_table.py`, the wall time of each single-thread run:

| Bench | Run | Seconds | End |
|---|---|---|---|
| lock | fast_temp_-40 | 0 | stopped or failed |
| lock | fast_temp_125 | 0 | stopped or failed |
| lock | fast_temp_27 | 0 | stopped or failed |
| lock | slow_temp_-40 | 0 | stopped or failed |
| lock | slow_temp_125 | 0 | stopped or failed |
| lock | slow_temp_27 | 0 | stopped or failed |
| lock | typ_temp_-40 | 0 | stopped or failed |
| lock | typ_temp_125 | 0 | stopped or failed |
| lock | typ_temp_27 | 0 | stopped or failed |
| loop | fast | 389 | finished |
| loop | slow | 911 | finished |
| loop | typ | 625 | finished |
| ota_ac | fast | 40 | finished |
| ota_ac | slow | 85 | finished |
| ota_ac | typ | 40 | finished |
| startup | fast | 65 | finished |
| startup | slow | 68 | finished |
| startup | typ | 63 | finished |
| supply | fast | 813 | finished |
| supply | slow | 988 | stopped or failed |
| supply | typ | 1270 | finished |
| trim | fast_sample_1 | 0 | stopped or failed |
| trim | fast_sample_2 | 0 | stopped or failed |
| trim | fast_sample_3 | 0 | stopped or failed |
| trim | slow_sample_1 | 0 | stopped or failed |
| trim | slow_sample_2 | 0 | stopped or failed |
| trim | slow_sample_3 | 0 | stopped or failed |
| trim | typ_sample_1 | 0 | stopped or failed |
| trim | typ_sample_2 | 0 | stopped or failed |
| trim | typ_sample_3 | 0 | stopped or failed |

## Sign-off

The project needs the `signoff` tool (installed on the build machines at /opt/signoff). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which CI prints. The rows of the specification are copied unchanged from the locked limits into `signoff/wien_fll.limits.toml`.

## Getting started

On a fresh machine of this kind (ngspice, the IHP kit under /opt/pdk and signoff installed), two commands do all the set-up and the work:

    make loop     # simulate the locked loop at the typical corner
    make test     # the measurement tests, then signoff run on every configuration

`make layout` draws the chopper into build/layout (doc/layout.rst), and `make test` does so before signoff. `make sim BENCH=ota_ac CORNER=slow` runs any one bench at one corner, and `make sim BENCH=ron` the on-resistance fixtures, which no row uses. `bash .ci/run` is what CI runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, and the top level wien_fll |
| benches/ | ngspice benches, and the Python command benches for lock and trim |
| wienfll/ | measurement code: figures, deck assembly, the trim fit |
| tests/ | pytest tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (the loop, and the drawn chopper), the locked limits and the pending list |
| layout/ | the klayout.db script that draws the chopper from the kit's PCells (`make layout`), and its picture script |
| doc/ | design review, design failures, layout |
