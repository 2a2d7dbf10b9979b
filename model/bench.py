"""Model bench: block parameters, the model's figures, and its f0 against the whole circuit's."""

import json
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, mismatch  # noqa: E402
from model.section import (F0_TARGET, Section, Source, f0, mismatch_db, output_noise, ripple_db,  # noqa: E402
                           split_deg, vo_pole_hz)

CODES = range(16)
WHOLE_CIRCUIT = ROOT / "bench/ac.sp"
YIELD_CORNERS = {"tt"}  # the mismatch row is given at typical only
NOISE_CODE = 7  # the trim code of bench/noise.sp


def whole_circuit_deck(simulator, path=WHOLE_CIRCUIT):
    """An ac deck of the whole circuit as it stands, with its includes made absolute and the corner's header."""
    lines = Path(path).read_text().splitlines()
    title, body = lines[0], []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {ROOT / match.group(1)}"
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    return "\n".join([title, simulator.header, f".include {simulator.netlist}", *body, ".end", ""])


def circuit_mismatch_db(folder, frequency):
    """|Iap1|/|Iap2| of the whole circuit at one frequency, from the response that bench/ac.sp writes."""
    path = Path(folder) / "response.dat"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise blocks.SimulationError(f"{path}: no response of the whole circuit ({error})") from error
    if data.shape[1] != 6 or data.shape[0] < 2:
        raise blocks.SimulationError(f"{path}: expected two complex currents over frequency")
    f = data[:, 0]
    if not f[0] <= frequency <= f[-1]:
        raise blocks.SimulationError(f"{path}: {frequency:.4g} Hz lies outside the response")
    ratio = 20 * np.log10(np.hypot(data[:, 1], data[:, 2]) / np.hypot(data[:, 4], data[:, 5]))
    return float(np.interp(np.log(frequency), np.log(f), ratio))


