# ------------------------------------------------------------------------------
# model.py   stage model: parameters per corner, wakes and spectrum
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from reufold import decks, nulls, residue

ROOT    = decks.ROOT
SOURCES = [ROOT / "rtl/calibration.sv", ROOT / "model/stage.sv", ROOT / "benches/model/stage_bench.sv"]

WAKES       = 200
COUNT       = 64
FIRST_SEED  = 1001
SAMPLES     = 4096
CYCLES      = 419     # prime, so every code is visited: 1.023 MHz at 10 MS/s
AMPLITUDE   = 0.356   # V differential, -1 dBFS of 0.8 V peak-to-peak
FIT_POINTS  = 8


class ModelError(RuntimeError):
    """A model run that could not be made or read."""


# ------------------------------------------------------------------------------
# capdac and the wiring between blocks
# ------------------------------------------------------------------------------
SWITCHES = ("track", "ph1e", "ph2", "selp", "seln", "selz", "calz", "calp", "caln")
MID_CODE = 128


def ports(text, subckt):
    """Port names of one subcircuit, in order."""
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise ModelError(f"no subcircuit {subckt} in the netlist")


def instance(name, subckt, pins, nets):
    """An instance line that connects each port by its name."""
    missing = [pin for pin in pins if pin not in nets]
    if missing:
        raise ModelError(f"the deck gives no net to port {missing[0]} of {subckt}")
    return f"{name} {' '.join(nets[pin] for pin in pins)} {subckt}"


def controls(closed, code=MID_CODE):
    """capdac's switch controls with the named pairs closed, and a trim code.

    Without a code, each control and trim pin is its own net, driven by the
    deck between its runs.
    """
    nets = {}
    for name in SWITCHES:
        if code is None:
            nets[name], nets[f"{name}b"] = name, f"{name}b"
        else:
            nets[name], nets[f"{name}b"] = ("on", "off") if name in closed else ("off", "on")
    for bit in range(8):
        nets[f"trim{bit}"] = f"trim{bit}" if code is None else ("on" if code >> bit & 1 else "off")
    return nets


BRIDGE_NET = re.compile(r"^x\w+_bridge$", re.IGNORECASE)


def bridges(text):
    """Bridge nodes of capdac's trim arrays, as paths below a capdac instance.

    They float in amplify, and with no DC path the operating point falls
    back to a transient one on every run. The stage resets them to vcm in
    ph1e.
    """
    found, flat, inside = [], set(), False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "capdac"
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside and words[-1:] and words[-1].lower() == "trim_array":
            found.append(f"{words[0].lower()}.bridge")
        elif inside:
            # an extraction is flat, and names the node after its schematic path
            flat.update(word.lower() for word in words[1:] if BRIDGE_NET.match(word))
    return found or sorted(flat)


def flat_paths(text, paths):
    """A deck's paths to the bridge nodes, as the netlist names them.

    signoff writes a drawn block's inner nets in the decks that it runs as
    the extraction names them (x1.n becomes x1_n), and a deck composed here
    must do the same, or its resistor would hold a new node of its own.
    """
    for path in paths:
        if "." not in path:
            text = text.replace("." + path.replace("_", ".", 1), "." + path)
    return text


def capdac_copy(name, wiring, pins, switched, references, vcmi, sums, outputs, vbn, cmfb):
    """A capdac instance, the stage's wire loads on its nets and its bridges held."""
    dac = instance(name, "capdac", pins["capdac"], dict(
        switched, vdd="vdd", vss="0", vinp="vcm", vinn="vcm", vrefp=references[0], vrefn=references[1], vcm="vcm",
        vcmi=vcmi, sump=sums[0], sumn=sums[1], voutp=outputs[0], voutn=outputs[1]))
    loads = wires(wiring, pins["stage_wires"], dict(
        sump=sums[0], sumn=sums[1], voutp=outputs[0], voutn=outputs[1], vcmi=vcmi, vbn=vbn, cmfb=cmfb), switched)
    return [dac, loads, held(name, pins["bridges"])]


def held(name, paths):
    """1 Gohm from each bridge node below instance name to vcm."""
    return "\n".join(f"rbr{name}{number} {name}.{path} vcm 1g" for number, path in enumerate(paths))


