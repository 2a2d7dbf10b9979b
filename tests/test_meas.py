import math

import numpy as np
import pytest

from meas import MeasurementError, fit_tone, gain_db, phase_deg, read_figures, read_table, settle_time, thd_db, worst

F0 = 1.32e6
TAU = 1 / (2 * math.pi * F0)


def allpass(frequency, amplitude=10e-6, periods=8, points=400, sign=1):
    """Input sine and both all-pass outputs, Iap2 = (1 - s tau)/(1 + s tau) Iin and Iap1 = -Iap2."""
    time = np.linspace(0, periods / frequency, periods * points + 1)
    lag = -2 * math.atan(2 * math.pi * frequency * TAU)
    omega = 2 * math.pi * frequency
    source = amplitude * np.sin(omega * time)
    ap2 = sign * amplitude * np.sin(omega * time + lag) + 100e-6
    ap1 = -amplitude * np.sin(omega * time + lag) + 95e-6
    return time, source, ap1, ap2


# PHASE

def test_iap2_at_f0_is_minus_90():
    time, source, _, ap2 = allpass(F0)
    assert phase_deg(time, source, ap2, F0) == pytest.approx(-90, abs=0.01)


def test_iap1_at_f0_is_plus_90_and_split_180():
    time, source, ap1, ap2 = allpass(F0)
    split = phase_deg(time, ap2, ap1, F0)
    assert phase_deg(time, source, ap1, F0) == pytest.approx(90, abs=0.01)
    assert abs(split) == pytest.approx(180, abs=0.01)


def test_phase_below_f0():
    time, source, _, ap2 = allpass(F0 / 2)
    expected = -math.degrees(2 * math.atan(0.5))
    assert phase_deg(time, source, ap2, F0 / 2) == pytest.approx(expected, abs=0.01)


def test_flipped_output_sign_is_caught():
    time, source, _, ap2 = allpass(F0, sign=-1)
    assert phase_deg(time, source, ap2, F0) == pytest.approx(90, abs=0.01)


def test_swapped_reference_changes_sign():
    time, source, _, ap2 = allpass(F0 / 2)
    forward = phase_deg(time, source, ap2, F0 / 2)
    assert phase_deg(time, ap2, source, F0 / 2) == pytest.approx(-forward, abs=0.01)
    assert forward < 0


def test_phase_with_half_sample_edge():
    time, source, _, ap2 = allpass(F0)
    late = np.interp(time - 0.5 / F0 / 400, time, ap2)
    assert phase_deg(time, source, late, F0) == pytest.approx(-90.45, abs=0.02)


# MAGNITUDE

def test_unity_gain_and_factor_of_two():
    time, source, ap1, ap2 = allpass(F0)
    assert gain_db(time, source, ap2, F0) == pytest.approx(0, abs=0.001)
    assert gain_db(time, source, 2 * (ap1 - 95e-6), F0) == pytest.approx(6.0206, abs=0.001)
    assert gain_db(time, 2 * source, ap2, F0) == pytest.approx(-6.0206, abs=0.001)


def test_offset_does_not_enter_amplitude():
    time, source, _, ap2 = allpass(F0)
    tone = fit_tone(time, ap2, F0)
    assert tone.amplitude == pytest.approx(10e-6, rel=1e-6)
    assert tone.offset == pytest.approx(100e-6, rel=1e-6)


# THD

def test_thd_of_known_third_harmonic():
    time = np.linspace(0, 8 / F0, 3201)
    omega = 2 * math.pi * F0
    wave = 10e-6 * np.sin(omega * time) + 0.1e-6 * np.sin(3 * omega * time + 0.3)
    assert thd_db(time, wave, F0) == pytest.approx(-40.0, abs=0.01)
    doubled = 10e-6 * np.sin(omega * time) + 0.2e-6 * np.sin(2 * omega * time)
    assert thd_db(time, doubled, F0) == pytest.approx(-33.98, abs=0.01)


def test_thd_of_pure_sine_is_low():
    time, source, _, _ = allpass(F0)
    assert thd_db(time, source, F0) < -100


# WORST OF TWO

