# Wien-bridge FLL temperature sensor, datasheet

The sensor is an analog macro on IHP SG13G2 (sg13_lv devices, 1.2 V) whose output frequency follows the die temperature. A Wien bridge of rsil resistors and MIM capacitors sets the frequency. A frequency-locked loop holds a ring VCO at four times the frequency where the bridge phase is zero, and the macro puts out a square wave at that bridge frequency, near 505 kHz at 27 C and typical process. Because rsil has a TC1 of about 3100 ppm/K, the locked period grows by about 0.3% per kelvin, and a three-point trim turns it into a temperature. A test mode opens the loop and drives the VCO from a pin, so a tester can read the VCO gain and the untrimmed locked frequency through a counter beside the macro.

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

The divide-by-4 drives the bridge with a square wave and makes the chop clock 90 degrees behind it. The chopper demodulates the bridge current into the integrator, whose output is held for each half bridge period (zoh) and steers the VCO. The loop settles where the demodulated current averages to zero, so the locked frequency is close to 1.067/(2 pi R C). The OTA, its bias, the vcm buffer and the chopper are drawn (doc/ota.png, doc/bias.png, doc/vcm_buffer.png, doc/chopper.png, made by `make layout` with layout/snapshot.py, and described in doc/layout.rst).

![Layout of the OTA](ota.png)

The OTA as drawn, with its common-centroid PMOS input pair and the 44 um compensation capacitor (doc/ota.png).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | Supply of every block, including the VCO and the divider |
| vss | supply | 0 V | Ground |
| en | input | CMOS, vdd | High enables the macro. Low turns off the bias (and with it the OTA and the vcm buffer) and the VCO, and holds the divider in reset. After en rises the integrator stays at its preset, inside the VCO range, until its release timer ends (18 to 39 us in the lock record) |
| test_mode | input | CMOS, vdd | High opens the loop: the VCO control comes from vtest and the integrator is held in its preset, while the divider and fout keep running. Low is normal operation |
| vtest | input | analog, 0 V to vdd | VCO control voltage in test mode. It passes a transmission gate straight onto the VCO's control node, so it must stay within the supply rails |
| fout | output | CMOS, vdd | Square wave at the bridge frequency f_b (a quarter of the VCO frequency), driven by one sg13g2_inv_1 for the test logic |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Die temperature | -40 | | 125 | C |
| Reference clock of the test logic | | 10 | | MHz |
| Counter window, 2^k reference cycles | | | k = 20 | |
| vtest in test mode | 0 | | vdd | V |
| Wait after en rises, or after test_mode falls, before a reading | 150 | | | us |

The reference clock must be at least three times the highest fout that vtest can produce, which is why it is specified at 10 MHz. The corners of every figure below are those of the sign-off configuration.

| Corner | Process | vdd | Temperature | rsil, MIM |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | bcs |
| fast | ff | 1.32 V | 125 C | wcs |

## Electrical characteristics

The source column says where a figure comes from. "Extracted" means the whole loop with the chopper, OTA, vcm buffer and bias simulated from their extracted layouts (capacitance only, parallel fingers merged by `make netlists`) and every other block from its schematic. "Schematic" means every block from its schematic. "Model" is the Python model (doc/model.md), whose parameters come from block runs at the same corner. The runs are listed below the table.

