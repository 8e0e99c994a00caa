* strongarm block bench: delay at 1 mV, sub-ADC thresholds, power
* ------------------------------------------------------------------------------
* strongarm.sp   StrongARM delay, thresholds and power
* ------------------------------------------------------------------------------

.include $ROOT/spice/strongarm.spice

* supplies
* Each instance has its own supply source so that the power of the delay
* instance alone can be measured.
vvss   vss   0     0
vvdd1  vdd1  0     {vdd}
vvdd2  vdd2  0     {vdd}

* references through 50 ohm
vrefp  refp_s  0   0.75
vrefn  refn_s  0   0.35
vvcm   vcm_s   0   0.55
rrefp  refp_s  refp  50
rrefn  refn_s  refn  50
rvcm   vcm_s   vcm   50

* clock
* The bench clock runs at 100 MHz to keep the run short. Reset lasts 5 ns,
* longer than the 1 ns gap the stage gives it.
vclk   clk_s   0   pulse(0 {vdd} 4.9n 0.2n 0.2n 4.8n 10n)
rclk   clk_s   clk 50

* delay inputs
* The overdrive alternates between -1 mV and +1 mV every cycle, so q and qb
* each rise once in two cycles.
vdp    dinp_s  0   pulse(0.5495 0.5505 12n 0.2n 0.2n 9.8n 20n)
vdn    dinn_s  0   pulse(0.5505 0.5495 12n 0.2n 0.2n 9.8n 20n)
rdp    dinp_s  dinp 50
rdn    dinn_s  dinn 50

* ramp inputs
* vinp - vinn ramps from 70 mV to 160 mV at 1 mV a cycle.
vtp    tinp_s  0   pwl(0 0.585 0.9u 0.63)
vtn    tinn_s  0   pwl(0 0.515 0.9u 0.47)
rtp    tinp_s  tinp 50
rtn    tinn_s  tinn 50

* balanced inputs
* One cycle at +1 mV sets q, then both inputs sit at exactly vcm.
vmp    minp_s  0   pwl(0 0.5505  12n 0.5505  12.2n 0.55)
vmn    minn_s  0   0.5495
vmn2   minn_t  0   pwl(0 0.5495  12n 0.5495  12.2n 0.55)
rmp    minp_s  minp 50
rmn    minn_t  minn 50

* comparators
xdelay vdd1 vss dinp dinn vcm  vcm  clk qd  qbd  strongarm
xplus  vdd2 vss tinp tinn refp refn clk qp  qbp  strongarm
xminus vdd2 vss tinn tinp refn refp clk qm  qbm  strongarm
xmeta  vdd2 vss minp minn vcm  vcm  clk qz  qbz  strongarm

* decode loads
xl1    ld1  qd   vdd2 vss sg13g2_inv_1
xl2    ld2  qbd  vdd2 vss sg13g2_inv_1
xl3    ld3  qp   vdd2 vss sg13g2_inv_1
xl4    ld4  qbp  vdd2 vss sg13g2_inv_1
xl5    ld5  qm   vdd2 vss sg13g2_inv_1
xl6    ld6  qbm  vdd2 vss sg13g2_inv_1
xl7    ld7  qz   vdd2 vss sg13g2_inv_1
xl8    ld8  qbz  vdd2 vss sg13g2_inv_1

.option sparse
.save v(clk) v(qd) v(qbd) v(qp) v(qbp) v(qm) v(qbm) v(qz) v(qbz)
+ v(tinp) v(tinn) i(vvdd1)
.tran 100p 0.9u

* delay at 1 mV
.meas tran tclk_q   when v(clk)='vdd/2' rise=4
.meas tran tq       when v(qd)='vdd/2'  rise=1 td=34n
.meas tran tclk_qb  when v(clk)='vdd/2' rise=5
.meas tran tqb      when v(qbd)='vdd/2' rise=1 td=44n
.meas tran delay_ns param='max(tq - tclk_q, tqb - tclk_qb)*1e9'

* thresholds
.meas tran plus_p   find v(tinp) when v(qp)='vdd/2'  rise=1 td=20n
.meas tran plus_n   find v(tinn) when v(qp)='vdd/2'  rise=1 td=20n
.meas tran threshold_plus_mv  param='(plus_p - plus_n)*1e3'
.meas tran minus_p  find v(tinp) when v(qbm)='vdd/2' rise=1 td=20n
.meas tran minus_n  find v(tinn) when v(qbm)='vdd/2' rise=1 td=20n
.meas tran threshold_minus_mv param='(minus_n - minus_p)*1e3'

* balanced latch
.meas tran meta_q_v  find v(qz)  at=39.5n
.meas tran meta_qb_v find v(qbz) at=39.5n

* power at 10 MHz
* Energy per cycle of the delay instance, times 10 MHz.
.meas tran iavg avg i(vvdd1) from=100n to=200n
.meas tran power_uw param='-iavg*vdd*10n*10e6*1e6'

.end