@pytest.mark.parametrize("first, second, expected", [(-0.2, 0.4, 0.4), (0.4, -0.2, 0.4), (0.3, -0.7, -0.7), (-0.7, 0.3, -0.7)])
def test_worst_keeps_sign_in_both_orders(first, second, expected):
    assert worst([first, second]) == expected


def test_worst_refuses_nan_and_empty():
    with pytest.raises(MeasurementError):
        worst([0.1, float("nan")])
    with pytest.raises(MeasurementError):
        worst([])


# SETTLING

def settling_wave(t_settle_tau=0.3e-6, start=1e-6, stop=8e-6):
    time = np.linspace(0, stop, 40001)
    omega = 2 * math.pi * F0
    source = 10e-6 * np.sin(omega * time)
    envelope = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / t_settle_tau))
    ap2 = 10e-6 * envelope * np.sin(omega * time - math.pi / 2)
    return time, source, ap2


def test_settle_time_of_known_envelope():
    time, source, ap2 = settling_wave()
    settled = settle_time(time, source, ap2, F0, 0.0, -90.0)
    assert settled is not None
    # The last window out of the band ends where the envelope is 0.5 dB down on average.
    assert 1.8e-6 < settled < 2.6e-6


def test_settle_time_slower_envelope_reads_later():
    time, source, fast = settling_wave(0.3e-6)
    _, _, slow = settling_wave(0.6e-6)
    assert settle_time(time, source, slow, F0, 0.0, -90.0) > settle_time(time, source, fast, F0, 0.0, -90.0)


def test_settle_time_never_entered_is_none():
    time, source, ap2 = settling_wave()
    assert settle_time(time, source, 0.5 * ap2, F0, 0.0, -90.0) is None
    assert settle_time(time, source, -ap2, F0, 0.0, -90.0) is None


def test_dead_output_is_none():
    time, source, _ = settling_wave()
    assert settle_time(time, source, np.zeros_like(time), F0, 0.0, -90.0) is None


# NGSPICE OUTPUT

def write_table(path, rows, header="time v(a) i(vsense)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_read_table(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, [(0, 1, 2), (1e-9, 3, 4), (2e-9, 5, 6)])
    table = read_table(path, ["v(a)", "i(vsense)"])
    assert list(table["i(vsense)"]) == [2, 4, 6]


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such"):
        read_table(tmp_path / "absent.dat", ["v(a)"])


def test_truncated_output_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, [(0, 1, 2), (1e-9, 3, 4), (2e-9, 5, 6)])
    text = path.read_text()
    path.write_text(text[: text.rindex("2.000000e-09")])
    with pytest.raises(MeasurementError, match="before"):
        read_table(path, ["v(a)", "i(vsense)"], until=2e-9)
    path.write_text(text[: text.rindex("6.000000e+00")])
    with pytest.raises(MeasurementError, match="fields"):
        read_table(path, ["v(a)", "i(vsense)"], until=2e-9)


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, [(0, 1, 2), (1e-9, 3, 4), (2e-9, 5, 6)])
    path.write_text(path.read_text().replace("3.000000e+00", "3.0000#0e+00"))
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)", "i(vsense)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, [(0, 1, 2), (1e-9, 3, 4), (2e-9, 5, 6)])
    with pytest.raises(MeasurementError, match="not in header"):
        read_table(path, ["v(b)"])


def test_empty_output_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("")
    with pytest.raises(MeasurementError):
        read_table(path, ["v(a)"])


def test_window_outside_run_fails():
    time, source, _, ap2 = allpass(F0)
    with pytest.raises(MeasurementError):
        phase_deg(time, source, ap2, F0, start=0, stop=20 / F0)


def test_read_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\nsupply_v = 1.62\nfinal_ap1_ua = 98.5\nfinal_ap1_ua = 99.5\n")
    assert read_figures(path, ["supply_v", "final_ap1_ua"]) == {"supply_v": 1.62, "final_ap1_ua": 99.5}


def test_read_figures_missing_and_garbled(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("supply_v = 1.6x2\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_figures(path, ["supply_v"])
    path.write_text("other = 1\n")
    with pytest.raises(MeasurementError, match="not printed"):
        read_figures(path, ["supply_v"])
    with pytest.raises(MeasurementError, match="no such"):
        read_figures(tmp_path / "absent.log", ["supply_v"])
