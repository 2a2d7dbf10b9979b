import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import flow_sequencer

ROOT = Path(__file__).resolve().parents[2]
LOGIC = ROOT / "bench/logic"
RTL = ROOT / "rtl/sequencer.sv"
RTL_SOURCES = {"sequencer": [RTL], "sequencer_eq": [RTL, ROOT / "rtl/sequencer_eq.sv"]}
VIEW = ROOT / "rtl/impart_shift.sv"
LEF = ROOT / "build/lef/impart_shift.lef"
CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_SOURCES = [CELL_VERILOG / "primitives.v", CELL_VERILOG / "sky130_fd_sc_hd.v"]
GATE_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]
TOOLS = ["iverilog", "vvp"]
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


def check_setup(design="sequencer"):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")
    for path in [*RTL_SOURCES[design], VIEW, *CELL_SOURCES]:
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


# ROUTED NETLIST
def route(work, design="sequencer"):
    """Run the design's OpenROAD flow in the work folder and return the routed netlist."""
    folder = (work / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        flow_home, tools = flow_sequencer.find_tools()
        flow_sequencer.run_flow(flow_home, tools, folder, design)
    except flow_sequencer.FlowError as error:
        raise BenchError(str(error))

    netlist = flow_sequencer.stage_folder(folder, "results", design) / "6_final.v"
    if not netlist.is_file() or not re.search(rf"^module {design}\b", netlist.read_text(), re.M):
        raise BenchError(f"the flow wrote no {design} module to {netlist}")
    check_cell_models(netlist, design)
    return netlist


def check_cell_models(netlist, design="sequencer"):
    """Fail on any cell of the netlist that the kit's Verilog does not model."""
    text = re.sub(r"//.*|/\*.*?\*/", "", netlist.read_text(), flags=re.S)
    body = re.search(rf"^module {design}\b.*?\);(.*)^endmodule", text, re.S | re.M)
    if not body:
        raise BenchError(f"cannot read the module body of {netlist}")
    declarations = {"input", "output", "inout", "wire", "assign"}
    cells = {statement.split()[0] for statement in body.group(1).split(";")
             if statement.split() and statement.split()[0] not in declarations}
    models = set()
    for source in CELL_SOURCES:
        models.update(re.findall(r"^\s*module\s+(\w+)", source.read_text(errors="replace"), re.M))
    missing = sorted(cells - models)
    if missing:
        raise BenchError(f"{netlist} uses cells without a Verilog model in the kit: {', '.join(missing)}")


# SIMULATION
def views(netlist, design="sequencer"):
    """The RTL and the routed netlist, each with its sources and defines."""
    return [("RTL", RTL_SOURCES[design], []), ("routed netlist", [netlist, *CELL_SOURCES], GATE_DEFINES)]


def compile_bench(work, testbench, view, sources, defines):
    """Compile a testbench in Icarus and return its image."""
    image = work / f"{testbench}.{'rtl' if view == 'RTL' else 'gate'}.vvp"
    log = image.with_suffix(".iverilog.log")
    result = run(["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", image,
                  LOGIC / f"{testbench}.sv", *sources], work, log)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench} with the {view}:\n{tail(result.stderr)}")
    return image


def execute(work, image, testbench, view, summary, plusargs=()):
    """Run a compiled testbench and return the summary's numbers and the output."""
    log = image.with_suffix(".log")
    result = run(["vvp", "-n", image, *plusargs], work, log)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {testbench} with the {view}, "
                         f"log in {log}:\n{tail(result.stdout + result.stderr)}")
    found = summary.findall(result.stdout)
    if len(found) != 1:
        raise BenchError(f"{testbench} with the {view} printed {len(found)} summary lines, "
                         f"log in {log}:\n{tail(result.stdout)}")
    return [int(number) for number in found[0]], result.stdout


def simulate(work, testbench, view, sources, defines, summary):
    """Compile and run a testbench in Icarus and return the summary's numbers and the output."""
    image = compile_bench(work, testbench, view, sources, defines)
    return execute(work, image, testbench, view, summary)


# INTEGRATOR'S VIEW
def view_ports(image, instance):
    """The ports of an instance, as Icarus elaborated them, from the .port_info lines of its scope."""
    lines = image.read_text(errors="replace").splitlines()
    header = re.compile(rf'^\S+ \.scope module, "{instance}" ')
    start = next((index for index, line in enumerate(lines) if header.match(line)), None)
    if start is None:
        raise BenchError(f"no scope {instance} in {image}")
    ports = []
    for line in lines[start + 1:]:
        if line.strip().startswith(".timescale"):
            continue
        port = re.fullmatch(r'\s*\.port_info \d+ /(INPUT|OUTPUT|INOUT) \d+ "(\w+)";', line)
        if not port:
            break
        ports.append((port.group(2), port.group(1)))
    if not ports:
        raise BenchError(f"the scope {instance} in {image} lists no ports")
    return ports


def check_view(work, summary):
    """Run tb_view on the integrator's view against the macro's LEF."""
    image = compile_bench(work, "tb_view", "RTL", [VIEW, RTL], [])
    ports = work / "view_ports.txt"
    ports.write_text("".join(f"{name} {direction}\n" for name, direction in view_ports(image, "dut")))
    return execute(work, image, "tb_view", "integrator's view", summary, [f"+lef={LEF}", f"+ports={ports}"])


def show(output, prefixes):
    lines = [line for line in output.splitlines() if line.startswith(prefixes)]
    for line in lines[:SHOWN]:
        print(f"  {line}")
    if len(lines) > SHOWN:
        print(f"  and {len(lines) - SHOWN} more lines in the log")
