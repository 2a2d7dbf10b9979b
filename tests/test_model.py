"""Known answers of the section model: ideal parts give the exact all-pass at the designed f0."""

from dataclasses import replace

import numpy as np
import pytest

from model import blocks
from model.bench import circuit_mismatch_db
from model.gradient import centroid, effect
from model.section import (Follower, Line, f0, ideal, mismatch_db, output_noise, response, ripple_db, split_deg,
                           worst)

F0 = 1.32e6
GRID = np.geomspace(10e3, 10e6, 61)


def allpass(frequencies, f0_design):
    ratio = 1j * np.asarray(frequencies) / f0_design
    return (1 - ratio) / (1 + ratio)


def test_ideal_section_is_the_exact_allpass():
    h1, h2 = response(ideal(F0), GRID)
    expected = allpass(GRID, F0)
    assert np.max(np.abs(h2 - expected)) < 1e-6
    assert np.max(np.abs(h1 + expected)) < 1e-6


def test_ideal_figures():
    section = ideal(F0)
    assert f0(section) == pytest.approx(F0, rel=1e-6)
    assert max(abs(value) for value in ripple_db(section)) < 1e-5
    assert abs(split_deg(section)) < 1e-5
    assert abs(mismatch_db(section)) < 1e-5


@pytest.mark.parametrize("f0_design", [0.8e6, 2.5e6])
def test_designed_f0_moves_with_r1(f0_design):
    assert f0(ideal(f0_design, r1=7.5e3)) == pytest.approx(f0_design, rel=1e-6)


def test_factor_two_in_r1_is_caught():
    section = ideal(F0)
    doubled = replace(section, network=replace(section.network, r1=2 * section.network.r1))
    h1, h2 = response(doubled, GRID)
    assert np.max(np.abs(h2 - allpass(GRID, F0))) > 0.1
    assert abs(f0(doubled) / F0 - 1) > 0.1
    assert abs(ripple_db(doubled)[0]) > 1


def test_swapped_amplifier_sign_is_caught():
    section = ideal(F0)
    swapped = replace(section, amplifier=replace(section.amplifier, gm=-section.amplifier.gm))
    h1, h2 = response(swapped, GRID)
    assert np.max(np.abs(h2 - allpass(GRID, F0))) > 0.5
    assert abs(split_deg(swapped)) > 10


def test_swapped_follower_sign_is_caught():
    section = ideal(F0)
    inverted = replace(section, follower1=replace(section.follower1, gain=-1.0))
    assert abs(split_deg(inverted)) > 170


def test_unequal_outputs_in_both_orders():
    section = ideal(F0)
    for gain1, gain2, expected in ((1.0, 0.9, 20 * np.log10(1 / 0.9)), (0.9, 1.0, 20 * np.log10(0.9))):
        unequal = replace(section, follower1=replace(section.follower1, gain=gain1),
                          follower2=replace(section.follower2, gain=gain2))
        assert mismatch_db(unequal) == pytest.approx(expected, abs=1e-6)


def test_worst_keeps_the_sign_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == -0.3
    assert worst([-0.1, 0.3, -0.2]) == 0.3


def test_follower_pole_lags():
    follower = Follower(r_in=20, l_in=1e-6, gain=1, pole_hz=10e6)
    assert np.angle(follower.a_i(10e6), deg=True) == pytest.approx(-45)
    assert follower.z_in(0) == 20


def test_resistor_noise_of_the_ideal_section():
    # With ideal parts, R1's noise current i gives |Iap1| = |i| and |Iap2| = 2|i| w C1 / |G1 + j w C1|,
    # sqrt(2)|i| at f0, and R2's noise current reaches Iap1 alone, because the amplifier holds Vo.
    section = ideal(F0)
    thermal = 4 * 1.380649e-23 * section.temperature
    r1, r2 = section.network.r1, section.network.r2
    noise1, noise2 = output_noise(section, frequency=F0)
    assert noise1 == pytest.approx(np.sqrt(thermal / r1 + thermal / r2), rel=1e-6)
    assert noise2 == pytest.approx(np.sqrt(2 * thermal / r1), rel=1e-6)


