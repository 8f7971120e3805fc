import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import antenna  # noqa: E402


def saved_log():
    with open(os.path.join(HERE, "cases", "antenna_core.log")) as handle:
        return handle.read()


# SAVED MAGIC LOG
def test_saved_log_gives_the_five_core_violations():
    found = antenna.violations(saved_log())
    assert len(found) == 5
    assert [plane for plane, _, _ in found] == ["metal3", "metal4", "metal3", "metal4", "metal2"]
    assert found[0] == ("metal3", pytest.approx(614.336), 400.0)
    assert max(ratio for _, ratio, _ in found) == pytest.approx(617.997)


def test_clean_log_gives_zero():
    text = "Running antenna checks.\nantennacheck finished.\nantenna script done\n"
    assert antenna.violations(text) == []


# GARBLED OR CUT LOGS
def test_violation_without_ratio_fails():
    text = saved_log().replace("Effective antenna ratio 614.336 > limit 400\n", "", 1)
    with pytest.raises(antenna.AntennaError):
        antenna.violations(text)


def test_unreadable_ratio_fails():
    text = saved_log().replace("ratio 576.75 >", "ratio 5x6.75 >")
    with pytest.raises(antenna.AntennaError):
        antenna.violations(text)


@pytest.mark.parametrize("marker", ["Running antenna checks.", "antennacheck finished.", antenna.DONE])
def test_missing_marker_fails(marker):
    text = saved_log().replace(marker + "\n", "")
    with pytest.raises(antenna.AntennaError):
        antenna.violations(text)


def test_empty_log_fails():
    with pytest.raises(antenna.AntennaError):
        antenna.violations("")


# EXTRACTION AND LAYOUT FILES
def test_device_count_and_missing_extraction(tmp_path):
    path = tmp_path / "core_antenna.ext"
    path.write_text("timestamp 0\ndevice msubckt sky130_fd_pr__nfet_01v8 1 2 3 4\nnode \"a\" 0 0\n"
                    "device msubckt sky130_fd_pr__pfet_01v8 1 2 3 4\n")
    assert antenna.devices(str(path)) == 2
    with pytest.raises(antenna.AntennaError):
        antenna.devices(str(tmp_path / "absent.ext"))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.check(str(tmp_path / "absent.gds"), "core", str(tmp_path))


def test_netlist_device_count(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core a b c\nX1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=1\n+ ad=0\nC1 a b 1f\n"
                    "x2 b c sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8\n.ends\n")
    assert antenna.netlist_devices(str(path)) == 2
    with pytest.raises(antenna.AntennaError):
        antenna.netlist_devices(str(tmp_path / "absent.spice"))