| Figure | Limit | typ | slow | fast | Worst | Source | Run |
|---|---|---|---|---|---|---|---|
| Locked frequency f_lock at typ | 450 to 550 kHz | 504.74 kHz | | | typ | extracted | CI 27b8c12, loop |
| Locked frequency f_lock | 250 to 1000 kHz | 504.74 kHz | 815.87 kHz | 304.78 kHz | fast | extracted | CI 27b8c12, loop |
| Locked frequency from the model | | 504.48 kHz | 815.01 kHz | 304.03 kHz | | model | model and agree benches |
| Model agreement with the transistors | at most 0.5 % | -0.05 % | -0.10 % | -0.24 % | fast | model against extracted | agree bench |
| Power of the locked loop | at most 80 uW at typ | 59.3 uW | 49.6 uW | 95.1 uW | fast (no limit there) | extracted | CI 27b8c12, loop |
| OTA DC gain at the corner's lock voltage | at least 60 dB | 75.1 dB | 78.1 dB | 60.5 dB | fast | extracted | CI 27b8c12, ota_ac |
| OTA DC gain, least of -40 C, the corner and 125 C | at least 60 dB | 65.8 dB | 70.1 dB | 60.5 dB | fast, 125 C | extracted | CI 27b8c12, ota_ac |
| Phase margin of the integrator loop | at least 55 deg | 82.6 deg | 75.4 deg | 75.4 deg | slow, fast | extracted | CI 27b8c12, ota_ac |
| Phase margin, least of -40 C, the corner and 125 C | at least 55 deg | 69.8 deg | 69.3 deg | 75.4 deg | slow, 125 C | extracted | CI 27b8c12, ota_ac |
| Unity-gain frequency of the integrator loop | | 10.3 MHz | 12.8 MHz | 9.7 MHz | | extracted | CI 27b8c12, ota_ac |
| Bias start-up, reference current 20 us after a 100 us supply ramp | 95 to 105 % | 99.5 % | 97.0 % | 100.0 % | slow | extracted | CI 27b8c12, startup |
| Supply sensitivity, 1.08 to 1.32 V | at most 0.5 C/V | 2.23 C/V | no figure | 20.3 C/V | fast | extracted | CI 2af0f5b, supply (typ); supply 995b1f9 (fast) |
| Lock error 150 us after en, worst of -40, 27, 125 C | at most 1 % | 1.3e-3 % | 1.2e-3 % | 2.9e-3 % (125 C only) | fast | extracted | lock-trim a0e4ab7 |
| Residual error after a three-point trim (transistors) | at most 0.5 C | not measured | not measured | not measured | | extracted | lock-trim bf1242f |
| Residual error after a three-point trim, worst of the seven check temperatures (model) | at most 0.5 C (transistor row) | 0.062 C | 0.118 C | 0.277 C | fast | model | model record |
| The same over 200 draws of rsil sheet, OTA offset and divider skew at typ (model) | | 0.082 C worst, 0.062 C mean | | | | model | model record |
| Resolution, rms over 10 ms, counter quantization excluded | at most 5 mK | 16.5 mK, unmet | 13.2 mK, unmet | 15.3 mK, unmet | typ | model, an estimate from .noise | model bench |
| OTA input noise, 1 to 50 Hz | | 15.7 uV rms | 14.0 uV rms | 12.4 uV rms | typ | extracted, .noise | model bench |
| Test logic, failed checks and unknown outputs after reset | 0 and 0 | 0 and 0 | | | | RTL in Icarus | logic bench |
| Test logic, worst slack with a 5 % derate | at least 0 ns | 0.468 ns at the slow Liberty corner, 0.192 ns at the fast one (hold) | | | fast | routed, OpenSTA | flow bench |
| Termination ratio, 6R/5 over the larger integrator input impedance | at least 100 | 164 | 126 | 190 | slow | extracted | CI 27b8c12, zterm |
| Termination change over the supply | at most 0.1 C/V | 0.020 C/V | 0.045 C/V | 0.026 C/V | slow | extracted | CI 27b8c12, zterm |
| Chopper switch resistance, share of a bridge resistor | at most 0.03 % | 0.0099 % | 0.0298 % | 0.0055 % | slow | extracted | CI 27b8c12, chopper |
| Locked control voltage | | 0.552 V | 0.756 V | 0.415 V | | extracted | CI 27b8c12, loop |
| VCO gain, 0.55 to 0.65 V of control | | 5.23 MHz/V | 6.56 MHz/V | 3.54 MHz/V | | schematic | records |
| VCO power at 0.6 V of control | | 4.0 uW | 2.5 uW | 6.9 uW | | schematic | records |

Power has a limit at typ only, so the slow and fast figures are for information. The supply sensitivity at typ was read from the last periods of a run whose settling check failed, and no corner gave a settled figure on the extracted core in CI. The lock runs at the fast corner at -40 and 27 C were stopped before they ended.

