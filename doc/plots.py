# ------------------------------------------------------------------------------
# plots.py   datasheet curves from a sign-off run
# ------------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from reufold import model, residue  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange",
           "ff_cold": "tab:cyan", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)


class PlotError(RuntimeError):
    """A run folder without what a plot needs."""


def table(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise PlotError(f"{path}: no rows")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def run_file(spec, bench, corner, name):
    path = spec / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path


def finish(figure, axes, path, title):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def residue_transfer(spec, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        columns = residue.read_wrdata(run_file(spec, "ramp", corner, "ramp.dat"))
        vin, vres, decision = residue.sample(columns, start=1000e-9)
        upper.plot(vin, vres, ".-", color=COLOURS[corner], label=corner, markersize=3, linewidth=0.6)
        error = vres - (2 * vin - decision * residue.VREF)
        lower.plot(vin, 1e3 * error, ".-", color=COLOURS[corner], label=corner, markersize=3, linewidth=0.6)
    upper.set_ylabel("residue (V)")
    lower.set_ylabel("residue - (2 vin - d Vref) (mV)")
    lower.set_xlabel("input vin (V, differential)")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=7)
    upper.set_title("Residue transfer, trim at mid-code (ramp bench)", fontsize=10)
    finish(figure, lower, out / "residue.png", "")


def ota_gain(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run_file(spec, "ota", corner, "ota_sweep.dat"))
        vod, vid = data["vod"], data["vid"]
        gain = np.abs(np.gradient(vod) / np.gradient(vid))
        inside = np.abs(vod) <= 0.4
        axes.plot(vod[inside], 20 * np.log10(gain[inside]), color=COLOURS[corner], label=corner, linewidth=0.8)
    axes.axhline(66, color="grey", linestyle="--", linewidth=0.8, label="66 dB row")
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("DC gain (dB)")
    finish(figure, axes, out / "ota_gain.png", "OTA DC gain over the output swing, extracted core (ota bench)")


def settling(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run_file(spec, "settling", corner, "settling.dat"))
        since, vres = data["since_ns"], data["vres"]
        final = np.interp(150.0, since, vres)
        keep = (since > 0) & (since < 60)
        axes.semilogy(since[keep], 1e3 * np.abs(vres[keep] - final) + 1e-4, color=COLOURS[corner],
                      label=corner, linewidth=0.8)
    axes.axvline(42, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(0.4, color="grey", linestyle="--", linewidth=0.8, label="0.4 mV row")
    axes.set_xlabel("time after ph2 rises (ns)")
    axes.set_ylabel("|residue - final| (mV)")
    finish(figure, axes, out / "settling.png", "Full-scale step, extracted core (settling bench)")


def loop_gain(spec, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        data = table(run_file(spec, "stability", corner, "stability.dat"))
        frequency = data["frequency"]
        magnitude.semilogx(frequency, data["mamp"], color=COLOURS[corner], label=corner, linewidth=0.8)
        phase.semilogx(frequency, data["pamp"], color=COLOURS[corner], label=corner, linewidth=0.8)
    magnitude.set_ylabel("amplify loop gain (dB)")
    phase.set_ylabel("phase margin curve (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7)
    magnitude.set_title("Amplify loop gain, extracted core (stability bench)", fontsize=10)
    finish(figure, phase, out / "loop_gain.png", "")


def noise(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(run_file(spec, "noise", corner, "noise.dat"))
        frequency = data["frequency"]
        total = data["amplify_density"] + data["preamp_density"] + data["latch_density"]
        axes.loglog(frequency, np.sqrt(total) * 1e9, color=COLOURS[corner], label=corner, linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density at the residue (nV/rtHz)")
    finish(figure, axes, out / "noise.png",
           "Comparison noise, .noise estimate weighted by preamp and latch (noise bench)")


def gain_error(spec, out, values):
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(CORNERS))
    transistors = [values.get(("gain_after_cal", corner)) for corner in CORNERS]
    axes.bar(positions - 0.2, transistors, width=0.4, label="transistors, count 1 (calibration bench)")
    for shift, name, colour in ((0.15, "measured", "tab:red"), (0.3, "reversed", "tab:orange")):
        means, spreads = [], []
        for corner in CORNERS:
            lines = run_file(spec, "model", corner, f"wakes_{name}.log").read_text().splitlines()
            wakes = sum(1 for line in lines if line.startswith("wake "))
            _, errors = model.wake_results(lines, wakes)
            means.append(errors.mean())
            spreads.append(3 * errors.std(ddof=1))
        axes.errorbar(positions + shift, means, yerr=spreads, fmt="o", color=colour,
                      label=f"model with noise, 200 wakes at count 64, comparison error {name}, mean and 3 sigma")
    axes.axhline(0.2, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.2, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("gain error after calibration (%)")
    finish(figure, axes, out / "gain_error.png", "Gain error after calibration")


def spectrum(spec, out):
    lines = run_file(spec, "model", "tt", "sine.log").read_text().splitlines()
    samples = model.sine_samples(lines)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * 1.0)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) * 10e6 / samples.size
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency / 1e6, power_db, linewidth=0.6, color="black",
              label=f"SNDR {model.sndr(samples, model.CYCLES):.1f} dB")
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB of the signal bin)")
    finish(figure, axes, out / "spectrum.png", "10-bit pipeline with the stage model in front, tt (model bench)")


def read_values(spec):
    values = {}
    with open(spec / "values.csv") as handle:
        for row in csv.DictReader(handle):
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except ValueError:
                continue
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run's spec folder.")
    parser.add_argument("spec", help="for example build/signoff/reufold/spec")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "plots"))
    arguments = parser.parse_args(argv)
    spec, out = Path(arguments.spec), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        values = read_values(spec)
        residue_transfer(spec, out)
        ota_gain(spec, out)
        settling(spec, out)
        loop_gain(spec, out)
        noise(spec, out)
        gain_error(spec, out, values)
        spectrum(spec, out)
    except (PlotError, residue.ResidueError, model.ModelError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
