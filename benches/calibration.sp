* calibration: start-up search through d_cosim at count 1, then a gain fit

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

vrst    rsts  0  pwl(0 0 150n 0 150.2n {vdd})
rrst    rsts  rst_n 50
vstart  starts 0 pwl(0 0 400n 0 400.2n {vdd})
rstart  starts start 50

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------

.model to_logic  adc_bridge (in_low={0.5 * vdd} in_high={0.5 * vdd})
.model to_analog dac_bridge (out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model search    d_cosim (simulation="$ROOT/build/calibration_cosim.so")

* count = 1 from tie-offs, din = {count[6:0], cmp, start, rst_n, clk}
abits   [0 0 0 0 0 0 vdd cmp start rst_n clk]
+       [n6 n5 n4 n3 n2 n1 n0 cmp_d start_d rstn_d clk_d] to_logic
alogic  [n6 n5 n4 n3 n2 n1 n0 cmp_d start_d rstn_d clk_d]
+       [done_d pol_d cal_d t7 t6 t5 t4 t3 t2 t1 t0] search
aout    [t7 t6 t5 t4 t3 t2 t1 t0 cal_d pol_d done_d]
+       [trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal pol done] to_analog

* ------------------------------------------------------------------------------
* Input, held at zero through the search, then eight known levels
* ------------------------------------------------------------------------------

* Levels step 10 ns into ph2 from 2.46 us on, one a cycle, and avoid the
* sub-ADC thresholds by 50 mV.
.param first = 2.46u
bstep   step  0  v = {(time - first) / 100n}
bvind   vind  0  v = {(time > first) * (-0.35 + 0.1 * min(7, max(0, floor(v(step)) + min(1, 100 * (v(step) - floor(v(step)))) - 1)))}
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
.tran 1n 3.36u
.save v(vdd) v(vinps) v(vinns) v(voutp) v(voutn) v(xdut.ph2) v(xdut.ph2b) v(dhi) v(dlo) v(done)
+     v(cal) v(pol) v(trim7) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
run
* the applied level, ahead of the 50 ohm source resistance and its kickback
let vin  = v(vinps) - v(vinns)
let vres = v(voutp) - v(voutn)
let ph2  = v(xdut.ph2)
let dhi  = v(dhi)
let dlo  = v(dlo)
let done = v(done)
set wr_singlescale
set wr_vecnames
wrdata calibration.dat vin vres ph2 dhi dlo done

* search trials, for the null
let half = v(vdd) / 2
let ph2b = v(xdut.ph2b)
let cal = v(cal)
let pol = v(pol)
let code = 0 * half
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let code = code + weight * (v(trim$bit) gt half)
  let weight = weight * 2
end
wrdata trials.dat vres ph2 ph2b cal pol code
let last = length(time) - 1
let code = code[last]
print code
.endc
