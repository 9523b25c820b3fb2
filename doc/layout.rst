Layout
======

The analog core is drawn by one klayout.db script, ``layout/draw.py``, that
places the kit's PCells (library SG13_dev) one at a time and joins them with
straight Metal1 and Metal2 wires and via arrays of its own. There is no router
and no generator library. Each cell has a drawing function and a size table
beside it (``CHOPPER`` for the chopper), and the helpers (``Canvas``, the via
arrays, ``tap_ring``, ``label``) are shared, so the OTA and the bias will be
further functions in the same file. So far only the chopper is drawn.

``make layout`` runs the script and writes build/layout/chopper.gds, which is
not committed. The picture below came from::

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
        -rd gds=build/layout/chopper.gds -rd png=doc/chopper.png -r layout/snapshot.py

.. image:: chopper.png

Chopper
-------

The four switches of circuits/chopper.spice (XS1 to XS4, 128u/0.13u each as
32 fingers of 4 um) sit in two columns and two rows. The left column holds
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

The block is 45.7 by 16.3 um (743 um2) over the tap ring.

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
wiring capacitance (chopper.wiring_fF)  124.2 fF
layout fault chopper_last_stripe        caught by lvs
======================================= ==========================================

The extraction gives ``sum`` and ``ref`` the same capacitance, 45.0 fF each.
``sum`` has 20.2 fF to ``bridge_p`` and 19.9 fF to ``bridge_n`` (``ref`` the
reverse), 1.6 fF to each gate strap and 1.7 fF to ``vss``. Almost all of it is
the Metal2 source strap crossing the Metal1 drain stripes and the drain strap
crossing the source stripes, so it sits across the switches. The gate straps
carry 10.2 fF each to ``vss``.

The row ``chopper_ron`` (benches/chopper_ron.sp) holds each switch's on
resistance, source at vcm (0.3 V) and gate at vdd, to 0.03% of a bridge
resistor of the same geometry at the same corner:

======== ============== ============== =============== ========
Corner   Bridge R       Worst switch   Share           State
======== ============== ============== =============== ========
typ      62.8 kOhm      9.32 Ohm       0.0148 %        met
slow     42.9 kOhm      19.16 Ohm      0.0447 %        missed
fast     93.5 kOhm      7.72 Ohm       0.0083 %        met
======== ============== ============== =============== ========

The four switches agree to nine digits at each corner. The miss at the slow
corner is the schematic's own: the 128 um switch was sized for 19 Ohm against
64 kOhm, and the slow corner's rsil is 42.9 kOhm. The layout adds no
resistance here, because the extraction holds capacitance only.

Using the extracted chopper in the loop
---------------------------------------

The loop benches still simulate the schematic. In signoff/wien_fll.toml
(kind models) a ``[[cell]]`` entry for ``chopper`` with
``layout = "build/layout/chopper.gds"`` would make every bench simulate
Magic's extraction in its place, and ``make test`` already builds the layout
before signoff runs. Note that the extraction lists every finger as its own
device (128 transistors in place of 4), which will slow the whole-loop
transient.
