# ------------------------------------------------------------------------------
# parallel.py   extracted netlist with parallel fingers merged
# ------------------------------------------------------------------------------

import re
import sys
from collections import Counter
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MIM_MODELS = {"cap_cmim"}
JUNCTIONS = ("ad", "pd", "as", "ps")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class ParallelError(RuntimeError):
    """A netlist line that the merge cannot read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ParallelError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


class Finger:
    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        self.drain, self.gate, self.source, self.bulk, self.model = words[1:6]
        self.params = {}
        for word in words[6:]:
            if "=" not in word:
                raise ParallelError(f"{self.name}: no name=value in '{word}'")
            key, text = word.split("=", 1)
            self.params[key.lower()] = text
        for key in ("m", "ng", "nf"):
            if key in self.params and value(self.params[key]) != 1:
                raise ParallelError(f"{self.name}: {key}={self.params[key]}, and the merge takes single fingers only")
        if any(key not in self.params for key in JUNCTIONS + ("w", "l")):
            raise ParallelError(f"{self.name}: needs w, l, ad, as, pd and ps")

    def shorted(self):
        return self.drain == self.gate == self.source == self.bulk

    def defaulted(self):
        # The kit's subcircuit recomputes all four junction sizes from w when
        # as is zero, so such a finger keeps its own line.
        return value(self.params["as"]) <= 1e-50

    def key(self):
        others = tuple(sorted((k, v) for k, v in self.params.items() if k not in JUNCTIONS))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), others)


def merged_line(fingers):
    first = fingers[0]
    if len(fingers) == 1:
        return first.line
    area, perimeter = Counter(), Counter()
    for finger in fingers:
        area[finger.drain] += value(finger.params["ad"])
        perimeter[finger.drain] += value(finger.params["pd"])
        area[finger.source] += value(finger.params["as"])
        perimeter[finger.source] += value(finger.params["ps"])
    count = len(fingers)
    drain, source = first.drain, first.source
    if drain == source:
        sizes = {"ad": area[drain] / 2, "pd": perimeter[drain] / 2,
                 "as": area[drain] / 2, "ps": perimeter[drain] / 2}
    else:
        sizes = {"ad": area[drain], "pd": perimeter[drain], "as": area[source], "ps": perimeter[source]}
    words = [first.name, drain, first.gate, source, first.bulk, first.model]
    words += [f"{key}={sizes[key] / count:.6g}" for key in JUNCTIONS]
    words += [f"{key}={text}" for key, text in first.params.items() if key not in JUNCTIONS]
    words.append(f"m={count}")
    return " ".join(words)


class Plate:
    def __init__(self, line):
        words = line.split()
        self.name, self.top, self.bottom, self.model = words[:4]
        self.params = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if set(self.params) != {"w", "l"}:
            raise ParallelError(f"{self.name}: a MIM plate needs w and l alone")
        self.line = line

    def key(self):
        return (self.model, self.top, self.bottom)


def merged_plate(plates):
    """One plate with the units' summed area and perimeter.

    cap_cmim ignores m, and its capacitance and mismatch follow area and
    perimeter, so the plate whose sides share that sum and product stands
    for the array.
    """
    first = plates[0]
    if len(plates) == 1:
        return first.line
    area = sum(value(plate.params["w"]) * value(plate.params["l"]) for plate in plates)
    half = sum(value(plate.params["w"]) + value(plate.params["l"]) for plate in plates)
    root = (half * half - 4 * area) ** 0.5
    width, length = (half + root) / 2, (half - root) / 2
    return f"{first.name} {first.top} {first.bottom} {first.model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u"


def merge(text):
    """Merged netlist text and counts (fingers read, devices written, dropped)."""
    lines = text.replace("\n+", " ").splitlines()
    out = []
    groups = {}
    read = dropped = 0

    def collect(device):
        key = device.key()
        if key not in groups:
            groups[key] = []
            out.append(groups[key])
        groups[key].append(device)

    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 3 and words[3] in MIM_MODELS:
            plate = Plate(line)
            if plate.top == plate.bottom:
                continue
            collect(plate)
            continue
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            finger = Finger(line)
            finger.line = line
            read += 1
            if finger.shorted():
                dropped += 1
                continue
            if finger.defaulted():
                out.append([finger])
                continue
            collect(finger)
            continue
        if words and words[0].lower() == ".ends":
            groups = {}
        out.append(line)
    written = [entry if isinstance(entry, str) else
               merged_plate(entry) if isinstance(entry[0], Plate) else merged_line(entry) for entry in out]
    devices = sum(isinstance(entry, list) and isinstance(entry[0], Finger) for entry in out)
    return "\n".join(written) + "\n", (read, devices, dropped)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m reufold.parallel EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, (read, devices, dropped) = merge(source.read_text())
    except (ParallelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    header = (f"* {source.name} with parallel fingers and MIM units merged by reufold/parallel.py (generated)\n"
              f"* {read} transistors read, {devices} written, {dropped} shorted dummies dropped\n")
    target.write_text(header + text)
    print(f"{target}: {read} transistors read, {devices} written, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
