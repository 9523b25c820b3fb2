* Whole circuit with its pin drivers and loads, for the loop-level benches
.subckt harness vdd vio en_src tm_src vt_src fout

* The pin drivers and the load run from their own supply, vio, so the
* supply current of vdd is the macro's alone.
* en and test_mode come from the controller's logic through kit buffers,
* vtest through the pad's 10 kOhm
xenbuf en en_src vio 0 sg13g2_buf_1
xtmbuf test_mode tm_src vio 0 sg13g2_buf_1
rvt vt_src vtest 10k

xdut vdd 0 en test_mode vtest fout wien_fll

* fout into the test logic's synchroniser, over 100 um of wire
xsync fout_b fout vio 0 sg13g2_inv_1
xwf fout 0 cparasitic c=15f
.ends harness
.include circuits/wien_fll.spice
