"""Records from the model: f0 against trim code, source impedance, and THD against amplitude."""

import argparse
import csv
import json
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, distortion  # noqa: E402
from model.section import (Amplifier, Follower, Line, Network, Section, Source, f0, mismatch_db,  # noqa: E402
                           output_noise, ripple_db, split_deg, vo_pole_hz)

CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES_KOHM = (50, 100, 200, 300, 500, 700, 1000)
AMPLITUDES_UA = (1, 2, 3, 5, 7, 10, 14, 20)
TRAN_CODE = 7      # the transient bench's nominal code
TRAN_F = 1.32e6
OUTPUT = ROOT / "records/model"
RUN_INPUTS = ["circuit", "layout", "bench", "model", "rtl", "flow/sequencer", "scripts/sequencer_spice.py",
              "signoff/impart_shift.toml"]  # what the runs read


def fail(message):
    sys.exit(f"records: {message}")


def model_folder(runs, corner):
    return runs / f"model_{corner}" / "spec/model" / corner


def load(runs, corner):
    path = model_folder(runs, corner) / "model.json"
    if not path.is_file():
        fail(f"{path} is missing; run the model bench at {corner} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not readable: {error}")


def section_of(record, code):
    parts = record["section"][str(code)]
    lines = {name: Line(**parts[name]) if parts.get(name) else None for name in ("g2_line", "feed_line")}
    return Section(Amplifier(**parts["amplifier"]), Network(**parts["network"]), Follower(**parts["follower1"]),
                   Follower(**parts["follower2"]), Source(**parts["source"]), parts["temperature"],
                   parts.get("vo_noise", 0.0), parts.get("x_noise", 0.0), **lines)


