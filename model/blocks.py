"""Block benches of the model: each block's parameters from ngspice, at the corner of the header."""

import re
import subprocess
from pathlib import Path

import numpy as np

from model.equalizer import Drive
from model.section import Amplifier, Follower, Line, Network

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "bench/model"
FIXTURE = ROOT / "bench/fixture.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
F_LOW = 100e3
F_MID = 1.32e6
SUPPLY = "Vdd vdd 0 {vdd}\n"
SWEEP_SPAN = 0.25  # X swings about 150 mV at f0 for a 20 uA input
SWEEP_STEP = 0.01


class SimulationError(RuntimeError):
    pass


class Simulator:
    """ngspice runs in one folder, on the header and netlist that the sign-off configured."""

    def __init__(self, folder, header, netlist, timeout=1800):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.header = Path(header).read_text()
        self.netlist = Path(netlist).resolve()
        self.timeout = timeout

    def deck(self, title, body, header=None):
        return "\n".join([
            title,
            header if header is not None else self.header,
            f".include {self.netlist}",
            f".include {FIXTURE}",
            body,
            ".end",
            "",
        ])

    def run(self, name, text, expected=()):
        """Run a deck and return the figures that it echoed as name = value."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                  text=True, timeout=self.timeout)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice ran past {self.timeout} s") from error
        log.write_text(done.stdout + done.stderr)
        errors = [line for line in (done.stdout + done.stderr).splitlines()
                  if re.match(r"\s*(Error|error:|.*fatal)", line) and "warning" not in line.lower()]
        if done.returncode != 0 or errors:
            raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): "
                                  + "; ".join(errors[:3]) + f", see {log}")
        figures = {}
        for line in done.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1).lower()] = float(match.group(2))
        missing = [key for key in expected if key not in figures]
        if missing:
            raise SimulationError(f"{name}: no value for {', '.join(missing[:5])} in {log}")
        return figures


def mismatch_header(header, seed):
    """The header with the kit's mismatch switched on and a fixed seed."""
    text = re.sub(r"(?m)^\.param MC_MM_SWITCH=\d+", ".param MC_MM_SWITCH=1", header)
    if ".param MC_MM_SWITCH=1" not in text:
        raise SimulationError("the header has no MC_MM_SWITCH parameter to switch mismatch on")
    text = re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if f".option seed={seed}" not in text:
        raise SimulationError("the header has no seed option")
    return text


def copies(template, count):
    text = (TEMPLATES / template).read_text()
    return "\n".join(text.replace("#", f"_{k}") for k in range(count))


def echo_complex(name, expression, index=None):
    """Echo real and imaginary parts, of one point of an ac run when index is given."""
    point = f"[{index}]" if index is not None else ""
    return [f"let value = {expression}",
            f"let {name}_re = real(value{point})", f'echo "{name}_re = $&{name}_re"',
            f"let {name}_im = imag(value{point})", f'echo "{name}_im = $&{name}_im"']


def read_complex(figures, name):
    return figures[f"{name}_re"] + 1j * figures[f"{name}_im"]


def ac_points():
    """One ac run through 100 kHz and 1.32 MHz, points 0 and 2 (ngspice's lin 2 gives one point)."""
    return f"ac lin 3 {F_LOW:g} {F_MID:g}"


POINTS = (("low", 0), ("mid", 2))


def driven_in_turn(count, sources, measures):
    """Control lines: one ac run for each source driven alone, echoing measures(drive, k) at both points."""
    control = []
    for drive, source in sources.items():
        for k in range(count):
            for other in sources.values():
                control.append(f"alter {other}_{k} acmag={1 if other == source else 0}")
        control.append(ac_points())
        for label, index in POINTS:
            for k in range(count):
                for name, expression in measures(drive, k):
                    control += echo_complex(f"{name}_{label}_{k}", expression, index)
    return control


# LEVELS
# The followers' input level, the g2 line's level and R2, which the amplifier, network and drive
# decks take from the follower and network benches at the same corner.
def level_lines(levels):
    names = {"x": "x_level", "g2": "g2_level", "r2": "r2_value"}
    return "".join(f".param {name}={levels[key]:.9g}\n" for key, name in names.items() if key in levels)


def levels_from(figures, k=0):
    """X at follower 2's input level, whose R1 carries no DC in the core, and g2 at the bias block's line."""
    return {"x": figures[f"in2_dc_{k}"], "g2": figures[f"g2_dc_{k}"]}


def levels_from_network(levels, networks):
    """The levels with R2, which no trim code changes."""
    return {**levels, "r2": float(np.mean([network.r2 for network in networks.values()]))}


