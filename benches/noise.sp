* noise: one calibration comparison referred to the residue, kT/C plus .noise estimate

.include $ROOT/spice/stage.spice
.include $ROOT/benches/next_stage.spice

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is an estimate. Sampled kT/C is 2 kT Ctot / Cf^2
* with both capacitances measured by AC. The OTA in the ph2 loop, the preamp
* and the zero latch are each taken from .noise at a fixed operating point
* and referred to the residue through the preamp gain.
*
* Band: 10 kHz to 10 GHz. The OTA term is weighted by the measured preamp
* response, and every term by the latch window. The latch integrates its
* input for the time T from clock edge to the start of regeneration, taken
* from a transient of the real latch, which passes noise like a one-pole
* filter at 1/(pi T), with the same noise bandwidth 1/(2 T). The noise is
* taken as stationary and the preamp as settled when the latch decides.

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
* Amplify loop, ph2 switches closed, d = 0, mid-code
* ------------------------------------------------------------------------------

xcore   vdd 0 iref en vcm sump sumn voutn voutp vcmi vbn cmfb cmfb off on core
xcapdac vdd 0 vcm vcm vcm vcm vcm vcmi sump sumn voutp voutn
+ off on off on on off off on off on on off off on off on off on
+ on off off off off off off off capdac
xwires  0 sump sumn voutp voutn vcmi vbn cmfb off on off on on off off on
+ off on off on on off off on off on off on on off off off off off off off stage_wires
* The summing and bridge nodes float in amplify. Noiseless 1 Gohm resistors
* give them an operating point and are far above their impedance above 10 kHz.
* Their DC source is 2 vcmi - vcm, so the summing nodes sit at vcmi with the
* outputs at vcm, as in the stage.
edc     sumdc 0 vol='2*v(vcmi) - v(vcm)'
rdcp    sump sumdc 1g noisy=0
rdcn    sumn sumdc 1g noisy=0
rfbp    voutp sump 1g noisy=0
rfbn    voutn sumn 1g noisy=0
rbrp    xcapdac.xtrimp.bridge vcm 1g noisy=0
rbrn    xcapdac.xtrimn.bridge vcm 1g noisy=0
xload   vdd 0 voutp voutn vcm off on on off next_stage
xpre    vdd 0 voutp voutn prep pren vbn en preamp
* the zero latch is in reset during amplify
xzero   vdd 0 prep pren vcm vcm 0 zq zqb strongarm
btemp   celsius 0 v = temper

* ------------------------------------------------------------------------------
* Preamp copy on a small signal about vcm, latch load in reset
* ------------------------------------------------------------------------------

vgn     gn vcm dc 0
vgd     gp gn  dc 0 ac 1
xpreg   vdd 0 gp gn gop gon vbn en preamp
xlatg   vdd 0 gop gon vcm vcm 0 gq gqb strongarm

* ------------------------------------------------------------------------------
* Latch window, transient of the zero latch behind a preamp copy
* ------------------------------------------------------------------------------

* 1 mV at the preamp input. The clock comes through the kit's inverter, as
* ph2b does in the stage.
vwn     wn vcm dc 0
vwd     wp wn  dc 1m
xprew   vdd 0 wp wn wop won vbn en preamp
vclkw   clkws 0 pulse({vdd} 0 1n 200p 200p 10n 20n)
rclkw   clkws clkwi 50
xclkw   clkw clkwi vdd 0 sg13g2_inv_4
xlatw   vdd 0 wop won vcm vcm clkw wq wqb strongarm

* ------------------------------------------------------------------------------
* Latch noise, held at its integration operating point
* ------------------------------------------------------------------------------

