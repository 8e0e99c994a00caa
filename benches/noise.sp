* noise: one calibration comparison referred to the residue, kT/C plus .noise estimate

.include $ROOT/spice/tgate.spice
.include $ROOT/spice/trim_array.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/next_stage.spice

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate from two parts:
*   sampled kT/C: 2 kT Ctot / Cf^2, Ctot and Cf measured by AC at the corner
*   amplify: .noise of the OTA in the ph2 loop, band-limited by the preamp
*            and referred back to the residue through its gain
* The StrongARM latch after the preamp is clocked and is not included.

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------

vdd     vdd   0  {vdd}
vvcm    vcm   0  0.55
iref    vdd   iref 20u
ven     en    0  {vdd}
von     on    0  {vdd}
voff    off   0  0

* ------------------------------------------------------------------------------
* Amplify loop, ph2 switches closed, d = 0
* ------------------------------------------------------------------------------

xcore   vdd 0 iref en vcm sump sumn voutn voutp vcmi vbn cmfb cmfb core
xcsp    sump bsp   cap_cmim w=17.245u l=17.245u
xcsn    sumn bsn   cap_cmim w=17.245u l=17.245u
xcfp    sump bfp   cap_cmim w=18.205u l=18.205u
xcfn    sumn bfn   cap_cmim w=18.205u l=18.205u
xtrimp  vdd 0 sump bsp vcm off on on off off off off off off off trim_array
xtrimn  vdd 0 sumn bsn vcm off on on off off off off off off off trim_array
xfbp    vdd 0 bfp voutp on off tgate wn=8u wp=16u
xfbn    vdd 0 bfn voutn on off tgate wn=8u wp=16u
xdzp    vdd 0 bsp vcm on off tgate wn=8u wp=16u
xdzn    vdd 0 bsn vcm on off tgate wn=8u wp=16u
xwsp    sump 0 cparasitic c=15f
xwsn    sumn 0 cparasitic c=15f
xwop    voutp 0 cparasitic c=30f
xwon    voutn 0 cparasitic c=30f
* The summing and bridge nodes float in amplify. Noiseless 1 Gohm resistors
* give them an operating point and are far above their impedance above 10 kHz.
rdcp    sump vcmi 1g noisy=0
rdcn    sumn vcmi 1g noisy=0
rfbp    voutp sump 1g noisy=0
rfbn    voutn sumn 1g noisy=0
rbrp    xtrimp.bridge vcm 1g noisy=0
rbrn    xtrimn.bridge vcm 1g noisy=0
xload   vdd 0 voutp voutn vcm off on on off next_stage
xpre    vdd 0 voutp voutn prep pren vbn en preamp
* preamp gain probe, a copy of the preamp on a small signal about vcm
vgp     gp vcm dc 0 ac 0.5
vgn     gn vcm dc 0 ac -0.5
xpreg   vdd 0 gp gn gop gon vbn en preamp
btemp   celsius 0 v = temper

* ------------------------------------------------------------------------------
* Capacitance probes, sampling state (ph1e just open, outputs shorted)
* ------------------------------------------------------------------------------

xcorek  vdd 0 iref en vcm kp kn kon kop kcmi kbn kcmfb kcmfb core
xcskp   kp kbsp    cap_cmim w=17.245u l=17.245u
xcskn   kn kbsn    cap_cmim w=17.245u l=17.245u
xcfkp   kp kbfp    cap_cmim w=18.205u l=18.205u
xcfkn   kn kbfn    cap_cmim w=18.205u l=18.205u
xtrimkp vdd 0 kp kbsp vcm off on on off off off off off off off trim_array
xtrimkn vdd 0 kn kbsn vcm off on on off off off off off off off trim_array
xbkp1   vdd 0 kbsp vcm on off tgate wn=8u wp=16u
xbkn1   vdd 0 kbsn vcm on off tgate wn=8u wp=16u
xbkp2   vdd 0 kbfp vcm on off tgate wn=8u wp=16u
xbkn2   vdd 0 kbfn vcm on off tgate wn=8u wp=16u
xrskp   vdd 0 kp kcmi off on tgate wn=8u wp=16u
xrskn   vdd 0 kn kcmi off on tgate wn=8u wp=16u
xshk    vdd 0 kop kon on off tgate wn=4u wp=8u
xwkp    kp 0 cparasitic c=15f
xwkn    kn 0 cparasitic c=15f
rdckp   kp kcmi 1g noisy=0
rdckn   kn kcmi 1g noisy=0
rbrkp   xtrimkp.bridge vcm 1g noisy=0
rbrkn   xtrimkn.bridge vcm 1g noisy=0
ikp     0 kp dc 0 ac 1
ikn     0 kn dc 0 ac -1

* lone Cf
xcfk    kf 0 cap_cmim w=18.205u l=18.205u
rdckf   kf 0 1g noisy=0
ikf     0 kf dc 0 ac 1

.save v(voutp) v(voutn) v(prep) v(pren) v(kp) v(kn) v(kf) v(gop) v(gon) v(celsius)

.control
op
let kelvin = 273.15 + v(celsius)
set kelvin = "$&kelvin"

* capacitances at 1 MHz
ac lin 1 1meg 1meg
let side = abs(v(kp) - v(kn)) / 2
let c_total = 1 / (2 * pi * 1e6 * side)
let c_feedback = 1 / (2 * pi * 1e6 * abs(v(kf)))
let boltzmann = 1.380649e-23
let ktc_uv = sqrt(2 * boltzmann * $kelvin * c_total) / c_feedback * 1e6
let c_total_ff = c_total * 1e15
let c_feedback_ff = c_feedback * 1e15
print c_total_ff c_feedback_ff ktc_uv
set ktc = "$&ktc_uv"

* preamp gain at 100 kHz
ac lin 1 100k 100k
let preamp_gain = abs(v(gop) - v(gon))
print preamp_gain
set gain = "$&preamp_gain"

* amplify noise at the preamp output
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(prep, pren) vgp dec 20 10k 10g
let amplify_uv = onoise_total / $gain * 1e6
print amplify_uv

let residue_uv = sqrt($ktc^2 + amplify_uv^2)
print residue_uv
.endc
