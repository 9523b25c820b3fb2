* Chopper gate rail, a shunt regulator below the supply (tried in the loop,
* now used only by the supply diagnostics)
.subckt chop_supply vdd vss vbp vchop

* The on switches' gate tunnelling current (0.6 nA at 1.08 V, 3 nA at
* 1.32 V for one 192 um switch at typical) flows into the summing node and
* moved the lock by 0.13% over the supply range. The chop drivers therefore
* run from this rail. Measured in DC runs it sits near 1.0 V at typical
* (0.96 to 1.04 V with and without a 1.5 uA load, 24 mV apart over the
* supply range) and 0.84 to 0.96 V at the fast corner. At the slow corner
* and cold it is 1.0 to 1.06 V, close to the supply, where the gate current
* is small and the switches need every millivolt of overdrive.

* feed, eight vbp units (about 6.4 uA at typical), above the chop drivers'
* mean current, which we estimate at 1.5 uA at the slow corner's 816 kHz
XMF vchop vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ad=2.72p as=3.06p pd=20.4u ps=23.8u

* clamp, two diode-connected NMOS; l=2u puts it near 1.0 V at typical
XMD1 vchop vchop mid vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD2 mid mid vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reservoir, about 18 pF of NMOS gate: by estimate each chop edge draws
* 0.9 pC from the rail, a 50 mV dip that the feed restores within 150 ns
XCD vss vchop vss vss sg13_lv_nmos w=10u l=10u ng=2 m=20 ad=1.7p as=1.7p pd=12u ps=12u
.ends chop_supply
