Design failures
===============

Each entry gives what failed, why, and what was changed. Figures are from
schematic simulations at the typical corner unless stated.

Bridge resistor width
---------------------
With 1 um wide rsil (9,100 squares in 9.2 mm per resistor), the demodulated
current of the bridge, driver and chopper alone crossed zero at about 410 kHz
instead of the expected 500 kHz. The resistor's own substrate capacitance in
the kit's model (about 1.3 pF per resistor, against C = 5.3 pF) added phase.
The resistors were narrowed to 0.5 um, which cuts that capacitance by about
three, and C was reduced to 4.9 pF.

Minimum-width transistors stop the transient
--------------------------------------------
The whole loop stopped after 1 to 15 us with ngspice's "timestep too small",
each time naming a quiet node (vdd, en, a buffer's inner node). Taking blocks
out one at a time traced it to transistors drawn at the kit's minimum width
of 0.15 um (the VCO's enable and floor devices, the bias start-up device).
With every such device widened to 0.3 um, and lengthened where its current
mattered, the same runs completed. No transistor in the design is narrower
than 0.3 um.

Supply source resistance
------------------------
A 0.5 Ohm source resistance in series with the bench supply made the same
failure more frequent. The bench now drives the supply pin directly, and the
top level carries about 20 pF of NMOS decoupling beside the bridge drivers.

Shorted dummy switches stop the transient
------------------------------------------
Half-size dummy switches in the chopper, each with its drain and source on
the same node (sum or ref), made the whole-loop transient stop within a few
microseconds with "timestep too small". With the dummies removed the same
run completed. The dummies were dropped: the summing and the reference node
each always see one switch turning on while its partner turns off, so the
channel charges cancel to first order without them.

Trapezoidal integration gives a false divider output
----------------------------------------------------
With method=trap and reltol=1e-3 the loop ran three times faster, but the
divider's drive output came out at irregular periods (from 0.5 to 4.6 MHz
between consecutive edges) while the gear run of the same deck gave a steady
487 kHz. The sign-off options use gear.

Transient stops at random points
--------------------------------
After the two fixes above, the whole loop still stops with "timestep too
small" at a point that moves with the simulator options (between 4 and 50 us
of simulated time for reltol from 1e-3 to 2e-4, trap or gear, with KLU, gmin,
rshunt, vntol or abstol changed). The node named is always the first node of
the netlist, so the solution as a whole stops converging rather than one
node. Replacing the bias block, the integrator, the hold and mux, the bridge
resistors or the MIM capacitors by ideal elements did not remove it. Only a
charge tolerance of 1e-16 with gear at reltol 2e-4 or tighter ran the loop
bench to its end, at 9 to 16 s of CPU for each simulated microsecond. The
cause is not found; it is open in the pending list.

Simulation cost
---------------
A microsecond of the whole loop takes 9 to 16 s of CPU, about ten times the
plan's estimate. Every iteration evaluates about 220 PSP transistors (3 ms),
and the clock edges of the divider and its drivers take 60 or more timepoints
each. The five paralleled inv_16 of each driver output are written as one
instance with m=5, and each bridge resistor as one rsil device, which cut
the time per iteration by a quarter. The loop-level benches are still too
long for CI: the lock and trim benches stop at their time limit.

vcm level over temperature
--------------------------
A vcm taken as the bias current times a resistor rose with temperature, from
about 0.23 V at the slow corner to 0.40 V at the fast one. Part of it now
comes from a divided NMOS gate-source voltage, which falls with temperature,
and the two are weighted so vcm stays at 0.30 to 0.32 V at all three corners.

vcm buffer could not source or stay saturated
---------------------------------------------
The first flipped voltage follower clipped while sinking (its shunt device
was in triode at 0.3 V), then could not source 5 uA, and at the fast corner
lost its headroom. The shunt was widened, a sourcing boost was added that
mirrors the shunt's shortfall 24 times into vcm, and a 0.15 V level shift
keeps the follower saturated. The follower's two poles near 1 MHz then
peaked at 30 to 80 kOhm, which a bypassed level-shift resistor and a series
RC damper brought down to 7 to 10 kOhm.

OTA input pair in triode at the fast corner
-------------------------------------------
A 144u/3u pair with its bulk on its sources sat only 0.08 V above the
mirror at ff and 125 C, and the gain fell to 47 dB. With 72u/6u devices and
the bulk on vdd the body effect lifts the sources to 0.69 V, and the gain is
back above 70 dB.

OTA gain below 80 dB
--------------------
The NMOS of this kit has an Early voltage of only 4 to 10 V at these
currents, and the mirror load and the second stage set the gain. Long,
strongly inverted devices (4u/16u mirror, 16u/16u second stage) brought the
first try's 69 dB to 71 to 75 dB over the corners at the lock point, which
meets the row's 60 dB but not the 80 dB design target. A cascoded second
stage is the next step, at some cost in the output's low swing.

Integrator preset could not hold the output
-------------------------------------------
Tying the summing node to the reference node leaves the OTA open loop, so
its output ran to a rail set by its offset, and no preset switch could hold
it against the second stage. During reset the OTA now drives its output
through a diode-connected NMOS into the summing node, so its own loop holds
the summing node at vcm and the output one Vgs above it, with an 8 uA sink
that runs only in reset.

VCO tuning range at the slow corner
-----------------------------------
With a wide control NMOS in weak inversion, f(0.9 V) at the slow corner was
only 1.70 times the typical lock frequency, short of the 1.95 needed. A
1u/1u control device with about 300 kOhm of rppd below it, and ring loads of
71 fF, give 4.25 MHz at 0.9 V at the slow corner and 0.90 MHz at 0.3 V at the
fast one. K_vco is then 5.7 MHz/V at typical rather than the 4 MHz/V of the
plan.

