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


# PATH GROUPS
GROUP_LOG = """\
setup_slack_ns 0.1284
hold_slack_ns 0.7368
group_slack_ns setup 13.5086 clk
group_slack_ns hold 0.7368 clk
group_slack_ns setup 0.1284 path delay
"""


def test_group_slacks_read_each_group():
    groups = run_flow.group_slacks(GROUP_LOG)
    assert groups == {
        ("clk", "setup"): pytest.approx(13.5086),
        ("clk", "hold"): pytest.approx(0.7368),
        ("path delay", "setup"): pytest.approx(0.1284),
    }
    run_flow.check_groups(groups, 0.1284, 0.7368)


@pytest.mark.parametrize("text", [
    "",
    "group_slack_ns hold 0.7 clk\n",
    "group_slack_ns setup 13.5 clk\ngroup_slack_ns setup 13.4 clk\n",
    "group_slack_ns setup thirteen clk\n",
    "group_slack_ns setup nan clk\n",
    "group_slack_ns setup 1e+21 clk\n",
    "group_slack_ns setup 13.5\n",
    "group_slack_ns recovery 13.5 clk\n",
])
def test_group_slacks_missing_or_garbled_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.group_slacks(text)


def test_groups_must_hold_the_worst_slack():
    groups = run_flow.group_slacks(GROUP_LOG)
    with pytest.raises(run_flow.FlowError):
        run_flow.check_groups(groups, 13.5086, 0.7368)
    with pytest.raises(run_flow.FlowError):
        run_flow.check_groups(groups, 0.1284, 0.1870)
    with pytest.raises(run_flow.FlowError):
        run_flow.check_groups({("clk", "setup"): 13.5}, 13.5, 0.7)


def test_worst_groups_take_the_least_in_either_order():
    slow = {("clk", "setup"): 13.5, ("clk", "hold"): 0.74}
    fast = {("clk", "setup"): 16.2, ("clk", "hold"): 0.19}
    for corners in [{"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}]:
        worst = run_flow.worst_groups(corners)
        assert worst == {("clk", "setup"): 13.5, ("clk", "hold"): 0.19}


def test_group_table_lists_corners_and_worst(tmp_path):
    path = tmp_path / "path_groups.csv"
    run_flow.write_groups(str(path), {
        "slow": {("clk", "setup"): 13.5, ("clk", "hold"): 0.74},
        "fast": {("clk", "setup"): 16.2, ("clk", "hold"): 0.19},
    })
    lines = path.read_text().splitlines()
    assert lines[0] == "corner,path_group,check,slack_ns"
    assert "worst,clk,hold,0.1900" in lines
    assert "worst,clk,setup,13.5000" in lines
    assert len(lines) == 7


def test_group_line_names_a_missing_check():
    assert run_flow.group_line("path group clk", {"setup": 13.5, "hold": -0.02}) == \
        "path group clk: setup slack 13.5000 ns, hold slack -0.0200 ns"
    assert run_flow.group_line("path group x", {"setup": 0.1}) == "path group x: setup slack 0.1000 ns, no hold path"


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
    assert reset_count(tmp_path, "            rdy <= 1'b0;\n", "") > 0


def test_reset_test_counts_an_uncleared_counter(tmp_path):
    assert reset_count(tmp_path, "            count <= '0;\n", "") > 0


def test_reset_test_counts_an_rdy_that_never_rises(tmp_path):
    # both instances stay known and low, so each adds exactly one
    assert reset_count(tmp_path, "rdy <= edges >= READY_AT;", "rdy <= 1'b0;") == 2


def test_reset_test_counts_rst_low_with_en_low(tmp_path):
    assert reset_count(tmp_path, "            rst <= 1'b1;\n", "            rst <= 1'b0;\n") > 0


def test_reset_test_counts_an_unset_rst(tmp_path):
    assert reset_count(tmp_path, "            rst <= 1'b1;\n", "") > 0


def test_reset_test_counts_a_clear_that_waits_for_the_clock(tmp_path):
    old = "    always_ff @(posedge clk or negedge en) begin\n        if (!en) begin\n            rst"
    new = "    always_ff @(posedge clk) begin\n        if (!en) begin\n            rst"
    assert reset_count(tmp_path, old, new) > 0


def test_reset_test_passes_the_sequencer(tmp_path):
    assert reset_count(tmp_path) == 0
