import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCER = os.path.join(ROOT, "rtl", "sequencer.sv")
MODEL = os.path.join(ROOT, "model", "chopamp_model.sv")
PARAMS = "chopamp_params.svh"

# testbench, its sources, the figure it prints
BENCHES = [
    ("sequencer_tb", [os.path.join(ROOT, "rtl", "sequencer_tb.sv"), SEQUENCER, MODEL], "failures"),
    ("sequencer_reset_tb", [os.path.join(ROOT, "rtl", "sequencer_reset_tb.sv"), SEQUENCER], "x_outputs"),
]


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

    # COMPILE AND RUN
    for name, sources, figure_name in BENCHES:
        image = os.path.join(work, name + ".vvp")
        run(["iverilog", "-g2012", "-Wall", "-I", work, "-s", name, "-o", image] + sources, f"iverilog on {name}")
        output = run(["vvp", "-n", image], f"vvp on {name}", os.path.join(work, name + ".log"))
        sys.stdout.write(output)
        figure(output, figure_name)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"seq: {error}")
        sys.exit(1)
