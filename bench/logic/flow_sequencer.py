#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGNS = ("sequencer", "sequencer_eq")
SHARED = ROOT / "flow" / "sequencer"  # the timing session serves both designs
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def design_folder(design):
    if design not in DESIGNS:
        raise FlowError(f"unknown design {design}, not one of {', '.join(DESIGNS)}")
    return ROOT / "flow" / design


def stage_folder(work, kind, design="sequencer"):
    return work / kind / PLATFORM / design / VARIANT


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"empty report {path}")
    return text


def tail(path, count=30):
    if not path.is_file():
        return ""
    return "\n".join(path.read_text(errors="replace").splitlines()[-count:])


# TOOLS
def find_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to an OpenROAD-flow-scripts flow folder")
    tools = {}
    for name in ("make", "yosys", "openroad", "klayout"):
        path = shutil.which(name)
        if not path:
            raise FlowError(f"{name} is not on PATH")
        tools[name] = path
    return Path(flow_home), tools


def flow_environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    # abc can hang on a long TMPDIR, and the signoff folder is deep
    environment["TMPDIR"] = "/tmp"
    # a calling make's jobs and flags stay out of the flow, which runs its steps in order
    environment.pop("MAKEFLAGS", None)
    environment.pop("MFLAGS", None)
    return environment


def make_command(flow_home, tools, work, design, *targets):
    return [
        tools["make"], "--no-print-directory", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={design_folder(design) / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={NUM_CORES}",
        f"OPENROAD_EXE={tools['openroad']}",
        f"YOSYS_EXE={tools['yosys']}",
        *targets,
    ]


# FLOW
def run_flow(flow_home, tools, work, design="sequencer"):
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(make_command(flow_home, tools, work, design), cwd=work,
                                env=flow_environment(), stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (make exit {result.returncode}), end of {log}:\n"
                        + tail(log))


def corner_liberty(flow_home, tools, work, design):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(flow_home, tools, work, design, *(f"print-{name}" for name in names)),
                            cwd=work, env=flow_environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"cannot read the corner Liberty from the flow:\n{result.stderr}")
    liberty = {}
    for corner, name in zip(CORNERS, names):
        match = re.search(rf"^{name}: *(\S+) *$", result.stdout, re.MULTILINE)
        if not match or not Path(match.group(1)).is_file():
            raise FlowError(f"{name} names no single Liberty file:\n{result.stdout}")
        liberty[corner] = match.group(1)
    return liberty


# CORNER TIMING
def run_corner_timing(flow_home, tools, work, design="sequencer"):
    results = stage_folder(work, "results", design)
    reports = stage_folder(work, "reports", design)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    for corner, liberty in corner_liberty(flow_home, tools, work, design).items():
        environment = flow_environment()
        environment.update(CORNER_LIBERTY=liberty,
                           FINAL_ODB=str(results / "6_final.odb"),
                           FINAL_SPEF=str(results / "6_final.spef"),
                           SEQUENCER_SDC=str(design_folder(design) / "constraint.sdc"))
        report = reports / f"6_slack_{corner}.rpt"
        with report.open("w") as stream:
            result = subprocess.run([tools["openroad"], "-exit", "-no_init", "-threads", "1",
                                     str(SHARED / "corner_slack.tcl")],
                                    cwd=work, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise FlowError(f"timing at the {corner} corner failed, end of {report}:\n"
                            + tail(report))


# FIGURES
def worst_slack(work, check, design="sequencer"):
    side = {"setup": "max", "hold": "min"}[check]
    slacks = {}
    for corner in CORNERS:
        report = stage_folder(work, "reports", design) / f"6_slack_{corner}.rpt"
        text = read_report(report)
        errors = re.findall(r"^\[ERROR.*$", text, re.MULTILINE)
        if errors:
            raise FlowError(f"{report} holds an error: {errors[0]}")
        if not text.rstrip().endswith("corner timing complete"):
            raise FlowError(f"{report} ends before the timing session finished")
        found = re.findall(rf"^worst slack {side} +(\S+) *$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"no single {check} slack in {report}: {found}")
        slacks[corner] = float(found[0])
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


def route_violations(work, design="sequencer"):
    log = stage_folder(work, "logs", design) / "5_2_route.log"
    text = read_report(log)
    counts = list(re.finditer(r"Number of violations = (\d+)\.", text))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    last = counts[-1]
    if "Complete detail routing" not in text[last.end():] or "Elapsed time:" not in text:
        raise FlowError(f"{log} ends before the router finished")
    violations = int(last.group(1))

    # The router's own report must list the same count
    drc = stage_folder(work, "reports", design) / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"missing report {drc}")
    listed = len(re.findall(r"^violation type:", drc.read_text(errors="replace"), re.MULTILINE))
    if listed != violations:
        raise FlowError(f"{log} counts {violations} violations, but {drc} lists {listed}")
    return violations


def main():
    parser = argparse.ArgumentParser(
        description="Run a sequencer through the OpenROAD flow and print its timing and routing figures.")
    parser.add_argument("work", nargs="?", type=Path,
                        help="work folder (default: $SIGNOFF_DIR, else build/flow for the sequencer "
                             "and build/flow_DESIGN for another design)")
    parser.add_argument("--design", default="sequencer", choices=DESIGNS,
                        help="flow/DESIGN holds its configuration (default: sequencer)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures from an earlier run in the work folder")
    arguments = parser.parse_args()
    design = arguments.design
    default = ROOT / "build" / ("flow" if design == "sequencer" else f"flow_{design}")
    work = arguments.work or Path(os.environ.get("SIGNOFF_DIR") or default)
    work = work.resolve()

    try:
        if not arguments.reports_only:
            work.mkdir(parents=True, exist_ok=True)
            flow_home, tools = find_tools()
            run_flow(flow_home, tools, work, design)
            run_corner_timing(flow_home, tools, work, design)
        setup, setup_corner = worst_slack(work, "setup", design)
        hold, hold_corner = worst_slack(work, "hold", design)
        violations = route_violations(work, design)
    except FlowError as error:
        print(f"flow_sequencer: {error}", file=sys.stderr)
        return 1

    print(f"worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner",
          file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
