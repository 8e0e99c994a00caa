* capdac.sp   trim step of capdac over the code, AC at 1 MHz
.include $ROOT/spice/tgate.spice
.include $ROOT/spice/bootstrap.spice
.include $ROOT/spice/trim_array.spice
.include $ROOT/spice/capdac.spice

* ---- supplies and references ---------------------------------------------------
vdd    vdd    0  {vdd}
vrefp  vrefp  0  0.75 ac 1
vrefn  vrefn  0  0.35
vcm    vcm    0  0.55
vcmi   vcmi   0  0.40
vinp   vinp   0  0.55
vinn   vinn   0  0.55

* Summing nodes and outputs held by sources, whose currents give the
* capacitance from each bottom plate.
vsump  sump   0  0.40
vsumn  sumn   0  0.40
voutp  voutp  0  0.55 ac 0
voutn  voutn  0  0.55

* ---- amplify with the DAC at +1 ------------------------------------------------
* Cs and the selected trim bits of the positive side follow vrefp, and Cf
* sits at voutp.
von    on     0  {vdd}
voff   off    0  0
xdut   vdd 0 vinp vinn vrefp vrefn vcm vcmi sump sumn voutp voutn
+ off on off on on off on off off on off on off on off on off on
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 capdac

vt0    trim0  0  0
vt1    trim1  0  0
vt2    trim2  0  0
vt3    trim3  0  0
vt4    trim4  0  0
vt5    trim5  0  0
vt6    trim6  0  0
vt7    trim7  0  0

.control
op
let high = v(vdd)
setplot const
let hi = op1.high
let w = 2 * pi * 1e6

* ---- Cf from voutp ----------------------------------------------------------------
alter @vrefp[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 1e6 1e6
let now = abs(imag(i(vsump))) / const.w
set value = "$&now"
set plot = $curplot
setplot const
let cf = $value
destroy $plot
alter @voutp[acmag] = 0
alter @vrefp[acmag] = 1

* ---- Cs and the trim at every code -----------------------------------------------------
let code = 0
let high_step = 0
let low_step = 1
let high_code = 0
let low_code = 0
let previous = 0
let first = 0
while code < 256
  let level = (floor(code / 1) - 2 * floor(code / 2)) * hi
  alter vt0 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * hi
  alter vt1 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * hi
  alter vt2 dc = $&level
  let level = (floor(code / 8) - 2 * floor(code / 16)) * hi
  alter vt3 dc = $&level
  let level = (floor(code / 16) - 2 * floor(code / 32)) * hi
  alter vt4 dc = $&level
  let level = (floor(code / 32) - 2 * floor(code / 64)) * hi
  alter vt5 dc = $&level
  let level = (floor(code / 64) - 2 * floor(code / 128)) * hi
  alter vt6 dc = $&level
  let level = (floor(code / 128) - 2 * floor(code / 256)) * hi
  alter vt7 dc = $&level
  ac lin 1 1e6 1e6
  let now = abs(imag(i(vsump))) / const.w
  set value = "$&now"
  set plot = $curplot
  setplot const
  let cs = $value
  destroy $plot
  if code = 0
    let first = cs
  else
    let step = cs - previous
    if step > high_step
      let high_step = step
      let high_code = code
    end
    if step < low_step
      let low_step = step
      let low_code = code
    end
  end
  let previous = cs
  let code = code + 1
end

* ---- figures ------------------------------------------------------------------
let nominal = (previous - first) / 255
let step_pct = 100 * nominal / cf
let max_step_pct = 100 * high_step / cf
let min_step_pct = 100 * low_step / cf
* the step farthest from the nominal, with its sign
let worst_step_pct = max_step_pct
let worst_code = high_code
if (nominal - low_step) > (high_step - nominal)
  let worst_step_pct = min_step_pct
  let worst_code = low_code
end
let cf_ff = cf * 1e15
let cs_ff = first * 1e15
let mid_ratio = (first + 128 * nominal) / cf
echo "cf_ff = $&cf_ff"
echo "cs_ff = $&cs_ff"
echo "mid_ratio = $&mid_ratio"
echo "step_pct = $&step_pct"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "worst_step_pct = $&worst_step_pct"
echo "worst_code = $&worst_code"
.endc
.end
