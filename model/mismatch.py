"""Mismatch of the section: parameter spreads from block copies, and the model's yield estimate."""

from dataclasses import asdict, replace

import numpy as np

from model import blocks
from model.section import f0, mismatch_db

COPIES = 30
DRAWS = 2000
LIMIT_DB = 0.3
SEEDS = {"amp": 101, "network": 102, "follower": 103}  # one run of 30 copies a block
DRAW_SEED = 2024

# Each parameter drawn, as (part, field); beta stands for the amplifier's gm, through gm = beta / ro.
PARAMETERS = [("amplifier", "beta"), ("amplifier", "ro"), ("network", "r1"), ("network", "r2"),
              ("network", "c1"), ("network", "c2"), ("follower", "gain"), ("follower", "r_in")]


def as_dict(section):
    return asdict(section)


def block_spreads(simulator, code, levels):
    """Relative standard deviation of each parameter over 30 copies with the kit's mismatch on.

    The copies run at the nominal levels, as the core holds its blocks at the followers' level."""
    runs = {
        "amp": ("amplifier mismatch", blocks.amplifier_deck(COPIES, levels)),
        "network": ("network mismatch", blocks.network_deck(COPIES, [code], levels)),
        "follower": ("follower mismatch", blocks.follower_deck(COPIES)),
    }
    figures = {}
    for name, (title, body) in runs.items():
        header = blocks.mismatch_header(simulator.header, SEEDS[name])
        figures[name] = simulator.run(f"{name}_mismatch", simulator.deck(title, body, header=header))

    amplifiers = [blocks.amplifier_from(figures["amp"], k) for k in range(COPIES)]
    networks = [blocks.network_from(figures["network"], code, k) for k in range(COPIES)]
    followers = [blocks.follower_from(figures["follower"], index, k)
                 for k in range(COPIES) for index in "12"]
    samples = {
        "beta": [a.beta for a in amplifiers],
        "ro": [a.ro for a in amplifiers],
        "r1": [n.r1 for n in networks],
        "r2": [n.r2 for n in networks],
        "c1": [n.c1 for n in networks],
        "c2": [n.c2 for n in networks],
        "gain": [f.gain for f in followers],
        "r_in": [f.r_in for f in followers],
    }
    spread = {name: float(np.std(values, ddof=1) / abs(np.mean(values))) for name, values in samples.items()}
    if not all(np.isfinite(list(spread.values()))) or max(spread.values()) == 0:
        raise blocks.SimulationError("the copies show no mismatch, so the kit's mismatch did not act")

    # The 30 copies joined index by index give 30 sections, as a transistor run of 30 samples would.
    copies = []
    for k in range(COPIES):
        copies.append({"amplifier": amplifiers[k], "network": networks[k],
                       "follower1": followers[2 * k], "follower2": followers[2 * k + 1]})
    spread["copies"] = copies_as_dicts(copies)
    return spread


def copies_as_dicts(copies):
    return [{part: asdict(value) for part, value in copy.items()} for copy in copies]


def perturbed(section, factors):
    """The section with each drawn parameter scaled by its factor."""
    amplifier = section.amplifier
    beta = amplifier.beta * factors["beta"]
    ro = amplifier.ro * factors["ro"]
    amplifier = replace(amplifier, gm=beta / ro, ro=ro)
    network = replace(section.network, **{name: getattr(section.network, name) * factors[name]
                                          for name in ("r1", "r2", "c1", "c2")})
    follower1 = replace(section.follower1, gain=section.follower1.gain * factors["gain1"],
                        r_in=section.follower1.r_in * factors["r_in1"])
    follower2 = replace(section.follower2, gain=section.follower2.gain * factors["gain2"],
                        r_in=section.follower2.r_in * factors["r_in2"])
    return replace(section, amplifier=amplifier, network=network, follower1=follower1, follower2=follower2)


def yield_estimate(section, spread, draws=DRAWS, seed=DRAW_SEED, frequency=None):
    """Mismatch at the nominal f0, or at the frequency given, over independent Gaussian draws of every parameter."""
    generator = np.random.default_rng(seed)
    frequency = f0(section) if frequency is None else frequency
    names = ["beta", "ro", "r1", "r2", "c1", "c2", "gain1", "gain2", "r_in1", "r_in2"]
    sigma = {name: spread[name.rstrip("12") if name.startswith(("gain", "r_in")) else name] for name in names}
    values = np.empty(draws)
    for draw in range(draws):
        factors = {name: 1 + sigma[name] * generator.standard_normal() for name in names}
        values[draw] = mismatch_db(perturbed(section, factors), frequency)
    mean = float(np.mean(values))
    deviation = float(np.std(values, ddof=1))
    inside = float(np.mean(np.abs(values) <= LIMIT_DB) * 100)
    return {"draws": draws, "seed": seed, "mean_db": mean, "sigma_db": deviation, "yield_pct": inside,
            "three_sigma_db": abs(mean) + 3 * deviation}


def copies_estimate(section, spread, frequency=None):
    """Mismatch of the 30 sections joined from the block copies, at the nominal f0 or the frequency given."""
    frequency = f0(section) if frequency is None else frequency
    values = []
    for copy in spread["copies"]:
        amplifier = replace(section.amplifier, **copy["amplifier"])
        network = replace(section.network, **copy["network"])
        follower1 = replace(section.follower1, **copy["follower1"])
        follower2 = replace(section.follower2, **copy["follower2"])
        values.append(mismatch_db(replace(section, amplifier=amplifier, network=network,
                                          follower1=follower1, follower2=follower2), frequency))
    return {"mean_db": float(np.mean(values)), "sigma_db": float(np.std(values, ddof=1)), "samples": len(values)}
