import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMEOUT_S = 600
DONE = "antenna script done"

VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)$")
RATIO = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$")

# Magic checks each gate net once, from the first gate it visits, and a search
# stops at the planes below the one being checked. In the hierarchy the first
# c1 gate is the feedback chopper's, whose metal3 never reaches the OTA's drops,
# so the metal3 cases go unseen. The flattened copy visits the OTA's gates first.
SCRIPT = """\
crashbackups stop
drc off
gds readonly true
gds read {gds}
if {{[lsearch [cellname list allcells] {cell}] < 0}} {{
    puts "antenna: the GDS holds no cell {cell}"
    exit 1
}}
load {cell}
select top cell
expand
flatten {flat}
load {flat}
select top cell
extract do local
extract no all
extract all
feedback clear
antennacheck debug
antennacheck
puts "{done}"
quit -noprompt
"""


class AntennaError(Exception):
    pass


def violations(text):
    """Antenna violations in the log of one antennacheck run in debug mode, as (plane, ratio, limit)."""
    lines = [line.strip() for line in text.splitlines()]
    for marker in ["Running antenna checks.", "antennacheck finished.", DONE]:
        if lines.count(marker) != 1:
            raise AntennaError(f"the Magic log has {lines.count(marker)} lines '{marker}', expected one")

    # Magic writes the records on stderr, so they are not placed against the markers
    found = []
    for number, line in enumerate(lines):
        match = VIOLATION.match(line)
        if not match:
            continue
        ratio = RATIO.match(lines[number + 1]) if number + 1 < len(lines) else None
        if not ratio:
            raise AntennaError(f"the violation on line {number + 1} has no ratio line after it")
        try:
            found.append((match.group(1), float(ratio.group(1)), float(ratio.group(2))))
        except ValueError:
            raise AntennaError(f"cannot read the ratio on line {number + 2}: {lines[number + 1]!r}")
    ratios = sum(1 for line in lines if line.startswith("Effective antenna ratio"))
    if ratios != len(found):
        raise AntennaError(f"{ratios} ratio lines for {len(found)} violations")
    return found


def devices(path):
    """Devices in an extracted .ext file, so that an empty cell cannot pass."""
    try:
        with open(path) as handle:
            return sum(1 for line in handle if line.startswith("device "))
    except OSError as error:
        raise AntennaError(f"cannot read the extraction {path}: {error}")


def netlist_devices(path):
    """Device instances in the extracted netlist that the other checks simulate."""
    try:
        with open(path) as handle:
            return sum(1 for line in handle if line[:1] in "Xx")
    except OSError as error:
        raise AntennaError(f"cannot read the netlist {path}: {error}")


def check(gds, cell, work):
    if not os.path.isfile(gds):
        raise AntennaError(f"no layout at {gds}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rcfile = os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(rcfile):
        raise AntennaError(f"no Magic setup at {rcfile}")

    flat = f"{cell}_antenna"
    for stale in [flat + ".ext", "antenna.log"]:
        if os.path.exists(os.path.join(work, stale)):
            os.remove(os.path.join(work, stale))
    script = os.path.join(work, "antenna.tcl")
    with open(script, "w") as handle:
        handle.write(SCRIPT.format(gds=os.path.abspath(gds), cell=cell, flat=flat, done=DONE))

    log = os.path.join(work, "antenna.log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                                    stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                    cwd=work, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise AntennaError("magic is not installed")
    except subprocess.TimeoutExpired:
        raise AntennaError(f"Magic ran past {TIMEOUT_S} s, see {log}")
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        sys.stdout.write("".join(text.splitlines(True)[-20:]))
        raise AntennaError(f"Magic stopped with status {result.returncode}, see {log}")

    found = violations(text)
    count = devices(os.path.join(work, flat + ".ext"))
    if count == 0:
        raise AntennaError(f"the extraction of {cell} holds no device")
    return found, count


def main(argv):
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise AntennaError("SIGNOFF_DIR is not set")
    gds = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "layout", "core.gds")
    cell = argv[2] if len(argv) > 2 else "core"
    found, count = check(gds, cell, work)

    # The GDS must be the layout that was extracted for sign-off
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise AntennaError("SIGNOFF_NETLIST is not set")
    extracted = netlist_devices(netlist)
    if extracted != count:
        raise AntennaError(f"{gds} holds {count} devices and the extracted netlist {extracted}")

    print(f"{cell}: {count} devices checked")
    for plane, ratio, limit in found:
        print(f"violation on {plane}: ratio {ratio:g} against {limit:g}")
    print(f"violations = {len(found)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except AntennaError as error:
        print(f"antenna: {error}")
        sys.exit(1)
