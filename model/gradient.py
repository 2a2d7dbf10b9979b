"""Effect of a linear capacitance gradient on the ratio of C1 to C2, from the drawn network."""

import argparse
import csv
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.section import (Amplifier, Follower, Network, Section, Source, f0, ideal, mismatch_db,  # noqa: E402
                           response, split_deg)

GRADIENT = 0.1e-2 / 100.0  # relative change of capacitance per um
CORNER = "tt"
NOMINAL_CODE = 7           # the match bench's trim code
SPLIT_BAND = (100e3, 2.64e6)
MIM_LAYER = (89, 44)       # capm, one polygon a unit
GDS = ROOT / "build/gds/network.gds"
LAYOUT = ROOT / "layout/network.tcl"
PARAMETERS = ROOT / "records/model/parameters.csv"
OUTPUT = ROOT / "records/model/gradient.csv"


def fail(message):
    sys.exit(f"gradient: {message}")


# DRAWN ARRAYS
def core_maps(script):
    """The common-centroid maps of layout/network.tcl, top row first, by array."""
    maps = {int(side): rows.split() for side, rows in re.findall(r"set core_map\((\d)\) \{([^}]*)\}", script)}
    if sorted(maps) != [1, 2]:
        fail(f"{LAYOUT.relative_to(ROOT)} holds no core map of C1 and C2")
    return maps


def mim_units(gds):
    """Centre and area of every MIM unit in the flattened layout, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*MIM_LAYER)))
    region.merge()
    units = []
    for polygon in region.each():
        box = polygon.bbox()
        units.append((box.center().x * layout.dbu, box.center().y * layout.dbu, polygon.area() * layout.dbu ** 2))
    return units


def nearest(values, value):
    return int(np.argmin(np.abs(np.asarray(values) - value)))


def label_units(units, maps):
    """Each unit as (array, symbol, x, y, area); r marks the ring of dummies around a core."""
    units = sorted(units)
    gaps = np.diff([x for x, _, _ in units])
    split = int(np.argmax(gaps)) + 1
    labelled = []
    for side, group in ((1, units[:split]), (2, units[split:])):
        areas = [round(area, 3) for _, _, area in group]
        full = max(set(areas), key=areas.count)
        columns = sorted({round(x, 2) for x, _, area in group if round(area, 3) == full})
        rows = sorted({round(y, 2) for _, y, area in group if round(area, 3) == full})
        core = maps[side]
        if len(columns) != len(core[0]) + 2 or len(rows) != len(core) + 2:
            fail(f"C{side}: {len(columns)} columns and {len(rows)} rows drawn, the map needs "
                 f"{len(core[0]) + 2} and {len(core) + 2}")
        for x, y, area in group:
            column = nearest(columns, x) - 1
            row = nearest(rows, y) - 1
            inside = 0 <= column < len(core[0]) and 0 <= row < len(core)
            symbol = core[len(core) - 1 - row][column] if inside else "r"
            if (round(area, 3) != full) != (symbol == "s"):
                fail(f"C{side}: the unit at ({x:.2f}, {y:.2f}) um does not match the map's strip")
            labelled.append((side, symbol, x, y, area))
    return labelled


def active(symbol, code):
    """Whether a unit belongs to its capacitor at the trim code."""
    return symbol in "fs" or (symbol.isdigit() and code >> int(symbol) & 1)


def centroid(units, side, code):
    """Area-weighted centre of the units in the capacitor at the code, with their area."""
    chosen = [(x, y, area) for unit_side, symbol, x, y, area in units if unit_side == side and active(symbol, code)]
    x, y, area = np.array(chosen).T
    return np.average(x, weights=area), np.average(y, weights=area), area.sum()


def second_order_ppm(units, side, code, gradient=GRADIENT):
    """Quadratic term of a capacitor whose capacitance goes as 1/(1 + g r), in the worst direction."""
    chosen = [(x, y, area) for unit_side, symbol, x, y, area in units if unit_side == side and active(symbol, code)]
    x, y, area = np.array(chosen).T
    spread = np.cov(np.vstack([x, y]), aweights=area, bias=True)
    return gradient ** 2 * np.max(np.linalg.eigvalsh(spread)) * 1e6


# RATIO AND SECTION
def ratio_error(gradient, distance):
    """Relative change of C1/C2 for a gradient along the line between the centroids, zero midway."""
    return (1 + gradient * distance / 2) / (1 - gradient * distance / 2) - 1


def graded(section, gradient, distance):
    """The section with C1 on the high side of the gradient and C2 on the low side."""
    network = section.network
    return replace(section, network=replace(network, c1=network.c1 * (1 + gradient * distance / 2),
                                            c2=network.c2 * (1 - gradient * distance / 2)))


def split_phase(section, points=200):
    grid = np.geomspace(*SPLIT_BAND, points)
    h1, h2 = response(section, grid)
    return np.degrees(np.angle(-h1 / h2))


def effect(section, gradient, distance):
    """Changes of the mismatch row (each section at its own f0) and of the split row."""
    moved = graded(section, gradient, distance)
    return {
        "ratio_error": ratio_error(gradient, distance),
        "mismatch_db": mismatch_db(section),
        "mismatch_change_db": mismatch_db(moved) - mismatch_db(section),
        "split_deg": split_deg(section),
        "split_change_deg": split_deg(moved) - split_deg(section),
        "split_largest_change_deg": float(np.max(np.abs(split_phase(moved) - split_phase(section)))),
    }


def recorded_section(corner):
    """The section of records/model/parameters.csv at a corner, with its trim code.

    The file holds no shunt, no series resistance of C1 and C2, no port capacitance but at X and no
    follower inductance or pole, so those are left out, and the source is the standard 200 kOhm and 0.5 pF."""
    with open(PARAMETERS, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["corner"] == corner]
    if len(rows) != 1:
        fail(f"{PARAMETERS.relative_to(ROOT)} has {len(rows)} rows at {corner}")
    row = {key: float(value) for key, value in rows[0].items() if key != "corner"}
    amplifier = Amplifier(gm=row["gm_ms"] * 1e-3, ro=row["ro_ohm"], c_in=row["c_in_ff"] * 1e-15,
                          c_miller=row["c_miller_ff"] * 1e-15, c_out=row["c_out_ff"] * 1e-15)
    network = Network(r1=row["r1_kohm"] * 1e3, r2=row["r2_kohm"] * 1e3, r_shunt=np.inf, c1=row["c1_pf"] * 1e-12,
                      r_c1=0.0, c2=row["c2_pf"] * 1e-12, r_c2=0.0, c_x=row["c_x_ff"] * 1e-15)
    follower = Follower(r_in=row["rp_ohm"], l_in=0.0, gain=row["follower_gain"], pole_hz=np.inf)
    return Section(amplifier, network, follower, follower, Source()), int(row["code"])


def core_offset(units, side, code):
    """Distance of the capacitor's centroid at the code from the centre of its core, um."""
    core = np.array([(x, y) for unit_side, symbol, x, y, _ in units if unit_side == side and symbol != "r"])
    x, y, _ = centroid(units, side, code)
    return float(np.hypot(x - core[:, 0].mean(), y - core[:, 1].mean()))


