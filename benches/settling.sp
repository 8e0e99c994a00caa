* settling: residue error 42 ns into a long amplify phase, full-scale residue

.include $ROOT/spice/stage.spice
.include $ROOT/benches/next_stage.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd     vdd   0  {vdd}
vvcm    vcm   0  0.55
vrefp   vrefp 0  0.75
vrefn   vrefn 0  0.35
iref    vdd   iref 20u

* ------------------------------------------------------------------------------
* Clock, enable and pins
* ------------------------------------------------------------------------------

* Ten cycles, then the clock stays low so the last ph2 runs on to its final
* value. With eight cycles in conversion, run at ss_cold, the slowest wake,
* against eleven, the error moved by 0.1 uV and the final value by 0.2 uV;
* six cycles moved the final value by 30 uV, the wake still drifting.
vclk    clks  0  pulse(0 {vdd} 0 200p 200p 49.8n 100n 10)
rclk    clks  clk 50
ven     ens   0  pwl(0 0 100n 0 100.2n {vdd})
ren     ens   en 50

* Cycles 6 to 9 calibrate at code 128, as the search's first trial of each
* pass does: cal and pol change as clk falls, as the logic changes them, so
* cycle 6 is the first whole cycle of pol 0 and cycle 8 of pol 1, and cycle
* 10, whose amplify phase runs on, is back in conversion. ph2 first rises in
* cycle 2, after en.
vcal    cal   0  pwl(0 0 450n 0 450.2n {vdd} 850n {vdd} 850.2n 0)
vpol    pol   0  pwl(0 0 650n 0 650.2n {vdd} 850n {vdd} 850.2n 0)
* mid-code 128
vt7     trim7 0  {vdd}
vt6     trim6 0  0
vt5     trim5 0  0
vt4     trim4 0  0
vt3     trim3 0  0
vt2     trim2 0  0
vt1     trim1 0  0
vt0     trim0 0  0

* ------------------------------------------------------------------------------
* Input near positive full scale
* ------------------------------------------------------------------------------

* 0.395 V differential selects d = +1 and gives a residue of 0.39 V. It is
* applied after the calibration cycles, so that they follow a wake with the
* input at zero, as the calibration's search does. After conversions of the
* full-scale input, the first calibration cycle at ss_cold read 1.09 mV in
* pol 0 and 0.20 mV in pol 1, against 0.39 and 0.13 mV after zero input,
* and the search's own first trials at code 128 read 0.40 and 0.16 mV.
vinp    vinps 0  pwl(0 0.55 860n 0.55 860.2n 0.7475)
vinn    vinns 0  pwl(0 0.55 860n 0.55 860.2n 0.3525)
rinp    vinps vinp 50
rinn    vinns vinn 50

* ------------------------------------------------------------------------------
* Stage and load
* ------------------------------------------------------------------------------

xdut    vdd 0 vinp vinn vrefp vrefn vcm iref clk en cal pol
+       trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 voutp voutn dhi dlo cmp stage
xload   vdd 0 voutp voutn vcm xdut.ph1 xdut.ph1b xdut.ph2 xdut.ph2b next_stage

* A long transient of the whole stage, so Newton tolerance is relaxed to the
* default. In the ramp deck at tt the residues moved by less than 10 uV
* against reltol=1e-4.
* KLU factors the whole stage's matrix faster than Sparse 1.3. Run alone at
* tt, the settling deck took 36 s against 41 s to the same figures, and the
* calibration deck's gain error moved by less than 1e-6 %.
.option reltol=1e-3 klu
.tran 1n 1.15u
.save v(voutp) v(voutn) v(xdut.ph2) v(xdut.ph2b) v(vdd)

.control
run
let half = v(vdd)[0] / 2
let vres = v(voutp) - v(voutn)
meas tran amplify_start when v(xdut.ph2)=$&half rise=last
let sample = amplify_start + 42n
let final = amplify_start + 150n
meas tran residue_42ns find vres at=$&sample
meas tran residue_final find vres at=$&final
let error_mv = abs(residue_42ns - residue_final) * 1e3
print error_mv

* the zero latch's clock (ph2b) in a whole cycle, and the residue then
meas tran cycle_start when v(xdut.ph2)=$&half rise=3
meas tran latch_edge when v(xdut.ph2b)=$&half rise=1 td=$&cycle_start
let latch_ns = (latch_edge - cycle_start) * 1e9
let latch_time = amplify_start + latch_edge - cycle_start
meas tran residue_latch find vres at=$&latch_time
print latch_ns

* calibration residues at code 128, read as the zero latch is clocked
meas tran pol0_start when v(xdut.ph2)=$&half rise=5
meas tran residue_cal_pol0 find vres when v(xdut.ph2b)=$&half rise=1 td=$&pol0_start
meas tran pol1_start when v(xdut.ph2)=$&half rise=7
meas tran residue_cal_pol1 find vres when v(xdut.ph2b)=$&half rise=1 td=$&pol1_start

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
let since_ns = (time - amplify_start) * 1e9
wrdata settling.dat since_ns vres
.endc
