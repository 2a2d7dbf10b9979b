"""Small-signal model of one all-pass section: amplifier, network, followers and source."""

from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
F0_TARGET = 1.32e6


@dataclass(frozen=True)
class Amplifier:
    gm: float          # M1, S
    ro: float          # at Vo, M2's 1/gm with both output conductances, Ohm
    c_in: float        # X to ground, F
    c_miller: float    # X to Vo, F
    c_out: float       # Vo to ground, F
    noise: float = 0.0  # short-circuit noise current at Vo, A/rtHz
    gm2: float = 0.0      # M2 from its gate: the Vo pin sinks -gm2 per volt on g2, S
    c_vo_g2: float = 0.0  # Vo pin's current per volt on g2, as a capacitance, F
    c_g2_vo: float = 0.0  # g2 pin's current per volt on Vo, as a capacitance, F
    c_g2: float = 0.0     # g2 pin with X and Vo held, F
    c_x_g2: float = 0.0   # X to g2, F

    @property
    def beta(self):
        return self.gm * self.ro



@dataclass(frozen=True)
class Line:
    """A bias line's output admittance and its short-circuit noise current."""
    conductance: float  # S
    capacitance: float  # F
    noise: float = 0.0  # A/rtHz


@dataclass(frozen=True)
class Network:
    r1: float          # X to cf2
    r2: float          # Vo to cf1
    r_shunt: float     # X to the quiet X level
    c1: float          # X to cf1 at the trim code, bank included
    r_c1: float        # in series with C1: Rc and the bank switches
    c2: float          # Vo to cf2 at the trim code
    r_c2: float
    c_x: float = 0.0   # to ground at each port
    c_vo: float = 0.0
    c_cf1: float = 0.0
    c_cf2: float = 0.0
    c_x_vo: float = 0.0  # X to Vo, across the array


@dataclass(frozen=True)
class Follower:
    r_in: float        # input resistance at low frequency
    l_in: float        # its inductive rise
    gain: float        # output over input current at low frequency
    pole_hz: float     # gain = gain / (1 + j f / pole_hz)
    noise: float = 0.0  # output noise current, A/rtHz
    noise_voltage: float = 0.0  # input noise voltage, in series with its input, V/rtHz
    r_l: float = np.inf  # across l_in: Zin = r_in + (j w l_in || r_l)

    def z_in(self, f):
        inductive = 2j * np.pi * f * self.l_in
        if np.isfinite(self.r_l):
            inductive = inductive * self.r_l / (self.r_l + inductive)
        return self.r_in + inductive

    def a_i(self, f):
        return self.gain / (1 + 1j * f / self.pole_hz)


@dataclass(frozen=True)
class Source:
    r: float = 200e3
    c: float = 0.5e-12


@dataclass(frozen=True)
class Section:
    amplifier: Amplifier
    network: Network
    follower1: Follower
    follower2: Follower
    source: Source
    temperature: float = 300.15
    vo_noise: float = 0.0  # the g2 line's noise as short-circuit current at Vo, where no g2 line is given, A/rtHz
    x_noise: float = 0.0   # bias block's lines into X besides the feed line's own, A/rtHz
    g2_line: Line | None = None  # M2's gate line; without it g2 is an AC ground
    feed_line: Line | None = None  # the source feed's output at X

    def with_codes(self, network):
        return replace(self, network=network)


# NODES
# Unknowns: the voltages at X, Vo, cf1 and cf2, the currents into both follower inputs, and the
# voltage on M2's gate line.
X, VO, CF1, CF2, I1, I2, G2 = range(7)
UNKNOWNS = G2 + 1


def _branch(r_series, c, s):
    """Admittance of a capacitor with its series resistance."""
    return 1 / (r_series + 1 / (s * c))


