* enable and channel decode from kit standard cells

.subckt ctrl en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss
xpd pd en vdd vss sg13g2_inv_1
xpdb pd_b pd vdd vss sg13g2_inv_1
xs1b sel1_b sel1 vdd vss sg13g2_inv_1
xs0b sel0_b sel0 vdd vss sg13g2_inv_1
xon0 on0 pd sel1 sel0 vdd vss sg13g2_nor3_1
xon1 on1 pd sel1 sel0_b vdd vss sg13g2_nor3_1
xon2 on2 pd sel1_b sel0 vdd vss sg13g2_nor3_1
xon3 on3 pd sel1_b sel0_b vdd vss sg13g2_nor3_1
xonb0 on_b0 on0 vdd vss sg13g2_inv_1
xonb1 on_b1 on1 vdd vss sg13g2_inv_1
xonb2 on_b2 on2 vdd vss sg13g2_inv_1
xonb3 on_b3 on3 vdd vss sg13g2_inv_1
.ends

.subckt ctrl_ungated en sel1 sel0 on0 on1 on2 on3 on_b0 on_b1 on_b2 on_b3 pd pd_b vdd vss
xpd pd en vdd vss sg13g2_inv_1
xpdb pd_b pd vdd vss sg13g2_inv_1
xs1b sel1_b sel1 vdd vss sg13g2_inv_1
xs0b sel0_b sel0 vdd vss sg13g2_inv_1
xon0 on0 pd sel1 sel0 vdd vss sg13g2_nor3_1
xon1 on1 pd sel1 sel0_b vdd vss sg13g2_nor3_1
xon2 on2 sel1_b sel0 vdd vss sg13g2_nor2_1
xon3 on3 pd sel1_b sel0_b vdd vss sg13g2_nor3_1
xonb0 on_b0 on0 vdd vss sg13g2_inv_1
xonb1 on_b1 on1 vdd vss sg13g2_inv_1
xonb2 on_b2 on2 vdd vss sg13g2_inv_1
xonb3 on_b3 on3 vdd vss sg13g2_inv_1
.ends
