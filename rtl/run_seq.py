import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCER = os.path.join(ROOT, "rtl", "sequencer.sv")
MODEL = os.path.join(ROOT, "model", "chopamp_model.sv")
RESET_TB = os.path.join(ROOT, "rtl", "sequencer_reset_tb.sv")
FLOW_CONFIG = os.path.join(ROOT, "flow", "config.mk")
PARAMS = "chopamp_params.svh"
NETLIST = os.path.join("results", "sky130hd", "sequencer", "base", "1_2_yosys.v")

# The kit's cell models, with one unit of delay a cell so that a clock edge
# does not race the flops it feeds.
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class BenchError(Exception):
    pass


def figure(text, name):
    """The count from the one 'NAME = N' line of a testbench's output."""
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} reads {values[0]!r}")
    return int(values[0])


def run(command, what, log=None):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if log:
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
    else:
        sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + (result.stderr if log else ""))
        raise BenchError(f"{what} stopped with status {result.returncode}")
    return result.stdout


def simulate(name, sources, work, options=()):
    image = os.path.join(work, name + ".vvp")
    top = os.path.splitext(os.path.basename(sources[0]))[0]
    run(["iverilog", "-g2012", *options, "-I", work, "-s", top, "-o", image] + sources, f"iverilog on {name}")
    return run(["vvp", "-n", image], f"vvp on {name}", os.path.join(work, name + ".log"))


def synthesise(work):
    """The sequencer through the flow's own synthesis step, in a folder of this run."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    synth = os.path.join(work, "synth")
    shutil.rmtree(synth, ignore_errors=True)
    os.makedirs(synth)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={synth}", "NUM_CORES=2", "synth"],
        "the flow's synthesis", os.path.join(work, "synth.log"))
    netlist = os.path.join(synth, NETLIST)
    if not os.path.isfile(netlist):
        raise BenchError(f"the flow's synthesis wrote no {netlist}")
    return netlist


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise BenchError("SIGNOFF_DIR is not set; the model parameters need signoff's corner")

    # MODEL PARAMETERS AT THE CORNER
    params = os.path.join(work, PARAMS)
    if os.path.exists(params):
        os.remove(params)
    run([sys.executable, os.path.join(ROOT, "model", "run_model.py"), "params"], "the model's params step",
        os.path.join(work, "params.log"))
    if not os.path.isfile(params):
        raise BenchError(f"the params step wrote no {params}")

    # SELF-CHECKING BENCH
    output = simulate("sequencer_tb", [os.path.join(ROOT, "rtl", "sequencer_tb.sv"), SEQUENCER, MODEL], work,
                      ["-Wall"])
    sys.stdout.write(output)
    figure(output, "failures")

    # RESET TEST ON THE RTL AND ON THE SYNTHESISED NETLIST
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = [os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog", name) for name in CELL_MODELS]
    missing = [path for path in models if not os.path.isfile(path)]
    if missing:
        raise BenchError(f"no cell models at {', '.join(missing)}")
    netlist = synthesise(work)
    runs = [
        ("rtl", simulate("sequencer_reset_tb", [RESET_TB, SEQUENCER], work, ["-Wall"])),
        ("netlist", simulate("sequencer_reset_netlist", [RESET_TB, netlist] + models, work, CELL_DEFINES)),
    ]
    total = 0
    for view, output in runs:
        count = figure(output, "x_outputs")
        for line in output.splitlines():
            if not line.startswith("x_outputs = "):
                print(f"{view}: {line}")
        print(f"{view}: {count} unknown or wrong outputs and missing rdy rises")
        total += count
    print(f"x_outputs = {total}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"seq: {error}")
        sys.exit(1)
