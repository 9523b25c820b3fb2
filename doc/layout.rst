Layout
======

The analog core is drawn by one klayout.db script, ``layout/draw.py``, that
places the kit's PCells (library SG13_dev) one at a time and joins them with
straight Metal1, Metal2 and Metal3 wires and via arrays of its own. There is
no router and no generator library. Each cell has a drawing function and a
size table beside it (``CHOPPER``, ``OTA``, ``VCM_BUFFER``, ``BIAS``), and the
helpers (``Canvas``, the via arrays, ``tap_ring``, ``label``) are shared.

``make layout`` runs the script and writes build/layout/chopper.gds, ota.gds,
vcm_buffer.gds and bias.gds, which are not committed. Each file holds one
top cell and its PCells. The pictures below came from::

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
        -rd gds=build/layout/chopper.gds -rd png=doc/chopper.png -r layout/snapshot.py

with ``-rd width=... -rd height=...`` for the cells that are not wide and flat.

.. image:: chopper.png

Chopper
-------

The four switches of circuits/chopper.spice (XS1 to XS4, 192u/0.13u each as
48 fingers of 4 um) sit in two columns and two rows. The left column holds
the two switches into ``sum`` (XS1 above, XS4 below) and the right column the
two into ``ref`` (XS2 above, XS3 below). The right column is the mirror image
of the left one about the vertical axis, with ``sum`` exchanged for ``ref``
and ``bridge_p`` for ``bridge_n``, so both nodes see the same wiring: the
same strap lengths, the same via counts and the same crossings.

Each switch is one nmos PCell. Its 33 source and drain stripes are joined by
two Metal2 straps across the fingers, with Via1 columns on every other stripe.
The sources (17 stripes, including both outer ones) go on the strap nearer
the middle row, and the drains on the strap nearer the gate. The lower row is
the upper row mirrored about the middle, so the ``sum`` and ``ref`` straps of
both rows meet at the middle and their Metal1 buses at the outer edges are
short (5.1 um). A poly bar with a contact over every finger joins the gates
beyond the endcaps, and a Metal1 strap over it runs across both columns:
``chop`` along the top row and ``chop_b`` along the bottom one.

The two bridge buses run in Metal1 down the gap between the columns. Each
upper switch drains into the bus on its own side, and each lower switch
crosses the other bus on Metal2 to reach the bus on the far side. The two
crossings use the two halves of the drain strap's height, so they do not
meet.

A ring of ptap1 strips, 1 um wide and 1.5 um clear of the devices, ties the
substrate around the block. Its Metal1 is the ``vss`` port. Every port is
labelled on Metal1 (pin shape 8/2 and text 8/25) in the top cell:

=========== ===============================================
Port        Where
=========== ===============================================
vss         bottom strip of the tap ring
bridge_p    left bus in the gap
bridge_n    right bus in the gap
sum         bus at the left edge
ref         bus at the right edge
chop        gate strap along the top row
chop_b      gate strap along the bottom row
=========== ===============================================

The block covers 1008 um2 over the tap ring.

Results
-------

``make layout && signoff run signoff/chopper.toml`` runs KLayout's DRC with
the kit's deck on one thread, Magic's extraction and netgen, and the
on-resistance bench on the extracted cell at the three corners. From an empty
build folder the two commands took 18 s of wall time, 4 s of it for the
layout.

======================================= ==========================================
Check                                   Result
======================================= ==========================================
DRC, kit deck                           no violation
LVS                                     4 devices and 7 ports match
wiring capacitance (chopper.wiring_fF)  182.2 fF
layout fault chopper_last_stripe        caught by lvs
======================================= ==========================================

With the earlier 128 um switches the extraction gave ``sum`` and ``ref`` the
same capacitance, 45.0 fF each: ``sum`` had 20.2 fF to ``bridge_p`` and
19.9 fF to ``bridge_n`` (``ref`` the reverse), 1.6 fF to each gate strap and
1.7 fF to ``vss``. The split per net was not read again for 192 um. Almost all of it is
the Metal2 source strap crossing the Metal1 drain stripes and the drain strap
crossing the source stripes, so it sits across the switches. The gate straps
carry 10.2 fF each to ``vss``.

