"""Coupling of each DAC bit line to the bias lines, summed from the extracted array's capacitors."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "dac_array"
BITS = 5
BIAS = ("VBP", "VBPC")
DEFAULT = Path("build") / "extracted" / f"{CELL}.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnuma])?f?$")


class CouplingError(RuntimeError):
    pass


def farads(text):
    match = VALUE.match(text.lower())
    if not match:
        raise CouplingError(f"'{text}' is not a capacitance")
    return float(match[1]) * (1e6 if match[2] == "meg" else SCALE.get(match[2], 1.0))


def cell_lines(text, cell=CELL):
    """The lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    body, inside = [], False
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            body.append(line)
        elif inside and words[0] == ".ends":
            return body
        elif inside:
            body.append(line)
    raise CouplingError(f"the netlist holds no subcircuit {cell}" + " that ends" * inside)


def couplings(lines):
    """{(net, net): farads} over every capacitor of the subcircuit, with each pair in sorted order."""
    nets = set(lines[0].lower().split()[2:])
    pairs = defaultdict(float)
    for line in lines[1:]:
        words = line.lower().split()
        if words[0][0] == "c":
            if len(words) < 4:
                raise CouplingError(f"the capacitor line '{line}' is cut short")
            first, second = sorted(words[1:3])
            pairs[first, second] += farads(words[3])
            nets.update(words[1:3])
        elif words[0][0] != ".":
            nets.update([word for word in words[1:] if "=" not in word][:-1])
    if not pairs:
        raise CouplingError(f"the subcircuit {CELL} has no capacitors, so it is not an extraction")
    return nets, pairs


def table(text):
    """[(bit, {bias: (C to D, C to DB)})] in farads."""
    nets, pairs = couplings(cell_lines(text))
    wanted = [f"{kind}{bit}" for bit in range(BITS) for kind in ("D", "DB")] + list(BIAS)
    if missing := [name for name in wanted if name.lower() not in nets]:
        raise CouplingError(f"the subcircuit {CELL} has no net {', '.join(missing)}")

    def between(one, other):
        return pairs.get(tuple(sorted((one.lower(), other.lower()))), 0.0)

    return [(bit, {bias: (between(f"D{bit}", bias), between(f"DB{bit}", bias)) for bias in BIAS}) for bit in range(BITS)]


def report(rows):
    heading = ["bit"] + [f"{name}-{bias}" for bias in BIAS for name in ("D", "DB", "diff")]
    lines = [" ".join(f"{word:>9}" for word in heading) + "  (fF)"]
    worst = 0.0
    for bit, values in rows:
        cells = [f"{bit:>9}"]
        for bias in BIAS:
            to_d, to_db = (value * 1e15 for value in values[bias])
            cells += [f"{to_d:9.4f}", f"{to_db:9.4f}", f"{to_d - to_db:+9.4f}"]
            worst = max(worst, abs(to_d - to_db))
        lines.append(" ".join(cells))
    lines.append(f"bitline_coupling_ff = {worst:.4f}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else os.environ.get("SIGNOFF_NETLIST") or DEFAULT)
    try:
        text = path.read_text()
        print(report(table(text)))
    except (OSError, CouplingError) as error:
        print(f"coupling: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