Measuring window too short at the fast corner
---------------------------------------------
The loop and supply benches measured ten bridge periods from 30 us on, which
at the fast corner's 304 kHz ends after the 56 us run. They now measure six
periods (20 us at 300 kHz), and the lock bench three periods from 145 us.

Operating point of the OTA bench at the slow corner
---------------------------------------------------
With the sign-off options tightened to reltol 2e-4 and chgtol 1e-16 for the
transient runs, the operating point of ota_ac (which holds the real bias and
a ring VCO as load) no longer converged at the slow corner. The deck sets
reltol back to 1e-3 for itself, with which it converges at all three
corners.

Supply sensitivity
------------------
The first measurement is 5.7 C/V at typical and 14.0 C/V at the fast
corner, against 0.5 C/V. At typical the locked frequency rises from
486.0 kHz at 1.08 V to 488.1 kHz at 1.32 V (0.42%), at the fast corner it
falls from 306.6 to 304.2 kHz, and at the slow corner the two runs do not
finish within the 30-minute run limit. The
chopper and driver resistances (0.015% and 0.034% of R at typical) account
for only a few hundredths of that, and the OTA's 74 dB turns any likely
change of the control voltage into microvolts at its input. The suspects
left are the charge injection of the chopper and hold switches, which scales
with their overdrive, a fixed offset current into the summing node against a
demodulator gain that scales with VDD, and the drive-to-chop skew. None has
been isolated yet, so no attempt at the limit is recorded.

Restarting the loop near lock
-----------------------------
The loop-level benches restart the whole loop near lock from ``.ic``
presets. With only the integrator output and the two hold capacitors preset,
every start kicked the integrator: the first held value came 26 mV above the
preset at typical (from 0.540 V) and 34 mV above it at the fast corner (from
0.417 V), 7 and 10% of frequency, before the loop pulled it back with its
own time constant. The bridge capacitors start from the DC operating point,
with the drive at a rail, and their surplus charge runs into the summing
node in the first microsecond.

We then copied the slow nodes from an earlier run at a rising drive edge:
bridge capacitors, summing node, vcm, hold capacitors and the five ring
nodes, with the integrator and the hold moved onto the estimate. The first
restart at typical landed 17 mV low, because the divider's flops came out of
the operating point in another quarter (drive low, chop high) than the one
in which the copy was taken (drive high, chop high). With the flops' latch
nodes preset as well, it landed 10 mV high. The OTA's Miller node came from
the operating point, where a millivolt at the OTA input puts it near a rail,
and vint jumped by 8.5 mV in the first 30 ns. With the Miller node copied
too, the first period after a restart is within 0.05% of the final frequency
at typical and 0.003% at the fast corner.

The control voltage at lock is estimated from three one-period windows at
the end of a short run (Aitken). From the generic 0.55 V start at the fast
corner, where the lock is at 0.414 V, a 20 us run gives an estimate 2.9 mV
low, because the loop's rate rises as it nears lock. A second stage of five
periods from the copied state brought it within 0.1 mV, so the benches run
up to three stages and stop once the estimate's own correction is small.

Frequency jitter at the typical corner
--------------------------------------
Settled at typical, the loop's period wandered from one period to the next
by 1.75e-5 of the frequency (about 40 ps of a 2 us period), 0.9e-5 at 15 C,
1.9e-5 at 42.5 C and 2.8e-5 at 1.32 V, with successive periods nearly
independent. At 1.08 V at typical and at the fast corner successive periods
agree within 1e-6. The difference of two four-period windows then scatters
by 8e-6 to 2e-5, against settling limits of 6e-5 (trim) and 3e-5 (supply),
and a first settling floor of a tenth of the limit failed settled runs at
random (window steps of 1e-5 and 3.4e-5 with a negative ratio).

The scatter follows the simulator, not the circuit: with reltol 1e-4 in
place of 2e-4, the same run at 1.32 V scatters by 7e-6, most periods within
2e-6 and one 3e-5 off, for 1.4 times the CPU per microsecond. The near-lock
and release decks therefore set reltol 1e-4, and the settling floor is four
standard deviations of a window step, taken from the run's own periods. A
period that moves with the simulator's steps is still a fault to find, and
the divider's flops are the first suspect.

Lock bench preset taken at the release instant
----------------------------------------------
The lock bench first took the integrator's preset as vint at the moment its
reset ends. In the test-mode case at typical this failed the bench's own
moved check: vint was 0.5399 V at the release and vctrl 0.5402 V at 150 us.
Held in test mode, the VCO and divider keep running, and the integrator's
output carries the demodulated ripple through its preset path (0.54 to
0.63 V over a bridge period), so the sample was a ripple value that fell on
the lock voltage by chance. The preset is now the mean of vint over the
microsecond before the release, 0.640 V after en and 0.619 V after test
mode at typical. Note also that after en, vctrl sits near 0.03 V for about
10 us, with the VCO at its floor, until the first drive edge moves the
preset into the hold.

Lock bench with the release held off
------------------------------------
To show that the lock bench fails a loop that is never released, it was run
once on a copy of itself whose release deck holds en low for the whole run
(``ven en_src 0 {en0}`` in place of the pulse), at typical and 27 C::

    signoff sim held.toml lock --corner typ --at temp=27

The copy failed as it should, after 116 s of CPU: ``lock: the integrator
was never released``, and the row lock_time was reported as not measured.
With en held low the bias, VCO and divider are off, so there is also no
drive edge to measure. A loop held in test mode, or held by a timer that
never runs out, fails the same way, since its integrator reset never ends.