The row ``chopper_ron`` (benches/chopper_ron.sp) holds each switch's on
resistance, source at vcm (0.3 V) and gate at vdd, to 0.03% of a bridge
resistor of the same geometry at the same corner:

======== ============== ============== =============== ========
Corner   Bridge R       Worst switch   Share           State
======== ============== ============== =============== ========
typ      62.8 kOhm      6.2 Ohm        0.0099 %        met
slow     42.9 kOhm      12.8 Ohm       0.0298 %        met
fast     93.5 kOhm      5.2 Ohm        0.0055 %        met
======== ============== ============== =============== ========

The 128 um switches of the first drawing missed the row at the slow corner
(0.0447 %), because they were sized against 64 kOhm while the slow corner's
rsil is 42.9 kOhm. At 192 um the row holds with little margin at slow. The
layout adds no resistance here, because the extraction holds capacitance
only.

Rows and channels
-----------------

The OTA, the vcm buffer and the bias are drawn by one function,
``analog_block``, from a table of rows. A row is a list of devices, each a
tuple of the kind, the schematic's sizes and the nets, placed left to right
with their active bottoms on one line. Under every row runs a channel of
Metal2 tracks, one for each net that the row uses, in the order the table
gives. Every device terminal comes down to its own track:

* each source and drain stripe of a MOS PCell runs straight down in Metal1
  and ends on its track with a Via1 (sources on the even stripes, so the
  outer stripes are sources),
* the gates of a MOS PCell are joined by a poly bar with a contact on every
  finger above the top endcap, under a Metal1 strap, and a Via1 and Via2
  stack on the first finger's strap drops in Metal3 across the device to the
  gate's track,
* an rppd resistor is drawn as segments of one PCell each (``b`` = 0), joined
  alternately at the top and the bottom, so an even count ends both terminals
  at the bottom,
