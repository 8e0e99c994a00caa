* startup.sp   wake time from en to settled output common mode
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/tgate.spice

* ---- supplies and references --------------------------------------------------------
vdd    vdd   0     {vdd}
vss    vss   0     0
vcmsrc vcms  0     0.55
rcm    vcms  vcm   50
* en rises at 20 ns with a 200 ps edge through 50 ohm
vensrc ensrc 0     pwl(0 0 20n 0 20.2n {vdd})
ren    ensrc en    50
von    ph2   0     {vdd}
voff   ph2b  0     0

* ---- amplify configuration per side ---------------------------------------------------
* Cf back to the opposite output through a ph2 switch, Cs to the DAC level,
* trim bridge to the DAC level, half-size next stage through a switch
.subckt amplify vdd vss vcm sum out fb ph2 ph2b
xcf    sum   cfb             cap_cmim w=18u l=18u
xswf   vdd vss cfb fb ph2 ph2b tgate wn=8u wp=16u
xcs    sum   csb             cap_cmim w=18u l=18u
xsws   vdd vss csb vcm ph2 ph2b tgate wn=8u wp=16u
xctrim sum   trb             cap_cmim w=9u l=9u
xswt   vdd vss trb vcm ph2 ph2b tgate wn=2u wp=4u
xswn   vdd vss out nsb ph2 ph2b tgate wn=8u wp=16u
xcnext nsb   vss             cap_cmim w=18u l=18u
xcwire out   vss             cap_cmim w=10u l=10u
.ends amplify

* ---- core with the amplify load ---------------------------------------------
* the clocked stage resets the summing nodes every ph1, so the wake is run
* with the reset and output-short switches closed and the ph2 load in place
iref   vdd   iref  20u
xcore  vdd vss iref en vcm sa sb oa ob vcmi vbn cmfb cmfb vss vdd core
xampp  vdd vss vcm sa ob ob ph2 ph2b amplify
xampn  vdd vss vcm sb oa oa ph2 ph2b amplify
xrsta  vdd vss sa vcmi ph2 ph2b tgate wn=8u wp=16u
xrstb  vdd vss sb vcmi ph2 ph2b tgate wn=8u wp=16u
xshort vdd vss oa ob ph2 ph2b tgate wn=8u wp=16u

.control
* 1 ns step limit: run at tt against 0.1 ns, the wake time moved by 0.02 ns
* of 165 ns, and the deck took 7 s for 55 s.
tran 1n 1.5u
let cmerr = abs(0.5*(v(oa) + v(ob)) - v(vcm)) * 1000
meas tran tlast when cmerr=15 cross=last
meas tran errend find cmerr at=1.5u
let settle_ns = (tlast - 20e-9) * 1e9
* a wake that never settles reports the whole run
if errend > 15
  let settle_ns = (1.5e-6 - 20e-9) * 1e9
end
echo "settle_ns = $&settle_ns"
echo "cm_error_end_mv = $&errend"
.endc
