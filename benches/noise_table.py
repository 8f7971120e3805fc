import math
import os
import re
import sys

MOS_TOTAL = re.compile(r"^onoise\.m\.(?P<path>.+)\.m(?P<model>sky130_\w+)$")
RESISTOR_PART = re.compile(r"_(thermal|1overf)$")


class TableError(Exception):
    pass


# NGSPICE ASCII RAW FILE
def read_raw(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(count)]
        values = lines.index("Values:") + 1
        numbers = []
        for line in lines[values:]:
            fields = line.split()
            if fields:
                numbers.append(float(fields[-1]))
    except (StopIteration, ValueError, IndexError) as error:
        raise TableError(f"{path} is not an ngspice ASCII raw file") from error
    if len(numbers) != count * points:
        raise TableError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    return {name: numbers[i::count] for i, name in enumerate(names)}


# DEVICE NAMES OF AN EXTRACTED SUBCIRCUIT
def extracted_devices(netlist, instance):
    """Maps instance.xN to 'model d=.. g=..' for the devices of the subcircuit that instance holds."""
    cell = instance.lstrip("x")
    devices = {}
    inside = False
    try:
        handle = open(netlist)
    except OSError as error:
        raise TableError(f"cannot read {netlist}: {error}") from error
    with handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = fields[1].lower() == cell
            elif fields[0].lower().startswith(".ends"):
                inside = False
            elif inside and fields[0][0] in "Xx" and len(fields) > 5:
                model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
                if model and ("fet" in model):
                    drain, gate, source = fields[1], fields[2], fields[3]
                    ends = "/".join(sorted((drain, source)))
                    devices[f"{instance}.{fields[0].lower()}"] = f"{model[14:]} {ends} g={gate}"
    return devices


def contributions(vectors, index, devices):
    """Input-referred density of each device group at one frequency, in V/rtHz, largest first."""
    for name in ("onoise_spectrum", "inoise_spectrum", "frequency"):
        if name not in vectors:
            raise TableError(f"the raw file has no vector {name}")
    gain = vectors["onoise_spectrum"][index] / vectors["inoise_spectrum"][index]
    if not gain > 0:
        raise TableError("the noise gain is not positive")
    power = {}
    for name, values in vectors.items():
        match = MOS_TOTAL.match(name)
        if match:
            path = match.group("path")
        elif name.startswith("onoise_r.") and not RESISTOR_PART.search(name):
            path = name[len("onoise_r."):]
        else:
            continue
        group = devices.get(path, path)
        power[group] = power.get(group, 0.0) + (values[index] / gain) ** 2
    total = (vectors["inoise_spectrum"][index]) ** 2
    rows = sorted(((math.sqrt(p), p / total, group) for group, p in power.items()), reverse=True)
    return vectors["frequency"][index], math.sqrt(total), rows


def table(frequency, total, rows, count=12):
    lines = [f"Input-referred noise at {frequency / 1e3:.1f} kHz: {total * 1e9:.2f} nV/rtHz",
             "",
             "| Device or group | nV/rtHz | Share of power |",
             "|---|---|---|"]
    for density, share, group in rows[:count]:
        lines.append(f"| {group} | {density * 1e9:.2f} | {100 * share:.1f} % |")
    return "\n".join(lines) + "\n"


def group_table(frequency, total, rows, prefix, name, count=16):
    """The largest devices whose path starts with prefix, with the group's share in quadrature."""
    members = [(density, share, group) for density, share, group in rows if group.startswith(prefix)]
    if not members:
        raise TableError(f"the spectrum holds no device of {name}")
    power = sum(density**2 for density, _, _ in members)
    lines = [f"{name} at {frequency / 1e3:.1f} kHz: {math.sqrt(power) * 1e9:.2f} nV/rtHz in quadrature, "
             f"{100 * power / total**2:.1f} % of the {total * 1e9:.2f} nV/rtHz",
             "",
             "| Device | nV/rtHz | Share of the group's power |",
             "|---|---|---|"]
    for density, _, group in members[:count]:
        lines.append(f"| {group} | {density * 1e9:.2f} | {100 * density**2 / power:.1f} % |")
    rest = members[count:]
    if rest:
        others = sum(density**2 for density, _, _ in rest)
        lines.append(f"| the other {len(rest)} | {math.sqrt(others) * 1e9:.2f} | {100 * others / power:.1f} % |")
    return "\n".join(lines) + "\n"


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = argv[1] if len(argv) > 1 else os.path.join(folder, "noise_detail.raw")
    netlist = argv[2] if len(argv) > 2 else os.path.join(folder, "cells.spice")
    try:
        vectors = read_raw(raw)
        devices = extracted_devices(netlist, "xcore") if os.path.exists(netlist) else {}
        frequency, total, rows = contributions(vectors, 1, devices)
        loop = group_table(frequency, total, rows, "xrrl.", "Ripple-reduction loop")
    except TableError as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "noise_contributors.md"), "w") as handle:
        handle.write(table(frequency, total, rows))
    with open(os.path.join(folder, "noise_loop.md"), "w") as handle:
        handle.write(loop)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
