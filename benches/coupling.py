import os
import re
import sys

PHASE_LINES = ["c1", "c1b", "c2", "c2b", "i1", "i1b", "i2", "i2b"]
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?f?$")


class CouplingError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise CouplingError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(handle):
    line = None
    for raw in handle:
        raw = raw.rstrip("\n")
        if raw.startswith("+"):
            if line is None:
                raise CouplingError("a continuation line comes first")
            line += " " + raw[1:]
            continue
        if line is not None:
            yield line
        line = raw
    if line is not None:
        yield line


def capacitances(path):
    """Parasitic capacitance between every pair of nets, from the C elements of a netlist."""
    try:
        handle = open(path)
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error}") from error
    pairs = {}
    units = {}
    nets = set()
    with handle:
        for line in logical_lines(handle):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0][0] in "Xx" or fields[0].lower().startswith(".subckt"):
                nets.update(field for field in fields[1:] if "=" not in field)
            if fields[0][0] in "Xx" and any("cap_mim" in field for field in fields):
                key = (fields[1], fields[2])
                units[key] = units.get(key, 0) + 1
            if fields[0][0] not in "Cc":
                continue
            if len(fields) < 4:
                raise CouplingError(f"a capacitor line has too few fields: {line!r}")
            first, second = fields[1], fields[2]
            nets.update((first, second))
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value_of(fields[3])
    if not pairs:
        raise CouplingError(f"{path} holds no capacitor")
    return pairs, units, nets


def between(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def couplings(pairs, units, nets):
    """Largest phase-line imbalance between vgp and vgn, and the feedback plate's coupling to vg
    beyond what a matched input unit carries, since that part scales Cin and Cfb alike."""
    needed = PHASE_LINES + ["vgp", "vgn", "fp", "fn", "ap", "an"]
    missing = [net for net in needed if net not in nets]
    if missing:
        raise CouplingError(f"the netlist has no net {', '.join(missing)}")
    imbalance = max(abs(between(pairs, line, "vgp") - between(pairs, line, "vgn")) for line in PHASE_LINES)
    excess = []
    for top, feedback, source in (("vgp", "fp", "ap"), ("vgn", "fn", "an")):
        input_units = units.get((top, source), 0)
        feedback_units = units.get((top, feedback), 0)
        if input_units == 0 or feedback_units == 0:
            raise CouplingError(f"the netlist has no MIM unit from {top} to {source} or to {feedback}")
        per_unit = between(pairs, top, source) / input_units
        excess.append(between(pairs, top, feedback) - feedback_units * per_unit)
    return {"phase_imbalance_af": imbalance * 1e18, "fp_vg_ff": abs(max(excess, key=abs)) * 1e15}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        print("coupling.py: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        figures = couplings(*capacitances(path))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
