* Wien bridge, two halves driven in antiphase
.subckt wien_bridge vss drive_p drive_n bridge_p bridge_n

* Each resistor is 9,100 squares of rsil (64 kOhm at 7 Ohm/sq), 4.66 mm of
* 0.5 um width, to be folded in layout. At 1 um width the resistor's own substrate
* capacitance was a quarter of C and pulled the lock down by 20%.
* Each capacitor is 4.9 pF of cap_cmim (57.2 um square), sized so the locked
* frequency, 1.067/(2 pi R C) with the square-wave harmonics, is near 500 kHz.

* half p: drive_p, R, C in series to xp; C and R from xp
XRP1 drive_p rp1 vss rsil w=0.5u l=4664u b=0
* series cap: bottom plate on the resistor side, away from the sensitive node
XCP1 xp rp1 cap_cmim w=57.2u l=57.2u
XCP2 xp vss cap_cmim w=57.2u l=57.2u
XRP2 xp bridge_p vss rsil w=0.5u l=4664u b=0

* half n: mirror image of half p
XRN1 drive_n rn1 vss rsil w=0.5u l=4664u b=0
XCN1 xn rn1 cap_cmim w=57.2u l=57.2u
XCN2 xn vss cap_cmim w=57.2u l=57.2u
XRN2 xn bridge_n vss rsil w=0.5u l=4664u b=0

* estimated wiring: MIM bottom plates (Metal5 to substrate) and routes between
* the resistor array and the capacitors, about 150 um each
XWP1 rp1 vss cparasitic c=60f
XWP2 xp vss cparasitic c=45f
XWN1 rn1 vss cparasitic c=60f
XWN2 xn vss cparasitic c=45f
.ends wien_bridge
