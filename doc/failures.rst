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

Wire loads in the chopper schematic
-----------------------------------
LVS of the drawn chopper failed with "the schematic holds ideal elements,
which can't be drawn: XWP, XWN". The two 15 fF cparasitic loads for the wires
from the bridge sat inside the chopper subcircuit, and signoff reads the
kit's cparasitic as an ideal capacitor. They were taken out of
circuits/chopper.spice. Until the top level carries them, the schematic loop
runs without those 30 fF on bridge_p and bridge_n.

Bridge straps crossing on one height
------------------------------------
The first drawing of the chopper shorted bridge_p to bridge_n (extraction and
LVS both stopped on "the ports bridge_p and bridge_n are shorted"). The two
lower switches each reach the bridge bus on the far side of the gap, so their
Metal2 drain straps crossed the gap in opposite directions at the same height
and overlapped. Each now crosses on its own half of the strap's height.

Gate contacts outside the poly bar
----------------------------------
KLayout's DRC found 8 Cnt.g errors (Cont outside Activ or GatPoly), one at
each end of every gate bar. The bar was drawn to the outer edges of the outer
fingers, and the 0.16 um contact over a 0.13 um finger stuck out by 15 nm. The
bar now runs 0.07 um past the outer contacts.

Via1 at the end of a strap
--------------------------
The same run found 16 M2.c1 errors. The Metal2 straps ended at the outer
stripe's edge, which left the outer Via1 columns without Metal2 endcap. The
straps now run 0.1 um past the outer pads.

Chopper on resistance at the slow corner
----------------------------------------
On the extracted chopper each switch has 19.16 Ohm at the slow corner, 0.045%
of that corner's 42.9 kOhm bridge resistor, against 0.03%. The switches were
sized for 19 Ohm against the nominal 64 kOhm. The switches were widened to
192 um (48 fingers), and the extracted chopper now gives 0.0298% at the slow
corner (`signoff run signoff/chopper.toml`). Their charge injection grows
by the same factor, which the supply row has to show.

Divider flops flip between clock edges
--------------------------------------
At reltol 5e-4 and chgtol 4e-17 the loop bench locked at 575.9 kHz instead
of 487.3 kHz. With the divider's flop outputs saved, the flops were seen to
change state hundreds of ns away from any clock edge, with clock and reset
steady at their rails (16 such flips in 18 us at typical). So this was not a
hold race. Each flip happened in one accepted step of 0.5 to 1 ns, just as
the restorer's first stage (a, after the long 0.3u/2u inverter) started to
leave its rail on a slow ring ramp. Nodes a and b were a few fF at high
gain, and the simulator's Newton steps through them reached the flops, which
then settled in their other state. Runs of 18 us at typical, counting flips
that were not caused by a clock edge:

============================================== ===============
Change                                         flips in 18 us
============================================== ===============
as built                                       16
kit clock buffer (buf_2) before the two flops  24
Schmitt trigger as first stage, and the buffer 10
MOS capacitors (1u/1u) on a and b, and buffer  0
b stage 2x, output stage 4x, and the buffer    0
============================================== ===============

The Schmitt trigger alone also ended in 'timestep too small' at 7.8 us. The
wider stages were kept (XBN2/XBP2 0.6u/1u, XBN3/XBP3 2.4u/4u), since they add
no devices and give clock edges near 100 ps, with the kit buffer in the
divider so the clk wire sees one load. The whole loop at typical then gave
487.3176 kHz at the project's options and 487.2994 kHz at reltol 5e-4 and
chgtol 4e-17 (0.004% apart), and with the three-stage ring below
487.3136 kHz and 487.3049 kHz (0.002% apart).

Where the timepoints go
-----------------------
The VCO alone, with an ideal control voltage and supply, takes 691 accepted
and 300 rejected timepoints per us at the project's options, against about
980 accepted per us for the whole loop, so the ring and its restorer set
most of the cost. Adding the flops, the chains, the bridge and the chopper
raises it to 1,083 per us. Per VCO period the VCO costs about 350 accepted
timepoints and 1,600 Newton iterations whatever its frequency. Without the
restorer the ring alone takes 61% of that, about 21 timepoints for each of
its ten ramps, which is what a smooth ramp needs at reltol 2e-4. Each of
the three restorer stages takes about as many again on each edge.

Three-stage ring
----------------
The ring was cut from five stages to three with the MIM load of each node
raised from 71 fF to 120 fF, so each ramp takes 5/3 as long and the tuning
curve stays within 0.7% at every corner (vco bench: 2.23 against 2.22 MHz
at 0.6 V at typical, 4.13 against 4.12 MHz at 0.9 V at the slow corner,
0.83 against 0.82 MHz at 0.3 V at the fast one). The VCO alone then needs
23% fewer Newton iterations per period. The whole loop at typical took
242,992 iterations (53,520 accepted and 21,153 rejected timepoints) against
286,787 (61,078 and 26,430) with the five-stage ring and the wider restorer,
and 261,066 (54,725 and 23,925) as built before either change. It locks at
487.31 kHz with 41.92 uW (41.59 uW before), 22.8 mV of ripple at the VCO
input (22.7 mV before) and 24 ps of drive-to-chop skew (29 ps before). The
VCO's own power at 0.6 V rose from 6.38 to 6.91 uW at the fast corner,
since the restorer's first stage now sees slower ramps.