def wires(name, pins, nets, switched):
    """The stage's wire loads, with every phase and select on its control net."""
    joined = dict(switched, ph1="off", ph1b="on", vss="0")
    joined.update(nets)
    return instance(name, "stage_wires", pins, joined)


# ------------------------------------------------------------------------------
# Parameter decks
# ------------------------------------------------------------------------------
SUPPLIES = """\
vdd     vdd   0  {vdd}
vvcm    vcm   0  0.55
iref    vdd   iref 20u
ven     en    0  {vdd}
von     on    0  {vdd}
voff    off   0  0
"""


def switch_sources():
    """capdac's switch states and trim code, each set between the runs."""
    lines = ["* switch states and trim code, set between the runs"]
    for name in SWITCHES:
        lines.append(f"vs{name:<6} s{name} 0 dc 0")
        lines.append(f"b{name:<7} {name} 0 v = v(vdd) * v(s{name})")
        lines.append(f"b{name}b {name}b 0 v = v(vdd) * (1 - v(s{name}))")
    for bit in range(8):
        lines.append(f"vstrim{bit} strim{bit} 0 dc 0")
        lines.append(f"btrim{bit}  trim{bit} 0 v = v(vdd) * v(strim{bit})")
    return lines


def caps_core_deck(pins):
    """The summing node's whole capacitance on the core, in amplify at code 0,
    and the level of vcmi."""
    switched = controls((), code=None)
    lines = [SUPPLIES] + switch_sources()
    lines.append("""
* summing nodes on the core, outputs shorted so that the OTA holds its
* operating point
xcore   vdd 0 iref en vcm kp kn kon kop kcmi kbn kcmfb kcmfb on off core
vkrp    krp 0 0.75
vkrn    krn 0 0.35""")
    lines += capdac_copy("xcapk", "xwirek", pins, switched, ("krp", "krn"), "kcmi", ("kp", "kn"), ("vcm", "vcm"),
                         "kbn", "kcmfb")
    lines.append("""rdckp   kp kcmi 1g noisy=0
rdckn   kn kcmi 1g noisy=0
ikp     0 kp dc 0 ac 1
ikn     0 kn dc 0 ac -1

.control
let omega = 2 * pi * 1e6
alter vsph2 dc = 1
alter vsselp dc = 1
op
let vcmi_level = v(kcmi)
echo "vcmi_level = $&vcmi_level"
ac lin 1 1meg 1meg
let c_total = 2 / (omega * abs(v(kp) - v(kn)))
echo "c_total = $&c_total"
.endc
""")
    return "\n".join(lines)


def caps_pins_deck(pins, vcmi_level):
    """What reaches the summing nodes from each of capdac's pins.

    The summing nodes are held at the level of vcmi, each through a 0 V
    source that reads its current, and the current from the references (Cs,
    and each trim bit in turn) and from the outputs (Cf and the coupling in
    amplify) is read there. The trim capacitors stay connected whatever the
    code, so one run for each bit gives its weight. No core is needed, so
    each operating point is quick.
    """
    switched = controls((), code=None)
    lines = [SUPPLIES] + switch_sources()
    lines.append(f"""
vhcmi   hcmi 0 {vcmi_level:.6g}
vhp     hcmi hp 0
vhn     hcmi hn 0
vhrp    hrp  0 dc 0.75 ac 0.5
vhrn    hrn  0 dc 0.35 ac -0.5
vhop    hop  0 dc 0.55 ac 0
vhon    hon  0 dc 0.55 ac 0""")
    lines += capdac_copy("xcaph", "xwireh", pins, switched, ("hrp", "hrn"), "hcmi", ("hp", "hn"), ("hop", "hon"),
                         "vcm", "vcm")

    lines.append("""
.control
let omega = 2 * pi * 1e6

* amplify with d = +1, trim code 0
alter vsph2 dc = 1
alter vsselp dc = 1
""" + held_current("y_code0"))
    for bit in range(8):
        lines.append(f"alter vstrim{bit} dc = 1\n" + held_current(f"y_bit{bit}") + f"alter vstrim{bit} dc = 0\n")
    lines.append("""* outputs in amplify: Cf and the coupling
alter @vhrp[acmag] = 0
alter @vhrn[acmag] = 0
alter @vhop[acmag] = 0.5
alter @vhon[acmag] = -0.5
""" + held_current("y_output") + """
* Cf alone, on the references as calibration samples them
alter vsph2 dc = 0
alter vsselp dc = 0
alter vscalz dc = 1
alter vscalp dc = 1
alter @vhop[acmag] = 0
alter @vhon[acmag] = 0
alter @vhrp[acmag] = 0.5
alter @vhrn[acmag] = -0.5
""" + held_current("y_feedback") + ".endc\n")
    return "\n".join(lines)


