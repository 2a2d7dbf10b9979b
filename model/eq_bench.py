"""Equalizer model bench: two sections and the drive from block benches, against the whole equalizer's f0."""

import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, equalizer, mismatch  # noqa: E402
from model.bench import CODES, YIELD_CORNERS, circuit_mismatch_db, nominal_blocks, whole_circuit_deck  # noqa: E402
from model.section import F0_TARGET  # noqa: E402

WHOLE_EQUALIZER = ROOT / "bench/eq/ac.sp"


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"eq model bench: {name} is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulator = blocks.Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # SECTIONS FROM THE BLOCKS
    sections, levels = nominal_blocks(simulator)

    # WHOLE EQUALIZER
    expected = ["trim_code", "ripple_eq1_db", "ripple_eq2_db", "phase_error_deg"] + [
        f"f0_mhz_code{code}" for code in CODES]
    circuit = simulator.run("whole_equalizer_ac", whole_circuit_deck(simulator, WHOLE_EQUALIZER), expected=expected)
    circuit_f0 = {code: circuit[f"f0_mhz_code{code}"] * 1e6 for code in CODES}
    code = int(circuit["trim_code"])

    # DRIVE AND SOURCE COPY
    # out1 carries the follower's bias less R2's DC, which flows from cf1 into Vo
    ib1 = levels["out1"] + levels["vo_offset"] / sections[code].network.r2
    ib2 = levels["out2"]
    figures = simulator.run("drive", simulator.deck("drive parameters", blocks.drive_deck(1, levels, ib1, ib2)))
    drive = blocks.drive_from(figures)
    copy_r, copy_c = blocks.source_copy_from(figures)
    cascades = {c: equalizer.Cascade(sections[c], equalizer.second_section(sections[c], copy_r, copy_c, drive), drive)
                for c in CODES}
    model_f0 = {c: equalizer.f0(cascade) for c, cascade in cascades.items()}

    # FIGURES AT THE CIRCUIT'S TRIM CODE
    cascade = cascades[code]
    frequency = model_f0[code]
    agree = {c: 100 * (model_f0[c] / circuit_f0[c] - 1) for c in CODES}
    worst_code = max(CODES, key=lambda c: abs(agree[c]))
    ripple1, ripple2 = equalizer.ripple_db(cascade)
    model_mismatch = equalizer.mismatch_db(cascade, frequency)
    circuit_mismatch = circuit_mismatch_db(folder, circuit_f0[code])
    print(f"trim_code = {code}")
    print(f"f0_agree_pct = {agree[code]:.4f}")
    print(f"f0_agree_worst_code_pct = {agree[worst_code]:.4f}")
    print(f"f0_error_pct = {100 * (frequency / F0_TARGET - 1):.4f}")
    print(f"ripple_eq1_db = {ripple1:.4f}")
    print(f"ripple_eq2_db = {ripple2:.4f}")
    print(f"phase_error_deg = {equalizer.phase_error_deg(cascade, frequency):.4f}")
    print(f"split_dev_deg = {equalizer.split_deg(cascade):.4f}")
    print(f"mismatch_db = {model_mismatch:.4f}")
    print(f"gain_100k_db = {equalizer.gain_db(cascade):.4f}")
    print(f"ripple_eq1_circuit_db = {circuit['ripple_eq1_db']:.4f}")
    print(f"ripple_eq2_circuit_db = {circuit['ripple_eq2_db']:.4f}")
    print(f"phase_error_circuit_deg = {circuit['phase_error_deg']:.4f}")
    print(f"mismatch_circuit_db = {circuit_mismatch:.4f}")
    print(f"mismatch_agree_db = {model_mismatch - circuit_mismatch:.4f}")
    print(f"drive_k1 = {drive.k1:.5f}")
    print(f"drive_k2 = {drive.k2:.5f}")
    print(f"drive_pole1_mhz = {drive.pole1_hz / 1e6:.1f}")
    print(f"drive_pole2_mhz = {drive.pole2_hz / 1e6:.1f}")
    print(f"x2_drive_g_us = {drive.conductance * 1e6:.4f}")
    print(f"x2_shunt_c_pf = {(copy_c + drive.capacitance) * 1e12:.4f}")
    print(f"copy_r_kohm = {copy_r / 1e3:.2f}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "trim_code": code,
        "f0_model_hz": {str(c): model_f0[c] for c in CODES},
        "f0_circuit_hz": {str(c): circuit_f0[c] for c in CODES},
        "drive": asdict(drive),
        "source_copy": {"r": copy_r, "c": copy_c},
        "levels": levels,
        "section": {str(c): mismatch.as_dict(sections[c]) for c in CODES},
    }
    (folder / "eq_model.json").write_text(json.dumps(record, indent=1))
    if os.environ.get("SIGNOFF_CORNER") not in YIELD_CORNERS:
        return

    # YIELD OF THE EQ_MISMATCH ROW
    # |ieq1|/|ieq2| is S2's own ratio, because both outputs share X2, so S2 alone is drawn.
    spread = mismatch.block_spreads(simulator, code, levels)
    estimate = mismatch.yield_estimate(cascade.second, spread, frequency=frequency)
    print(f"mismatch_sigma_db = {estimate['sigma_db']:.4f}")
    print(f"mismatch_mean_db = {estimate['mean_db']:.4f}")
    print(f"mismatch_yield_pct = {estimate['yield_pct']:.3f}")
    joined = mismatch.copies_estimate(cascade.second, spread, frequency=frequency)
    estimate["copies"] = joined
    print(f"mismatch_copies_sigma_db = {joined['sigma_db']:.4f}")

    record.update(spread=spread, estimate=estimate)
    (folder / "eq_model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, ValueError, KeyError, OSError) as error:
        sys.exit(f"eq model bench: {error}")
