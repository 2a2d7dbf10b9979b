"""Icarus runs of the sequencer testbench on the RTL and on the synthesized gate netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests/sequencer/tb_dr6.sv"
RTL = ROOT / "rtl/sequencer.sv"
GATE_NETLIST = ROOT / "build/rtl/sequencer_syn.v"
CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


def run_testbench(tmp_path, sources, defines=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH to run the sequencer testbench")
    image = tmp_path / "tb_dr6.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(image),
         str(TESTBENCH), *map(str, sources)],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, f"iverilog failed:\n{compile_run.stderr}"

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(simulation.stdout)
    assert simulation.returncode == 0, f"vvp exited with {simulation.returncode}:\n{simulation.stderr}"
    summary = SUMMARY.findall(simulation.stdout)
    assert summary, f"no summary line in the testbench output:\n{simulation.stdout[-2000:]}"
    passed, failed = map(int, summary[-1])
    failures = [line for line in simulation.stdout.splitlines() if line.startswith("FAIL")]
    assert failed == 0, "\n".join(failures)
    assert passed > 0


def test_rtl(tmp_path):
    run_testbench(tmp_path, [RTL])


def test_gate_netlist(tmp_path):
    if not GATE_NETLIST.exists():
        pytest.fail(f"{GATE_NETLIST.relative_to(ROOT)} is missing; run scripts/synth_sequencer.ys first")
    run_testbench(tmp_path, [GATE_NETLIST, CELL_VERILOG / "primitives.v", CELL_VERILOG / "sky130_fd_sc_hd.v"],
                  defines=["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"])
