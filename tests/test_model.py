"""Known answers of the section model: ideal parts give the exact all-pass at the designed f0."""

from dataclasses import replace

import numpy as np
import pytest

from model.gradient import centroid, effect
from model.section import (Follower, f0, ideal, mismatch_db, output_noise, response, ripple_db, split_deg,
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