def system(section, f):
    """Modified nodal matrix of the section at one frequency."""
    s = 2j * np.pi * f
    amp, net, src = section.amplifier, section.network, section.source
    y = np.zeros((UNKNOWNS, UNKNOWNS), complex)

    def stamp(a, b, admittance):
        y[a, a] += admittance
        y[b, b] += admittance
        y[a, b] -= admittance
        y[b, a] -= admittance

    def to_ground(a, admittance):
        y[a, a] += admittance

    # SOURCE AND SHUNT
    to_ground(X, 1 / src.r + s * src.c)
    to_ground(X, 1 / net.r_shunt)
    if section.feed_line is not None:
        to_ground(X, section.feed_line.conductance + s * section.feed_line.capacitance)

    # NETWORK
    stamp(X, CF2, 1 / net.r1)
    stamp(VO, CF1, 1 / net.r2)
    stamp(X, CF1, _branch(net.r_c1, net.c1, s))
    stamp(VO, CF2, _branch(net.r_c2, net.c2, s))
    for node, c in ((X, net.c_x), (VO, net.c_vo), (CF1, net.c_cf1), (CF2, net.c_cf2)):
        to_ground(node, s * c)
    stamp(X, VO, s * net.c_x_vo)

    # AMPLIFIER
    # M1 sinks gm Vx from Vo; its load is 1/Ro; Cm couples X and Vo.
    to_ground(X, s * amp.c_in)
    stamp(X, VO, s * amp.c_miller)
    to_ground(VO, 1 / amp.ro + s * amp.c_out)
    y[VO, X] += amp.gm

    # G2 LINE
    # M2's gate draws charge as Vo moves, and a line of finite admittance lets g2 follow Vo. The
    # amplifier's own terms are its short-circuit admittances, so they enter as measured: X's and
    # Vo's totals above already hold their capacitance to g2.
    line = section.g2_line
    if line is None:
        y[G2, G2] = 1
    else:
        to_ground(G2, line.conductance + s * (line.capacitance + amp.c_g2))
        y[VO, G2] -= amp.gm2 + s * amp.c_vo_g2
        y[G2, VO] -= s * amp.c_g2_vo
        y[X, G2] -= s * amp.c_x_g2
        y[G2, X] -= s * amp.c_x_g2

    # FOLLOWER INPUTS
    # Each input current leaves its node, and the input voltage is Zin times that current.
    for node, current, follower in ((CF1, I1, section.follower1), (CF2, I2, section.follower2)):
        y[node, current] += 1
        y[current, node] = 1
        y[current, current] = -follower.z_in(f)
    return y


def solve(section, f, injection):
    """Node voltages and follower input currents for a current vector into the nodes."""
    return np.linalg.solve(system(section, f), injection)


def response(section, frequencies):
    """Iap1/Iin and Iap2/Iin at each frequency."""
    frequencies = np.atleast_1d(np.asarray(frequencies, float))
    h1 = np.empty(frequencies.size, complex)
    h2 = np.empty(frequencies.size, complex)
    drive = np.zeros(UNKNOWNS, complex)
    drive[X] = 1
    for index, f in enumerate(frequencies):
        state = solve(section, f, drive)
        h1[index] = section.follower1.a_i(f) * state[I1]
        h2[index] = section.follower2.a_i(f) * state[I2]
    return h1, h2


# FIGURES
def vo_pole_hz(section):
    """The pole at Vo: Ro against C2 to its virtual ground and the node's own capacitance."""
    amp, net = section.amplifier, section.network
    return 1 / (2 * np.pi * amp.ro * (amp.c_out + amp.c_miller + net.c2 + net.c_vo + net.c_x_vo))


def f0(section, low=200e3, high=8e6, points=400):
    """Frequency at which Iap2 lags the input by 90 deg, from a log grid refined by bisection."""
    grid = np.geomspace(low, high, points)
    phase = np.degrees(np.unwrap(np.angle(response(section, grid)[1])))
    crossing = np.nonzero((phase[:-1] > -90) & (phase[1:] <= -90))[0]
    if crossing.size == 0:
        raise ValueError("Iap2 never crosses -90 deg between %.3g and %.3g Hz" % (low, high))
    a, b = grid[crossing[0]], grid[crossing[0] + 1]
    for _ in range(60):
        middle = np.sqrt(a * b)
        if np.degrees(np.angle(response(section, middle)[1][0])) > -90:
            a = middle
        else:
            b = middle
    return np.sqrt(a * b)