def test_no_crossing_is_an_error():
    section = ideal(F0)
    with pytest.raises(ValueError):
        f0(section, low=10e6, high=20e6)


def test_follower_input_voltage_noise_of_the_ideal_section():
    # A voltage e in series with follower 1's input sets cf1 to e. At f0, with R2 = beta R1 and
    # C1 = beta C2, Iap2 = e j G1 (1 - j)/(1 + j), so |Iap2| = e/R1, and
    # |Iap1| = (e/R1) |1/beta + j (2 + 1/beta)| / sqrt(2).
    section = ideal(F0)
    beta, r1, e = 0.95, section.network.r1, 1e-5  # far above the resistors
    noisy = replace(section, follower1=replace(section.follower1, noise_voltage=e))
    noise1, noise2 = output_noise(noisy, frequency=F0)
    assert noise2 == pytest.approx(e / r1, rel=1e-5)
    assert noise1 == pytest.approx(e / r1 * abs(1 / beta + 1j * (2 + 1 / beta)) / np.sqrt(2), rel=1e-5)


def test_bias_noise_at_x_passes_like_the_input():
    # Without R1 and R2, a current at X flows through C1 into follower 1 and, through the amplifier
    # and C2 = C1/beta, out of follower 2, so both outputs carry it in full.
    section = ideal(F0)
    quiet = replace(section, network=replace(section.network, r1=1e12, r2=1e12))
    noisy = replace(quiet, x_noise=1e-9)
    noise1, noise2 = output_noise(noisy, frequency=F0)
    assert noise1 == pytest.approx(1e-9, rel=1e-4)
    assert noise2 == pytest.approx(1e-9, rel=1e-4)


# G2 LINE
def with_finite_amplifier(section, ro=150.0):
    return replace(section, amplifier=replace(section.amplifier, gm=section.amplifier.beta / ro, ro=ro))


def test_g2_line_acts_as_a_complex_output_admittance():
    # With the line, g2 = s Cg Vo / (G + s (Cl + Cg2)), so Vo sees 1/ro less (gm2 + s Cv) times that,
    # which a section with that complex Ro and no line must reproduce.
    section = with_finite_amplifier(ideal(F0))
    gate = dict(gm2=1 / 150.0, c_vo_g2=0.3e-12, c_g2_vo=0.4e-12, c_g2=0.45e-12)
    line = Line(conductance=120e-6, capacitance=10e-12)
    lined = replace(section, amplifier=replace(section.amplifier, **gate), g2_line=line)
    for f in (100e3, F0, 5e6):
        s = 2j * np.pi * f
        follow = s * gate["c_g2_vo"] / (line.conductance + s * (line.capacitance + gate["c_g2"]))
        admittance = 1 / section.amplifier.ro - (gate["gm2"] + s * gate["c_vo_g2"]) * follow
        equivalent = replace(section, amplifier=replace(section.amplifier, ro=1 / admittance))
        assert np.allclose(response(lined, f), response(equivalent, f), rtol=1e-9, atol=1e-12)


def test_g2_line_raises_the_effective_beta():
    section = with_finite_amplifier(ideal(F0))
    gate = dict(gm2=1 / 150.0, c_g2_vo=0.4e-12, c_g2=0.45e-12)
    lined = replace(section, amplifier=replace(section.amplifier, **gate),
                    g2_line=Line(conductance=120e-6, capacitance=10e-12))
    held = replace(lined, g2_line=None)
    stiff = replace(lined, g2_line=Line(conductance=1e6, capacitance=0))
    assert mismatch_db(stiff) == pytest.approx(mismatch_db(held), abs=1e-6)
    assert abs(mismatch_db(lined) - mismatch_db(held)) > 0.02


def test_g2_line_noise_reaches_the_outputs_only_with_its_line():
    section = with_finite_amplifier(ideal(F0))
    gate = dict(gm2=1 / 150.0, c_g2_vo=0.4e-12, c_g2=0.45e-12)
    quiet = replace(section, amplifier=replace(section.amplifier, **gate),
                    g2_line=Line(conductance=120e-6, capacitance=10e-12))
    noisy = replace(quiet, g2_line=replace(quiet.g2_line, noise=1e-9))
    assert output_noise(noisy)[0] > 2 * output_noise(quiet)[0]


