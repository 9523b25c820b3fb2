* Divide-by-4 Johnson counter with the bridge and chopper drivers
.subckt divider vdd vss clk rst_n drive_p drive_n chop chop_b fout

* Johnson counter: q1 leads q2 by one clock period, 90 degrees of the output
* own clock buffer next to the two flops, so the VCO's clk wire sees one load
XCK clk_buf clk vdd vss sg13g2_buf_2
XFF1 q1 q1_n clk_buf q2_n rst_n vdd vss sg13g2_dfrbp_1
XFF2 q2 q2_n clk_buf q1 rst_n vdd vss sg13g2_dfrbp_1

* Four identical driver chains, so the drive and chop edges see the same
* delay. Three inversions each, so every chain takes the opposite flop output.
* The last stage is five inv_16 in parallel (m=5): 15 Ohm pull-down at
* 1.08 V and -40 C on ss. The pull-up is weaker, see the ron bench.
XD1A dp1 q1_n vdd vss sg13g2_inv_2
XD1B dp2 dp1 vdd vss sg13g2_inv_8
XD1C drive_p dp2 vdd vss sg13g2_inv_16 m=5

XD2A dn1 q1 vdd vss sg13g2_inv_2
XD2B dn2 dn1 vdd vss sg13g2_inv_8
XD2C drive_n dn2 vdd vss sg13g2_inv_16 m=5

XC1A cp1 q2_n vdd vss sg13g2_inv_2
XC1B cp2 cp1 vdd vss sg13g2_inv_8
XC1C chop cp2 vdd vss sg13g2_inv_16 m=5

XC2A cn1 q2 vdd vss sg13g2_inv_2
XC2B cn2 cn1 vdd vss sg13g2_inv_8
XC2C chop_b cn2 vdd vss sg13g2_inv_16 m=5

* output to the test logic, from the drive chain's first node, and the same
* load on the other three chains to keep their delays equal
XOUT fout dp1 vdd vss sg13g2_inv_1
XLDN dn1_load dn1 vdd vss sg13g2_inv_1
XLCP cp1_load cp1 vdd vss sg13g2_inv_1
XLCN cn1_load cn1 vdd vss sg13g2_inv_1

* wiring: the drive and chop lines run about 150 um to the bridge and chopper
XWDP drive_p vss cparasitic c=25f
XWDN drive_n vss cparasitic c=25f
XWCP chop vss cparasitic c=25f
XWCN chop_b vss cparasitic c=25f
.ends divider
