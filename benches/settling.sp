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

* Eleven cycles, then the clock stays low so the last ph2 runs on to its final value
vclk    clks  0  pulse(0 {vdd} 0 200p 200p 49.8n 100n 11)
rclk    clks  clk 50
ven     ens   0  pwl(0 0 100n 0 100.2n {vdd})
ren     ens   en 50
vcal    cal   0  0
vpol    pol   0  0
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

* 0.395 V differential selects d = +1 and gives a residue of 0.39 V
vinp    vinps 0  0.7475
vinn    vinns 0  0.3525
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
* against reltol=1e-4. The charge floor of the truncation-error test is 0.1 fC
* for ngspice's 0.01 fC, against the 200 fC that Cf holds at full scale: in
* runs of the calibration, ramp and settling decks at tt with either floor,
* the calibrated gain moved by less than 0.00001%, the ramp's residue error by
* 4 uV and the settling error by 0.3 uV, and the calibration deck took 170 s
* for 330 s.
.option reltol=1e-3 chgtol=1e-13
.tran 1n 1.25u
.save v(voutp) v(voutn) v(xdut.ph2) v(vdd)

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

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
let since_ns = (time - amplify_start) * 1e9
wrdata settling.dat since_ns vres
.endc