def write(name, header, rows):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    with open(OUTPUT / name, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(header)
        table.writerows(rows)
    print(f"wrote {(OUTPUT / name).relative_to(ROOT)} ({len(rows)} rows)")


# F0 AGAINST CODE
def f0_codes(runs):
    rows = []
    for corner in CORNERS:
        record = load(runs, corner)
        for code in range(16):
            model = record["f0_model_hz"][str(code)] / 1e6
            circuit = record["f0_circuit_hz"][str(code)] / 1e6
            rows.append([corner, code, f"{model:.5f}", f"{circuit:.5f}"])
        agree = [100 * (float(row[2]) / float(row[3]) - 1) for row in rows if row[0] == corner]
        print(f"{corner}: model against transistors over codes 0 to 15: {min(agree):+.3f} to {max(agree):+.3f} %")
    write("f0_codes.csv", ["corner", "code", "f0_model_mhz", "f0_transistor_mhz"], rows)


# PARAMETERS AND YIELD
def parameters(runs):
    rows, estimates = [], []
    for corner in CORNERS:
        record = load(runs, corner)
        code = record["trim_code"]
        section = section_of(record, code)
        amp, net, follower = section.amplifier, section.network, section.follower1
        noise1, noise2 = output_noise(section)
        rows.append([corner, code, f"{amp.beta:.4f}", f"{amp.ro:.1f}", f"{amp.gm * 1e3:.3f}",
                     f"{amp.c_in * 1e15:.1f}", f"{amp.c_miller * 1e15:.1f}", f"{amp.c_out * 1e15:.1f}",
                     f"{vo_pole_hz(section) / 1e6:.1f}", f"{net.r1 / 1e3:.3f}", f"{net.r2 / 1e3:.3f}",
                     f"{net.c1 * 1e12:.3f}", f"{net.c2 * 1e12:.3f}", f"{net.c_x * 1e15:.1f}",
                     f"{follower.r_in:.2f}", f"{follower.gain:.4f}", f"{noise1 * 1e12:.2f}", f"{noise2 * 1e12:.2f}"])
        if "estimate" in record:
            estimate = record["estimate"]
            estimates.append([corner, code, estimate["draws"], estimate["seed"], f"{estimate['mean_db']:.4f}",
                              f"{estimate['sigma_db']:.4f}", f"{estimate['yield_pct']:.3f}",
                              estimate["copies"]["samples"], f"{estimate['copies']['mean_db']:.4f}",
                              f"{estimate['copies']['sigma_db']:.4f}"])
    write("parameters.csv", ["corner", "code", "beta", "ro_ohm", "gm_ms", "c_in_ff", "c_miller_ff", "c_out_ff",
                             "vo_pole_mhz", "r1_kohm", "r2_kohm", "c1_pf", "c2_pf", "c_x_ff", "rp_ohm",
                             "follower_gain", "noise_ap1_pa_rthz", "noise_ap2_pa_rthz"], rows)
    if not estimates:
        fail("no model run holds the yield estimate")
    write("yield.csv", ["corner", "code", "draws", "seed", "mean_db", "sigma_db", "yield_pct", "copies",
                        "copies_mean_db", "copies_sigma_db"], estimates)


# ERROR TERMS
# Each term is taken out alone, leaving the rest of the model as extracted.
TERMS = {
    "amplifier Ro and capacitances": lambda s: replace(s, amplifier=replace(
        s.amplifier, gm=s.amplifier.beta / 1e-6, ro=1e-6, c_in=0, c_miller=0, c_out=0)),
    "amplifier capacitances": lambda s: replace(s, amplifier=replace(s.amplifier, c_in=0, c_miller=0, c_out=0)),
    "follower input impedance": lambda s: replace(s, follower1=replace(s.follower1, r_in=0, l_in=0),
                                                  follower2=replace(s.follower2, r_in=0, l_in=0)),
    "follower gain and pole": lambda s: replace(s, follower1=replace(s.follower1, gain=1, pole_hz=np.inf),
                                                follower2=replace(s.follower2, gain=1, pole_hz=np.inf)),
    "source": lambda s: replace(s, source=Source(r=np.inf, c=0)),
    "matching shunt": lambda s: replace(s, network=replace(s.network, r_shunt=np.inf)),
    "C1 and C2 series resistance": lambda s: replace(s, network=replace(s.network, r_c1=0, r_c2=0)),
    "network port capacitances": lambda s: replace(s, network=replace(
        s.network, c_x=0, c_vo=0, c_cf1=0, c_cf2=0, c_x_vo=0)),
    "g2 line (M2's gate held)": lambda s: replace(s, g2_line=None),
    "source feed at X": lambda s: replace(s, feed_line=None),
}


def response_figures(section, nominal):
    """Ripple of both outputs, split and the shift of f0, as table cells."""
    ripple1, ripple2 = ripple_db(section)
    return [f"{ripple1:.4f}", f"{ripple2:.4f}", f"{split_deg(section):.4f}", f"{100 * (f0(section) / nominal - 1):.3f}"]


def chosen_sections(runs):
    """Each corner's section at the code that the whole circuit chose, with its f0."""
    for corner in CORNERS:
        record = load(runs, corner)
        section = section_of(record, record["trim_code"])
        yield corner, record["trim_code"], section, f0(section)


def error_terms(runs):
    rows = []
    for corner, code, section, nominal in chosen_sections(runs):
        for name, without in [("none (full model)", lambda s: s), *TERMS.items()]:
            rows.append([corner, code, name, *response_figures(without(section), nominal)])
    write("error_terms.csv", ["corner", "code", "taken_out", "ripple_ap1_db", "ripple_ap2_db", "split_dev_deg",
                              "f0_shift_pct"], rows)


# SOURCE IMPEDANCE
def source_impedance(runs):
    rows = []
    for corner, code, section, nominal in chosen_sections(runs):
        for kohm in SOURCES_KOHM:
            loaded = replace(section, source=Source(r=kohm * 1e3, c=0.5e-12))
            rows.append([corner, code, kohm, *response_figures(loaded, nominal), f"{mismatch_db(loaded):.4f}"])
    write("source_impedance.csv", ["corner", "code", "rsource_kohm", "ripple_ap1_db", "ripple_ap2_db",
                                   "split_dev_deg", "f0_shift_pct", "mismatch_db"], rows)


# THD AGAINST AMPLITUDE
def transistor_thd(runs, corner):
    path = runs / f"tran_{corner}.txt"
    if not path.is_file():
        fail(f"{path} is missing; run the tran bench at {corner} first")
    text = path.read_text()
    values = {}
    for name in ("thd_ap1_db", "thd_ap2_db"):
        match = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
        if not match:
            fail(f"{path} has no {name}")
        values[name] = float(match.group(1))
    return values["thd_ap1_db"], values["thd_ap2_db"]


def thd_amplitude(runs):
    rows, anchors = [], []
    for corner in CORNERS:
        record = load(runs, corner)
        section = section_of(record, TRAN_CODE)
        try:
            characteristic = distortion.Characteristic(*blocks.read_sweep(model_folder(runs, corner) / "amp_sweep.dat"))
        except (OSError, ValueError, blocks.SimulationError) as error:
            fail(f"amplifier sweep at {corner}: {error}")
        measured = transistor_thd(runs, corner)
        raw_anchor = distortion.thd_db(section, characteristic, 10e-6, TRAN_F)
        offset = [measured[index] - raw_anchor[index] for index in range(2)]
        anchors.append([corner, *(f"{value:.2f}" for value in (*measured, *raw_anchor, *offset))])
        for amplitude in AMPLITUDES_UA:
            raw = distortion.thd_db(section, characteristic, amplitude * 1e-6, TRAN_F)
            rows.append([corner, amplitude, f"{raw[0] + offset[0]:.2f}", f"{raw[1] + offset[1]:.2f}",
                         f"{raw[0]:.2f}", f"{raw[1]:.2f}"])
    write("thd_amplitude.csv", ["corner", "amplitude_ua", "thd_ap1_db", "thd_ap2_db", "model_ap1_db",
                                "model_ap2_db"], rows)
    write("thd_anchor.csv", ["corner", "transistor_ap1_db", "transistor_ap2_db", "model_ap1_db", "model_ap2_db",
                             "offset_ap1_db", "offset_ap2_db"], anchors)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *RUN_INPUTS],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes to what the runs read" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs="*", help="f0, parameters, terms, source or thd; default: all")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/records")
    options = parser.parse_args()
    jobs = {"f0": f0_codes, "parameters": parameters, "terms": error_terms, "source": source_impedance,
            "thd": thd_amplitude}
    options.records = options.records or list(jobs)
    unknown = [name for name in options.records if name not in jobs]
    if unknown:
        fail(f"no record named {', '.join(unknown)}; choose from {', '.join(jobs)}")
    for name in options.records:
        jobs[name](options.runs)
    (OUTPUT / "runs.txt").write_text(
        "The files here are written by model/records.py from the runs of `make model_records`:\n"
        "`signoff sim signoff/impart_shift.toml model --corner C` and, for the THD anchor, the tran bench,\n"
        f"at {', '.join(CORNERS)}, in {shown(options.runs)}.\n"
        f"Written at commit {commit()}: {', '.join(options.records)}.\n")


def shown(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


if __name__ == "__main__":
    main()