def test_follower_input_with_a_resistance_across_its_inductance():
    inductance, frequency = 1e-6, 1e6
    r_l = 2 * np.pi * frequency * inductance
    follower = Follower(r_in=20, l_in=inductance, gain=1, pole_hz=np.inf, r_l=r_l)
    assert follower.z_in(frequency) == pytest.approx(20 + r_l * (1 + 1j) / 2)
    assert follower.z_in(0) == 20
    bare = replace(follower, r_l=np.inf)
    assert bare.z_in(frequency) == pytest.approx(20 + 1j * r_l)


# BLOCK FIGURES
def echoed(values):
    """Figures as the block decks echo them, from complex values by name."""
    figures = {}
    for name, value in values.items():
        figures[f"{name}_re"] = value.real
        figures[f"{name}_im"] = value.imag
    return figures


def test_follower_fit_recovers_its_input_and_pole():
    known = Follower(r_in=18.0, l_in=1.5e-6, gain=0.993, pole_hz=130e6, r_l=280.0)
    values = {}
    for label, frequency in (("low", blocks.F_LOW), ("mid", blocks.F_MID)):
        values[f"z1_{label}_0"] = known.z_in(frequency) if label == "mid" else complex(known.r_in, 0)
        values[f"a1_{label}_0"] = known.a_i(frequency) if label == "mid" else complex(known.gain, 0)
    fitted = blocks.follower_from(echoed(values), "1")
    assert fitted.l_in == pytest.approx(known.l_in, rel=1e-9)
    assert fitted.r_l == pytest.approx(known.r_l, rel=1e-9)
    assert fitted.pole_hz == pytest.approx(known.pole_hz, rel=1e-9)
    assert fitted.z_in(5e6) == pytest.approx(known.z_in(5e6), rel=1e-9)


def test_follower_fit_keeps_an_inverting_sign():
    values = {"z1_low_0": 18 + 0j, "z1_mid_0": 18 + 12j, "a1_low_0": -0.99 + 0j,
              "a1_mid_0": -0.99 * np.exp(-0.01j)}
    fitted = blocks.follower_from(echoed(values), "1")
    assert fitted.gain == pytest.approx(-0.99)
    assert fitted.pole_hz == pytest.approx(blocks.F_MID / np.tan(0.01), rel=1e-9)


def test_lines_from_their_admittances():
    w = 2 * np.pi * blocks.F_MID
    conductance, capacitance = 120e-6, 9.9e-12
    values = {"zg2_low_0": 1 / complex(conductance, 2 * np.pi * blocks.F_LOW * capacitance),
              "zg2_mid_0": 1 / complex(conductance, w * capacitance),
              "yfeed_low_0": complex(4e-9, 2 * np.pi * blocks.F_LOW * 0.1e-12),
              "yfeed_mid_0": complex(4e-9, w * 0.1e-12)}
    figures = echoed(values)
    line = blocks.g2_line_from(figures, noise_voltage=1e-8)
    assert (line.conductance, line.capacitance) == pytest.approx((conductance, capacitance))
    assert line.noise == pytest.approx(1e-8 * abs(complex(conductance, w * capacitance)))
    feed = blocks.feed_line_from(figures, noise=2e-13)
    assert (feed.conductance, feed.capacitance, feed.noise) == pytest.approx((4e-9, 0.1e-12, 2e-13))