def worst(deviations):
    """The deviation of largest size, with its sign."""
    deviations = np.asarray(deviations)
    return deviations[np.argmax(np.abs(deviations))]


def ripple_db(section, low=100e3, high=5e6, points=200):
    """Worst deviation of each output's magnitude from its value at the low end."""
    grid = np.geomspace(low, high, points)
    h1, h2 = response(section, grid)
    return tuple(worst(20 * np.log10(np.abs(h) / np.abs(h[0]))) for h in (h1, h2))


def split_deg(section, low=100e3, high=2.64e6, points=200):
    """Worst deviation of the phase of Iap1 against Iap2 from 180 deg."""
    grid = np.geomspace(low, high, points)
    h1, h2 = response(section, grid)
    return worst(np.degrees(np.angle(-h1 / h2)))


def mismatch_db(section, frequency=None):
    """|Iap1|/|Iap2| at f0, in dB."""
    frequency = f0(section) if frequency is None else frequency
    h1, h2 = response(section, frequency)
    return 20 * np.log10(np.abs(h1[0]) / np.abs(h2[0]))


def output_noise(section, frequency=F0_TARGET):
    """Output noise current density of Iap1 and Iap2, A/rtHz.

    Each resistor's thermal current, the amplifier's current at Vo, the bias lines' currents at Vo,
    X and g2, each follower's input voltage and its own output current are uncorrelated, so their
    powers add."""
    net, amp = section.network, section.amplifier
    thermal = 4 * BOLTZMANN * section.temperature
    sources = [  # (from node, to node or None for ground, current density)
        (X, None, np.sqrt(thermal / section.source.r)),
        (X, None, np.sqrt(thermal / net.r_shunt)),
        (X, CF2, np.sqrt(thermal / net.r1)),
        (VO, CF1, np.sqrt(thermal / net.r2)),
        (VO, None, amp.noise),
        (VO, None, section.vo_noise),
        (X, None, section.x_noise),
    ]
    if section.g2_line is not None:
        sources.append((G2, None, section.g2_line.noise))
    if section.feed_line is not None:
        sources.append((X, None, section.feed_line.noise))
    injections = []
    for a, b, density in sources:
        injection = np.zeros(UNKNOWNS, complex)
        injection[a] = 1
        if b is not None:
            injection[b] = -1
        injections.append((injection, density))

    # a follower's input voltage stands in series with its input branch
    for branch, follower in ((I1, section.follower1), (I2, section.follower2)):
        injection = np.zeros(UNKNOWNS, complex)
        injection[branch] = 1
        injections.append((injection, follower.noise_voltage))

    power = np.zeros(2)
    for injection, density in injections:
        state = solve(section, frequency, injection)
        gains = (section.follower1.a_i(frequency) * state[I1], section.follower2.a_i(frequency) * state[I2])
        power += np.abs(gains) ** 2 * density ** 2
    power += np.array([section.follower1.noise, section.follower2.noise]) ** 2
    return tuple(np.sqrt(power))


def ideal(f0_design=F0_TARGET, r1=10e3, beta=0.95):
    """Section with ideal followers and amplifier, R2 = beta R1 and C1 = beta C2, and no source."""
    c1 = 1 / (2 * np.pi * f0_design * r1)
    ro = 1e-6
    return Section(
        amplifier=Amplifier(gm=beta / ro, ro=ro, c_in=0, c_miller=0, c_out=0),
        network=Network(r1=r1, r2=beta * r1, r_shunt=np.inf, c1=c1, r_c1=0, c2=c1 / beta, r_c2=0),
        follower1=Follower(r_in=0, l_in=0, gain=1, pole_hz=np.inf),
        follower2=Follower(r_in=0, l_in=0, gain=1, pole_hz=np.inf),
        source=Source(r=np.inf, c=0),
    )