# AMPLIFIER
def amplifier_deck(count, levels):
    # currents into the amplifier's X, Vo and g2 pins, with X, Vo and g2 driven in turn
    control = driven_in_turn(count, {"x": "vx", "vo": "vvo", "g2": "vg2"},
                             lambda drive, k: [(f"y{drive}_x", f"-i(vx_{k})"), (f"y{drive}_vo", f"i(vio_{k})"),
                                               (f"y{drive}_g2", f"i(vig2_{k})")])
    return (SUPPLY + level_lines(levels) + copies("amp.cir", count) + "\n.control\nset num_threads=1\n"
            + "\n".join(control) + "\n.endc")


def amplifier_from(figures, k=0):
    w = 2 * np.pi * F_MID
    y11 = read_complex(figures, f"yx_x_mid_{k}")
    y21_low = read_complex(figures, f"yx_vo_low_{k}")
    y12 = read_complex(figures, f"yvo_x_mid_{k}")
    y22_low = read_complex(figures, f"yvo_vo_low_{k}")
    y22 = read_complex(figures, f"yvo_vo_mid_{k}")
    c_miller = -y12.imag / w

    def y(drive, pin, label="mid"):
        return read_complex(figures, f"y{drive}_{pin}_{label}_{k}")

    return Amplifier(gm=y21_low.real, ro=1 / y22_low.real, c_in=y11.imag / w - c_miller,
                     c_miller=c_miller, c_out=y22.imag / w - c_miller,
                     gm2=-y("g2", "vo", "low").real, c_vo_g2=-y("g2", "vo").imag / w,
                     c_g2_vo=-y("vo", "g2").imag / w, c_g2=y("g2", "g2").imag / w,
                     c_x_g2=-y("g2", "x").imag / w)


def amplifier_noise_deck(levels):
    return SUPPLY + level_lines(levels) + copies("amp.cir", 1) + "\n".join([
        "", ".control", "set num_threads=1",
        f"noise v(nsense_0) vx_0 lin 1 {F_MID:g} {F_MID:g}",
        "setplot noise1",
        "let amp_noise = onoise_spectrum",
        'echo "amp_noise = $&amp_noise"',
        ".endc"])


def amplifier_level_deck(levels):
    """Vo's DC level above the follower level, with R2 to that level as in the core."""
    return SUPPLY + level_lines(levels) + copies("amp.cir", 1) + "\n".join([
        "", ".control", "set num_threads=1", "op",
        "let vo_offset = v(vo_0) - v(cf_0)", 'echo "vo_offset = $&vo_offset"', ".endc"])


def amplifier_sweep_deck(levels, vo_offset, span=SWEEP_SPAN, step=SWEEP_STEP):
    """Current into the amplifier's Vo pin over a grid of X and Vo about their operating point.

    Vx and Vvo step by the same amount, so the rows of the table are X and the columns Vo."""
    control = ["", ".control", "set num_threads=1",
               f"dc vx_0 {-span:g} {span:g} {step:g} vvo_0 {-span:g} {span:g} {step:g}",
               "wrdata amp_sweep.dat i(vio_0)", ".endc"]
    return (SUPPLY + level_lines(levels) + f".param vo_offset={vo_offset:.6g}\n" + copies("amp_sweep.cir", 1)
            + "\n".join(control))


def read_sweep(path, span=SWEEP_SPAN, step=SWEEP_STEP):
    """The swept current as a table over (vx, vo offsets)."""
    points = int(round(2 * span / step)) + 1
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] != points * points:
        raise SimulationError(f"{path}: expected {points * points} points of the amplifier sweep")
    current = data[:, 1].reshape(points, points).T  # ngspice sweeps the first source fastest
    offsets = np.linspace(-span, span, points)
    return offsets, current


# NETWORK
PORTS = ("x", "vo", "cf1", "cf2")


def network_deck(count, codes, levels):
    lines = [level_lines(levels) + ".param code=0",
             ".param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}",
             ".param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}",
             SUPPLY,
             "Vt0 t0 0 {vdd*bit0}", "Vt1 t1 0 {vdd*bit1}", "Vt2 t2 0 {vdd*bit2}", "Vt3 t3 0 {vdd*bit3}",
             copies("network.cir", count)]
    control = ["set num_threads=1"]
    for code in codes:
        control += [f"alterparam code = {code}", "reset"]
        control += driven_in_turn(count, {port: f"v{port}" for port in PORTS},
                                  lambda drive, k: [(f"n{code}_{drive}_{port}", f"-i(v{port}_{k})") for port in PORTS])
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"