# TABLE
def rows_for(units, sections, code):
    c1 = centroid(units, 1, code)
    c2 = centroid(units, 2, code)
    distance = float(np.hypot(c1[0] - c2[0], c1[1] - c2[1]))
    geometry = [f"{c1[0]:.2f}", f"{c1[1]:.2f}", f"{c2[0]:.2f}", f"{c2[1]:.2f}", f"{distance:.2f}",
                f"{core_offset(units, 1, code):.2f}", f"{core_offset(units, 2, code):.2f}",
                f"{second_order_ppm(units, 1, code):.3f}", f"{second_order_ppm(units, 2, code):.3f}"]
    rows = []
    for name, section in sections:
        for direction, sign in (("C1 side high", 1), ("C2 side high", -1)):
            figures = effect(section, sign * GRADIENT, distance)
            rows.append([CORNER, code, name, direction, *geometry, f"{GRADIENT * 100 * 100:.3f}",
                         f"{100 * figures['ratio_error']:.4f}", f"{figures['mismatch_db']:.4f}",
                         f"{figures['mismatch_change_db']:.5f}", f"{figures['split_deg']:.4f}",
                         f"{figures['split_change_deg']:.5f}", f"{figures['split_largest_change_deg']:.5f}"])
    return rows


def sections_at(units, section, recorded_code, code):
    """The recorded section at a code, and one of ideal parts with its R1, beta and f0."""
    sections = []
    if code == recorded_code:
        sections.append(("parameters.csv", section))
    else:
        # Both capacitors are scaled by their MIM area, so their wiring is scaled with them.
        scale1 = centroid(units, 1, code)[2] / centroid(units, 1, recorded_code)[2]
        scale2 = centroid(units, 2, code)[2] / centroid(units, 2, recorded_code)[2]
        network = section.network
        section = replace(section, network=replace(network, c1=network.c1 * scale1, c2=network.c2 * scale2))
        sections.append((f"parameters.csv with C scaled from code {recorded_code} by MIM area", section))
    sections.append(("ideal parts", ideal(f0(section), r1=section.network.r1, beta=section.amplifier.beta)))
    return sections


HEADER = ["corner", "code", "section", "direction", "c1_x_um", "c1_y_um", "c2_x_um", "c2_y_um", "distance_um",
          "c1_core_offset_um", "c2_core_offset_um", "second_order_c1_ppm", "second_order_c2_ppm",
          "gradient_pct_per_100um", "ratio_error_pct", "mismatch_db", "mismatch_change_db", "split_dev_deg",
          "split_change_deg", "split_largest_change_deg"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=GDS)
    options = parser.parse_args()
    if not options.gds.is_file():
        fail(f"{options.gds} is missing; run make build/gds/network.gds first")
    units = label_units(mim_units(options.gds), core_maps(LAYOUT.read_text()))
    section, recorded_code = recorded_section(CORNER)
    rows = []
    for code in sorted({NOMINAL_CODE, recorded_code}):
        rows += rows_for(units, sections_at(units, section, recorded_code, code), code)
    with open(OUTPUT, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(HEADER)
        table.writerows(rows)
    for row in rows:
        print(", ".join(f"{name}={value}" for name, value in zip(HEADER, row)))
    print(f"wrote {OUTPUT.relative_to(ROOT)} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
