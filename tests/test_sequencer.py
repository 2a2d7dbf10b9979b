"""Icarus runs of the sequencer testbenches on the RTL and on the routed netlist of make sequencer."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests/sequencer/tb_dr6.sv"
ORDER_TESTBENCH = ROOT / "bench/logic/tb_order.sv"
RTL = ROOT / "rtl/sequencer.sv"
EQ_RTL = ROOT / "rtl/sequencer_eq.sv"
ROUTED_NETLIST = ROOT / "build/sequencer/sequencer.v"
CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
ORDER_SUMMARY = re.compile(r"^tb_order: (\d+) cases, (\d+) checks, (\d+) failures$", re.M)


def simulate(tmp_path, testbench, sources, defines=()):
    """Compile and run a testbench in Icarus and return its output."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH to run the sequencer testbench")
    image = tmp_path / f"{testbench.stem}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(image),
         str(testbench), *map(str, sources)],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, f"iverilog failed:\n{compile_run.stderr}"

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(simulation.stdout)
    assert simulation.returncode == 0, f"vvp exited with {simulation.returncode}:\n{simulation.stderr}"
    return simulation.stdout


def run_testbench(tmp_path, sources, defines=()):
    output = simulate(tmp_path, TESTBENCH, sources, defines)
    summary = SUMMARY.findall(output)
    assert summary, f"no summary line in the testbench output:\n{output[-2000:]}"
    passed, failed = map(int, summary[-1])
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert failed == 0, "\n".join(failures)
    assert passed > 0


def test_rtl(tmp_path):
    run_testbench(tmp_path, [RTL])


def test_routed_netlist(tmp_path):
    if not ROUTED_NETLIST.exists():
        pytest.fail(f"{ROUTED_NETLIST.relative_to(ROOT)} is missing; run make sequencer first")
    run_testbench(tmp_path, [ROUTED_NETLIST, CELL_VERILOG / "primitives.v", CELL_VERILOG / "sky130_fd_sc_hd.v"],
                  defines=["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"])


def test_order_rtl(tmp_path):
    """Wakes in each order, order changes and short pulses, timed against the wake budget."""
    output = simulate(tmp_path, ORDER_TESTBENCH, [RTL, EQ_RTL])
    summary = ORDER_SUMMARY.findall(output)
    assert len(summary) == 1, f"expected one summary line in the testbench output:\n{output[-2000:]}"
    cases, checks, failed = map(int, summary[0])
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert failed == 0, "\n".join(failures)
    assert cases > 0 and checks > 0