def held_current(name):
    """One AC run and the capacitance that the held summing nodes read."""
    return f"""ac lin 1 1meg 1meg
let {name} = abs(i(vhp) - i(vhn)) / omega
echo "{name} = $&{name}"
"""


CAPS_FIGURES = ["c_total", "y_code0", "y_output", "y_feedback"] + [f"y_bit{bit}" for bit in range(8)]


def capacitances(found):
    """The model's capacitances from the figures of the caps deck."""
    c_total, code0, output, feedback, *bits = decks.need(found, CAPS_FIGURES, "caps")
    values = {"c_s": code0, "c_f": feedback, "c_couple": output - feedback}
    values.update({f"c_trim{bit}": weight - code0 for bit, weight in enumerate(bits)})
    values["c_sum"] = c_total - values["c_s"] - values["c_f"] - values["c_couple"]
    return values


def amplify_loop(pins, inputs, sums, references, select):
    """The core in amplify on capdac, with the stage's wiring, loads and DC levels.

    1 Gohm resistors from each output and from 2 vcmi - vcm set the summing
    nodes' DC level at vcmi with the outputs at vcm, so that the OTA's own
    offset cannot rail it. The preamp is off, as it is in amplify outside
    calibration.
    """
    switched = controls(("ph2", select))
    dac, wiring, bridges = capdac_copy("xcapdac", "xwires", pins, switched, references, "vcmi", sums,
                                       ("outp", "outn"), "vbn", "cmfb")
    return f"""xcore   vdd 0 iref en vcm {inputs[0]} {inputs[1]} outn outp vcmi vbn cmfb cmfb off on core
{dac}
{wiring}
xload   vdd 0 outp outn vcm off on on off next_stage
xpre    vdd 0 outp outn prp prn vbn off preamp
xzero   vdd 0 prp prn vcm vcm 0 zq zqb strongarm
edc     sumdc 0 vol='2*v(vcmi) - v(vcm)'
rdcp    {sums[0]} sumdc 1g
rdcn    {sums[1]} sumdc 1g
rfbp    outp {sums[0]} 1g
rfbn    outn {sums[1]} 1g
{bridges}"""


def loop_deck(pins):
    """Amplify loop gain with d = 0, opened at the OTA inputs."""
    return f"""{SUPPLIES}
* The inductors close the loop at DC and open it for AC, and the 1 Gohm
* resistors are far above the capacitors' impedance above 10 kHz.
{amplify_loop(pins, ("ia", "ib"), ("sa", "sb"), ("vcm", "vcm"), "selz")}
lbra    sa ia 1g
lbrb    sb ib 1g
cinja   ia inja 1
cinjb   ib injb 1
vinja   inja 0 dc 0 ac 0.5
vinjb   injb 0 dc 0 ac -0.5
.nodeset v(outp)=0.55 v(outn)=0.55 v(sa)=0.54 v(sb)=0.54 v(ia)=0.54 v(ib)=0.54

.control
ac dec 40 1e4 3e9
let loop = -(v(sa) - v(sb)) / (v(ia) - v(ib))
let magnitude = db(loop)
let phase = cph(loop) * 180 / pi
let margin = 180 + phase - 360 * ceil(phase / 360)
meas ac unity when magnitude=0
meas ac pm find margin when magnitude=0
meas ac loop_dc find magnitude at=1e4
let tau_ns = 1e9 / (2 * pi * unity)
echo "tau_ns = $&tau_ns"
echo "pm_deg = $&pm"
echo "loop_dc_db = $&loop_dc"
.endc
"""


