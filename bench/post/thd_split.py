import math
import os
import sys

sys.path.insert(0, os.getcwd())

from meas import fit_tone, read_table  # noqa: E402

FREQUENCY = 1.32e6
STOP = 10e-6
PERIODS = 4
SIGNALS = {
    "x": "v(x)",
    "vo": "v(vo)",
    "g2": "v(g2)",
    "in1": "i(vin1)",
    "in2": "i(vin2)",
    "ap1": "i(vsense1)",
    "ap2": "i(vsense2)",
}

table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "split.dat"), list(SIGNALS.values()), until=STOP)
window = {"start": STOP - PERIODS / FREQUENCY, "stop": STOP}

# SECOND HARMONIC OF EACH NODE AND BRANCH, AGAINST ITS OWN FUNDAMENTAL
tones = {name: fit_tone(table["time"], table[column], FREQUENCY, **window) for name, column in SIGNALS.items()}
for name, tone in tones.items():
    print(f"{name}_hd2_db = {20 * math.log10(tone.harmonics[0] / tone.amplitude):.2f}")
print(f"vo_peak_mv = {1e3 * tones['vo'].amplitude:.2f}")
print(f"x_peak_mv = {1e3 * tones['x'].amplitude:.2f}")

# THE FOLLOWERS' OWN SHARE
# Output harmonic less the harmonic that arrives in the input current, in amplitude
for side in ("1", "2"):
    arriving = tones[f"in{side}"].harmonics[0] / tones[f"in{side}"].amplitude
    leaving = tones[f"ap{side}"].harmonics[0] / tones[f"ap{side}"].amplitude
    print(f"follower{side}_share_pct = {100 * (leaving - arriving) / leaving:.1f}")
