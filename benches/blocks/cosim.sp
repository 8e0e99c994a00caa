cosim smoke test of the calibration logic with a model comparator
* ------------------------------------------------------------------------------
* cosim.sp   calibration logic through d_cosim, count 1
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vsupply  vdd    0  {vdd}

vclock   clk_s  0  pulse(0 {vdd} 0    200p 200p 49.8n 100n)
vreset   rst_s  0  pulse(0 {vdd} 150n 200p 200p 10u   20u)
vstart   start_s 0 pulse(0 {vdd} 300n 200p 200p 10u   20u)
rclock   clk_s   clk    50
rreset   rst_s   rst_n  50
rstart   start_s start  50

* ------------------------------------------------------------------------------
* Logic under test
* ------------------------------------------------------------------------------
.model to_logic   adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd})
.model to_analog  dac_bridge (out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model latch      d_dff
.model search     d_cosim (simulation="$ROOT/build/calibration_cosim.so")

* count = 1 from tie-offs
abits  [0 0 0 0 0 0 vdd cmp_a start rst_n clk]
+      [n6 n5 n4 n3 n2 n1 n0 cmp_raw start_d rstn_d clk_d]  to_logic

* The zero comparator latches when ph2 ends, near the rising edge of clk.
alatch cmp_raw clk_d null null cmp_d ncmp_d  latch

acal   [n6 n5 n4 n3 n2 n1 n0 cmp_d start_d rstn_d clk_d]
+      [done_d pol_d cal_d t7 t6 t5 t4 t3 t2 t1 t0]  search

* ------------------------------------------------------------------------------
* Outputs into kit inverters, as in the stage
* ------------------------------------------------------------------------------
aout   [t7 t6 t5 t4 t3 t2 t1 t0 cal_d pol_d done_d]
+      [trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal pol done]  to_analog

xinv7  trimb7 trim7 vdd 0 sg13g2_inv_1
xinv6  trimb6 trim6 vdd 0 sg13g2_inv_1
xinv5  trimb5 trim5 vdd 0 sg13g2_inv_1
xinv4  trimb4 trim4 vdd 0 sg13g2_inv_1
xinv3  trimb3 trim3 vdd 0 sg13g2_inv_1
xinv2  trimb2 trim2 vdd 0 sg13g2_inv_1
xinv1  trimb1 trim1 vdd 0 sg13g2_inv_1
xinv0  trimb0 trim0 vdd 0 sg13g2_inv_1
xinvc  calb   cal   vdd 0 sg13g2_inv_1
xinvp  polb   pol   vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Model comparator
* ------------------------------------------------------------------------------
* The residue crosses zero at code 100.7, so both searches must end at 100.
bcode  code 0 v = 128*u(0.5*v(vdd)-v(trimb7)) + 64*u(0.5*v(vdd)-v(trimb6))
+               +  32*u(0.5*v(vdd)-v(trimb5)) + 16*u(0.5*v(vdd)-v(trimb4))
+               +   8*u(0.5*v(vdd)-v(trimb3)) +  4*u(0.5*v(vdd)-v(trimb2))
+               +   2*u(0.5*v(vdd)-v(trimb1)) +    u(0.5*v(vdd)-v(trimb0))
bcmp   cmp_a 0 v = v(polb) > 0.5*v(vdd) ? v(vdd)*u(100.7-v(code)) : v(vdd)*u(v(code)-100.7)

.save v(done) v(code) v(cal) v(vdd)

.control
tran 0.5n 2.5u

* Figures
let done_t = -1
let level = v(done)/v(vdd)
meas tran done_t when level=0.5 rise=1
if done_t < 0
  echo error: done never rose
else
  let done_ns = done_t*1e9
  let final_code = v(code)[length(v(code))-1]
  let final_cal = v(cal)[length(v(cal))-1]/v(vdd)[0]
  echo "final_code = $&final_code"
  echo "done_ns = $&done_ns"
  echo "final_cal = $&final_cal"
end
.endc
