import os
import sys

LIMIT = 10e-9
folder = os.environ["SIGNOFF_DIR"]

# ASCII RAW FILE, LAST POINT
try:
    lines = open(os.path.join(folder, "dr2.raw")).read().split("\n")
except OSError as error:
    sys.exit(f"dr2_pd: {error}")
count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
start = lines.index("Variables:") + 1
names = [lines[start + index].split()[1] for index in range(count)]
values_at = lines.index("Values:") + 1
numbers = " ".join(lines[values_at:]).split()
if points < 1 or len(numbers) < points * (count + 1):
    sys.exit("dr2_pd: truncated raw file")
last = numbers[(points - 1) * (count + 1):points * (count + 1)]
values = [float(text) for text in last[1:]]

# BRANCHES ABOVE THE LIMIT
currents = []
for name, value in zip(names, values):
    if not (name.startswith("i(") and name.endswith(")")):
        continue
    branch = name[2:-1]
    transistor = branch.startswith("@m") and branch.endswith("[id]")
    resistor = branch.startswith("@r") and branch.endswith("[i]")
    source = not branch.startswith("@")
    if transistor or resistor or source:
        currents.append((abs(value), branch))
if not currents:
    sys.exit("dr2_pd: no device currents in the raw file")
currents.sort(reverse=True)
above = [entry for entry in currents if entry[0] > LIMIT]
for value, name in above or currents[:5]:
    print(f"branch {name} {value * 1e9:.3f} nA")
print(f"pd_branches_above_10na = {len(above)}")
