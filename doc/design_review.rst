Design review
=============

The plan went through three reviews. Each started from only the
requirements and the plan and worked concrete cases through it by hand. The
second took the corrected plan and the measured state of the first circuit
(R12 to R16), and the third the change that moves the timing section onto a
regulated rail (R17 to R21). Each finding below is the project's own summary: the case
that fails, how bad it is, what the design does about it, and the bench or run
that shows it. Severity is high where a specification row fails, medium where
its margin goes, low where only a later part is affected.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - A reference node held only by C_ref and a large resistor integrates
       the other bridge half. It climbs by half of every output step (about
       0.13 V on the way to lock at the slow corner), starving the OTA tail
       and the chopper, and relaxes over milliseconds.
     - high
     - The reference node is the bias block's low-impedance vcm (a flipped
       voltage follower), decoupled by 10 pF of cap_cmim. C_int alone sets
       the integrator gain.
     - lock bench at every corner and at -40, 27 and 125 C, from the worst
       preset, printing the excursion of the reference node
   * - R2
     - Chopper and driver on-resistance fall as 1/overdrive when VDD rises.
       At 0.5% of R the locked frequency moves 1.1 to 2.8 C/V.
     - high
     - Each is aimed at 0.03% of R at the slow corner: 128 um chopper
       switches, five inv_16 in parallel per driver output. The ron bench
       prints both shares. The plan's half-size dummies are not used: each
       of sum and ref always has one switch turning on as its partner turns
       off, so the channel charges cancel to first order (and shorted
       dummies stopped the simulator). A regulated rail for the drive and
       chop clock remains the fallback.
     - supply bench at every corner; ron bench prints both shares
   * - R3
     - The OTA input error moves the lock by about 0.34% per mV (1.1 C/mV)
       and scales as 1/VDD. Finite gain is an input error of V_out/A0, so
       60 dB with 60 to 100 mV of VCO pushing costs 0.3 to 0.46 C/V.
     - high
     - OTA aimed at 80 dB over the locked output range, systematic offset
       under 0.1 mV, input pair sized for sigma(V_os) near 0.15 mV.
     - ota_ac prints gain at the lock point and at both ends of the range;
       supply bench; trim bench with mismatch samples. The Monte Carlo
       record of supply sensitivity is not built yet.
   * - R4
     - Ripple at twice the bridge frequency that reaches the VCO skews the
       chop phase. An RC post-filter delays it and makes it worse (about
       4 C at a 300 kHz pole).
     - medium
     - No post-filter. A two-capacitor zero-order hold, switched by the
       drive phase, holds the VCO control for each half period.
     - loop bench prints the ripple at the VCO input; model agreement row
       once the model exists
   * - R5
     - A MOS capacitor for C_int loses most of its capacitance near the
       bottom of the control range at the fast corner, and the loop's phase
       margin collapses.
     - medium
     - C_int and C_ref are cap_cmim.
     - lock bench at the fast corner
   * - R6
     - After test mode, the reference node sat at a clamp because the
       chopper kept rectifying into it with the loop open. Relock took
       milliseconds and the untrimmed reading was 3 to 7 C off.
     - high
     - While en is low or test_mode is high, the summing node is tied to
       the reference node and the integrator output is preset. A reading
       waits for the lock time after test_mode clears.
     - lock bench, second case released by test_mode
   * - R7
     - The test logic's reference clock and window were not specified, so
       its synchroniser could alias and its edge detector could gain or
       lose an edge at reset or at a window boundary.
     - low
     - 10 MHz reference, windows of 2^k cycles up to k = 20, history flop
       reset to the synchronised fout, boundary edge counted in the next
       window.
     - not built yet: logic bench cases (listed in signoff/pending)
   * - R8
     - Where K_vco falls at a corner, the loop time constant doubles and
       lock takes 83 to 133 us before the bias start-up is added.
     - medium
     - C_int is sized on the lowest K_vco over the corners, and lock is
       checked against the 150 us row at each corner.
     - lock bench at every corner and both temperature ends
   * - R9
     - The bench CPU budget rested on an assumed 2 ms per timepoint.
     - medium
     - Each bench's CPU time is measured in CI and tabled in the README.
       Benches are cut back (start nearer lock, shorter windows, fewer
       saved nodes) where they overrun.
     - CPU table in the README
   * - R10
     - The lock row can pass when the loop never locks: if the release
       never comes, or the integrator sits at a rail, the frequency at
       150 us equals that at 250 us and the error reads 0%.
     - high
     - The final frequency comes from the enable run's own last windows,
       settled by the same code as the near-lock benches. The bench fails
       when the integrator is never released, and when vctrl 150 us after
       release lies within 20 mV of the preset or of a rail.
     - lock bench; a run with en held low, in doc/failures.rst
   * - R11
     - The supply budget was spent without the delay skew between the
       drive and chop paths, which depends on VDD. 150 ps against 100 ps
       of skew at the slow corner costs about 0.4 C/V.
     - medium
     - The drive and chop paths are four identical buffer chains with
       equal loads on their inner nodes, so their delays track. The
       regulated chopper clock is dropped as a fallback unless boosted,
       because from 1.08 V it would halve the switch overdrive.
     - loop bench prints the drive-to-chop skew; supply bench measures the
       total
   * - R12
     - A lock bench whose reference run starts from its own run from en
       passes a loop that never released or sits at a rail: at the fast
       corner a loop held at its 0.55 V preset reads as settled and 0%.
     - high
     - No reference run is taken from the enable run. The final frequency
       is the enable run's own settled one, and the moved check of R10
       rejects a loop held at its preset or at a rail.
     - lock bench at every corner and temperature; a run with the release
       held off, recorded in doc/failures.rst
   * - R13
     - A termination ratio of 100 alone does not hold the supply row: the
       lock moves by -R_t/(2R), and a tenth of a 0.6% shift over the supply
       range is already 0.8 C/V.
     - high
     - Each input's impedance is held below 1/100 of that corner's 6R/5,
       and its change over 1.08 to 1.32 V is held to 1.3% (0.8% at slow)
       by a cascoded constant-gm bias, a faster OTA (C_int 50 pF, GBW 11 to
       14 MHz) and a two-stage vcm follower.
     - zterm bench at every corner and both supplies, with goals on the
       ratio (136 to 216) and on the supply share (0.02 to 0.04 C/V)
   * - R14
     - A settling check on the last two windows passes unsettled figures
       and fails settled ones: on an exponential tail the last difference
       D leaves the figure 2.5 to 7 D from its final value.
     - high
     - Three equal windows of at least four whole periods, steps that
       shrink with a ratio between 0 and 0.9, a geometric extrapolation,
       and a limit on its correction of 0.006% (trim, loop, lock) or
       0.003% (supply). Runs start from their own lock estimate and last
       tau ln(e0/limit) before the windows.
     - tests/test_settle.py; every near-lock bench prints its correction
   * - R15
     - A flipped voltage follower at vcm sources only its bias current, but
       the reference node must source one bridge half's peak current, up
       to 7 uA at the slow corner.
     - medium
     - vcm comes from a two-stage follower whose cascoded output source
       carries about 10 uA (12 units) and whose NMOS sinks; its output
       impedance at f_b is 348 Ohm at typical and 377 Ohm at slow.
     - zterm bench (reference-node impedance); loop bench power row
   * - R16
     - Halving the cost per microsecond does not meet the CI budget, and
       one trim bench at a corner would run 16 to 84 minutes as one job.
     - medium
     - Each trim temperature is its own ngspice run, every near-lock run
       starts at the bench's own lock estimate, the divider's race and the
       VCO's five-stage ring were mended (6.9 s of CPU per simulated us as
       the mean over the corners, from 5 to 16 s), and CI prints its CPU
       table with the total.
     - CPU table in the README, from the CI run
   * - R17
     - A rail shared by the VCO and the drivers passes a bound on its mean
       and still fails the supply row: at the slow corner and -40 C a pass
       device in triode at 1.08 V recovers from the drive edge's sag twice
       as slowly as at 1.32 V, which stretches the VCO periods before the
       next chop edge by a supply-dependent amount (about 1.6 C/V), and the
       same impedance in series with the drive adds about 1.5 C/V.
     - high
     - Planned: two branches, vreg for the divider and its drivers and
       vreg_vco for the VCO, the zoh and the mux, each with its own pass
       device and decoupling; the drivers' branch bounded by its change of
       droop area per edge (18 mV ns at the slow corner) and of output
       impedance from f_b to 4 f_b (10 Ohm) over the supply range.
     - open: the first build was not kept (doc/failures.rst)
   * - R18
     - 2 mV of rail over the supply range is worth 0.13 to 0.17 C/V at the
       fast corner, so the first allocations summed to 0.53 to 0.57 C/V.
     - medium
     - Planned: each branch changes by at most 1 mV between 1.08 and 1.32 V
       at every corner, reference included. The bias's vref alone moves
       1 to 2.5 mV, so the rail needs a reference of its own.
     - open: the first build moved 5.3 to 6.5 mV (doc/failures.rst)
   * - R19
     - With the chopper's gates at vreg the slow corner's overdrive is
       thin: a 192 um switch has about 28 Ohm at -40 C, 0.065% of R against
       the 0.03% row.
     - medium
     - Planned: switches sized at ss, -40 C with the gate at 0.93 V, the
       low end of vreg's tolerance; with sum and ref at the bench's 0.3 V
       that takes 800 um.
     - open: drawn and passing its row in the first build, not kept with it
   * - R20
     - One supply run can outlast CI's budget: 280 us at 6 to 10 s a
       microsecond, doubled under CI's load, is about an hour for one job.
     - medium
     - The supply bench starts each corner from its own lock estimate
       (benches/supply.py) with windows sized to its 0.003% limit, and the
       README's CPU table names the longest job.
     - CPU table of the clean-clone CI run
   * - R21
     - A transmission gate on the VCO's branch with a node above the branch
       forward-biases its PMOS drain: with en low the branch is at vss
       while vint may sit at its preset, and a tester may drive vtest
       before en.
     - low
     - Planned: clamps to the branch at the zoh's input and the mux's test
       input, the test input behind 50 kOhm and pulled down unless en and
       test_mode are both high, and fout up to vdd through a level shifter.
     - open: the first build's guard bench held 39 mV and 0.13 nA at ff and
       125 C but 217 mV at ss and -40 C during start-up (doc/failures.rst)
