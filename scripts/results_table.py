#!/usr/bin/env python3
"""Collect the figures of `make table` into doc/results_CORNER.md."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/impart_shift.limits.toml"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def main(corner, benches):
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    found = {}
    for bench in benches:
        values = ROOT / f"build/signoff/impart_shift.sim.{bench}/spec/values.csv"
        if not values.is_file():
            sys.exit(f"results_table: {values.relative_to(ROOT)} is missing; run `make table` first")
        with values.open() as handle:
            for entry in csv.DictReader(handle):
                if entry["where"].split(",")[0].strip() == corner:
                    found.setdefault(entry["row"], []).append((bench, entry))
    lines = [
        f"| Row | Figure | Value | Unit | Limit | Run |",
        "|---|---|---|---|---|---|",
    ]
    for name, row in rows.items():
        for bench, entry in found.get(name, []):
            lines.append(f"| {name} | {row['figure']} | {float(entry['value']):.4g} | {row.get('unit', '')} | "
                         f"{limit_text(row)} | `signoff sim ... {bench} --corner {corner}`, {entry['netlist']} |")
        if name not in found:
            lines.append(f"| {name} | {row['figure']} | not measured | {row.get('unit', '')} | {limit_text(row)} | no bench yet |")
    output = ROOT / f"doc/results_{corner}.md"
    output.write_text("\n".join(lines) + "\n")
    print(f"wrote {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