def test_amplifier_gate_terms_from_its_admittances():
    w = 2 * np.pi * blocks.F_MID
    values = {}
    for label in ("low", "mid"):
        s = 1j * (w if label == "mid" else 2 * np.pi * blocks.F_LOW)
        matrix = {("x", "x"): s * 440e-15, ("vo", "x"): -s * 39e-15, ("g2", "x"): -s * 1.4e-15,
                  ("x", "vo"): 6.1e-3 - s * 154e-15, ("vo", "vo"): 6.2e-3 + s * 430e-15,
                  ("g2", "vo"): -6.13e-3 - s * 284e-15,
                  ("x", "g2"): -s * 1.4e-15, ("vo", "g2"): -s * 399e-15, ("g2", "g2"): s * 438e-15}
        for (drive, pin), value in matrix.items():
            values[f"y{drive}_{pin}_{label}_0"] = value
    amplifier = blocks.amplifier_from(echoed(values))
    assert amplifier.gm2 == pytest.approx(6.13e-3)
    assert amplifier.c_vo_g2 == pytest.approx(284e-15)
    assert amplifier.c_g2_vo == pytest.approx(399e-15)
    assert amplifier.c_g2 == pytest.approx(438e-15)
    assert amplifier.c_x_g2 == pytest.approx(1.4e-15)
    assert amplifier.c_miller == pytest.approx(39e-15)


def test_levels_become_deck_parameters():
    lines = blocks.level_lines({"x": 0.7479, "g2": 1.4406, "r2": 8702.0, "vo_offset": -0.05})
    assert lines.splitlines() == [".param x_level=0.7479", ".param g2_level=1.4406", ".param r2_value=8702"]
    assert "r2_value" not in blocks.level_lines({"x": 0.7479, "g2": 1.4406})


# WHOLE-CIRCUIT RESPONSE
def write_response(path, frequencies, h1, h2):
    rows = np.column_stack([frequencies, h1.real, h1.imag, frequencies, h2.real, h2.imag])
    np.savetxt(path / "response.dat", rows)


def test_circuit_mismatch_in_both_orders(tmp_path):
    grid = np.geomspace(10e3, 10e6, 301)
    for ratio in (0.9, 1 / 0.9):
        write_response(tmp_path, grid, -ratio * np.ones(grid.size, complex), np.ones(grid.size, complex))
        assert circuit_mismatch_db(tmp_path, F0) == pytest.approx(20 * np.log10(ratio), abs=1e-9)


def test_circuit_mismatch_fails_on_a_missing_or_garbled_response(tmp_path):
    with pytest.raises(blocks.SimulationError):
        circuit_mismatch_db(tmp_path, F0)
    (tmp_path / "response.dat").write_text("1e4 0.9 0.0 1e4\n")
    with pytest.raises(blocks.SimulationError):
        circuit_mismatch_db(tmp_path, F0)
    grid = np.geomspace(10e3, 1e6, 51)
    write_response(tmp_path, grid, np.ones(grid.size, complex), np.ones(grid.size, complex))
    with pytest.raises(blocks.SimulationError):
        circuit_mismatch_db(tmp_path, F0)


# CAPACITANCE GRADIENT
def test_zero_gradient_changes_nothing():
    figures = effect(ideal(F0), 0.0, 317.0)
    assert figures["ratio_error"] == 0
    assert figures["mismatch_change_db"] == pytest.approx(0, abs=1e-9)
    assert figures["split_change_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["split_largest_change_deg"] == pytest.approx(0, abs=1e-9)


def test_doubled_gradient_doubles_the_ratio_error():
    gradient = 1e-5
    single, double = effect(ideal(F0), gradient, 317.0), effect(ideal(F0), 2 * gradient, 317.0)
    assert single["ratio_error"] == pytest.approx(gradient * 317.0, rel=1e-2)
    assert double["ratio_error"] / single["ratio_error"] == pytest.approx(2, rel=1e-2)
    assert double["mismatch_change_db"] / single["mismatch_change_db"] == pytest.approx(2, rel=1e-2)
    assert double["split_largest_change_deg"] / single["split_largest_change_deg"] == pytest.approx(2, rel=1e-2)


def test_common_centroid_cancels_a_gradient():
    units = [(1, symbol, x, y, 1.0) for symbol, x, y in
             (("f", -1, 1), ("1", 0, 1), ("f", 1, 1), ("f", -1, -1), ("1", 0, -1), ("f", 1, -1))]
    x, y, area = centroid(units, 1, 2)
    assert (x, y, area) == pytest.approx((0, 0, 6))
    assert centroid(units, 1, 0)[:2] == pytest.approx((0, 0))
