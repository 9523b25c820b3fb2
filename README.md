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

Every figure below is from the schematic with estimated wire loads; nothing in the loop is extracted yet, and no figure comes from the model, which does not exist yet. The row figures are from the CI run on a clean clone (`bash .ci/run`, which calls `signoff run` on every configuration in signoff/), recorded in the table of that run below. Figures marked "outside CI" come from `signoff sim signoff/wien_fll.toml BENCH --corner CORNER` on the same circuit.

RESULTS_TABLE

Other figures, not rows of the specification:

| Figure | typ | slow | fast | Run |
|---|---|---|---|---|
| impedance at the summing node at f_b, 1.08 / 1.32 V | 383.9 / 382.7 Ohm | 338.0 / 336.8 Ohm | 520.6 / 516.6 Ohm | zterm, outside CI |
| impedance at the reference node at f_b, 1.08 / 1.32 V | 348.5 / 346.9 Ohm | 377.4 / 374.9 Ohm | 505.6 / 502.4 Ohm | zterm, outside CI |
| limit, 1/100 of the bridge's 6R/5 | 754 Ohm | 514 Ohm | 1123 Ohm | zterm |
| change over the supply range, sum / ref (limit 1.3 %, 0.8 % at slow) | -0.32 / -0.47 % | -0.35 / -0.66 % | -0.77 / -0.63 % | zterm, outside CI |
| OTA lock voltage at -40 C, the corner, 125 C | 0.660, 0.513, 0.422 V | 0.760, 0.760, 0.456 V | 0.637, 0.420, 0.420 V | ota_ac, outside CI |
| OTA gain at the lock voltage at -40 and 125 C | 77.8, 65.8 dB | 78.1, 70.0 dB | 77.7, 60.5 dB | ota_ac, outside CI |
| unity-gain frequency of the integrator loop | 11.6 MHz | 14.1 MHz | 10.7 MHz | ota_ac, outside CI |
| chopper switch, share of a bridge resistor (extracted) | 0.0099 % | 0.0298 % | 0.0055 % | signoff run signoff/chopper.toml |

The lock estimate of benches/lock_estimate.sp (the bridge's phase zero times 1.067, and the VCO's tuning) gave 0.553 V at typ against 0.5536 V in the locked loop. The OTA's gain at the fast corner's hot end (60.5 dB at 0.42 V) is the thinnest margin of the rows; the 80 dB design target is not met there.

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