def network_from(figures, code, k=0):
    w = 2 * np.pi * F_MID

    def y(drive, port, label="mid"):
        return read_complex(figures, f"n{code}_{drive}_{port}_{label}_{k}")

    c1_branch = -y("x", "cf1")
    c2_branch = -y("vo", "cf2")
    x_vo = -y("x", "vo")
    g1 = -y("x", "cf2", "low").real
    g2 = -y("vo", "cf1", "low").real
    z1, z2 = 1 / c1_branch, 1 / c2_branch
    shunt = y("x", "x", "low").real - g1 - (-y("x", "cf1", "low")).real - (-y("x", "vo", "low")).real
    return Network(
        r1=1 / g1, r2=1 / g2, r_shunt=1 / shunt,
        c1=-1 / (w * z1.imag), r_c1=z1.real, c2=-1 / (w * z2.imag), r_c2=z2.real,
        c_x=(y("x", "x") - c1_branch - x_vo).imag / w,
        c_vo=(y("vo", "vo") - c2_branch - x_vo).imag / w,
        c_cf1=(y("cf1", "cf1") - c1_branch).imag / w,
        c_cf2=(y("cf2", "cf2") - c2_branch).imag / w,
        c_x_vo=x_vo.imag / w,
    )


# FOLLOWERS
def follower_measures(drive, k):
    if drive == "g2":
        return [("zg2", f"v(g2_{k})")]
    if drive == "feed":
        return [("yfeed", f"-i(vfeed_{k})/v(feed_{k})")]
    return [(f"z{drive}", f"v(in{drive}_{k})/i(vin{drive}_{k})"),
            (f"a{drive}", f"i(vout{drive}_{k})/i(vin{drive}_{k})")]


def follower_deck(count):
    # DC levels and output currents, then each follower's input, the bias block's g2 line and its feed,
    # driven in turn
    control = ["op"]
    for k in range(count):
        for name, expression in ((f"out1_dc_{k}", f"i(vout1_{k})"), (f"out2_dc_{k}", f"i(vout2_{k})"),
                                 (f"in2_dc_{k}", f"v(in2_{k})"), (f"g2_dc_{k}", f"v(g2_{k})")):
            control += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    control += driven_in_turn(count, {"1": "iin1", "2": "iin2", "g2": "ig2", "feed": "ifeed"}, follower_measures)
    return SUPPLY + copies("follower.cir", count) + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc"


# Each follower's output noise is read with two resistances at its input, the bench's 12 kOhm and
# a lower one, which separates the current noise that reaches the output from the voltage noise at
# the input, whose share depends on the impedance that the network presents.
TERMINATIONS = {"wide": 12e3, "narrow": 3e3}
TERMINATION_C = 10e-12


def termination(resistance, f=F_MID):
    """The bench's input network, R in parallel with 10 pF."""
    return 1 / (1 / resistance + 2j * np.pi * f * TERMINATION_C)


def noise_lines(output, source, name):
    """One noise run at 1.32 MHz, echoing the output density as name."""
    return [f"noise {output} {source} lin 1 {F_MID:g} {F_MID:g}",
            f"let {name} = onoise_spectrum",
            f'echo "{name} = $&{name}"']


def follower_noise_deck():
    lines = ["", ".control", "set num_threads=1"]
    for label, resistance in TERMINATIONS.items():
        lines += [f"alter rnet1_0 = {resistance:g}", f"alter rnet2_0 = {resistance:g}"]
        for index in "12":
            lines += noise_lines(f"v(nsense{index}_0)", f"iin{index}_0", f"follower{index}_{label}")

    # lines of the bias block that reach the core: g2 (M2's gate), xq (the shunt's quiet end) and the feed
    for name, node in (("g2", "g2_0"), ("xq", "xq_0"), ("feed", "nfeed_0")):
        lines += noise_lines(f"v({node})", "iin1_0", f"bias_{name}")
    return SUPPLY + copies("follower.cir", 1) + "\n".join(lines + [".endc"])


def follower_noise_split(figures, follower, index):
    """Output current noise and input voltage noise of one follower, from its two terminations.

    The output noise power is |A|^2 (Si |Z/(Z+Zin)|^2 + Sv/|Z+Zin|^2) at each termination Z, two
    equations in Si and Sv. It returns sqrt(Si) times |A| and sqrt(Sv)."""
    gain = abs(follower.a_i(F_MID))
    rows, powers = [], []
    for label, resistance in TERMINATIONS.items():
        z = termination(resistance)
        z_sum = z + follower.z_in(F_MID)
        rows.append([abs(z / z_sum) ** 2, gain ** 2 / abs(z_sum) ** 2])
        powers.append(figures[f"follower{index}_{label}"] ** 2)
    current, voltage = np.linalg.solve(np.array(rows), np.array(powers))
    if min(current, voltage) < -1e-3 * max(abs(current), abs(voltage)):
        raise SimulationError(f"follower {index}: the two terminations give no positive noise split "
                              f"({current:.3g} A^2/Hz, {voltage:.3g} V^2/Hz)")
    return np.sqrt(max(current, 0.0)), np.sqrt(max(voltage, 0.0))


