* ramp: residue of the whole stage for a 41-point full-scale ramp, trim at mid-code from pins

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
* Input ramp, one step a cycle
* ------------------------------------------------------------------------------

* Each 20 mV step takes 1 ns and lands 10 ns into ph2, so every sample sees
* a settled input. Point k (0 to 40) is sampled when ph1 ends at 1.05 us +
* k x 100 ns.
.param start = 1u
bstep   step  0  v = {(time - start + 40n) / 100n}
bvind   vind  0  v = {-0.4 + 0.02 * max(0, min(40, floor(v(step)) - 1 + min(1, 100 * (v(step) - floor(v(step))))))}
bvinp   vinps 0  v = 0.55 + v(vind) / 2
bvinn   vinns 0  v = 0.55 - v(vind) / 2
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
.tran 1n 5.15u
.save v(vinps) v(vinns) v(voutp) v(voutn) v(xdut.ph2) v(dhi) v(dlo)

.control
run
* the applied level, ahead of the 50 ohm source resistance and its kickback
let vin  = v(vinps) - v(vinns)
let vres = v(voutp) - v(voutn)
let ph2  = v(xdut.ph2)
let dhi  = v(dhi)
let dlo  = v(dlo)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vin vres ph2 dhi dlo
.endc
