"""Wake, order-change and start-up figures of the equalizer: a transient of the macro against its settled state.

The settled state comes from its own deck (bench/eq/settled.sp: the operating point and the response at 1.32 MHz
of the enabled equalizer), so that the transient carries the macro alone."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True  # no __pycache__ beside the sources

from meas import MeasurementError, read_table, settle_time  # noqa: E402
from model.blocks import SimulationError, Simulator  # noqa: E402

FREQUENCY = 1.32e6
READY_LIMIT = 3e-6  # the specification's latest READY after wake
BAND = 0.01  # start-up: bias currents within 1% of final

# run: its transient deck, waveform file, stop, start of the measure, order, and the outputs it judges
RUNS = {
    "high": ("wake.sp", "wake.dat", 4e-6, 0.254e-6, 1, {"eq1": 3, "eq2": 4}),
    "low": ("first_wake.sp", "wake.dat", 4e-6, 0.254e-6, 0, {"ap1": 1, "ap2": 2}),
    "order": ("order.sp", "order.dat", 6.6e-6, 3.004e-6, 1, {"eq1": 3, "eq2": 4}),
    "startup": ("startup.sp", "startup.dat", 16e-6, 10e-6, 1, {"eq1": 3, "eq2": 4}),
}


def body(path):
    """A bench deck without its title and fixture, with the circuit's include made absolute."""
    lines = []
    for line in (ROOT / "bench/eq" / path).read_text().splitlines()[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            if match.group(1) == "bench/fixture.spice":
                continue
            line = f".include {ROOT / match.group(1)}"
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines)


def settled(simulator, order):
    text = body("settled.sp").replace(".param order_high=1", f".param order_high={order}")
    return simulator.run("settled", simulator.deck("equalizer settled", text),
                         expected=[f"{kind}{k}_{unit}" for k in range(1, 5)
                                   for kind, unit in (("bias", "ua"), ("gain", "db"), ("phase", "deg"))])


def crossing(time, values, level, after):
    rising = [i for i in range(1, len(time)) if time[i] > after and values[i - 1] < level <= values[i]]
    if not rising:
        return None
    i = rising[0]
    return time[i - 1] + (level - values[i - 1]) * (time[i] - time[i - 1]) / (values[i] - values[i - 1])


def wake_figures(run, table, final, supply, stop, start, outputs):
    time, source = table["time"], table["v(phase)"]
    settles = []
    for name, sense in outputs.items():
        gain, phase = final[f"gain{sense}_db"], final[f"phase{sense}_deg"]
        if abs(gain) > 2.0:
            print(f"note: settled I{name} lies {gain:.2f} dB from the input, outside 2 dB, so no figure")
            return
        moment = settle_time(time, source, table[f"i(vsense{sense})"], FREQUENCY, gain, phase, start=start)
        if moment is None:
            print(f"note: I{name} never stays within 0.5 dB and 3 deg of settled, so no figure")
            return
        print(f"settle_{name}_us = {(moment - start) * 1e6:.4f}")
        settles.append(moment)
    settle = max(settles)

    # After an order change READY must fall and rise again, so its first rise after the change counts.
    ready = crossing(time, table["v(ready)"], supply / 2, start)
    if ready is None:
        print("note: READY never rises after the start, so no figure")
        return
    print(f"ready_us = {(ready - start) * 1e6:.4f}")
    if run == "order":
        print(f"outputs_us = {(settle - start) * 1e6:.4f}")
        print(f"settle_us = {(max(settle, ready) - start) * 1e6:.4f}")
        return
    print(f"settle_us = {(settle - start) * 1e6:.4f}")
    if ready - start > READY_LIMIT:
        print(f"note: READY comes {(ready - start) * 1e6:.3f} us after wake, later than 3 us, so no margin")
        return
    print(f"ready_margin_us = {(ready - settle) * 1e6:.4f}")


def startup_figures(table, final, start, outputs):
    time = table["time"]
    settles = []
    for name, sense in outputs.items():
        target = final[f"bias{sense}_ua"] * 1e-6
        print(f"final_{name}_ua = {target * 1e6:.4f}")
        if target < 10e-6:
            print(f"note: the enabled operating point gives I{name} {target * 1e6:.2f} uA, a dead bias, so no figure")
            return
        outside = np.abs(table[f"i(vsense{sense})"] / target - 1) > BAND
        if outside[-1]:
            print(f"note: I{name} ends outside 1% of {target * 1e6:.2f} uA, so no figure")
            return
        last = np.nonzero(outside)[0]
        moment = time[last[-1] + 1] if len(last) else time[0]
        settles.append(max(moment, start))
        print(f"settle_{name}_us = {(settles[-1] - start) * 1e6:.4f}")
    print(f"settle_us = {(max(settles) - start) * 1e6:.4f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RUNS:
        sys.exit(f"usage: settle.py {'|'.join(RUNS)}")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            sys.exit(f"settle.py: {name} is not set; signoff runs this bench")
    run = sys.argv[1]
    deck, waveforms, stop, start, order, outputs = RUNS[run]
    simulator = Simulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    final = settled(simulator, order)
    figures = simulator.run("transient", simulator.deck(f"equalizer {run}", body(deck)))
    senses = [f"i(vsense{sense})" for sense in outputs.values()]
    columns = senses if run == "startup" else ["v(phase)", "v(ready)"] + senses
    table = read_table(simulator.folder / waveforms, columns, until=stop)
    if run == "startup":
        startup_figures(table, final, start, outputs)
    else:
        if "supply_v" not in figures:
            raise SimulationError("the transient printed no supply_v")
        wake_figures(run, table, final, figures["supply_v"], stop, start, outputs)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, OSError) as error:
        sys.exit(f"settle.py: {error}")