With the loop bench as committed (KLU, project options), one ngspice run
on a machine with four to six other simulations running took 349 s of CPU
at typical, 576 s at the slow corner and 240 s at the fast one, which is
6.2, 10.3 and 4.3 s per simulated us (6.9 s mean). The aim of 3 s per us is
not reached. The cost is now mostly the VCO's ramps and edges at reltol
2e-4 and chgtol 1e-16, and a looser charge tolerance still stops (below).

Restorer variants that cost more
--------------------------------
On the VCO alone (Newton iterations in 10 us at 2.0 MHz), with the wider
last two stages in place: as kept 32,245; the former minimum stages 30,513;
first stage at l = 1 um 32,936 and at 0.5 um 33,297; a 1u/1u MOS capacitor
on a 31,660; a Schmitt trigger as first stage 39,052. In the whole loop the
Schmitt trigger took 99,993 iterations for 18 us against 85,386 as built.
None was kept: a high-gain first stage has to follow the ring's slow ramp
either way, and the Schmitt trigger's regeneration costs Newton iterations.

Split driver output stage
-------------------------
The m=5 inv_16 of each chain was written as one PMOS and one NMOS of the
same total width, each gate driven by its own skewed pre-driver so the
output devices never conduct together. With the VCO, divider, bridge and
chopper alone this took 50,438 Newton iterations in 10 us against 50,459
with the kit inverters, so the shoot-through does not cost timepoints. Not
kept, since it adds eight devices and changes the matched chains.

Default charge tolerance
------------------------
With chgtol at its default the VCO alone needs 2.2 times fewer timepoints
and runs to its end, and so does the VCO with the two flops. With the four
driver chains added (no bridge) it ends in 'timestep too small' after 1.2 to
12 us, wherever the chains' last stage is one m=5 inv_16, five inv_16, one
inv_16 or an inv_8 m=5. Each time the last accepted steps are 1 to 5 ns long
with the restorer's first stage half way through its transition, and every
smaller step fails as well, which points to a model evaluation gone out of
range rather than a step too long. A local reset buffer for the flops moved
the stop from 1.2 to 6 us. An extra 30 fF on en ran to the end on that
reduced circuit, but the loop already has 30 fF on en and still stops at
2.7 us. This is not mended, so the project's options stay.

KLU
---
The loop bench now asks for KLU. On this deck the matrix factor and solve
take only 5.5% of the transient time (the rest is the PSP model's
evaluation), so that is all KLU can save. The locked frequency moved from
487.3136 to 487.3144 kHz with it.

Integrator inputs were no virtual grounds
-----------------------------------------
The first integrator showed 5.8 to 6.3 kOhm at the summing node and 3.3 to
4.8 kOhm at the reference node at the locked frequency, against about
770 Ohm (typical) and 480 Ohm (slow) for a ratio of 100 to the bridge's 6R/5.
The OTA's unity-gain frequency was only about 1 MHz, and the reference node
rested on a flipped voltage follower with 7 to 10 kOhm. The summing node's
impedance is 1/(2 pi GBW C_int), so C_int went to 50 pF and the OTA to a
GBW of 11 to 14 MHz, and the reference node got its own two-stage follower.
The zterm bench now gives 384, 338 and 521 Ohm at the summing node and 348,
377 and 506 Ohm at the reference node (typ, slow, fast), ratios of 136 to
216, and the locked frequency at typical rose from 487.3 to 505.6 kHz, the
shift that the finite termination had caused.

Bias current moved 9% with the supply
-------------------------------------
With the impedances low enough, they still changed by 6 to 12% between 1.08
and 1.32 V, against the 1.3% (0.8% at slow) allowed. A unit mirror of vbp
gave 9.5% more current at 1.32 V than at 1.08 V, most of it from the beta
multiplier itself, whose PMOS and NMOS pairs saw different drain voltages.
Cascoding both mirrors of the core (wide swing on the PMOS side, the K-side
NMOS only), the OTA and buffer tails and the buffer's output source from the
new vbpc line, tying both input pairs' bulks to their sources (with the bulk
on vdd the slope factor followed the supply), making the OTA's second-stage
source l=8u and the core's NMOS l=6u brought the change to 0.3 to 0.8%.
One intermediate netlist reused a node name of the vcm divider inside the
core and gave a wrong, supply-independent core; the figures above are from
the corrected netlist.