def step_deck(pins):
    """The slope of a full-scale step of the closed amplify loop.

    Where the step settles linearly, its steepest slope is below the slew
    rate, and the model then never slews, as the transistors do not.
    """
    return f"""{SUPPLIES}
* d = +1, with the references stepping by -+Vref/2 from vcm at 5 ns, which
* moves the residue by about Vref. The 1 Gohm resistors are open over the
* 30 ns of the run.
{amplify_loop(pins, ("sp", "sn"), ("sp", "sn"), ("dacp", "dacn"), "selp")}
vdacp   dacps 0 pwl(0 0.55 5n 0.55 5.2n 0.75)
vdacn   dacns 0 pwl(0 0.55 5n 0.55 5.2n 0.35)
rdacp   dacps dacp 50
rdacn   dacns dacn 50
.nodeset v(outp)=0.55 v(outn)=0.55
.save v(outp) v(outn)

.control
tran 50p 30n
let out = v(outp) - v(outn)
let slope = abs(deriv(out)) / 1e9
meas tran slew max slope from=5n to=25n
echo "slew = $&slew"
.endc
"""


def ota_table(folder):
    """Output against input of the OTA sweep that the ota bench writes."""
    path = Path(folder) / "ota_sweep.dat"
    if not path.is_file():
        raise ModelError(f"{path}: the ota bench wrote no sweep")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise ModelError(f"{path}: too few points")
    out, needed = data[:, 1], data[:, 2]
    order = np.argsort(out)
    out, needed = out[order], needed[order]
    keep = np.concatenate([[True], np.diff(out) > 1e-6])
    return out[keep], needed[keep]


def parameters(folder, header, netlist, noise=True):
    """Every parameter of the model at this corner, from block simulations."""
    folder = Path(folder)
    stage = decks.body(ROOT / "spice/stage.spice", netlist)
    cells = Path(netlist).read_text()
    pins = {"capdac": ports(cells, "capdac"), "stage_wires": ports(stage, "stage_wires"), "bridges": bridges(cells)}
    next_stage = decks.body(ROOT / "benches/next_stage.spice", netlist)
    values = {}

    text = decks.compose("model summing node", header, netlist, stage + caps_core_deck(pins))
    found = decks.run(text, folder / "caps_core", "caps")
    vcmi_level, = decks.need(found, ["vcmi_level"], "caps")
    text = decks.compose("model capacitances", header, netlist, stage + caps_pins_deck(pins, vcmi_level))
    pins_found = decks.run(text, folder / "caps", "caps")
    values.update(capacitances({**found, **pins_found}))

    text = decks.compose("model amplify loop", header, netlist, stage + next_stage + loop_deck(pins))
    found = decks.run(text, folder / "loop", "loop")
    values["tau_ns"], = decks.need(found, ["tau_ns"], "loop")
    loop = {name: found.get(name) for name in ("pm_deg", "loop_dc_db")}

    text = decks.compose("model step", header, netlist, stage + next_stage + step_deck(pins))
    found = decks.run(text, folder / "step", "step")
    values["slew"], = decks.need(found, ["slew"], "step")

    # What the stage still owes 42 ns into amplify, beyond the closed-loop
    # pole, comes from its own full-scale step (d = +1), because the boost
    # loops' doublets depend on where amplify starts from. At ss_cold it was
    # about the same for residues of 0.39 and -0.10 V with d = +1 and small
    # with d = 0, so the model scales it with the DAC step.
    text = decks.compose("model settling", header, netlist, decks.body(ROOT / "benches/settling.sp", netlist))
    found = decks.run(text, folder / "settling", "settling")
    late, final, latch, held, pol0, pol1 = decks.need(
        found, ["residue_42ns", "residue_final", "latch_ns", "residue_latch", "residue_cal_pol0", "residue_cal_pol1"],
        "settling")
    values["remainder"] = late - final
    values["t_latch"] = latch
    values["remainder_latch"] = held - final
    loop.update(settling_final_v=final, residue_cal_pol0_uv=pol0 * 1e6, residue_cal_pol1_uv=pol1 * 1e6)

    # The zero comparison's error at the corner, from its own block bench:
    # the residue that it reads as zero after each polarity's output jump.
    zero = decks.body(ROOT / "benches/blocks/zero.sp", netlist)
    default = ".param residue_tau = 4.95n"
    if default not in zero:
        raise ModelError(f"benches/blocks/zero.sp: no line '{default}' to set the corner's time constant")
    zero = zero.replace(default, f".param residue_tau = {values['tau_ns']:.4g}n")
    text = decks.compose("model zero comparison", header, netlist, zero)
    found = decks.run(text, folder / "zero", "zero")
    pol0, pol1 = decks.need(found, ["zero_error_pol0_uv", "zero_error_pol1_uv"], "zero")
    if max(abs(pol0), abs(pol1)) >= 1000:
        raise ModelError("zero: a bisection did not bracket the flip, so the comparison error is unknown")
    values["threshold_pol0"] = pol0 * 1e-6
    values["threshold_pol1"] = pol1 * 1e-6

    text = decks.compose("model OTA", header, netlist, decks.body(ROOT / "benches/ota.sp", netlist))
    found = decks.run(text, folder / "ota", "ota")
    decks.need(found, ["dc_gain_db"], "ota")
    out, needed = ota_table(folder / "ota")
    values["ota_gain"] = 10 ** (found["dc_gain_db"] / 20)

    if noise:
        body = decks.body(ROOT / "benches/noise.sp", netlist)
        text = decks.compose("model noise", header, netlist, flat_paths(body, pins["bridges"]))
        found = decks.run(text, folder / "noise", "noise")
        ktc, amplify, output, preamp, latch = decks.need(
            found, ["ktc_uv", "amplify_uv", "amplify_output_uv", "preamp_uv", "latch_uv"], "noise")
        values["noise_sample"] = ktc * 1e-6
        values["noise_amplify"] = amplify * 1e-6
        values["noise_output"] = output * 1e-6
        values["noise_latch"] = math.hypot(preamp, latch) * 1e-6
    return values, (out, needed), loop


