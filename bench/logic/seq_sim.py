import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "bench/logic"
RTL = ROOT / "rtl/sequencer.sv"
SYNTHESIS = ROOT / "scripts/synth_sequencer.ys"
CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_SOURCES = [CELL_VERILOG / "primitives.v", CELL_VERILOG / "sky130_fd_sc_hd.v"]
GATE_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]
TOOLS = ["yosys", "iverilog", "vvp"]
TIMEOUT = 600  # seconds for one tool run; the testbenches themselves end on a count
SHOWN = 10  # report lines of each run copied to the output


class BenchError(Exception):
    pass


def work_folder(name):
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        folder = Path(tempfile.mkdtemp(prefix=f"{name}_", dir="/tmp"))
        print(f"SIGNOFF_DIR is not set, so the runs are kept in {folder}")
        return folder
    folder = Path(base) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def check_setup():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")
    for path in [RTL, SYNTHESIS, *CELL_SOURCES]:
        if not path.is_file():
            raise BenchError(f"missing {path}")


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def run(command, folder, log, env=None):
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s: {' '.join(map(str, command))}")
    log.write_text(result.stdout + result.stderr)
    return result


# SYNTHESIS
def synthesize(work):
    """Run the project's synthesis script on a copy of the RTL and return the gate netlist."""
    # The script writes build/rtl/ under the folder it runs in, so it runs in the work folder
    # with its own copy of rtl/ to keep every output out of the tree.
    folder = work / "synthesis"
    (folder / "rtl").mkdir(parents=True, exist_ok=True)
    (folder / "build/rtl").mkdir(parents=True, exist_ok=True)
    shutil.copy(RTL, folder / "rtl/sequencer.sv")

    log = folder / "yosys.log"
    result = run(["yosys", "-q", "-s", SYNTHESIS], folder, log, env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0:
        raise BenchError(f"yosys exited with {result.returncode}, log in {log}:\n"
                         f"{tail(result.stdout + result.stderr)}")

    netlist = folder / "build/rtl/sequencer_syn.v"
    if not netlist.is_file() or not re.search(r"^module sequencer\b", netlist.read_text(), re.M):
        raise BenchError(f"yosys wrote no sequencer module to {netlist}")
    return netlist


# SIMULATION
def views(netlist):
    """The RTL and the gate netlist, each with its sources and defines."""
    return [("RTL", [RTL], []), ("gate netlist", [netlist, *CELL_SOURCES], GATE_DEFINES)]


def simulate(work, testbench, view, sources, defines, summary):
    """Compile and run a testbench in Icarus and return the summary's numbers and the output."""
    name = f"{testbench}.{'rtl' if view == 'RTL' else 'gate'}"
    image = work / f"{name}.vvp"
    compile_log = work / f"{name}.iverilog.log"
    result = run(["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", image,
                  LOGIC / f"{testbench}.sv", *sources], work, compile_log)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench} with the {view}:\n{tail(result.stderr)}")

    log = work / f"{name}.log"
    result = run(["vvp", "-n", image], work, log)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {testbench} with the {view}, "
                         f"log in {log}:\n{tail(result.stdout + result.stderr)}")
    found = summary.findall(result.stdout)
    if len(found) != 1:
        raise BenchError(f"{testbench} with the {view} printed {len(found)} summary lines, "
                         f"log in {log}:\n{tail(result.stdout)}")
    return [int(number) for number in found[0]], result.stdout


def show(output, prefixes):
    lines = [line for line in output.splitlines() if line.startswith(prefixes)]
    for line in lines[:SHOWN]:
        print(f"  {line}")
    if len(lines) > SHOWN:
        print(f"  and {len(lines) - SHOWN} more lines in the log")
