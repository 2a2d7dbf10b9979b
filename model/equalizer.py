"""Second-order equalizer: two sections in cascade through the inter-stage drive."""

from dataclasses import dataclass, replace

import numpy as np

from model.section import Source, response, worst


@dataclass(frozen=True)
class Drive:
    k1: float           # current sunk from X2 per unit of out1
    pole1_hz: float
    k2: float           # current sourced into X2 per unit of out2
    pole2_hz: float
    conductance: float  # X2's shunt besides the source copy, S
    capacitance: float  # F

    def paths(self, f):
        """Current into X2 per unit of out1 and of out2."""
        return -self.k1 / (1 + 1j * f / self.pole1_hz), self.k2 / (1 + 1j * f / self.pole2_hz)


@dataclass(frozen=True)
class Cascade:
    first: object   # Section, on the bench's source
    second: object  # Section, on the source copy and the drive at X2
    drive: Drive


def second_section(section, copy_r, copy_c, drive):
    """S2: the same section, with the source copy and the drive's own shunt at its input."""
    return replace(section, source=Source(r=1 / (1 / copy_r + drive.conductance), c=copy_c + drive.capacitance))


def cascade_response(cascade, frequencies):
    """ieq1/Iin and ieq2/Iin at each frequency."""
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    h1, h2 = response(cascade.first, frequencies)
    t1, t2 = cascade.drive.paths(frequencies)
    x2 = t1 * h1 + t2 * h2
    g1, g2 = response(cascade.second, frequencies)
    return g1 * x2, g2 * x2


def phase_deg(cascade, frequencies):
    """ieq2's phase, continuous from the lowest frequency given."""
    return np.degrees(np.unwrap(np.angle(cascade_response(cascade, frequencies)[1])))


def f0(cascade, low=200e3, high=8e6, points=400):
    """Frequency at which ieq2 lags the input by 180 deg, from a log grid refined by bisection."""
    grid = np.geomspace(low, high, points)
    phase = phase_deg(cascade, grid)
    crossing = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if crossing.size == 0:
        raise ValueError("ieq2 never crosses -180 deg between %.3g and %.3g Hz" % (low, high))
    a, b = grid[crossing[0]], grid[crossing[0] + 1]
    reference = phase[crossing[0]]
    for _ in range(60):
        middle = np.sqrt(a * b)
        # the phase within one grid step, carried on from the grid point below
        step = np.degrees(np.angle(cascade_response(cascade, middle)[1][0]
                                   / cascade_response(cascade, a)[1][0]))
        if reference + step > -180:
            a, reference = middle, reference + step
        else:
            b = middle
    return np.sqrt(a * b)


def ripple_db(cascade, low=100e3, high=5e6, points=200):
    """Worst deviation of each output's magnitude from its value at the low end."""
    grid = np.geomspace(low, high, points)
    h1, h2 = cascade_response(cascade, grid)
    return tuple(worst(20 * np.log10(np.abs(h) / np.abs(h[0]))) for h in (h1, h2))


def phase_error_deg(cascade, frequency=None, low=100e3, high=2.64e6, points=200):
    """Worst deviation of ieq2's phase from -4 atan(f/f0), with f0 its own -180 deg point."""
    frequency = f0(cascade) if frequency is None else frequency
    grid = np.geomspace(low, high, points)
    ideal = -4 * np.degrees(np.arctan(grid / frequency))
    return worst(phase_deg(cascade, grid) - ideal)


def split_deg(cascade, low=100e3, high=2.64e6, points=200):
    """Worst deviation of the phase of ieq1 against ieq2 from 180 deg."""
    grid = np.geomspace(low, high, points)
    h1, h2 = cascade_response(cascade, grid)
    return worst(np.degrees(np.angle(-h1 / h2)))


def mismatch_db(cascade, frequency=None):
    """|ieq1|/|ieq2| at the -180 deg point, in dB."""
    frequency = f0(cascade) if frequency is None else frequency
    h1, h2 = cascade_response(cascade, frequency)
    return 20 * np.log10(np.abs(h1[0]) / np.abs(h2[0]))


def gain_db(cascade, frequency=100e3):
    return 20 * np.log10(np.abs(cascade_response(cascade, frequency)[1][0]))