* a cmim brings its bottom plate out through a Metal5 tab and a via stack
  below it, and its top plate through a TopMetal1 tab and a via stack (the
  kit's ``via_stack`` PCell) to one side.

A net that is used in more than one row runs up a Metal3 trunk at the left
edge of the block, with a Via2 on each of its tracks. Each row that holds a
tap (ntap1 or ptap1 at the row's end, dropped to the bulk track) also gets a
second strip of the same tap along its top, above the gate straps, so every
active area is within the 20 um of the latch-up rules (LU.a and LU.b). PMOS
rows sit in one NWell box each, and rows with a different bulk net get their
own well. A ring of ptap1 around the whole block is tied to the ground trunk.
Every port is labelled on Metal2 (pin 10/2, text 10/25) on its lowest track,
near the left edge.

A track runs from its trunk (or the left edge) to the row's right end, unless
its net is listed under ``trimmed``, in which case it stops at the net's last
terminal. An empty name in a row's track list or in the trunk list leaves
that slot free, which puts 1.18 um in place of 0.38 um between the two
neighbouring tracks. A track of a net with no terminal in the row, such as a
ground track drawn as a shield, is joined to its trunk like any other.

Note that the kit's pmos PCell draws its Metal1 stripes and its first finger
twice, so ``shapes_of`` drops repeated boxes before the stripes are counted.

OTA
---

.. image:: ota.png

The OTA of circuits/ota.spice has five rows, from the bottom:

============ ============================================================ ===========
Row          Devices, left to right                                       Bulk
============ ============================================================ ===========
NMOS         XMC3, XMC4, XM3, XM4, XMBT, XMBB, XM6, ptap, XRZ, XCC        substrate
pair, lower  dummy, XM2, XM1, XM1, XM2, dummy, ntap                       ``tail``
pair, upper  dummy, XM1, XM2, XM2, XM1, dummy, ntap                       ``tail``
PMOS         XM5, XM5C, XMB, ntap                                         ``vdd``
output       XM7, ntap                                                    ``vdd``
============ ============================================================ ===========

The input pair is drawn common-centroid. XM1 and XM2 (144u/3u, 24 fingers
each) are split into four units of six 6 um fingers (36u/3u, ng=6). The
lower row holds them as BAAB and the upper row as ABBA (A for XM1), so both
devices have their centroid at the middle of the two rows and a gradient in
either direction moves them alike. A single dummy finger (6u/3u) closes each row end. The dummies have gate, source
and drain on ``tail``, which is also the pair's bulk, so LVS drops them as
shorted devices. The pair's well is on ``tail`` and is separate from the
``vdd`` well of the other PMOS, each row with its own ntap.

The first stage's output ``n1`` is the node whose wiring matters most (see
doc/failures.rst). Its track is the one nearest the devices in the NMOS row
and in both pair rows, and it stops at the last ``n1`` terminal of the row
(XM6's gate in the NMOS row, the rightmost XM2 unit in each pair row). Below
it there is one free slot and then a ``vss`` track, so ``mir1``, ``tail`` and
``inn`` run at least two slots away from it with ground in between. Its
Metal3 trunk is the outermost one, with a free slot between it and the
``vss`` trunk, and no other track crosses it. The channels, from the devices
down:

============ =======================================================
Row          Tracks
============ =======================================================
NMOS         ``n1``, free, ``vss``, ``mc3``, ``mc4``, ``mir1``, ``vbnc``,
             ``vb1``, ``out``, ``cz``
pair, both   ``n1``, free, ``vss``, ``mir1``, ``tail``, ``inn``, ``inp``
============ =======================================================

XMC3 and XMC4 sit side by side in the same orientation, and so do XM3 and
XM4. The cascode bias stack XMB (PMOS row) with XMBT and XMBB (NMOS row), the
tail XM5 and its cascode XM5C, and the second stage XM6 and XM7 are drawn
exactly at the schematic's sizes. The zero resistor XRZ is one rppd PCell
(0.5u/4u), and XCC is one 44 by 44 um cmim with ``cz`` on its top plate. The
block is 136.2 by 127.0 um (17,290 um2) over the tap ring.

VCM buffer
----------

.. image:: vcm_buffer.png

The vcm buffer of circuits/vcm_buffer.spice has three rows:

============ ============================================================ ===========
Row          Devices, left to right                                       Bulk
============ ============================================================ ===========
NMOS         XM3, XM4, XM6, XMEO, XMEV, inverter nmos, ptap, XRZ, XCC     substrate
pair         dummy, XM1, XM2, XM2, XM1, dummy, ntap                       ``tail``
PMOS         XM5, XM5C, XM7, XM7C, inverter pmos, ntap                    ``vdd``
============ ============================================================ ===========

XM1 and XM2 (16u/1u, 4 fingers each) are split into two units of two 4 um
fingers and placed ABBA in one row, with a dummy finger (4u/1u, all on
``tail``) at each end. XRZ (80 um) is four 20 um rppd segments, so it is no
taller than XCC, a 20 by 20 um cmim.

The schematic's ``sg13g2_inv_1`` is drawn as its two transistors (nmos
0.74u/0.13u and pmos 1.12u/0.13u, as in the kit's CDL), each in the row of
its kind. LVS flattens the kit's subcircuit and matches them. The block is
89.9 by 68.1 um (6,120 um2).

Bias
----

.. image:: bias.png

The bias of circuits/bias.spice has five rows:

============ ============================================================ ===========
Row          Devices, left to right                                       Bulk
============ ============================================================ ===========
resistors    XRC (20 segments), XRA (32), XRB (44)                        substrate
NMOS         dummy, XMN2, XMN2, XMN1, XMN2, XMN2, dummy, XMNC2, XMSC,     substrate
             XMSB, XMSD, XMNP, XMND, XMNB, XMEN, XMEG, XMEC, inverter
             nmos, ptap
PMOS         XMPA, XMP1, XMP2, XMPN, XMPR, dummy, XMPC1, XMPC2, XMPNC,    ``vdd``
             XMPB, XMEP, XMEH, inverter pmos, ntap
start-up     XMPS, ntap                                                   ``vdd``
start-up     XMSA, ntap                                                   ``vdd``
============ ============================================================ ===========

XMN2 (K = 4) is drawn as four single-finger devices of XMN1's size
(0.5u/6u), two on each side of XMN1, with a grounded dummy of the same size
at each end of the group. The five half-unit PMOS (1u/2u) stand in one row
with XMP1 and XMP2 in the middle, so both have a half-unit of the same
geometry on each side. The three 8u/2u cascodes follow with a dummy (all
terminals on ``vdd``) beside XMPC1, so XMPC1 and XMPC2 also have the same
neighbours.

The three vref and core resistors are rppd segments in series: XRC 430 um as
20 segments of 21.5 um, XRA 720 um and XRB 990 um as 32 and 44 segments of
22.5 um. LVS merges series resistors before it compares them. The two weak
sources XMPS and XMSA (0.3u/300u) are one straight gate each and take a row of
their own, 301 um long, which sets the block's width. The inverter is drawn
as two transistors, as in the vcm buffer. The block is 320.0 by 102.3 um
(32,740 um2).

The two 5 fF ``cparasitic`` wire loads that sat in the bias subcircuit (on
``vbp`` and ``vbn``) went to the top level when the bias was drawn, because
LVS refuses ideal elements in a drawn cell. They are gone now that the loop
simulates the extracted bias, which holds that wiring.

Results of the three blocks
---------------------------

Each block has its own sign-off configuration (signoff/ota.toml,
signoff/vcm_buffer.toml, signoff/bias.toml) of kind analog, with the three
corners of signoff/chopper.toml and one row measured on the extracted cell at
all three corners. From an empty build folder, ``make layout`` took
4.7 s, and then::

    signoff run signoff/ota.toml
    signoff run signoff/vcm_buffer.toml
    signoff run signoff/bias.toml

took the wall times below (the vcm buffer's from a later run, after XRZ was
folded into four segments, and the OTA's from the run after ``n1`` was
rerouted and XCC grown, ``signoff run signoff/ota.toml -j 1``). DRC is the
kit's KLayout deck on one thread.

============ ======= ======================= =============== ===========
Cell         DRC     LVS                     wiring_fF       Wall time
============ ======= ======================= =============== ===========
ota          clean   match, 16 nets          738.1 fF        22.8 s
vcm_buffer   clean   match, 14 nets          293.3 fF        9.6 s
bias         clean   match, 16 nets          1034.2 fF       118.7 s
============ ======= ======================= =============== ===========

The rows and their figures at the three corners:

============================ ========== =========== =========== =========== =======================
Row (bench)                  Bound      typ         slow        fast        Deck
============================ ========== =========== =========== =========== =======================
ota_ugf (ota_gain)           >= 14 MHz  45.22 MHz   51.79 MHz   37.50 MHz   benches/ota_gain.sp
vcm_out (vcm_out)            0.25 to    0.263 V     0.272 V     0.264 V     benches/vcm_out.sp
                             0.35 V
bias_startup (bias_startup)  95 to      99.6 %      97.0 %      100.0 %     benches/bias_startup.sp
                             105 %
============================ ========== =========== =========== =========== =======================

The OTA bench closes the loop at DC through a 1 MOhm, 1 F low-pass with a
0.24 V source, so the output settles at 0.5 V with both inputs at 0.26 V and
2 pF on the output. It takes its bias from the bias block's schematic. The
14 MHz bound is the top of the integrator loop's crossover range. The
rerouted ``n1`` raised this figure from 29.18, 33.91 and 22.47 MHz in spite
of the larger XCC, because the open-loop gain crosses 0 dB well above the
integrator loop's crossover, where the pole at ``n1`` counts most. The same
bench also prints the open-loop gain at 1 Hz: 73.1 dB at typical, 74.9 dB at
the slow corner and 59.5 dB at the fast corner, so a 60 dB bound at a 0.5 V
output is missed at the fast corner (see doc/failures.rst). The vcm buffer
bench is unloaded and follows the bias block's vref, 1.2 to 3.7 mV below it.
The bias bench ramps the supply over 100 us with enable tied to it, loads
``vbp`` and ``vbpc`` with the OTA and vcm buffer schematics, and compares the
core current (the voltage on XRC) 20 us after the ramp with its value at
190 to 200 us. The unit current is 0.77 uA at typical, 0.68 uA at the slow
corner and 0.96 uA at the fast corner.

The drawn core in the loop
--------------------------

signoff/wien_fll.toml gives the chopper, the OTA, the vcm buffer and the bias
a ``[[cell]]`` entry with their layout, so every bench of the loop
configuration simulates these four blocks from their layout and only the
other blocks from their schematics. The netlist is Magic's extraction with
capacitance only, as ``signoff extract`` writes it for the block's own
configuration, with its parallel fingers merged by tools/merge_fingers.py.
``make netlists`` runs both steps after ``make layout`` and writes
build/merged/CELL.spice, which each entry names as its ``extracted``.
signoff checks that such a netlist matches the schematic and holds at least
half of Magic's wiring capacitance. The merged netlists hold all of it,
because the script only touches transistors: fingers of one model and size
that share gate, bulk and diffusion nets become one device with ``ng``
fingers, the summed width and the summed junction areas and perimeters, and
fingers with all four terminals on one net (the shorted dummies) are left
out. The estimated wire loads inside the bias (5 fF each on ``vbp`` and
``vbn``) were removed from circuits/wien_fll.spice, and the startup bench's
50 fF on ``vbn`` with them. The loads on the wires between blocks stay.

Magic writes every finger as a transistor of its own:

============ =================== =================== ===================
Cell         Magic, MOS / rppd   merged, MOS / rppd  schematic, MOS / rppd
============ =================== =================== ===================
chopper      192 / 0             4 / 0               4 / 0
ota          109 / 1             13 / 1              13 / 1
vcm_buffer   58 / 4              13 / 4              13 / 1
bias         33 / 96             27 / 96             27 / 3
============ =================== =================== ===================

The rppd segments stay as drawn. They are in series, and one resistor in
their place would lose the contact resistance at every joint.

Cost
~~~~

To find which block costs what, we ran the loop deck for 10 us from its
generic start with one netlist changed at a time (the deck that
``signoff sim ... loop`` writes, with its options, cut to one transient):

================================ ============ ===============
Netlist                          CPU          against schematic
================================ ============ ===============
every block from its schematic   88.8 s       1.00
Magic's chopper                  164.5 s      1.85
Magic's OTA                      104.3 s      1.17
Magic's vcm buffer               98.6 s       1.11
Magic's bias                     112.0 s      1.26
all four from Magic              227.7 s      2.56
all four merged                  106.4 s      1.20
================================ ============ ===============

Every variant took 53,000 to 54,000 Newton iterations, so the extra time is
device evaluation. The chopper's 188 extra transistors switch at every edge
and cost the most. What the merged netlists still cost is mostly the bias's
rppd segments. The whole loop bench at typ
(``signoff sim signoff/wien_fll.toml loop --corner typ``) took:

================================ ============ ============ ===============
Netlist                          CPU          simulated    CPU per us
================================ ============ ============ ===============
schematic (``--schematic``)      415 s        58.5 us      7.1 s
all four from Magic              1381 s       62.4 us      22.1 s
all four merged                  585 s        63.8 us      9.2 s
================================ ============ ============ ===============

These ran with four to seven other single-thread jobs on the eight cores.

Magic's form and the merged form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two forms are not the same circuit to the kit's model. Its PSP card sets
the outer fringe capacitance per width to ``cfrw = 2e-16/ng`` for the NMOS
(``1e-16/ng`` for the PMOS), so a finger written as a device of its own
carries its whole fringe, while the same finger inside a device of 48
carries a 48th of it. An AC run of one chopper switch in both forms gives
250 against 175 fF of gate capacitance at 0 V on the gate and 383 against
308 fF at 1.2 V, so Magic's form adds 75 fF a switch and 150 fF to each of
``chop`` and ``chop_b``. The on resistance is the same. In the loop at typ:

================================ ============ ============ ============
Figure (loop bench, typ)         schematic    Magic        merged
================================ ============ ============ ============
f_drive_khz                      504.85       505.12       504.86
power_uw                         60.40        59.56        59.33
vctrl_mean, V                    0.5519       0.5521       0.5519
skew_ps, drive to chop           122          110          76
ripple_vint_mv                   53.1         51.0         40.2
================================ ============ ============ ============

The heavier chop lines in Magic's form move the drive-to-chop skew and the
lock by 0.05 % (about 0.17 C). The merged form is what the kit's model gives
a PCell of ``ng`` fingers, as in the schematic. Which of the two is closer to
silicon was not checked.

Figures at typ
~~~~~~~~~~~~~~

Each bench ran once at typ on the merged netlists, as
``signoff sim signoff/wien_fll.toml BENCH --corner typ``, with the OTA as
first drawn (its later figures are under Figures on the extracted core):

=============================== ================ ================ =========
Figure                          schematic (CI)   extracted core   CPU
=============================== ================ ================ =========
loop: f_drive_khz               504.85 kHz       504.86 kHz       585 s
loop: power_uw                  60.4 uW          59.3 uW
ota_ac: gain_db                 75.1 dB          75.1 dB          205 s
ota_ac: pm_deg                  71.4 deg         50.5 deg
ota_ac: pm_min_deg              not tabled       33.1 deg
ota_ac: ugf_khz                 11.5 MHz         11.8 MHz
zterm: ratio_min                196              195.7            13 s
zterm: zsum, 1.08 / 1.32 V      383.9 / 382.7    385.2 / 384.1
zterm: zref, 1.08 / 1.32 V      348.5 / 346.9    368.9 / 367.0
zterm: sens_c_per_v             0.017 C/V        0.020 C/V
startup: iref_pct               99.5 %           99.5 %           68 s
startup: vcm_v                  0.263 V          0.261 V
=============================== ================ ================ =========

The phase margin was the one figure that broke. With the OTA as first drawn
the integrator loop had 50.5 deg at 27 C, 56.0 deg at -40 C and 33.1 deg at
125 C (ota_ac's three lock voltages), against the 55 deg of the ota_pm row.
We ran the bench's deck at 27 C again with only the OTA's netlist changed
(diagnostics only):

====================================================== ==========
OTA netlist                                            pm_deg
====================================================== ==========
merged, as in the loop                                 50.5
Magic's, unmerged                                      48.4
schematic (the other blocks still extracted)           69.1
merged, no wiring capacitance at all                   73.7
merged, no wiring capacitance on ``n1``                75.0
merged, without the 39 fF between ``n1`` and ``mir1``  56.2
merged, without the 24 fF between ``n1`` and ``inn``   52.0
merged, no wiring capacitance on ``out``               51.4
merged, no wiring capacitance on ``cz`` and ``mc4``    50.8
====================================================== ==========

The first stage's output ``n1`` carried 97 fF of wiring. Its Metal2 tracks
ran beside ``mir1`` across the block in the channels of the NMOS row and of
both pair rows, next to ``inn`` in the pair rows, and its Metal3 trunk at the
left edge lay between those of ``mir1`` and ``tail``. ``n1`` is the
high-impedance node of the cascode-compensated OTA, so that capacitance
lowers its pole.

Rerouting n1
~~~~~~~~~~~~

``n1`` was then rerouted as described under OTA above. Magic's extraction
(``make netlists``, build/merged/ota.spice) gives:

==================== ============ ============
Neighbour of ``n1``  first drawn  rerouted
==================== ============ ============
``mir1``             39.4 fF      0.7 fF
``inn``              24.4 fF      1.6 fF
``vss``              9.9 fF       20.5 fF
``vbnc``             9.4 fF       0.6 fF
``inp``              6.5 fF       8.1 fF
``tail``             5.7 fF       6.5 fF
total                96.9 fF      39.4 fF
==================== ============ ============

The ``inp`` and ``tail`` parts lie inside the pair's own units. The table
holds the final drawing, with the 44 um XCC. To choose the drawing we ran
the ota_ac deck at 125 C and typ (lock voltage 0.427 V), the worst point of
the first drawing, with only the OTA's netlist changed, straight in ngspice
(diagnostics only, not signoff runs):

================================================================== ========== ==========
OTA netlist                                                        ``n1``     pm_deg
================================================================== ========== ==========
``n1`` nearest the devices, a ``vss`` track next to it, trimmed     56.8 fF    55.1
first line, without any wiring capacitance on ``n1``               (0 fF)     66.0
a free slot between ``n1`` and the ``vss`` track                   39.1 fF    58.3
the same with the NMOS row above the pair rows                     36.6 fF    56.8
free slot, XRZ at 1 kOhm (l = 2 um)                                39.1 fF    59.4
free slot, XCC 42 by 42 um                                         39.1 fF    64.1
free slot, XCC 44 by 44 um                                         39.4 fF    69.8
free slot, XM6 and XM7 1.5 times wider (9 uW more at 125 C)        39.1 fF    66.2
================================================================== ========== ==========

Two free slots in place of one saved only 2 fF more. Moving the NMOS row
above the pair rows shortened the ``n1`` trunk but cost phase, so the rows
kept their order. With the layout alone the full bench gave 69.2 deg at typ
(first line of the table), and with the free slot 63.8 deg at fast and
63.9 deg at slow, but only 58.3 and 58.9 deg at 125 C at typ and slow. So
XCC was grown from 40 to 44 um a side (circuits/ota.spice), which costs no
power and 1.6 dB of loop gain at the bridge frequency. A 42 um XCC already
gave at least 64 deg over the three corners, but only 50.5 deg at ff with
bcs passives, 1.32 V and 125 C (the same deck with the fast corner's lock
voltage, 0.420 V, and the passive models changed, diagnostics only). There
the 44 um XCC gives 55.9 deg, against 18.7 deg for the first drawing.

Figures on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``n1`` rerouted and the 44 um XCC, ``make layout netlists`` and then
``signoff sim signoff/wien_fll.toml BENCH --corner C`` gave, for C typ, slow
and fast (extracted chopper, OTA, vcm buffer and bias):

=============================== ============== ============== ==============
Figure                          typ            slow           fast
=============================== ============== ============== ==============
ota_ac: pm_deg (the corner)     82.6 deg       75.4 deg       75.4 deg
ota_ac: pm_min_deg              69.8 deg       69.3 deg       75.4 deg
ota_ac: pm at -40 C, 125 C      86.1, 69.8     75.4, 69.3     89.9, 75.4
ota_ac: ugf_khz                 10.31 MHz      12.81 MHz      9.71 MHz
ota_ac: gain_db                 75.1 dB        78.1 dB        60.5 dB
ota_ac: gain_min_db             65.8 dB        70.1 dB        60.5 dB
ota_ac: power_uw                27.4 uW        21.7 uW        37.1 uW
ota_ac wall time                195 s          289 s          209 s
zterm: ratio_min                163.9          126.4          189.6
zterm: zsum, 1.08 / 1.32 V      459.9 / 458.6  406.1 / 404.5  592.2 / 588.5
zterm: zref, 1.08 / 1.32 V      368.8 / 367.0  406.9 / 404.0  520.5 / 517.2
zterm: sens_c_per_v             0.020 C/V      0.045 C/V      0.026 C/V
loop: f_drive_khz               504.74 kHz     not run        not run
loop: power_uw                  59.3 uW        not run        not run
startup: iref_pct               99.5 %         not run        not run
=============================== ============== ============== ==============

The slow corner's corner temperature is -40 C and the fast one's 125 C, so
each of those has one figure for two of the bench's three runs. The phase
margin is now least at 125 C at typ and slow, with 14 deg in hand. The
larger XCC raised the summing-node impedance by 19% at typ, and at the slow
corner it now equals the reference node's. A larger XCC would make the
summing node set the slow corner's ratio. The gain at the fast corner is
the schematic's own (60.5 dB there too), since neither the layout nor XCC
moves the DC gain.
