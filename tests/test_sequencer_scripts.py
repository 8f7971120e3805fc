import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "rtl"))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run_flow  # noqa: E402
import run_seq  # noqa: E402


# TESTBENCH FIGURES
def test_figure_reads_the_count():
    text = "settle, en mid-period: 0.1996 V\nruns checked: 12, settle windows: 5\nfailures = 3\n"
    assert run_seq.figure(text, "failures") == 3
    assert run_seq.figure("x_outputs = 0\n", "x_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "runs checked: 12\n",
    "failures = 0\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = \n",
    "x_outputs = 0\n",
])
def test_figure_missing_or_garbled_fails(text):
    with pytest.raises(run_seq.BenchError):
        run_seq.figure(text, "failures")


# ROUTING METRICS
def write_metrics(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return str(path)


def test_route_violations_add_drc_and_antenna(tmp_path):
    path = write_metrics(tmp_path, {
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 2,
        "detailedroute__antenna__violating__pins": 5,
    })
    assert run_flow.route_violations(path) == 5


def test_route_violations_clean(tmp_path):
    path = write_metrics(tmp_path, {
        "detailedroute__route__drc_errors": 0,
        "detailedroute__antenna__violating__nets": 0,
    })
    assert run_flow.route_violations(path) == 0


@pytest.mark.parametrize("metrics", [
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    [0, 0],
])
def test_route_violations_missing_or_garbled_fails(tmp_path, metrics):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(write_metrics(tmp_path, metrics))


def test_route_violations_unreadable_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(str(tmp_path / "absent.json"))
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(str(path))


# CORNER SLACK
TIMING_LOG = """\
read_liberty /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib
           4.29   slack (MET)
setup_slack_ns 4.2857
hold_slack_ns -0.0125
"""


def test_corner_slack_reads_both_lines():
    assert run_flow.corner_slack(TIMING_LOG, "setup_slack_ns") == pytest.approx(4.2857)
    assert run_flow.corner_slack(TIMING_LOG, "hold_slack_ns") == pytest.approx(-0.0125)


@pytest.mark.parametrize("text", [
    "",
    "hold_slack_ns 0.16\n",
    "setup_slack_ns 4.2\nsetup_slack_ns 4.3\n",
    "setup_slack_ns four\n",
    "setup_slack_ns nan\n",
    "setup_slack_ns inf\n",
    "setup_slack_ns 1e+21\n",
])
def test_corner_slack_missing_or_garbled_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_slack(text, "setup_slack_ns")


def test_worst_takes_the_least_in_either_order():
    assert run_flow.worst({"slow": 0.66, "fast": 0.16}) == 0.16
    assert run_flow.worst({"slow": 0.16, "fast": 0.66}) == 0.16
    assert run_flow.worst({"slow": -0.2, "fast": 0.1}) == -0.2
    with pytest.raises(run_flow.FlowError):
        run_flow.worst({})


# RUN FOLDER OF THE FLOW
def test_flow_works_under_each_runs_folder(tmp_path):
    first = run_flow.work_folder({"SIGNOFF_DIR": str(tmp_path / "a")})
    second = run_flow.work_folder({"SIGNOFF_DIR": str(tmp_path / "b")})
    assert first == str(tmp_path / "a" / "flow")
    assert first != second


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_DIR": ""}])
def test_flow_without_run_folder_fails(environ):
    with pytest.raises(run_flow.FlowError):
        run_flow.work_folder(environ)


# RESET TEST ON ALTERED SEQUENCERS
def reset_count(tmp_path, old="", new=""):
    with open(os.path.join(ROOT, "rtl", "sequencer.sv")) as handle:
        source = handle.read()
    broken = source.replace(old, new) if old else source
    assert (broken != source) == bool(old)
    (tmp_path / "sequencer.sv").write_text(broken)
    image = str(tmp_path / "reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, "rtl", "sequencer_reset_tb.sv"),
                    str(tmp_path / "sequencer.sv")], check=True)
    output = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True).stdout
    return run_seq.figure(output, "x_outputs")


def test_reset_test_counts_an_uncleared_rdy(tmp_path):
    assert reset_count(tmp_path, "            rdy_held <= 1'b0;\n", "") > 0


def test_reset_test_counts_an_uncleared_counter(tmp_path):
    assert reset_count(tmp_path, "            count <= '0;\n", "") > 0


def test_reset_test_counts_an_rdy_that_never_rises(tmp_path):
    # both instances stay known and low, so each adds exactly one
    assert reset_count(tmp_path, "rdy_held <= edges >= READY_AT;", "rdy_held <= 1'b0;") == 2


def test_reset_test_passes_the_sequencer(tmp_path):
    assert reset_count(tmp_path) == 0