def match_calibration(folder, values, table, loop):
    """The calibration residue that the charge balance leaves out.

    In calibration the summing-node reset switch leaves a charge whose
    share depends on how the reference switches hold the bottom plates, so
    it reverses with pol. The stage's settling deck gives the residue at
    code 128 in each polarity, as the search's first trials see it; the
    part that reverses with pol, less the noiseless model's own, is added to
    the model's calibration residue. The part common to both polarities is
    an offset, which the two passes cancel.
    """
    values["residue_cal"] = 0.0
    params = Path(folder) / "stage_bare.params"
    write_parameters(params, values, table)
    lines = simulate(folder, params, ["+mode=wakes", "+wakes=1", "+count=1", f"+seed={FIRST_SEED}", "+noise=0",
                                      "+trials=1"], "bare.log")
    try:
        trials = nulls.model_trials(lines)
    except residue.ResidueError as error:
        raise ModelError(f"model: {error}") from None
    first = {}
    for pol, code, value in trials:
        if code == 128:
            first.setdefault(pol, value)
    if set(first) != {0, 1}:
        raise ModelError("the model's search tried code 128 in only one pass")
    measured = (loop["residue_cal_pol0_uv"] - loop["residue_cal_pol1_uv"]) / 2 * 1e-6
    values["residue_cal"] = measured - (first[0] - first[1]) / 2


def write_parameters(path, values, table):
    out, needed = table
    lines = [f"{name} {value:.12g}" for name, value in values.items()]
    lines += [f"ota_point {x:.9g} {y:.9g}" for x, y in zip(out, needed)]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def simulate(folder, params, arguments, log="model.log"):
    """Compiles the model with Icarus and runs it; returns its output lines."""
    folder = Path(folder)
    image = folder / "stage_bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}"] + arguments,
                            cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output or "end" not in result.stdout.split():
        raise ModelError(f"model run failed, see {folder / log}")
    return result.stdout.splitlines()


def wake_results(lines, wakes):
    """Code and fitted gain error (%) of each wake."""
    codes, fits = {}, {}
    for line in lines:
        words = line.split()
        if words[:1] == ["wake"] and len(words) >= 4:
            codes[int(words[1])] = int(words[3])
        elif words[:1] == ["fit"] and len(words) == 5:
            fits.setdefault(int(words[1]), []).append((float(words[2]), float(words[3]), int(words[4])))
    errors = []
    for number in range(wakes):
        points = fits.get(number, [])
        if number not in codes or len(points) != FIT_POINTS:
            raise ModelError(f"wake {number}: {len(points)} fit points, {FIT_POINTS} expected")
        vin, vres, decision = (np.array(column) for column in zip(*points))
        gain, _, _ = residue.gain_fit(vin, vres, decision)
        errors.append(100 * (gain / 2 - 1))
    return [codes[number] for number in range(wakes)], np.array(errors)


