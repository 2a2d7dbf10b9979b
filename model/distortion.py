"""Harmonics of the section from the amplifier's large-signal characteristic, one pass."""

import numpy as np
from scipy.interpolate import RectBivariateSpline

from model.section import I1, I2, UNKNOWNS, VO, X, solve

SAMPLES = 256  # per period, for the harmonics of the amplifier's current


class Characteristic:
    """Current into the amplifier's Vo pin against the offsets of X and Vo from their levels."""

    def __init__(self, offsets, current):
        self.spline = RectBivariateSpline(offsets, offsets, current, kx=3, ky=3)
        self.span = offsets[-1]
        centre = self.spline(0, 0, grid=False)
        self.centre = float(centre)
        self.gm = float(self.spline(0, 0, dx=1, grid=False))
        self.go = float(self.spline(0, 0, dy=1, grid=False))

    def nonlinear(self, vx, vo):
        """The current less its value and slopes at the operating point."""
        if np.max(np.abs(vx)) > self.span or np.max(np.abs(vo)) > self.span:
            raise ValueError(f"the swing leaves the swept {self.span:g} V about the operating point")
        return self.spline(vx, vo, grid=False) - self.centre - self.gm * vx - self.go * vo


def harmonics(section, characteristic, amplitude, frequency, orders=(2, 3)):
    """Iap1 and Iap2 at each harmonic over the fundamental, for an input of the given peak."""
    drive = np.zeros(UNKNOWNS, complex)
    drive[X] = amplitude
    state = solve(section, frequency, drive)
    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    vx = np.real(state[X] * np.exp(1j * phase))
    vo = np.real(state[VO] * np.exp(1j * phase))
    spectrum = np.fft.rfft(characteristic.nonlinear(vx, vo)) * 2 / SAMPLES
    gains = (section.follower1.a_i(frequency) * state[I1], section.follower2.a_i(frequency) * state[I2])
    fundamental = np.abs(gains)
    ratios = {}
    for order in orders:
        # the extra current flows into the Vo pin, so it leaves node Vo
        injection = np.zeros(UNKNOWNS, complex)
        injection[VO] = -spectrum[order]
        harmonic = solve(section, order * frequency, injection)
        out = (section.follower1.a_i(order * frequency) * harmonic[I1],
               section.follower2.a_i(order * frequency) * harmonic[I2])
        ratios[order] = np.abs(out) / fundamental
    return ratios


def thd_db(section, characteristic, amplitude, frequency):
    ratios = harmonics(section, characteristic, amplitude, frequency)
    total = np.sqrt(sum(ratio ** 2 for ratio in ratios.values()))
    return tuple(20 * np.log10(total))
