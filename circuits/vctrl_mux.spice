* VCO control select: held integrator output, or the vtest pin in test mode
.subckt vctrl_mux vdd vss test_mode vhold vtest vctrl

XINV test_mode_b test_mode vdd vss sg13g2_inv_1

* normal path: small gates, so the hold capacitor sees little charge sharing
XNH vhold test_mode_b vctrl vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPH vhold test_mode vctrl vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* test path
XNT vtest test_mode vctrl vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPT vtest test_mode_b vctrl vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends vctrl_mux
