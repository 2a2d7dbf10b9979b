#!/usr/bin/env python3
"""Fill the generated tables of doc/datasheet.md and README.md from a sign-off run and the model records."""

import csv
import re
import sys
import tomllib
from pathlib import Path

from results_table import limit_text

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/impart_shift.limits.toml"
CONFIG = ROOT / "signoff/impart_shift.toml"
RECORDS = ROOT / "records/model"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# Where each bench's figures come from, in the run that made them
SOURCES = {
    "ac": "transistors, extracted blocks", "match": "transistors, extracted blocks",
    "tran": "transistors, extracted blocks", "power": "transistors, extracted blocks, routed sequencer netlist",
    "pd": "transistors, extracted blocks, routed sequencer netlist",
    "wake": "transistors, extracted blocks, routed sequencer netlist",
    "noise": "transistors, extracted blocks", "stab": "transistors, extracted blocks",
    "startup": "transistors, extracted blocks, routed sequencer netlist", "psrr": "transistors, extracted blocks",
    "model": "model from block benches (extracted blocks), against transistors",
    "seq": "RTL and routed netlist in Icarus",
    "flow": "routed sky130_fd_sc_hd layout (OpenROAD)",
}
EQ_LIMITS = ROOT / "signoff/equalizer.limits.toml"
EQ_CONFIG = ROOT / "signoff/equalizer.toml"
EQ_WHOLE = "transistors, extracted blocks, drive and reference from schematics"
EQ_SOURCES = {
    **{bench: EQ_WHOLE for bench in ("eq_ac", "eq_match", "eq_op", "eq_tran", "eq_noise", "eq_stab", "eq_first_ac")},
    **{bench: EQ_WHOLE + ", routed sequencer netlist"
       for bench in ("eq_power", "eq_wake", "eq_order", "eq_startup", "eq_first_power", "eq_first_wake", "eq_pd")},
    "eq_model": "cascade model from block benches, against transistors",
    "drive_block": "drive block alone, schematic",
    "reference_block": "reference block alone, schematic",
    "seq_eq": "RTL and routed netlist in Icarus",
    "flow_eq": "routed sky130_fd_sc_hd layout (OpenROAD)",
}


def fail(message):
    sys.exit(f"datasheet_tables: {message}")