| Run | What was run |
|---|---|
| CI 27b8c12 | `bash .ci/run` (`signoff run` on every configuration in signoff/) on a clean clone of commit 27b8c12 |
| supply 2d19412 | the supply bench in the CI run of commit 2d19412, read from its last periods (505.19 and 504.29 kHz) |
| supply 995b1f9 | `signoff sim signoff/wien_fll.toml supply --corner fast` on commit 995b1f9 (308.38 and 304.78 kHz) |
| lock-trim a0e4ab7, bf1242f | `make lock-trim`, lock runs at commit a0e4ab7 and trim runs at commit bf1242f, recorded in doc/lock_trim.md |
| records | `make datasheet-records` (ota_ac and vco at each corner) on the working tree of commit 3b41863 with the record's own bench changes (3b41863-dirty), recorded in doc/records. Its ota_ac figures agree with those of CI 27b8c12 to the digits given here |
| model bench, agree bench, logic bench, flow bench | `bash .ci/run` on a clean clone of commit 7d7a50a (`signoff run signoff/wien_fll.toml`), extracted core |
| model record | `make model-temperature` and `make model-draws`, recorded in doc/records/model_temperature.md and model_draws.md |

## Curves

![Locked frequency against temperature](datasheet_f_lock.png)

Locked frequency against temperature at the three corners, from the model (doc/records/model_temperature.csv, the model record).

![Residual error after trim](datasheet_residual.png)

Residual error after the three-point trim of the section below, from the same model record. The dashed lines are the 0.5 C limit of the transistor row, which has no transistor figure yet. At the fast corner the curve is largest because the OTA's systematic offset at its lock voltage grows from -0.05 mV at -40 C to -0.64 mV at 125 C (the second stage's current no longer matches its mirror there), which bends the lock against temperature by more than a quadratic in the period takes out. With the offset set to zero the model's fast residual is 0.11 C, with the gate current set to zero 0.27 C. Over 200 draws at typ the worst residual stays within 0.082 C (doc/records/model_draws.md): the OTA offset's 2.0 mV sigma over 20 mismatch samples moves the lock by about 0.7% but nearly alike at every temperature, so the trim takes it out.

![Integrator loop gain](datasheet_ota_loop.png)

Loop gain and phase of the integrator loop at each corner's own temperature and lock voltage (doc/records/ota_loop_gain_CORNER.csv from the ota_ac bench, extracted core, the records run). The legend gives the phase margin at the crossover.

![VCO tuning](datasheet_vco_tuning.png)

VCO frequency against the control voltage with the divider flops as its load (doc/records/vco_tuning.csv from the vco bench, schematic, the records run). fout is a quarter of this frequency.

`make datasheet-plots` draws the four plots from doc/records with tools/datasheet_plots.py, and fails with the name of every record that is missing or unreadable.

## Test mode

With test_mode high the loop is open, so fout follows vtest through the VCO tuning curve. A tester reads the VCO gain from two vtest points, and then clears test_mode to read the untrimmed locked frequency.

1. Raise en, then test_mode, and set vtest to the first point (for example 0.55 V).
2. Count rising edges of fout over a window of 2^k reference cycles. The frequency is f = N f_ref / 2^k.
3. Repeat at the second point (0.65 V). The VCO gain is 4 (f2 - f1) / (v2 - v1), since fout is a quarter of the VCO frequency.
4. Clear test_mode. The integrator is released from its preset, so wait at least the 150 us lock time before counting the locked frequency.

As an example, the VCO record at typ gives 1.9716 MHz at 0.55 V and 2.4942 MHz at 0.65 V, so fout reads 492.9 and 623.6 kHz, and the VCO gain is 4 x 130.65 kHz / 0.1 V = 5.23 MHz/V. The test logic is specified to count an edge that falls in the cycle closing a window in the next window, so back-to-back windows lose no edge. In the co-simulation of the test logic with the transistor macro at typ (`make cosim`, doc/cosim.md), windows of 2^8 cycles counted 9 and 16 edges at 0.45 and 0.65 V, which reads as 5.47 +/- 1.56 MHz/V at the VCO against the model's 5.53 MHz/V, and 13 edges (507.8 +/- 39.1 kHz) 150 us after test_mode fell, against ngspice's 504.72 kHz on the same run and the model's 504.48 kHz. The ports and registers of the test logic are in doc/test_logic.md.

## Trim

The locked period is proportional to the bridge resistance, so temperature is close to a quadratic of the period. The trim fits T = c2 P^2 + c1 P + c0 exactly through the periods read at -40, 42.5 and 125 C, and every later reading uses the stored c0, c1 and c2.

