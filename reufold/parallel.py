# ------------------------------------------------------------------------------
# parallel.py   extracted netlist with parallel fingers merged
# ------------------------------------------------------------------------------

import re
import sys
from collections import Counter
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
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


def merge(text):
    """Merged netlist text and counts (fingers read, devices written, dropped)."""
    lines = text.replace("\n+", " ").splitlines()
    out = []
    groups = {}
    read = dropped = 0
    for line in lines:
        words = line.split()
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
            key = finger.key()
            if key not in groups:
                groups[key] = [finger]
                out.append(groups[key])
            else:
                groups[key].append(finger)
            continue
        if words and words[0].lower() == ".ends":
            groups = {}
        out.append(line)
    written = [merged_line(entry) if isinstance(entry, list) else entry for entry in out]
    devices = sum(isinstance(entry, list) for entry in out)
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
    header = (f"* {source.name} with parallel fingers merged by reufold/parallel.py (generated)\n"
              f"* {read} transistors read, {devices} written, {dropped} shorted dummies dropped\n")
    target.write_text(header + text)
    print(f"{target}: {read} transistors read, {devices} written, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
