* ------------------------------------------------------------------------------
* capdac.spice   capacitors, trim arrays and bottom-plate switches
* ------------------------------------------------------------------------------

.subckt capdac vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn voutp voutn
+ track trackb ph1e ph1eb ph2 ph2b selp selpb seln selnb selz selzb
+ calz calzb calp calpb caln calnb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* Cs and Cf are 9 and 10 units of 5.72 um (50.0 fF), interleaved in one
* array a side with a ring of dummies. Each is written as one plate with the
* units' summed area and perimeter, which gives the same capacitance and
* mismatch and is what LVS compares after merging the parallel units. The
* trim's mid-code share is one unit, so Cs + 128 steps equals Cf.
xcsp    sump bsp                cap_cmim w=100.0158u l=2.9442u  $ 9 units
xcsn    sumn bsn                cap_cmim w=100.0158u l=2.9442u  $ 9 units
xcfp    sump bfp                cap_cmim w=111.4647u l=2.9353u  $ 10 units
xcfn    sumn bfn                cap_cmim w=111.4647u l=2.9353u  $ 10 units
xtrimp  vdd vss sump bsp vcm ph1e ph1eb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_array
xtrimn  vdd vss sumn bsn vcm ph1e ph1eb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_array

* ------------------------------------------------------------------------------
* Sampling switches (ph1)
* ------------------------------------------------------------------------------

xinsp   vdd vss vinp bsp track trackb bootstrap
xinsn   vdd vss vinn bsn track trackb bootstrap
xinfp   vdd vss vinp bfp track trackb bootstrap
xinfn   vdd vss vinn bfn track trackb bootstrap

* summing nodes open first, on ph1e
xrsp    vdd vss sump vcmi ph1e ph1eb tgate wn=8u wp=16u
xrsn    vdd vss sumn vcmi ph1e ph1eb tgate wn=8u wp=16u

* calibration levels: Cf takes the reference, Cs takes vcm
xczp    vdd vss bsp vcm calz calzb tgate wn=8u wp=16u
xczn    vdd vss bsn vcm calz calzb tgate wn=8u wp=16u
xcfpp   vdd vss bfp vrefp calp calpb tgate wn=4u wp=8u
xcfnn   vdd vss bfn vrefn calp calpb tgate wn=4u wp=8u
xcfpn   vdd vss bfp vrefn caln calnb tgate wn=4u wp=8u
xcfnp   vdd vss bfn vrefp caln calnb tgate wn=4u wp=8u

* ------------------------------------------------------------------------------
* Amplify switches (ph2)
* ------------------------------------------------------------------------------

xfbp    vdd vss bfp voutp ph2 ph2b tgate wn=8u wp=16u
xfbn    vdd vss bfn voutn ph2 ph2b tgate wn=8u wp=16u
xdpp    vdd vss bsp vrefp selp selpb tgate wn=8u wp=16u
xdpn    vdd vss bsn vrefn selp selpb tgate wn=8u wp=16u
xdnp    vdd vss bsp vrefn seln selnb tgate wn=8u wp=16u
xdnn    vdd vss bsn vrefp seln selnb tgate wn=8u wp=16u
xdzp    vdd vss bsp vcm selz selzb tgate wn=8u wp=16u
xdzn    vdd vss bsn vcm selz selzb tgate wn=8u wp=16u

.ends capdac