1. At each trim temperature, with en high and test_mode low, wait for the lock time and count fout over one window. The period is P = 2^k / (N f_ref).
2. Solve the three linear equations T_i = c2 P_i^2 + c1 P_i + c0 for c2, c1 and c0.
3. Store the coefficients. A reading is T = c2 P^2 + c1 P + c0 with P from the same counter.

The following is a worked example of the arithmetic, not a measurement. We take rsil's TC1 = 3100 ppm/K and TC2 = 0.3 ppm/K^2 about 27 C and a lock of 504.74 kHz at 27 C (P = 1.981218 us), and let the period follow the resistance alone: P(T) = P(27) (1 + TC1 (T - 27) + TC2 (T - 27)^2).

| Trim temperature | P / P(27) | Period | Frequency |
|---|---|---|---|
| -40 C | 0.7936467 | 1.572387 us | 635.976 kHz |
| 42.5 C | 1.0481221 | 2.076558 us | 481.566 kHz |
| 125 C | 1.3066812 | 2.588820 us | 386.276 kHz |

The lock bench at typ gave 635.778 kHz at -40 C and 386.387 kHz at 125 C, close to these. The three equations give, with P in us:

    c2 = -2.542707 C/us^2
    c1 = 172.913090 C/us
    c0 = -305.599731 C

At the other check temperatures this fit of the rsil curve is off by 0.0039 C at -12.5 C, 0.0031 C at 15 C, 0.0031 C at 70 C and 0.0039 C at 97.5 C, and by at most 0.0040 C anywhere in the range, against the 0.05 C that the error budget gives the period-domain fit.

A reading at 70 C, where the period is 2.246413 us (445.154 kHz), with k = 20 has a window of 2^20 / 10 MHz = 104.8576 ms and counts N = 46677 edges (46677.8 truncated). Then f = 46677 x 10 MHz / 2^20 = 445.1466 kHz, P = 2.246451 us, and T = c2 P^2 + c1 P + c0 = 70.009 C. One count is 21 ppm of the frequency, about 7.8 mK at 70 C, so a single window of this length quantizes more coarsely than the 5 mK resolution row, which excludes the counter.

## What was not verified

- Supply sensitivity is unmet after three recorded attempts. The best figure is 2.23 C/V at typ (extracted core, settled, CI run of 2af0f5b) against 0.5 C/V, and 20.3 C/V at fast on the extracted core (outside CI, commit 995b1f9); slow has no settled figure. The regulated rail that the plan moves the timing section onto is not built yet. The largest mechanism is the chopper switches' gate tunnelling current (doc/failures.rst).
- The regulated timing rail of the architecture (vreg, vreg_vco) is not built. Every block runs from vdd, and fout is not level-shifted because the divider already runs from vdd.
- Lock time was run outside CI only (`make lock-trim`). At the fast corner the runs at -40 and 27 C were stopped unfinished, and the test-mode exit case at typ and 27 C has no figure with its current check.
- The residual error after trim was never measured on transistors. The trim bench was stopped after its first runs failed the settling check, so the transistor row has no figure and the model's curve stands in for it here.
- Resolution is unmet after three recorded attempts: 16.5 mK at typ against 5 mK, almost all of it the OTA's flicker noise from its NMOS mirror load (doc/failures.rst). It is an estimate from .noise, since ngspice has no periodic noise analysis, and the rsil flicker under AC drive is estimated from the card's coefficients at the resistors' rms current (doc/model.md).
- The model's skew terms do not reproduce the drive-to-chop skew that the loop bench measures at fast (864 ps against about -0.8 ns from the zoh's droop and 5 ps from the divider), and its cause is not found. The model still agrees with the loop within 0.25 % there.
- The test logic was simulated against a behavioural model of the macro (logic bench) and co-simulated with the transistor macro only as doc/cosim.md records.
- At the crossed corner ff_low (ff, 1.08 V, 125 C) the OTA gain is 59.81 dB against 60 dB (`make crossed`, commit 995b1f9). The OTA's 80 dB design target is not met at the fast corner's hot end (60.5 dB).
- The supply and trim benches gave no settled figure on the extracted core, so those rows are not shown on it.
- The VCO curve comes from the VCO with the divider flops as its load, not from the whole loop in test mode.