def nominal_blocks(simulator):
    """Sections at every trim code and the DC levels of the blocks, from the block benches at this corner.

    The levels are the followers' input level, the g2 line's level, R2, Vo's offset from the follower
    level and both followers' output currents."""
    figures = simulator.run("follower", simulator.deck("follower parameters", blocks.follower_deck(1)),
                            expected=["out1_dc_0", "out2_dc_0", "in2_dc_0", "g2_dc_0"])
    currents = {"out1": figures["out1_dc_0"], "out2": figures["out2_dc_0"]}
    noise = simulator.run("follower_noise", simulator.deck("follower noise", blocks.follower_noise_deck()),
                          expected=[f"follower{index}_{label}" for index in "12" for label in blocks.TERMINATIONS]
                          + ["bias_g2", "bias_xq", "bias_feed"])
    g2_line = blocks.g2_line_from(figures, noise["bias_g2"])
    feed_line = blocks.feed_line_from(figures, noise["bias_feed"])
    followers = []
    for index in "12":
        follower = blocks.follower_from(figures, index)
        current, voltage = blocks.follower_noise_split(noise, follower, index)
        followers.append(replace(follower, noise=current, noise_voltage=voltage))
    levels = blocks.levels_from(figures)

    figures = simulator.run("network", simulator.deck("network parameters", blocks.network_deck(1, CODES, levels)))
    networks = {code: blocks.network_from(figures, code) for code in CODES}
    levels = blocks.levels_from_network(levels, networks)

    figures = simulator.run("amp", simulator.deck("amplifier parameters", blocks.amplifier_deck(1, levels)))
    amplifier = blocks.amplifier_from(figures)
    amp_noise = simulator.run("amp_noise", simulator.deck("amplifier noise", blocks.amplifier_noise_deck(levels)),
                              expected=["amp_noise"])
    amplifier = replace(amplifier, noise=amp_noise["amp_noise"])
    level = simulator.run("amp_level", simulator.deck("amplifier level", blocks.amplifier_level_deck(levels)),
                          expected=["vo_offset"])
    simulator.run("amp_sweep", simulator.deck("amplifier sweep",
                                              blocks.amplifier_sweep_deck(levels, level["vo_offset"])))
    blocks.read_sweep(simulator.folder / "amp_sweep.dat")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    # bias lines: g2 drives M2's gate, the feed enters X, and xq reaches X through the shunt
    sections = {}
    for code in CODES:
        sections[code] = Section(amplifier, networks[code], followers[0], followers[1], Source(), temperature,
                                 x_noise=noise["bias_xq"] / networks[code].r_shunt, g2_line=g2_line,
                                 feed_line=feed_line)
    return sections, {**levels, "vo_offset": level["vo_offset"], **currents}


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"model bench: {name} is not set; signoff runs this bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulator = blocks.Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # MODEL FROM THE BLOCKS
    sections, levels = nominal_blocks(simulator)
    model_f0 = {code: f0(section) for code, section in sections.items()}

    # WHOLE CIRCUIT
    expected = ["trim_code", "ripple_ap1_db", "ripple_ap2_db"] + [f"f0_mhz_code{code}" for code in CODES]
    circuit = simulator.run("whole_circuit_ac", whole_circuit_deck(simulator), expected=expected)
    circuit_f0 = {code: circuit[f"f0_mhz_code{code}"] * 1e6 for code in CODES}
    code = int(circuit["trim_code"])
    section = sections[code]

    # FIGURES AT THE CIRCUIT'S TRIM CODE
    agree = {c: 100 * (model_f0[c] / circuit_f0[c] - 1) for c in CODES}
    worst_code = max(CODES, key=lambda c: abs(agree[c]))
    ripple1, ripple2 = ripple_db(section)
    noise1, noise2 = output_noise(section)
    print(f"trim_code = {code}")
    print(f"f0_agree_pct = {agree[code]:.4f}")
    print(f"f0_agree_worst_code_pct = {agree[worst_code]:.4f}")
    print(f"f0_error_pct = {100 * (model_f0[code] / F0_TARGET - 1):.4f}")
    print(f"beta = {section.amplifier.beta:.5f}")
    print(f"ro_ohm = {section.amplifier.ro:.2f}")
    print(f"vo_pole_mhz = {vo_pole_hz(section) / 1e6:.1f}")
    print(f"rp_ohm = {section.follower1.r_in:.2f}")
    print(f"ripple_ap1_db = {ripple1:.4f}")
    print(f"ripple_ap2_db = {ripple2:.4f}")
    print(f"split_dev_deg = {split_deg(section):.4f}")
    print(f"mismatch_db = {mismatch_db(section):.4f}")
    circuit_mismatch = circuit_mismatch_db(folder, circuit_f0[code])
    print(f"mismatch_circuit_db = {circuit_mismatch:.4f}")
    print(f"mismatch_agree_db = {mismatch_db(section) - circuit_mismatch:.4f}")
    print(f"ripple_ap1_circuit_db = {circuit['ripple_ap1_db']:.4f}")
    print(f"ripple_ap2_circuit_db = {circuit['ripple_ap2_db']:.4f}")
    print(f"noise_ap1_pa_rthz = {noise1 * 1e12:.3f}")
    print(f"noise_ap2_pa_rthz = {noise2 * 1e12:.3f}")
    bench_noise = output_noise(sections[NOISE_CODE])
    print(f"noise_ap1_bench_code_pa_rthz = {bench_noise[0] * 1e12:.3f}")
    print(f"noise_ap2_bench_code_pa_rthz = {bench_noise[1] * 1e12:.3f}")
    print(f"follower_noise_pa_rthz = {section.follower1.noise * 1e12:.3f}")
    print(f"follower_noise_voltage_nv_rthz = {section.follower1.noise_voltage * 1e9:.2f}")
    print(f"amp_noise_pa_rthz = {section.amplifier.noise * 1e12:.3f}")
    print(f"g2_line_noise_pa_rthz = {section.g2_line.noise * 1e12:.3f}")
    print(f"bias_noise_at_x_pa_rthz = {section.x_noise * 1e12:.3f}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "trim_code": code,
        "f0_model_hz": {str(c): model_f0[c] for c in CODES},
        "f0_circuit_hz": {str(c): circuit_f0[c] for c in CODES},
        "section": {str(c): mismatch.as_dict(sections[c]) for c in CODES},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    if os.environ.get("SIGNOFF_CORNER") not in YIELD_CORNERS:
        return

    # YIELD OF THE MISMATCH ROW
    spread = mismatch.block_spreads(simulator, code, levels)
    estimate = mismatch.yield_estimate(section, spread)
    print(f"mismatch_sigma_db = {estimate['sigma_db']:.4f}")
    print(f"mismatch_mean_db = {estimate['mean_db']:.4f}")
    print(f"mismatch_yield_pct = {estimate['yield_pct']:.3f}")
    joined = mismatch.copies_estimate(section, spread)
    estimate["copies"] = joined
    print(f"mismatch_copies_sigma_db = {joined['sigma_db']:.4f}")

    record.update(spread=spread, estimate=estimate)
    (folder / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model bench: {error}")