def g2_line_from(figures, noise_voltage=0.0, k=0):
    """The bias block's g2 line as a conductance and capacitance, and its noise as a short-circuit current.

    noise_voltage is the line's open-circuit noise at 1.32 MHz."""
    w = 2 * np.pi * F_MID
    conductance = (1 / read_complex(figures, f"zg2_low_{k}")).real
    admittance = 1 / read_complex(figures, f"zg2_mid_{k}")
    return Line(conductance=conductance, capacitance=admittance.imag / w,
                noise=noise_voltage * abs(conductance + 1j * admittance.imag))


def feed_line_from(figures, noise=0.0, k=0):
    """The source feed's output admittance at X; noise is its output current at 1.32 MHz."""
    w = 2 * np.pi * F_MID
    return Line(conductance=read_complex(figures, f"yfeed_low_{k}").real,
                capacitance=read_complex(figures, f"yfeed_mid_{k}").imag / w, noise=noise)


def follower_from(figures, index, k=0, noise=0.0, noise_voltage=0.0):
    w = 2 * np.pi * F_MID
    z_low = read_complex(figures, f"z{index}_low_{k}")
    z_mid = read_complex(figures, f"z{index}_mid_{k}")
    a_low = read_complex(figures, f"a{index}_low_{k}")
    a_mid = read_complex(figures, f"a{index}_mid_{k}")

    # Zin = r_in + (j w l_in || r_l), from the rise of Zin between 100 kHz and 1.32 MHz. The real
    # part rises as the square of frequency (25 Ohm at 5 MHz against 18 at 100 kHz at tt), which a
    # bare inductance leaves out.
    rise = 1 / (z_mid - z_low.real)
    l_in = -1 / (w * rise.imag)
    r_l = 1 / rise.real if rise.real > 0 else np.inf

    # gain / (1 + j f / pole): the pole is set by the whole phase at 1.32 MHz. Taken against the
    # phase at 100 kHz it would lose the 0.1 deg that the bias line filters already give there.
    lag = -np.angle(a_mid * np.sign(a_low.real))
    pole = F_MID / np.tan(lag) if lag > 1e-9 else np.inf
    gain = abs(a_low) * np.sign(a_low.real)
    return Follower(r_in=z_low.real, l_in=l_in, gain=gain, pole_hz=pole, noise=noise,
                    noise_voltage=noise_voltage, r_l=r_l)


# INTER-STAGE DRIVE
def drive_deck(count, levels, ib1, ib2):
    """The drive with S1's output currents at lout1 and lout2, X2 and the source copy held at the follower level."""
    def measures(drive, k):
        if drive == "x2":
            return [("yx2", f"-i(vx2_{k})")]
        if drive == "copy":
            return [("ycopy", f"-i(vcopy_{k})")]
        return [(f"t{drive}", f"i(vx2_{k})")]

    control = driven_in_turn(count, {"1": "i1", "2": "i2", "x2": "vx2", "copy": "vcopy"}, measures)
    return (SUPPLY + level_lines(levels) + f".param ib1={ib1:.6g} ib2={ib2:.6g}\n" + copies("drive.cir", count)
            + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc")


def drive_from(figures, k=0):
    """The drive's two paths, each a gain and one pole, and its shunt at X2 besides the source copy."""
    w = 2 * np.pi * F_MID
    if read_complex(figures, f"t1_low_{k}").real > 0 or read_complex(figures, f"t2_low_{k}").real < 0:
        raise SimulationError("the drive's paths have the wrong signs: out1 must sink from X2 and out2 source into it")
    paths = []
    for index in "12":
        low = read_complex(figures, f"t{index}_low_{k}")
        mid = read_complex(figures, f"t{index}_mid_{k}")
        lag = -np.angle(mid / np.sign(low.real))
        paths.append((abs(low), F_MID / np.tan(lag) if lag > 1e-9 else np.inf))
    (k1, pole1), (k2, pole2) = paths

    # the drive holds its own source copy at X2, so the lone copy is taken off
    def own(label):
        return read_complex(figures, f"yx2_{label}_{k}") - read_complex(figures, f"ycopy_{label}_{k}")

    return Drive(k1=k1, pole1_hz=pole1, k2=k2, pole2_hz=pole2, conductance=own("low").real,
                 capacitance=own("mid").imag / w)


def source_copy_from(figures, k=0):
    """The source copy's resistance and capacitance."""
    w = 2 * np.pi * F_MID
    return 1 / read_complex(figures, f"ycopy_low_{k}").real, read_complex(figures, f"ycopy_mid_{k}").imag / w
