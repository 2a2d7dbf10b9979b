import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests/cases/fingers.spice"


def merged_devices(tmp_path):
    target = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(target))
    lines = target.read_text().splitlines()
    devices = {}
    for line in lines:
        if line.startswith("X") and "fet" in line:
            tokens = line.split()
            devices[tokens[0]] = (tokens[1:5], dict(token.split("=") for token in tokens[6:]))
    return lines, devices


def test_parallel_fingers_in_both_orientations_merge(tmp_path):
    _, devices = merged_devices(tmp_path)
    nodes, params = devices["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert params["nf"] == "3" and float(params["w"]) == 12 and params["l"] == "0.6"
    # a: drains of X0 and X2, source of X1; b: the rest
    assert float(params["ad"]) == pytest.approx(0.58 + 1.16 + 0.58)
    assert float(params["as"]) == pytest.approx(0.58 + 0.58 + 0.58)
    assert float(params["pd"]) == pytest.approx(4.29 + 8.58 + 4.29)


def test_other_gate_and_dummies_stay_apart(tmp_path):
    _, devices = merged_devices(tmp_path)
    assert set(devices) == {"X0", "X3", "X4"}
    assert devices["X3"][1]["nf"] == "1"
    nodes, params = devices["X4"]
    assert nodes == ["vss"] * 4 and params["nf"] == "2"
    assert float(params["ad"]) + float(params["as"]) == pytest.approx(0.58 * 3 + 1.16)


def test_other_lines_pass_through(tmp_path):
    lines, _ = merged_devices(tmp_path)
    assert "X6 a b vss sky130_fd_pr__res_high_po_0p35 l=40" in lines
    assert "C0 a vss 1.5e-15" in lines
    assert lines[-1] == ".ends cell"


def test_truncated_netlist_fails(tmp_path):
    truncated = tmp_path / "truncated.spice"
    truncated.write_text("\n".join(CASE.read_text().splitlines()[:4]) + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(truncated),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "no whole subcircuit" in result.stderr


def test_unknown_device_parameter_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("w=4 l=0.6\nX1", "w=4 l=0.6 sa=0.2\nX1"))
    with pytest.raises(ValueError):
        merge_fingers.main(str(garbled), str(tmp_path / "out.spice"))


def test_scale_suffixes():
    assert merge_fingers.number("1.02172k") == pytest.approx(1021.72)
    assert merge_fingers.number("2.5meg") == pytest.approx(2.5e6)
    assert merge_fingers.number("0.58") == 0.58
    with pytest.raises(ValueError):
        merge_fingers.number("4um2")
