import os
import sys

sys.path.insert(0, os.getcwd())

from meas import gain_db, phase_deg, read_table, thd_db, worst, wrap_deg  # noqa: E402

FREQUENCY = 1.32e6
STOP = 10e-6
PERIODS = 4  # fitted at the end of the run, after both input networks have settled

table = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "tran.dat"), ["v(phase)", "i(vsense3)", "i(vsense4)"], until=STOP)
time, source = table["time"], table["v(phase)"]
window = {"start": STOP - PERIODS / FREQUENCY, "stop": STOP}

phase1 = phase_deg(time, source, table["i(vsense3)"], FREQUENCY, **window)
phase2 = phase_deg(time, source, table["i(vsense4)"], FREQUENCY, **window)
gains = [gain_db(time, source, table[name], FREQUENCY, **window) for name in ("i(vsense3)", "i(vsense4)")]

print(f"phase_eq2_deg = {phase2:.4f}")
print(f"split_dev_deg = {wrap_deg(phase1 - phase2 - 180):.4f}")
print(f"gain_dev_db = {worst(gains):.4f}")
print(f"thd_eq1_db = {thd_db(time, table['i(vsense3)'], FREQUENCY, **window):.2f}")
print(f"thd_eq2_db = {thd_db(time, table['i(vsense4)'], FREQUENCY, **window):.2f}")