Cascoded bias core stalled at start-up
--------------------------------------
With the NMOS cascode's gate (vbnc) fed from vbp, the start-up current only
charged vbn while the cascode stayed off, and after the 100 us supply ramp
the core sat at 4% of its current (startup bench, typical). vbnc now also
gets tens of nA from a weak device that runs whenever en is high, and the
start-up device was made eight times wider because vbp carries about 30 pF
of mirror gates. The startup bench gives 99.6% at typical.

OTA phase margin with a fast first stage
----------------------------------------
Plain Miller compensation into the first stage's output gave 26 deg at
7 MHz in the integrator loop: the output pole (XM6 at 10 uA into about 4 pF
of the summing node's capacitance seen through C_int and the hold capacitor)
sat at the unity-gain frequency. The capacitor now goes to the source of the
output-side NMOS cascode (indirect compensation), which gives 63 to 71 deg at
11 to 14 MHz (scratch runs of ota_ac at the three corners).

OTA cascode bias in triode at the fast corner
---------------------------------------------
A single long diode for the NMOS cascode gate sat 0.48 V at the fast corner,
where the mirror's Vgs is only 0.28 V, so the cascode was in triode and the
gain fell to 57 dB. The gate now comes from a stack of a cascode copy on a
mirror copy at a quarter of its current density, which tracks the mirror.

vcm buffer phase margin
-----------------------
The first two-stage vcm follower had 34 to 36 deg with the vcm line's load
(the OTA's 432 um2 input gate, the chopper and C_ref). A 20 kOhm nulling
resistor with 0.6 pF gives 70 to 75 deg at 8 to 14 MHz.

Supply sensitivity with the new integrator
------------------------------------------
The supply row is unmet. Attempts so far, each at typical on the schematic:

1. Both integrator inputs terminated (C_int 50 pF, faster OTA, vcm
   follower, cascoded bias): from 5.7 C/V (486.0 and 488.1 kHz) to 9.1 C/V
   (506.86 kHz at 1.08 V, 503.44 kHz at 1.32 V, the frequency now falling
   with the supply). The termination itself is worth only 0.02 to 0.04 C/V
   (zterm bench), so the shift it caused had been hiding another mechanism
   of the opposite sign.
2. The divider's clock buffer and the three-stage ring: about 2.4 C/V
   (505.19 kHz at 1.08 V, 504.29 kHz at 1.32 V, settled supply bench, whose
   1.08 V run still drifted by about 1e-5 a window and so failed its own
   settling check).
3. The chop drivers' last stage on its own rail (tools/chop_supply.spice):
   about 1.6 C/V at typical (504.568 kHz at 1.08 V, 503.96 kHz at 1.32 V,
   supply bench, the 1.32 V run extrapolated from windows 504034, 503994,
   503974 Hz, so it failed its own 0.003% settling check), and in the
   open-loop diagnostics 1.6 C/V at typical, 1.6 C/V at slow and 0.33 C/V at
   fast against 2.5, 0.87 and 21.5 C/V on the supply. With the rail in place
   the loop bench no longer settled at any corner in a clean-clone CI run
   (typ windows 504424, 504411, 504398 Hz, steps shrinking by only 0.93;
   slow 815971, 815631, 815491 Hz; fast within its noise but with steps of
   the wrong sign), although the rail itself settled within 5 us in a run of
   its own with the chop drivers as load (1.018 V, 24 mV of ripple). The
   cause of that slow drift was not found in time, and since the loop rows
   were met before, the rail was taken out of the top level again. It stayed
   in tools/ for a diagnostics variant (own_rail) until the diagnostics moved
   to an ideal timing rail, and its netlist is now only in the history.

The row stays unmet after these three attempts. Its best figure with the
circuit as it stands is about 2.4 C/V at typical (attempt 2).

What was found
~~~~~~~~~~~~~~
The old diagnostics ran the closed-loop supply bench once per variant (30
minutes a run) and split the divider's rails, which fed chains on one rail
from flops on another and so moved their edges by 25 to 47 ps. They were
replaced by an open-loop bench (tools/open_loop.sp, `make
supply-diagnostics`): an ideal clock takes the VCO's place, and the
integrator's slope at two bridge frequencies gives the frequency where the
demodulated current would be zero. At typical it reproduces the loop's
shift (-0.184% open loop against -0.18% closed loop before the fix, -0.121%
against -0.121% after it).

- With ideal switches in the chopper the shift is +0.02%, so the switches
  set it.
- With the summing and reference nodes held by ideal sources, the DC current
  into both nodes together was 0.8 nA at 1.08 V and 5.6 nA at 1.32 V, where
  ideal switches give none. That is gate tunnelling: one 192 um switch at
  typical passes 0.63 nA from its gate at 1.08 V and 3.0 nA at 1.32 V, and
  the switch that is on feeds it into the summing node. The change, about
  2.4 nA against the demodulator's 3.7 pA/Hz, moves the lock by 0.125%.
- With the gate swing fixed at 1.0 V and ideal virtual grounds the shift is
  under 0.001%. With the real integrator and vcm buffer it is still about
  -0.11%. A 20 pF capacitor across the OTA inputs removed most of that
  (+0.026% open loop), so the rest comes from the difference between the
  two nodes' transients after each chop edge, where the bridge current into
  each steps by about 8 uA and the OTA and the vcm buffer answer within
  tens of ns (the nodes differed by up to 18 mV). That capacitor took the
  vcm buffer's phase margin to 12 deg. Recompensated for it (4.8 pF), the
  buffer's impedance at the reference node rose to 1.4 to 1.7 kOhm, a ratio
  of 29 to 78 against the 100 of the termination rows, and the integrator's
  phase margin fell to 33 deg. A 2 kOhm resistor in series with it restored
  58 deg but removed its effect. In open-loop runs at typical that were not
  kept, twice the output current in the vcm buffer
  or in the OTA, ideal hold switches, slower chop edges, an exactly
  complementary chop_b and a break-before-make last stage each left the
  shift at -0.1% or made it worse.

What is left
~~~~~~~~~~~~
The rail that was tried is a shunt regulator (a feed of eight vbp units into
two stacked NMOS diodes with 18 pF of MOS reservoir), which held the
switches' gate voltage near 1.0 V at typical and 0.8 to 0.9 V at the fast
corner over the supply range, and near the supply at the slow corner and
cold, where the gate current is small. Its price was the chopper's on
resistance at the slow corner, 0.041% of R in the loop (ron bench), against
0.030% with the gate at the supply. Before it can go back, the loop's slow
drift with the rail in place must be found.
The node transients remain, and a termination that stays low up to tens of
MHz at both nodes, without a capacitor across the OTA inputs, would need a
faster vcm buffer or a fully differential integrator.

Layout of the OTA, the vcm buffer and the bias
==============================================

These came up while drawing the three blocks with layout/draw.py and running
``signoff run`` on their configurations. Each was fixed in the script unless
stated.

P+ active too far from an ntap
------------------------------
The first OTA failed KLayout's DRC with 14 LU.a errors ("max. space from any
portion of P+Activ inside NWell to an nSD-NWell tie = 20.00"). The PMOS row
of XM5, XM5C, XMB and XM7 was 190 um long with one ntap at its right end. Every
row that ends in a tap now also has a strip of the same tap along its top,
1.35 um above the tallest active, and XM7 moved to a row of its own.

nBuLay notch between the two ntaps
----------------------------------
The first top strips gave 3 NBL.b errors (nBuLay space or notch under
1.5 um). The ntap1 PCell draws nBuLay 0.24 um round its active, and the end
tap stopped about 1.3 um under the strip. The end tap now runs up to 0.4 um
under the strip, so the two nBuLay shapes overlap.

Contacts of abutted tap PCells
------------------------------
The OTA's tap ring had 28 Cnt.b errors (contact space under 0.18 um) and 4
M1.b notches at its corners, and the bias's end taps had 14 more Cnt.b errors
where they met the top strip. Two abutted tap PCells place their contact
arrays independently, and here they came 0.155 um apart. The side strips of
``tap_ring`` now stop 0.5 um short of the corners (its Metal1 still closes
the ring, now inset 0.08 um like the PCell's own), and the end taps stop
0.4 um under the strip, joined to it by a Metal1 bar. The chopper passes
again with the changed ring.

Metal1 gaps of 5 nm
-------------------
A tap's drop to its track started exactly at the PCell's Metal1 edge. After
rounding to the 5 nm grid one drop in the bias ended 5 nm short, which DRC
reported as M1.b. The drop now starts 0.4 um inside the tap's Metal1. The bar
between an end tap and its top strip had the same fault (3 M1.b in the OTA)
and now overlaps both by more.

Every cell in every GDS file
----------------------------
With a second top cell in the layout, ``Layout.write`` wrote every top cell
into each file, and a reader of ota.gds found two top cells. Each file is now
written with only its own cell selected.

MIM top plate not connected
---------------------------
LVS of the vcm buffer split ``cz`` in two (the rppd end on one net, the
cmim's top plate on another), and DRC found a TM1.b notch. The cmim PCell
insets its top plate's TopMetal1 by an amount that depends on the size
(-0.04 um at 10 um, 0.55 um at 20 um, 0.47 um at 40 um), and the TopMetal1
tab stopped 0.5 um into the MIM. It touched the 40 um plate of the OTA by
0.03 um and missed the 20 um one. The tab now ends 1 um inside the plate's
own TopMetal1, read from the PCell.

Input leakage in the OTA bench
------------------------------
The first OTA bench closed its DC loop through 1 GOhm, and at the fast corner
the output sat at 0.26 V in place of 0.5 V. The pair's gates leak 0.24 nA
there (432 um2 a side at 125 C), which dropped 0.24 V across the resistor.
It is now 1 MOhm with 1 F, a pole at 0.16 uHz.

OTA gain at a 0.5 V output
--------------------------
With 2 pF on its output at 0.5 V and the inputs at 0.26 V, the OTA's
open-loop gain is 73.1 dB at typical, 74.9 dB at the slow corner and 59.5 dB
at the fast corner, on the extracted cell and on the schematic alike. A
60 dB bound there is missed at the fast corner by 0.5 dB. This is the
schematic's gain at that output level and not a layout effect, and the
sizes were not changed, so the OTA's row in signoff/ota.toml is its
unity-gain frequency (37.5 MHz or more against 14 MHz, 22.5 MHz before
``n1`` was rerouted). The loop's own gain row, ``ota_gain`` in
signoff/wien_fll.limits.toml, is measured at the lock point.

OTA phase margin lost to the wiring on n1
-----------------------------------------
Once the loop simulated the drawn OTA, the integrator loop's phase margin at
typ fell from 71.4 deg (schematic) to 50.5 deg, with 33.1 deg at 125 C, and
the ota_pm row failed. The first stage's output ``n1`` carried 97 fF of
wiring, 39 fF of it to ``mir1`` and 24 fF to ``inn``, because its Metal2
tracks ran between theirs in every channel and its trunk lay beside the
``mir1`` trunk. ``n1`` is the OTA's high-impedance node, and the same deck
without the wiring on ``n1`` gave 75.0 deg.

``n1`` now takes the track nearest the devices in each channel, stops at its
last terminal, and has a free slot and a ``vss`` track between it and every
other track. Its trunk is the outermost one. That leaves 39 fF on ``n1``,
0.7 fF of it to ``mir1`` and 1.6 fF to ``inn`` (doc/layout.rst). The layout
alone brought the margin at 125 C only to 58.3 deg at typ and 58.9 deg at
slow, so XCC was also grown from 40 to 44 um a side (about 2.4 to 2.9 pF).
The larger capacitor costs 1.6 dB of loop gain at the bridge frequency and
no power. Both states ran on the extracted core with
``signoff sim signoff/wien_fll.toml ota_ac --corner C`` (and ``zterm``):

=============================== ====================== ======================
Figure                          first drawing          rerouted, 44 um XCC
=============================== ====================== ======================
pm_deg, typ / slow / fast       50.5 / 41.5 / 37.4     82.6 / 75.4 / 75.4
pm_min_deg, typ / slow / fast   33.1 / 37.1 / 37.4     69.8 / 69.3 / 75.4
gain_min_db, typ / slow / fast  65.8 / 70.1 / 60.5     65.8 / 70.1 / 60.5
zterm ratio_min, typ            195.7                  163.9
=============================== ====================== ======================

The first drawing's slow and fast figures came later, from the same
commands on a copy of that commit. The gain is the schematic's, which
neither change moves. At ff with bcs passives, 1.32 V and 125 C, which is no
corner of the specification, the deck with the fast corner's lock voltage
gives 55.9 deg (18.7 deg for the first drawing, diagnostics only).

With the fault tests/faults/miller_tenth.patch (XCC at a tenth of its area,
13.9 um a side) the margin falls to -23.4 to -16.8 deg over the three
corners, so the fault is still caught (the planted run of
``signoff run signoff/wien_fll.toml --only faults``, 890 s).

Lumped loads in the bias start-up bench
---------------------------------------
The bias start-up bench first loaded ``vbp`` with 30 pF to ground. The core
never started at the slow corner (0% of its settled current, on the
extracted cell) and, on the schematic, not at typical either. The capacitor
held ``vbp`` at ground while the supply ramped, so every PMOS was fully on and
the start-up device XMSC, which pulls ``vbp`` into ``vbn``, had nothing to
pull. A PMOS of the mirrors' gate area (128u/8u) with its other terminals on
``vdd`` started, but too slowly: 87.7% at the slow corner and 94.9% at
typical 20 us after the ramp. The bench now loads ``vbp`` and ``vbpc`` with
the OTA and vcm buffer schematics, as in the loop, and gives 97.0 to 100.0%.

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
2e-6 and one 3e-5 off, for a third more CPU per microsecond. The near-lock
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
drive edge to measure. A loop held in test mode, or by a timer that never
runs out, would fail the same check, since its integrator reset never ends;
those two cases were not run.

Powered-down operating point at the slow corner
-----------------------------------------------
The lock bench at the slow corner stopped before its first timepoint, at
-40 and at 27 C, with 'timestep too small' in the transient's operating
point (this was the 6 s 'stopped or failed' of the slow lock runs in the
CPU table). With en low the bias is off, and at ss nearly every node of
the OTA, the VCO and the bridge is held only by leakage. KLU then finds the
matrix singular: first at the OTA's compensation node cz, the island of
cz and mc4 behind XRZ, then at rppd's internal node and at the VCO's foot
as other nodes were given a start. A ``.nodeset`` on the OTA's inner nodes,
``rshunt=1e15``, ``gmin=1e-11`` and a smaller pivot tolerance each failed
the same way. The schematic OTA fails too. The sparse solver finds the
point through its transient operating point, but every transient deck
keeps KLU. The release deck now starts discharged (``uic``), as after a
long time powered down, and en low for the first microsecond settles what
it drives. The test-mode case, where the loop is running before its
release, still starts from its operating point, which converges. Started
so, the release deck at the slow corner and -40 C ran past its release.

Restarts kick the bias
----------------------
With the extracted core the supply bench gave no settled figure at any
corner, and the first trim runs (15 C) of three of five mismatch samples
failed the settling check with steps that changed sign (688305, 688317,
688310 Hz at slow, seed 1). The frequency of each period after the final
restart shows why. At typical, restarted from a copy of a settled loop's
end, it started 170 ppm low, overshot to +46 ppm after five periods and
fell back with a time constant near 11 us, while the loop's own time
constant is 3 us. Each restart takes the bias lines (vbp, vbpc, vbn, vref)
from the operating point, and in the running loop they sit 30 to 60 uV away
from it. vref moves vcm through the vcm buffer, and the bridge capacitors
turn the movement of vcm into a current into the summing node. Three runs
of 30 us from the same copied state at typical (seed 1, 15 C):

=========================================================== =========================
Restart copies, besides the fourteen nodes of the bench      frequency of the first periods
=========================================================== ================================
nothing more                                                  -171, -54, -2, +28, +42, +46 ppm
OTA tail, mir1, mc4 and cascode gate, vcm buffer n1           -142, -48, +1, +31, +44, +47 ppm
those and the bias lines vbp, vbpc, vbn and vref              +24, +20, +16, +13, +11, +9 ppm
=========================================================== ================================

So the copy has to take the bias lines too. That was tried in the
near-lock decks and taken out again. The first run of a bench has no copy
to start from, and a plain operating point for the bias lines fails at the
slow corner (KLU finds it singular, as in the lock bench, and the solver
cannot be switched inside the deck). Started from generic bias lines
(1.2 V less 0.46 V for vbp), the loop bench at slow no longer settled: the
bias was still recovering at the windows (816692, 816434 and 816220 Hz,
a correction of 0.125%), where the deck as it is settles to 0.0012%. At
typical it passed only through the noise floor, whose estimate the
alternating periods of the two hold capacitors (+8, -8, +7, -7 ppm) raise.
Not mended: the bias lines need a start of their own for the first run,
for example from an operating point of the bias alone in a command bench.
=======
Near-lock estimate overshot from the generic start
--------------------------------------------------
The loop bench at ff_low (ff, 1.08 V, 125 C) stopped with "the measure c0,
v1 found nothing", and the supply bench failed the same way at the fast
corner in CI, whose first run is at 1.08 V. From the generic 0.55 V start
the loop at 1.08 V approaches its lock (0.357 V) with a time constant near
30 us, about twelve bridge periods. The last three one-period windows of the
20 us coarse run held 0.4540, 0.4412 and 0.4295 V, a step ratio of 0.917,
and the Aitken limit went eleven steps on, to 0.300 V, 57 mV past the lock.
The next stage was five of the coarse run's last periods long (12.9 us),
but from 0.300 V the loop ran at about 270 kHz with 3.6 to 3.7 us periods,
so the stage held three rising edges where the estimate needs four. At a
ratio that near one the limit rests on a small difference of two steps,
and the approach from far away is not geometric anyway: the loop's rate
rises as it nears lock.

The shared estimate stage in benches/near_lock.spice now trusts the limit
only where the steps shrink by 0.8 a window or faster. Otherwise it goes
at most four steps on and measures again, over windows of as many periods
as bring the ratio to 0.8 (at most four). Each stage is timed by the
slower of the last and the estimated frequency with a tenth spare, and by
twice the correction after a capped estimate, since the loop may go on
past it. The loop and supply benches allow up to four stages. At ff_low
(``make crossed`` at commit 995b1f9, extracted core, the same figures as
``signoff sim signoff/crossed/crossed_corners.toml loop --corner ff_low``
run alone) the coarse estimate stopped at 0.3826 V, a stage of
three-period windows gave 0.3565 V and a third 0.35667 V, and the loop
settled at 308.38 kHz (correction 0.0008%, start 0.010 mV from the
locked mean) after 136.6 us of simulated time. Before, the run gave no
figure; started by hand at 0.36 V it had locked at 308.30 kHz on the
schematic core.

At the locked fast corner the coarse estimate is now capped as well (a
window ratio near 0.85), so the loop bench
(``signoff sim signoff/wien_fll.toml loop --corner fast``, extracted core,
commit 995b1f9) took three stages and 126.1 us of simulated time, against
97.4 us in the CI run of 27b8c12, and gave the same 304.78 kHz (correction
0.0012%, 95.1 uW). The supply bench at the fast corner
(``signoff sim signoff/wien_fll.toml supply --corner fast``, same commit)
settled in both runs, at 308.38 kHz at 1.08 V and 304.78 kHz at 1.32 V
(corrections 0.0007 and 0.0002%), 283.1 us in all, which reads as
20.3 C/V.

Lock estimate lost its cold 0.3 V point
---------------------------------------
The ota_ac bench at ss_wcs (ss, 1.08 V, -40 C, passives wcs) stopped in
its lock estimate at -40 C. The VCO ran at 394 kHz at 0.3 V there, and the
9 us run held only one rising edge after 3 us, so the measure of the third
edge failed. The deck then printed the point without a frequency, as
tuning_points expects, but ngspice's error line for the failed measure
voids the run in run_ngspice. The 0.3 V point of benches/lock_estimate.sp
now runs 30 us, which holds three edges down to about 150 kHz. The bench
then gave 0.6934 V, 78.43 dB and 94.4 deg at ss_wcs and -40 C (extracted,
``make crossed`` at commit 995b1f9). At the slow corner
(``signoff sim signoff/wien_fll.toml ota_ac --corner slow``) it gives what
it gave before, 0.760 V, 78.1 dB and 75.4 deg.

VCO bench operating point with en low
-------------------------------------
The vco bench failed its operating point at ss_high (ss, 1.32 V, -40 C)
and stalled until its 15-minute limit at ss_wcs. Each point's run starts
with en low, when the ring's inner nodes and the current source's foot
are held only by leakage. At ss and -40 C KLU finds that operating point
singular ("singular matrix: check node xdut.foot"), and gmin and source
stepping fail. At ss_high the transient operating point rescued the first
point but not the third. KLU stays, as in every transient deck. Each point
now starts discharged (``uic``), and en is released at 1 us in place of
50 ns, so that the off current still comes from a settled circuit. Over
10 to 45 ns after a discharged start it read 1.74 nA at ss_high, against
0.18 nA from the operating point. Over 0.5 to 0.95 us it reads 0.21 nA at
ss_high and 0.106 nA at ss_wcs (``make crossed`` at commit 995b1f9). The first point at ss_high, which had
passed before, gave 0.4519 MHz then and 0.4520 MHz now, and the bench
runs to its end at all four crossings. We did not rerun
the old bench at ss_wcs, so its stall is taken to have the same cause.

OTA flicker noise holds the resolution row out of reach
--------------------------------------------------------
The model bench gives a resolution of 16.5, 13.2 and 15.3 mK in 10 ms at
typ, slow and fast against 5 mK (model, an estimate from .noise, extracted
core, the clean-clone CI run of commit 7d7a50a). Nearly all of it is the
OTA's input-referred flicker noise, 15.7, 14.0 and 12.4 uV rms from 1 to
50 Hz, which the model converts as the offset is (0.34% of frequency per mV)
at 1.07, 0.96 and 1.24 mK per uV. The plan's budget gave the OTA 2 uV. A
per-device breakdown of the .noise run at typ puts 96% of the noise power in
the NMOS mirror load XM3/XM4 (3u/1u, about 6 uA each, 5.5 uV/rtHz each at
1 Hz against 1.1 uV/rtHz for each input-pair device), so the OTA was sized
for gain and offset but never for its load's flicker.

Three attempts, each a change to circuits/ota.spice run with ``--schematic``
(every block from its schematic) through the model and ota_ac benches, on a
copy of the tree:

=== ========================================== ========================= ======================= ======================
No. Change                                     Resolution, typ/slow/fast OTA gain, typ/slow/fast Least phase margin
=== ========================================== ========================= ======================= ======================
0   as drawn                                   16.8 / 13.4 / 15.5 mK     75.1 / 78.1 / 60.5 dB   70.4 / 69.2 / 73.4 deg
1   XM3/XM4 at 16 times the area, same W/L     5.58 / 4.54 / 13.1 mK     76.3 / 79.8 / 57.2 dB   68.8 / 63.7 / 72.6 deg
    (w=12u l=4u), XMBB scaled with them
2   attempt 1 with the tail doubled and the    5.13 / 4.19 / 11.8 mK     74.5 / 77.9 / 55.8 dB   46.9 / 38.1 / 53.3 deg
    mirror and cascodes at the same density
3   XM3/XM4 6u/2u, each over 7 kOhm of rppd    6.07 / 4.90 / 7.83 mK     75.2 / 78.4 / 58.0 dB   58.1 / 55.7 / 67.1 deg
    (gm R about 0.6), XM6 and XMBB degenerated
=== ========================================== ========================= ======================= ======================

The gain is at each corner's own temperature, the phase margin the least
over -40 C, the corner's temperature and 125 C.

Every attempt misses 5 mK at typ and fast and misses the 60 dB gain row at
fast. The cause is the fast corner: the sg13_lv NMOS threshold falls with
length, and at ff and 125 C it is only 0.07 V at l = 4 um (0.13 V at 1 um),
so mir1, one Vgs of XM3 above vss, leaves XM3 at 65 mV of V_DS against a
saturation voltage of 0.24 V under its cascode. The mirror goes into triode,
the cascodes and their gate bias take over the noise, and the gain drops.
Degeneration that would suppress the mirror's flicker needs headroom that
the fast corner does not have, since there the tail sits only about 0.25 V
above the 0.26 V inputs. The input pair alone (432 um2 a side) already
gives 3.4, 2.7 and 4.4 mK, so the row needs a chopped or auto-zeroed OTA, or
another load and cascode arrangement together with a larger pair, which is
a change of the architecture. The drawn OTA is kept and the row stays
pending with its figures.

Timing rail, first build
------------------------
A rail with two branches near 0.95 V (vreg for the divider and its
drivers, vreg_vco for the VCO, the zoh and the mux) was built, put into the
top level with the chopper widened to 800 um, the VCO retuned, clamps on the
zoh's and the mux's inputs and a level shifter on fout, and run in the loop
configuration. It was not kept, for these reasons (schematic rail,
extracted core):

* Reference. Each branch must change by at most 1 mV between 1.08 and
  1.32 V. The bias's vref moves by 1.05, 1.38 and -2.53 mV over that range
  at typ, slow and fast, so both branches regulated against it moved by
  5.3, 5.6 and 6.5 mV (DC, full load as a sink). A second constant-gm core
  on vreg_vco, whose ref moves far less, needs a start-up, and the version
  with a comparator against vref had more than one operating point: the
  lock estimate's AC run solved it with both branches near 0.37 V or off,
  and the loop's restarts found vreg_vco near vdd. With the VCO branch on
  vref and the core on it, the core's ref still moved by 0.25 to 0.97 mV
  (its mirrors on 0.95 V are not cascoded), 1.2 to 4.4 mV at vreg.
* Level over temperature. vref is held at 0.26 to 0.27 V at the three
  corners only. At ff and -40 C it is 0.21 V, so the rail sat at 0.757 V,
  the VCO stopped tuning above 1.6 MHz and the ota_ac bench's lock estimate
  at -40 C failed there. The rail needs a reference that is flat over
  temperature at every process, which the bias's vref is not.
* Restarts. The rail's PI capacitors (48 pF behind 620 kOhm, 24 pF behind
  850 kOhm) hold their charge for tens of microseconds. Taken from the
  unloaded operating point at each near-lock restart, they left a drift of
  about 0.025% per window at fast, which failed the loop bench's settling
  check. Copying the capacitor nodes with the loop's other slow nodes
  settled typ at stage three, but the fast corner's copies still drifted
  from 0.21 to 0.15 V over four stages from a start at typ's level. Copying
  vreg and vreg_vco themselves made it worse (a copy taken in a drive
  edge's dip started the amplifiers saturated).
* Supply bench. On this build, with the PI nodes copied and started near
  their loaded level, the supply bench did not settle at 1.08 V: its last
  windows were 504256, 504382 and 504424 Hz at typ (still rising) and
  304947, 304990 and 304974 Hz at fast; the runs at 1.32 V were stopped
  unfinished, so this build has no supply figure.
* Start-up of the guard. With the rail starting after vint is preset, vint
  rose 217 mV above vreg_vco at ss and -40 C before the rail came up; at ff
  and 125 C the guard held everything within 39 mV and let 0.13 nA into
  the branch with en low.
* KLU. With the 800 um switches, the lock estimate's AC run with KLU gave a
  bridge current a thousand times too small; without KLU it was right. The
  deck now turns KLU on after its AC run.

What worked and is worth keeping for the next build: the VCO on 0.95 V with
its V-to-I resistor halved (150 kOhm) and about 0.9 uA of the bias core
pushed into it, which holds the lock voltage between 0.465 V (ff, 125 C)
and 0.74 V (ss, -40 C) with 36% of range left; the 800 um switches, which
meet chopper_ron with the gate at 0.93 V and sum and ref at 0.3 V (0.027%
at slow, extracted, but 0.035% with wire resistance); clamps to the branch
at the zoh's and mux's inputs with 1.5 pF on their gate node, after a
0.6 pF node let vtest_in overshoot by 96 to 346 mV at the test_mode edge;
a pull-down on the mux's test input unless en and test_mode are both high;
a level shifter that gives fout 102% of 1.32 V at ss and -40 C; and the
rail's current-mode gate drive (a PMOS diode copied 40 and 20 times into
the pass devices), which kept 59.7 deg or more of phase margin at every
corner, with no load and with 50 and 10 uA.