* The clock is high and the out nodes sit at vdd, as they do until
* regeneration starts. A noiseless servo holds each pair drain at its level
* halfway through the window. Its 1 mHz filter leaves it open above 10 kHz,
* so the drain capacitance integrates the noise current as in the decision.
* The input and drain levels are set from the runs before the noise run.
vlcm    ln  0   dc 0.6
vld     lp  ln  dc 0 ac 1
xlatn   vdd 0 lp ln vcm vcm vdd nq nqb strongarm
vholdp  vdd xlatn.outp dc 0
vholdn  vdd xlatn.outn dc 0
vmid    mid 0   dc 0.9
gholdp  0 xlatn.dp mid slowp 1
gholdn  0 xlatn.dn mid slown 1
rslowp  xlatn.dp slowp 1g noisy=0
rslown  xlatn.dn slown 1g noisy=0
cslowp  slowp 0 160u
cslown  slown 0 160u

* ------------------------------------------------------------------------------
* Capacitance probes, calibration sampling state with ph1e just open
* ------------------------------------------------------------------------------

* Cs on vcm and Cf on the references (pol 0), outputs shorted. The first run
* drives the summing nodes with a current for their whole capacitance, the
* second drives the references for Cf's share of it.
* own reference, so the amplify loop keeps its full 20 uA
irefk   vdd   irefk 20u
xcorek  vdd 0 irefk en vcm kp kn kon kop kcmi kbn kcmfb kcmfb on off core
xcapk   vdd 0 vcm vcm krefp krefn vcm kcmi kp kn kop kon
+ off on off on off on off on off on off on on off on off off on
+ on off off off off off off off capdac
xwirek  0 kp kn kop kon kcmi kbn kcmfb on off off on off on off on
+ off on off on off on on off on off off on on off off off off off off off stage_wires
vkrp    krefp 0 dc 0.75 ac 0
vkrn    krefn 0 dc 0.35 ac 0
rdckp   kp kcmi 1g noisy=0
rdckn   kn kcmi 1g noisy=0
rbrkp   xcapk.xtrimp.bridge vcm 1g noisy=0
rbrkn   xcapk.xtrimn.bridge vcm 1g noisy=0
ikp     0 kp dc 0 ac 1
ikn     0 kn dc 0 ac -1

.save v(voutp) v(voutn) v(prep) v(pren) v(kp) v(kn) v(gop) v(gon) v(celsius)
+ v(clkw) v(xlatw.dp) v(xlatw.dn) v(xlatw.outp) v(xlatw.outn) v(vdd)

.control
op
let kelvin = 273.15 + v(celsius)
set kelvin = "$&kelvin"
let half = v(vdd) / 2
set half = "$&half"
let regen = 0.9 * v(vdd)
set regen = "$&regen"
let gate_cm = (v(gop) + v(gon)) / 2
set gate_cm = "$&gate_cm"

* capacitances at 1 MHz
ac lin 1 1meg 1meg
let side = abs(v(kp) - v(kn)) / 2
let c_total = 1 / (2 * pi * 1e6 * side)
set c_total = "$&c_total"
alter @ikp[acmag] = 0
alter @ikn[acmag] = 0
alter @vkrp[acmag] = 0.5
alter @vkrn[acmag] = -0.5
ac lin 1 1meg 1meg
let c_total = $c_total
let c_feedback = c_total * abs(v(kp) - v(kn))
alter @vkrp[acmag] = 0
alter @vkrn[acmag] = 0
let boltzmann = 1.380649e-23
let ktc_uv = sqrt(2 * boltzmann * $kelvin * c_total) / c_feedback * 1e6
let c_total_ff = c_total * 1e15
let c_feedback_ff = c_feedback * 1e15
print c_total_ff c_feedback_ff ktc_uv
set ktc = "$&ktc_uv"

* preamp gain and pole
ac dec 40 10k 10g
let response = abs(v(gop) - v(gon))
let preamp_gain = response[0]
let corner_gain = preamp_gain / sqrt(2)
set corner_gain = "$&corner_gain"
meas ac pole when response=$corner_gain fall=1
let preamp_pole_mhz = pole / 1e6
print preamp_gain preamp_pole_mhz
set gain = "$&preamp_gain"

