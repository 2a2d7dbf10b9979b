"""Known answers of the cascade model: ideal sections through an ideal drive give the all-pass squared."""

from dataclasses import replace

import numpy as np
import pytest

from model import blocks, equalizer
from model.equalizer import Cascade, Drive, cascade_response, second_section
from model.section import Source, ideal

F0 = 1.32e6
GRID = np.geomspace(10e3, 10e6, 61)
HALF = Drive(k1=0.5, pole1_hz=np.inf, k2=0.5, pole2_hz=np.inf, conductance=0.0, capacitance=0.0)


def allpass(frequencies, f0_design):
    ratio = 1j * np.asarray(frequencies) / f0_design
    return (1 - ratio) / (1 + ratio)


def ideal_cascade(f1=F0, f2=F0, drive=HALF):
    return Cascade(ideal(f1), ideal(f2), drive)


def test_ideal_cascade_is_the_allpass_squared():
    h1, h2 = cascade_response(ideal_cascade(), GRID)
    expected = allpass(GRID, F0) ** 2
    assert np.max(np.abs(h2 - expected)) < 1e-6
    assert np.max(np.abs(h1 + expected)) < 1e-6


def test_ideal_cascade_figures():
    cascade = ideal_cascade()
    assert equalizer.f0(cascade) == pytest.approx(F0, rel=1e-6)
    assert max(abs(value) for value in equalizer.ripple_db(cascade)) < 1e-5
    assert abs(equalizer.phase_error_deg(cascade)) < 1e-5
    assert abs(equalizer.split_deg(cascade)) < 1e-5
    assert abs(equalizer.mismatch_db(cascade)) < 1e-5
    assert abs(equalizer.gain_db(cascade)) < 1e-5


@pytest.mark.parametrize("f1, f2", [(1.2e6, 1.45e6), (1.45e6, 1.2e6)])
def test_minus_180_lies_at_the_geometric_mean(f1, f2):
    # atan(f/f1) + atan(f/f2) = 90 deg exactly where f^2 = f1 f2
    assert equalizer.f0(ideal_cascade(f1, f2)) == pytest.approx(np.sqrt(f1 * f2), rel=1e-6)


def test_drive_gain_scales_both_outputs_and_keeps_f0():
    doubled = ideal_cascade(drive=replace(HALF, k1=1.0, k2=1.0))
    assert equalizer.gain_db(doubled) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert equalizer.f0(doubled) == pytest.approx(F0, rel=1e-6)
    assert abs(equalizer.mismatch_db(doubled)) < 1e-6


def test_swapped_drive_path_cancels_the_signal():
    # out1 sourced instead of sunk: X2 receives (k2 - k1) H, nothing for equal halves
    swapped = ideal_cascade(drive=replace(HALF, k1=-0.5))
    assert equalizer.gain_db(swapped) < -100


def test_drive_pole_lags_ieq2():
    slow = ideal_cascade(drive=replace(HALF, pole1_hz=10e6, pole2_hz=10e6))
    lag = np.degrees(np.arctan(2.64e6 / 10e6))
    assert equalizer.phase_error_deg(slow, frequency=F0) == pytest.approx(-lag, rel=1e-3)
    assert equalizer.f0(slow) < F0


def test_mismatch_is_the_second_section_alone_in_both_orders():
    for gain1, gain2 in ((1.0, 0.9), (0.9, 1.0)):
        second = ideal(F0)
        unequal = replace(second, follower1=replace(second.follower1, gain=gain1),
                          follower2=replace(second.follower2, gain=gain2))
        cascade = Cascade(ideal(F0), unequal, HALF)
        assert equalizer.mismatch_db(cascade) == pytest.approx(20 * np.log10(gain1 / gain2), abs=1e-6)
        # the same ratio in the first section moves both outputs alike
        first = Cascade(unequal, ideal(F0), replace(HALF, k1=0.5 / gain1, k2=0.5 / gain2))
        assert abs(equalizer.mismatch_db(first)) < 1e-6


def test_second_section_takes_the_copy_and_the_drive_shunt():
    drive = replace(HALF, conductance=0.4e-6, capacitance=25e-15)
    second = second_section(ideal(F0), 200e3, 0.45e-12, drive)
    assert second.source == Source(r=pytest.approx(1 / (5e-6 + 0.4e-6)), c=pytest.approx(0.475e-12))


def test_no_crossing_is_an_error():
    with pytest.raises(ValueError):
        equalizer.f0(ideal_cascade(), low=10e6, high=20e6)


# DRIVE FIGURES
def drive_figures(t1, t2, x2, copy):
    figures = {}
    for name, (low, mid) in (("t1", t1), ("t2", t2), ("yx2", x2), ("ycopy", copy)):
        for label, value in (("low", low), ("mid", mid)):
            figures[f"{name}_{label}_0_re"] = value.real
            figures[f"{name}_{label}_0_im"] = value.imag
    return figures


def test_drive_from_its_paths_and_admittances():
    w = 2 * np.pi * blocks.F_MID
    low_w = 2 * np.pi * blocks.F_LOW

    def path(k, pole):
        return k / (1 + 1j * blocks.F_LOW / pole), k / (1 + 1j * blocks.F_MID / pole)

    copy = (complex(5e-6, low_w * 0.45e-12), complex(5e-6, w * 0.45e-12))
    x2 = (copy[0] + complex(0.4e-6, low_w * 25e-15), copy[1] + complex(0.4e-6, w * 25e-15))
    sink = tuple(-value for value in path(0.57, 600e6))
    figures = drive_figures(sink, path(0.54, 190e6), x2, copy)
    drive = blocks.drive_from(figures)
    assert (drive.k1, drive.k2) == pytest.approx((0.57, 0.54), rel=1e-4)
    assert (drive.pole1_hz, drive.pole2_hz) == pytest.approx((600e6, 190e6), rel=1e-6)
    assert (drive.conductance, drive.capacitance) == pytest.approx((0.4e-6, 25e-15), rel=1e-9)
    assert blocks.source_copy_from(figures) == pytest.approx((200e3, 0.45e-12), rel=1e-9)


def test_drive_with_a_path_of_the_wrong_sign_fails():
    figures = drive_figures((0.57 + 0j, 0.57 + 0j), (0.54 + 0j, 0.54 + 0j), (5e-6 + 0j, 5e-6 + 0j),
                            (5e-6 + 0j, 5e-6 + 0j))
    with pytest.raises(blocks.SimulationError):
        blocks.drive_from(figures)