def pass_codes(lines, wakes):
    """Pass-0 and pass-1 codes of each wake."""
    found = {}
    for line in lines:
        words = line.split()
        if words[:1] == ["wake"] and len(words) == 10 and words[6] == "pass0" and words[8] == "pass1":
            found[int(words[1])] = (int(words[7]), int(words[9]))
    missing = [number for number in range(wakes) if number not in found]
    if missing:
        raise ModelError(f"wake {missing[0]}: no pass codes")
    return [found[number] for number in range(wakes)]


def three_sigma(errors):
    """abs(mean) + 3 sigma, so that errors of either sign count."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ModelError("the statistic needs at least two finite errors")
    return abs(errors.mean()) + 3 * errors.std(ddof=1)


def sndr(samples, cycles):
    """SNDR (dB) of a coherently sampled sine: its bin against all others but DC."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 16 or not np.all(np.isfinite(samples)):
        raise ModelError("the spectrum needs at least 16 finite samples")
    if not 0 < cycles < samples.size // 2:
        raise ModelError(f"{cycles} cycles do not fit {samples.size} samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 1e-12 * power.sum():
        raise ModelError(f"no signal in bin {cycles}")
    if rest <= 0:
        raise ModelError("no noise or distortion at all in the spectrum")
    return 10 * math.log10(signal / rest)


def sine_samples(lines):
    values = {}
    for line in lines:
        words = line.split()
        if words[:1] == ["sample"] and len(words) == 3:
            values[int(words[1])] = float(words[2])
    return np.array([values[key] for key in sorted(values)])


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def bench(arguments):
    """The model bench: 200 wakes with noise, and the converter's SNDR.

    The zero comparison's error is known at the corner but not on a part,
    so the wakes run once with it as measured and once with its sign
    reversed, and the worse statistic stands.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    header, netlist = decks.corner_files()
    values, table, loop = parameters(folder, header, netlist, noise=True)
    match_calibration(folder, values, table, loop)

    statistics = []
    for name, sign in (("measured", 1), ("reversed", -1)):
        signed = dict(values)
        for key in ("threshold_pol0", "threshold_pol1"):
            signed[key] = sign * values[key]
        params = folder / f"stage_{name}.params"
        write_parameters(params, signed, table)
        lines = simulate(folder, params, ["+mode=wakes", f"+wakes={arguments.wakes}", f"+count={COUNT}",
                                          f"+seed={FIRST_SEED}", "+noise=1"], f"wakes_{name}.log")
        codes, errors = wake_results(lines, arguments.wakes)
        passes = pass_codes(lines, arguments.wakes)
        print(f"gain_error_mean_{name}_pct = {errors.mean():.6g}")
        print(f"gain_error_sigma_{name}_pct = {errors.std(ddof=1):.6g}")
        print(f"gain_error_3sigma_{name}_pct = {three_sigma(errors):.6g}")
        print(f"code_min_{name} = {min(codes)}")
        print(f"code_max_{name} = {max(codes)}")
        for number in (0, 1):
            print(f"pass{number}_min_{name} = {min(pair[number] for pair in passes)}")
            print(f"pass{number}_max_{name} = {max(pair[number] for pair in passes)}")
        statistics.append(three_sigma(errors))

    params = folder / "stage_measured.params"
    lines = simulate(folder, params, ["+mode=sine", f"+count={COUNT}", f"+seed={FIRST_SEED}", "+noise=1",
                                      f"+samples={SAMPLES}", f"+cycles={CYCLES}", f"+amplitude={AMPLITUDE}"],
                     "sine.log")
    converted = sine_samples(lines)
    if converted.size != SAMPLES:
        raise ModelError(f"{converted.size} converted samples, {SAMPLES} expected")

    print(f"gain_error_3sigma_pct = {max(statistics):.6g}")
    print(f"sndr_db = {sndr(converted, CYCLES):.6g}")
    report(values, loop)
    return 0


def gap(arguments):
    """The calibration bench's transistor gain error against the noiseless model."""
    try:
        measured = residue.measure(arguments.file, after_done=True, start=arguments.start_ns * 1e-9,
                                   points=arguments.points)
    except residue.ResidueError as error:
        raise ModelError(str(error)) from None
    print(f"residue_error_mv = {measured.residue_error_mv:.6g}")
    print(f"gain_error_pct = {measured.gain_error_pct:.6g}")
    print(f"points = {measured.points}")

    # The model and null rows are judged at the corners. A mismatch sample's
    # model would need the sample's capacitors, which the netlist does not
    # give. Its comparison offset can also hold a whole pass of trials on one
    # side of the residue's zero, where no two trials bracket the null.
    header, netlist = decks.corner_files()
    if "_mismatch" in header:
        print("nulls and model gap not run: mismatch sample, and null_gap and model_agreement "
              "are judged at the corners only")
        return 0

    try:
        transistors = nulls.null(nulls.transistor_trials(arguments.trials))
    except residue.ResidueError as error:
        raise ModelError(str(error)) from None
    print(f"null_pol0_code = {transistors.pol0:.4f}")
    print(f"null_pol1_code = {transistors.pol1:.4f}")
    print(f"null_code = {transistors.code:.4f}")

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "model"
    values, table, loop = parameters(folder, header, netlist, noise=False)
    match_calibration(folder, values, table, loop)
    params = folder / "stage.params"
    write_parameters(params, values, table)
    lines = simulate(folder, params, ["+mode=wakes", "+wakes=1", "+count=1", f"+seed={FIRST_SEED}", "+noise=0",
                                      "+trials=1"], "noiseless.log")
    codes, errors = wake_results(lines, 1)
    try:
        model_null = nulls.null(nulls.model_trials(lines))
    except residue.ResidueError as error:
        raise ModelError(f"model: {error}") from None

    print(f"model_gain_error_pct = {errors[0]:.6g}")
    print(f"model_code = {codes[0]}")
    print(f"model_gap_pct = {abs(errors[0] - measured.gain_error_pct):.6g}")
    print(f"model_null_pol0_code = {model_null.pol0:.4f}")
    print(f"model_null_pol1_code = {model_null.pol1:.4f}")
    print(f"model_null_code = {model_null.code:.4f}")
    print(f"null_gap_codes = {abs(model_null.code - transistors.code):.4f}")
    report(values, loop)
    return 0


def report(values, loop):
    """The parameters that the model took, for the datasheet."""
    for name in ("c_s", "c_f", "c_sum", "c_couple", "c_trim0", "c_trim7"):
        print(f"param_{name}_ff = {values[name] * 1e15:.6g}")
    print(f"param_c_trim_ff = {sum(values[f'c_trim{bit}'] for bit in range(8)) * 1e15:.6g}")
    print(f"param_ota_gain_db = {20 * math.log10(values['ota_gain']):.6g}")
    print(f"param_tau_ns = {values['tau_ns']:.6g}")
    print(f"param_slew_v_per_ns = {values['slew']:.6g}")
    print(f"param_remainder_mv = {values['remainder'] * 1e3:.6g}")
    print(f"param_t_latch_ns = {values['t_latch']:.6g}")
    print(f"param_remainder_latch_mv = {values['remainder_latch'] * 1e3:.6g}")
    print(f"param_residue_cal_uv = {values['residue_cal'] * 1e6:.6g}")
    for name in ("threshold_pol0", "threshold_pol1"):
        print(f"param_{name}_uv = {values[name] * 1e6:.6g}")
    for name in ("noise_sample", "noise_amplify", "noise_output", "noise_latch"):
        if name in values:
            print(f"param_{name}_uv = {values[name] * 1e6:.6g}")
    for name, value in loop.items():
        if value is not None:
            print(f"loop_{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reufold.model", description="Stage model runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    run_bench = commands.add_parser("bench", help="200 wakes with noise and the SNDR, at the corner of the run")
    run_bench.add_argument("--wakes", type=int, default=WAKES)
    run_gap = commands.add_parser("gap", help="calibration residues against the noiseless model")
    run_gap.add_argument("file")
    run_gap.add_argument("--start-ns", type=float, required=True)
    run_gap.add_argument("--points", type=int, required=True)
    run_gap.add_argument("--trials", required=True, help="the search trials that the calibration deck wrote")
    arguments = parser.parse_args(argv)
    try:
        return bench(arguments) if arguments.command == "bench" else gap(arguments)
    except (ModelError, decks.DeckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
