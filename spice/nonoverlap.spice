* ------------------------------------------------------------------------------
* nonoverlap.spice   two-phase non-overlapping clock generator
* ------------------------------------------------------------------------------

.subckt nonoverlap vdd vss clk en ph1 ph1b ph1e ph1eb ph2 ph2b

* enable gating
* Asleep, ck is held high and ckb low, so the pair rests in ph1 with every
* summing and bridge node at its reset level and no state left to chance.
xenb    enb  en           vdd vss sg13g2_inv_1
xclkb   clkb clk          vdd vss sg13g2_inv_1
xck     ck   clkb en      vdd vss sg13g2_nand2_2
xckb    ckb  clk enb      vdd vss sg13g2_nor2_1

* cross-coupled pair
xp1     p1   ckb f2       vdd vss sg13g2_nor2_1
xp2     p2   ck  f1       vdd vss sg13g2_nor2_1

* ph1e branch, taken before the extra delay of ph1
xe1     e1   p1           vdd vss sg13g2_buf_1
xe1b    ph1eb e1          vdd vss sg13g2_inv_4
xe1t    ph1e ph1eb        vdd vss sg13g2_inv_4

* ph1 lags ph1e by two delay cells, so the summing switches open first
xd1a    d1a  p1           vdd vss sg13g2_dlygate4sd3_1
xd1     d1   d1a          vdd vss sg13g2_dlygate4sd1_1
xo1b    ph1b d1           vdd vss sg13g2_inv_4
xo1t    ph1  ph1b         vdd vss sg13g2_inv_4

* ph2 output
xd2     d2   p2           vdd vss sg13g2_buf_1
xo2b    ph2b d2           vdd vss sg13g2_inv_4
xo2t    ph2  ph2b         vdd vss sg13g2_inv_4

* feedback from the final outputs sets the gaps
xf1a    f1a  ph1          vdd vss sg13g2_dlygate4sd3_1
xf1     f1   f1a          vdd vss sg13g2_dlygate4sd1_1
xf2a    f2a  ph2          vdd vss sg13g2_dlygate4sd3_1
xf2     f2   f2a          vdd vss sg13g2_dlygate4sd1_1
.ends nonoverlap
