* power: stage supply power at 10 MS/s, typical corner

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

vclk    clks  0  pulse(0 {vdd} 0 200p 200p 49.8n 100n)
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
* Input, 1 MHz sine near full scale
* ------------------------------------------------------------------------------

bvinp   vinps 0  v = {0.55 + 0.175 * sin(6.2831853e6 * time)}
bvinn   vinns 0  v = {0.55 - 0.175 * sin(6.2831853e6 * time)}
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
.option reltol=1e-3
.tran 1n 1.5u
.save v(vdd) i(vdd)

* Five whole cycles after the wake, iref included because it is drawn from vdd
.meas tran supply_current avg i(vdd) from=1u to=1.5u
.meas tran stage_mw param='-supply_current * vdd * 1e3'