def read_csv(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        fail(f"{path.relative_to(ROOT)} holds no row")
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


# SIGN-OFF ROWS
def corner_rows(values_path, with_source, limits=LIMITS, config=CONFIG, sources=SOURCES):
    specs = tomllib.loads(limits.read_text())["spec"] + tomllib.loads(config.read_text()).get("spec", [])
    rows = {row["name"]: row for row in specs}
    cells = {}
    with Path(values_path).open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split(",")[0].strip()
            text = f"{float(entry['value']):.4g}"
            if "sigma" in entry["where"]:
                text = f"{text} ({entry['where'].split(',', 1)[1].strip()})"
            cells.setdefault((entry["row"], corner), []).append(text)
    if not cells:
        fail(f"{values_path} holds no figure")
    out = []
    for name, row in rows.items():
        figures = [" and ".join(cells.get((name, corner), [])) or "-" for corner in CORNERS]
        line = [name, row.get("unit", ""), limit_text(row), *figures]
        if with_source:
            line.append(sources[row["figure"].split(".")[0]])
        out.append(line)
    return out


def trim_rows():
    codes = {}
    for entry in read_csv(RECORDS / "f0_codes.csv"):
        codes.setdefault(int(entry["code"]), {})[entry["corner"]] = entry
    rows = []
    for code in sorted(codes):
        row = [code]
        for corner in CORNERS:
            entry = codes[code][corner]
            row += [f"{float(entry['f0_transistor_mhz']):.4f}", f"{float(entry['f0_model_mhz']):.4f}"]
        rows.append(row)
    return rows


def source_rows():
    return [[entry["corner"], entry["code"], entry["rsource_kohm"], entry["ripple_ap1_db"], entry["ripple_ap2_db"],
             entry["split_dev_deg"], entry["f0_shift_pct"]] for entry in read_csv(RECORDS / "source_impedance.csv")]


def parameter_rows():
    names = [("beta", "beta"), ("ro_ohm", "Ro (Ohm)"), ("gm_ms", "gm of M1 (mS)"), ("c_in_ff", "Cx of M1 (fF)"),
             ("c_miller_ff", "Cgd of M1 (fF)"), ("c_out_ff", "C at Vo, amplifier (fF)"),
             ("vo_pole_mhz", "pole at Vo with C2 (MHz)"), ("r1_kohm", "R1 (kOhm)"), ("r2_kohm", "R2 (kOhm)"),
             ("c1_pf", "C1 at the code (pF)"), ("c2_pf", "C2 at the code (pF)"), ("c_x_ff", "network C at X (fF)"),
             ("rp_ohm", "follower input resistance (Ohm)"), ("follower_gain", "follower current gain"),
             ("noise_ap1_pa_rthz", "model noise of Iap1 (pA/rtHz)"),
             ("noise_ap2_pa_rthz", "model noise of Iap2 (pA/rtHz)")]
    entries = {entry["corner"]: entry for entry in read_csv(RECORDS / "parameters.csv")}
    rows = [["trim code", *(entries[corner]["code"] for corner in CORNERS)]]
    rows += [[label, *(entries[corner][key] for corner in CORNERS)] for key, label in names]
    return rows


def term_rows():
    return [[entry["corner"], entry["taken_out"], entry["ripple_ap1_db"], entry["ripple_ap2_db"],
             entry["split_dev_deg"], entry["f0_shift_pct"]] for entry in read_csv(RECORDS / "error_terms.csv")]


def thd_rows():
    return [[entry["corner"], entry["transistor_ap1_db"], entry["model_ap1_db"], entry["transistor_ap2_db"],
             entry["model_ap2_db"]] for entry in read_csv(RECORDS / "thd_anchor.csv")]


# SUPPLY REJECTION
# Every figure of the psrr bench, from its run logs in the same sign-off run
PSRR_FIGURE = re.compile(r"^(ap[12]_(?:100k|1m32|5m)_ua_v)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def psrr_rows(values_path):
    runs = Path(values_path).parent / "psrr"
    rows = []
    for corner in CORNERS:
        log = runs / corner / "run.log"
        if not log.is_file():
            fail(f"{log} is missing")
        figures = dict(PSRR_FIGURE.findall(log.read_text()))
        for frequency, label in (("100k", "100 kHz"), ("1m32", "1.32 MHz"), ("5m", "5 MHz")):
            names = [f"ap1_{frequency}_ua_v", f"ap2_{frequency}_ua_v"]
            if any(name not in figures for name in names):
                fail(f"{log} has no {' or '.join(names)}")
            rows.append([corner, label, *(f"{float(figures[name]):.2f}" for name in names)])
    return rows


MACRO_FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
MACRO_ROWS = [
    ("split_dev_deg", "Iap1 against Iap2, less 180 deg (macro_split, -3 to 3)", "deg", 3),
    ("gain_ap1_db", "gain of Iap1", "dB", 3), ("gain_ap2_db", "gain of Iap2", "dB", 3),
    ("phase_ap1_deg", "phase of Iap1", "deg", 2), ("phase_ap2_deg", "phase of Iap2", "deg", 2),
    ("ready_us", "READY after the wake rise", "us", 3), ("settle_us", "both outputs settled after the wake rise", "us", 3),
]


def macro_rows(values_path):
    runs = Path(values_path).parent / "macro"
    figures = {}
    for corner in CORNERS:
        log = runs / corner / "post.log"
        if not log.is_file():
            fail(f"{log} is missing")
        figures[corner] = dict(MACRO_FIGURE.findall(log.read_text()))
    rows = []
    for name, label, unit, digits in MACRO_ROWS:
        missing = [corner for corner in CORNERS if name not in figures[corner]]
        if missing:
            fail(f"no {name} in the macro bench's log at {', '.join(missing)}")
        rows.append([label, unit, *(f"{float(figures[corner][name]):.{digits}f}" for corner in CORNERS)])
    return rows


def replace_block(path, name, lines):
    text = path.read_text()
    begin, end = f"<!-- BEGIN {name} -->", f"<!-- END {name} -->"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        fail(f"{path.relative_to(ROOT)} has no {begin} ... {end} block")
    block = "\n".join([begin, *lines, end])
    path.write_text(pattern.sub(lambda _: block, text))


def main(values_path, run_name, macro_values=None, equalizer_values=None):
    if not Path(values_path).is_file():
        fail(f"{values_path} is missing; run signoff run first")
    if equalizer_values:
        if not Path(equalizer_values).is_file():
            fail(f"{equalizer_values} is missing; run signoff run signoff/equalizer.toml first")
        eq_note = f"Generated by scripts/datasheet_tables.py from the spec/values.csv of signoff/equalizer.toml in {run_name}."
        eq_args = dict(limits=EQ_LIMITS, config=EQ_CONFIG, sources=EQ_SOURCES)
        replace_block(ROOT / "doc/datasheet.md", "eq table", [eq_note, ""] + table(
            ["Row", "Unit", "Limit", *CORNERS, "Source"], corner_rows(equalizer_values, True, **eq_args)))
        replace_block(ROOT / "README.md", "eq table", [eq_note, ""] + table(
            ["Row", "Unit", "Limit", *CORNERS], corner_rows(equalizer_values, False, **eq_args)))
    if macro_values:
        macro = table(["Figure", "Unit", *CORNERS], macro_rows(macro_values))
        macro_note = f"Generated by scripts/datasheet_tables.py from the macro bench's logs of {run_name}."
        replace_block(ROOT / "doc/datasheet.md", "macro table", [macro_note, ""] + macro)
        replace_block(ROOT / "README.md", "macro table", [macro_note, ""] + macro)
    note = f"Generated by scripts/datasheet_tables.py from the spec/values.csv of {run_name}."
    datasheet = ROOT / "doc/datasheet.md"
    replace_block(datasheet, "corner table", [note, ""] + table(
        ["Row", "Unit", "Limit", *CORNERS, "Source"], corner_rows(values_path, with_source=True)))
    replace_block(ROOT / "README.md", "corner table", [note, ""] + table(
        ["Row", "Unit", "Limit", *CORNERS], corner_rows(values_path, with_source=False)))
    psrr = table(["Corner", "Ripple frequency", "Iap1 (uA/V)", "Iap2 (uA/V)"], psrr_rows(values_path))
    psrr_note = f"Generated by scripts/datasheet_tables.py from the psrr bench's logs of {run_name}."
    replace_block(datasheet, "psrr table", [psrr_note, ""] + psrr)
    replace_block(ROOT / "README.md", "psrr table", [psrr_note, ""] + psrr)
    records = "Generated by scripts/datasheet_tables.py from records/model (make model_records)."
    replace_block(datasheet, "trim table", [records, ""] + table(
        ["Code", *(f"{corner} {kind}" for corner in CORNERS for kind in ("transistors", "model"))], trim_rows()))
    replace_block(datasheet, "parameter table", [records, ""] + table(["Parameter", *CORNERS], parameter_rows()))
    replace_block(datasheet, "source table", [records, ""] + table(
        ["Corner", "Code", "Source (kOhm)", "Ripple Iap1 (dB)", "Ripple Iap2 (dB)", "Split (deg)", "f0 shift (%)"],
        source_rows()))
    replace_block(datasheet, "term table", [records, ""] + table(
        ["Corner", "Taken out", "Ripple Iap1 (dB)", "Ripple Iap2 (dB)", "Split (deg)", "f0 shift (%)"], term_rows()))
    replace_block(datasheet, "thd table", [records, ""] + table(
        ["Corner", "Iap1 transistors", "Iap1 model", "Iap2 transistors", "Iap2 model"], thd_rows()))
    print("wrote the tables of doc/datasheet.md and README.md")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    equalizer = None
    if "--equalizer" in arguments:
        at = arguments.index("--equalizer")
        if at + 1 >= len(arguments):
            sys.exit("datasheet_tables: --equalizer needs the equalizer's VALUES_CSV")
        equalizer = arguments[at + 1]
        del arguments[at:at + 2]
    if len(arguments) not in (2, 3):
        sys.exit("usage: datasheet_tables.py VALUES_CSV RUN_NAME [MACRO_VALUES_CSV] [--equalizer EQ_VALUES_CSV]")
    main(*arguments, equalizer_values=equalizer)