* latch window
* T runs from the clock at vdd/2 to the out nodes falling 10% below vdd,
* when the cross-coupled pair takes over. The step is held under 20 ps: run
* at tt against a 2 ps limit, T moved by 0.3 ps of 246 ps and the residue
* noise by 0.001 uV, and the deck took 49 s for 89 s.
tran 2p 5n 0 20p
let out_cm = (v(xlatw.outp) + v(xlatw.outn)) / 2
let drain_cm = (v(xlatw.dp) + v(xlatw.dn)) / 2
meas tran clock_edge when v(clkw)=$half rise=1
meas tran regen_start when out_cm=$regen fall=1 td=1n
let window = regen_start - clock_edge
let window_middle = clock_edge + window / 2
set window_middle = "$&window_middle"
meas tran drain_level find drain_cm at=$window_middle
let latch_window_ps = window * 1e12
let latch_band_mhz = 1 / (2 * window) / 1e6
print latch_window_ps latch_band_mhz drain_level
set window = "$&window"
set drain_level = "$&drain_level"

* amplify noise at the OTA outputs
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(voutp, voutn) vgd dec 20 10k 10g
setplot previous
set amplify_plot = $curplot

* preamp noise, and its response on the same frequencies
noise v(gop, gon) vgd dec 20 10k 10g
setplot previous
set preamp_plot = $curplot

* latch input noise at the integration operating point
alter vlcm dc = $gate_cm
alter vmid dc = $drain_level
noise v(xlatn.dp, xlatn.dn) vld dec 20 10k 10g
setplot previous
set latch_plot = $curplot

* weighted integrals, trapezoidal on the common frequency grid
let band = {$amplify_plot}.frequency
let count = length(band) - 1
let below = count - 1
let step = band[1,$&count] - band[0,$&below]
let window_pole = 1 / (pi * $window)
let weight = 1 / (1 + (band / window_pole)^2)
let shape = ({$preamp_plot}.onoise_spectrum / {$preamp_plot}.inoise_spectrum) / $gain
let amplify_density = {$amplify_plot}.onoise_spectrum^2 * shape^2 * weight
let preamp_density = {$preamp_plot}.onoise_spectrum^2 * weight / $gain^2
let latch_density = {$latch_plot}.inoise_spectrum^2 * weight / $gain^2
let amplify_sum = (amplify_density[1,$&count] + amplify_density[0,$&below]) / 2 * step
let preamp_sum = (preamp_density[1,$&count] + preamp_density[0,$&below]) / 2 * step
let latch_sum = (latch_density[1,$&count] + latch_density[0,$&below]) / 2 * step
let amplify_uv = sqrt(mean(amplify_sum) * length(amplify_sum)) * 1e6
let preamp_uv = sqrt(mean(preamp_sum) * length(preamp_sum)) * 1e6
let latch_uv = sqrt(mean(latch_sum) * length(latch_sum)) * 1e6
let comparator_uv = sqrt(preamp_uv^2 + latch_uv^2)
let latch_input_uv = latch_uv * $gain
print amplify_uv preamp_uv latch_uv comparator_uv latch_input_uv

let residue_uv = sqrt($ktc^2 + amplify_uv^2 + preamp_uv^2 + latch_uv^2)
print residue_uv

* amplify noise that the next stage samples, over the closed loop's own band
let output_density = {$amplify_plot}.onoise_spectrum^2
let output_sum = (output_density[1,$&count] + output_density[0,$&below]) / 2 * step
let amplify_output_uv = sqrt(mean(output_sum) * length(output_sum)) * 1e6
print amplify_output_uv

* densities at the residue for the datasheet, V^2/Hz
set wr_singlescale
set wr_vecnames
wrdata noise.dat amplify_density preamp_density latch_density
.endc
