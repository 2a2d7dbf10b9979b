import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasurementError, read_figures, read_table  # noqa: E402

PLOTS = ["response", "split", "wake", "trim", "thd", "eq_response"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
DPI = 100

F0 = 1.32e6
F0_BAND = 0.05
SPLIT_LIMIT = 3.0
SPLIT_START, SPLIT_STOP = 100e3, 2.64e6
THD_LIMIT = -40.0
EQ_PHASE_LIMIT = 5.0
CODES = range(16)

WAKE_STOP = 4e-6
WAKE_RISE = 0.254e-6  # mid-edge of Vwake in bench/wake.sp
WAKE_COLUMNS = ["v(phase)", "v(ready)", "i(vsense1)", "i(vsense2)"]

IIN, IAP1, IAP2 = (r"$I_\mathrm{in}$", r"$I_\mathrm{ap1}$", r"$I_\mathrm{ap2}$")
IEQ1, IEQ2 = (r"$I_\mathrm{eq1}$", r"$I_\mathrm{eq2}$")

F0_HEADER = ["corner", "code", "f0_model_mhz", "f0_transistor_mhz"]
THD_HEADER = ["corner", "amplitude_ua", "thd_ap1_db", "thd_ap2_db", "model_ap1_db", "model_ap2_db"]


class PlotError(RuntimeError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_folder(runs, bench, corner):
    return Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner


# AC RUNS

def read_response(path):
    if not path.is_file():
        raise PlotError(f"{shown(path)}: missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise PlotError(f"{shown(path)}:{number}: {len(fields)} fields, expected 6 (frequency, re, im twice)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise PlotError(f"{shown(path)}:{number}: {error}") from None
    if len(rows) < 100:
        raise PlotError(f"{shown(path)}: {len(rows)} points, too few for a sweep of three decades")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{shown(path)}: non-finite values")
    frequency = data[:, 0]
    if np.any(frequency != data[:, 3]) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{shown(path)}: the two frequency columns differ or do not increase")
    if frequency[0] > 10e3 * 1.001 or frequency[-1] < 10e6 * 0.999:
        raise PlotError(f"{shown(path)}: sweep {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, short of 10 kHz to 10 MHz")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def continuous_phase(values, start_deg):
    # Unwrap, then take the branch nearest the expected low-frequency phase.
    phase = np.degrees(np.unwrap(np.angle(values)))
    return phase - 360.0 * round((phase[0] - start_deg) / 360.0)


def crossing(frequency, values, level):
    above = values > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        return None
    k = index[0]
    return frequency[k] + (level - values[k]) * (frequency[k + 1] - frequency[k]) / (values[k + 1] - values[k])


def load_ac(runs):
    responses = {}
    for corner in CORNERS:
        folder = run_folder(runs, "ac", corner)
        try:
            figures = read_figures(folder / "run.log", ["trim_code", "f0_error_pct", "split_dev_deg"])
        except MeasurementError as error:
            raise PlotError(str(error).replace(str(folder), shown(folder))) from None
        frequency, ap1, ap2 = read_response(folder / "response.dat")
        data = {
            "folder": folder,
            "code": int(figures["trim_code"]),
            "frequency": frequency,
            "mag1": 20 * np.log10(np.abs(ap1)),
            "mag2": 20 * np.log10(np.abs(ap2)),
            "phase1": continuous_phase(ap1, 180.0),
            "phase2": continuous_phase(ap2, 0.0),
            "split": np.degrees(np.angle(-ap1 / ap2)),
        }

        # AGREEMENT WITH THE BENCH'S OWN FIGURES
        f0 = crossing(frequency, data["phase2"], -90.0)
        expected = F0 * (1 + figures["f0_error_pct"] / 100)
        if f0 is None or abs(f0 / expected - 1) > 1e-4:
            found = "never" if f0 is None else f"at {f0:.6g} Hz"
            raise PlotError(f"{shown(folder / 'response.dat')}: Iap2 crosses -90 deg {found}, "
                            f"the run.log beside it gives {expected:.6g} Hz")
        band = (frequency >= SPLIT_START) & (frequency <= SPLIT_STOP)
        worst = data["split"][band][np.argmax(np.abs(data["split"][band]))]
        if abs(worst - figures["split_dev_deg"]) > 0.01:
            raise PlotError(f"{shown(folder / 'response.dat')}: worst split {worst:.3f} deg, "
                            f"the run.log beside it gives {figures['split_dev_deg']:.3f} deg")
        responses[corner] = data
    return responses


def load_eq_ac(runs):
    """The equalizer's ac runs (bench eq_ac of signoff/equalizer.toml), checked against their own figures."""
    responses = {}
    for corner in CORNERS:
        folder = run_folder(runs, "eq_ac", corner)
        try:
            figures = read_figures(folder / "run.log", ["trim_code", "f0_error_pct", "phase_error_deg"])
        except MeasurementError as error:
            raise PlotError(str(error).replace(str(folder), shown(folder))) from None
        frequency, eq1, eq2 = read_response(folder / "response.dat")
        f0 = F0 * (1 + figures["f0_error_pct"] / 100)
        phase2 = continuous_phase(eq2, 0.0)
        found = crossing(frequency, phase2, -180.0)
        if found is None or abs(found / f0 - 1) > 1e-4:
            where = "never" if found is None else f"at {found:.6g} Hz"
            raise PlotError(f"{shown(folder / 'response.dat')}: ieq2 crosses -180 deg {where}, "
                            f"the run.log beside it gives {f0:.6g} Hz")
        ideal = -4 * np.degrees(np.arctan(frequency / f0))
        band = (frequency >= SPLIT_START) & (frequency <= SPLIT_STOP)
        error = (phase2 - ideal)[band]
        worst = error[np.argmax(np.abs(error))]
        if abs(worst - figures["phase_error_deg"]) > 0.02:
            raise PlotError(f"{shown(folder / 'response.dat')}: worst phase error {worst:.3f} deg, "
                            f"the run.log beside it gives {figures['phase_error_deg']:.3f} deg")
        responses[corner] = {
            "folder": folder, "code": int(figures["trim_code"]), "frequency": frequency, "f0": f0,
            "mag1": 20 * np.log10(np.abs(eq1)), "mag2": 20 * np.log10(np.abs(eq2)),
            "phase1": continuous_phase(eq1, 180.0), "phase2": phase2, "error2": phase2 - ideal,
        }
    return responses


def plot_eq_response(responses, output):
    figure, (magnitude, phase, error) = plt.subplots(3, 1, figsize=(8, 8.4), sharex=True,
                                                     gridspec_kw={"height_ratios": [2, 2, 1.3]})
    for corner, data in responses.items():
        colour = COLOURS[corner]
        magnitude.semilogx(data["frequency"], data["mag1"], color=colour, linestyle="-")
        magnitude.semilogx(data["frequency"], data["mag2"], color=colour, linestyle="--")
        phase.semilogx(data["frequency"], data["phase1"], color=colour, linestyle="-")
        phase.semilogx(data["frequency"], data["phase2"], color=colour, linestyle="--")
        error.semilogx(data["frequency"], data["error2"], color=colour, linestyle="--")
    tt = responses["tt"]
    ideal = -4 * np.degrees(np.arctan(tt["frequency"] / tt["f0"]))
    phase.semilogx(tt["frequency"], ideal, color="tab:green", linestyle=":", linewidth=2)
    phase.semilogx(tt["frequency"], ideal + 180, color="tab:green", linestyle=":", linewidth=2)
    for axes in (magnitude, phase, error):
        axes.axvline(F0, color="grey", linestyle=":", linewidth=1)
        axes.grid(True, which="both", linewidth=0.3)
    error.axvspan(SPLIT_STOP, 10e6, color="grey", alpha=0.15, linewidth=0)
    for limit in (-EQ_PHASE_LIMIT, EQ_PHASE_LIMIT):
        error.axhline(limit, color="grey", linestyle="-.", linewidth=1)
    error.set_ylim(-2 * EQ_PHASE_LIMIT, EQ_PHASE_LIMIT)
    phase.set_yticks(range(-360, 361, 90))
    magnitude.set_ylabel(f"Magnitude against {IIN} (dB)")
    phase.set_ylabel(f"Phase against {IIN} (deg)")
    error.set_ylabel(f"{IEQ2} less ideal (deg)")
    error.set_xlabel("Frequency (Hz)")
    error.set_xlim(10e3, 10e6)
    corners = [Line2D([], [], color=COLOURS[corner], label=corner_label(data, corner)) for corner, data in responses.items()]
    outputs = [Line2D([], [], color="grey", linestyle="-", label=IEQ1),
               Line2D([], [], color="grey", linestyle="--", label=IEQ2),
               Line2D([], [], color="tab:green", linestyle=":", linewidth=2,
                      label=r"ideal, tt: $-4\,\arctan(f/f_0)$, and 180 deg above it")]
    magnitude.legend(handles=corners + outputs, loc="lower left", ncol=2, fontsize=9)
    magnitude.set_title("Equalizer outputs, order high, at the trim code chosen by eq_ac")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def corner_label(data, corner):
    return f"{corner}, code {data['code']}"


def sources(responses):
    return ", ".join(f"{shown(data['folder'])} (code {data['code']})" for data in responses.values())


def plot_response(responses, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 6.4), sharex=True)
    for corner, data in responses.items():
        colour = COLOURS[corner]
        magnitude.semilogx(data["frequency"], data["mag1"], color=colour, linestyle="-")
        magnitude.semilogx(data["frequency"], data["mag2"], color=colour, linestyle="--")
        phase.semilogx(data["frequency"], data["phase1"], color=colour, linestyle="-")
        phase.semilogx(data["frequency"], data["phase2"], color=colour, linestyle="--")
    for axes in (magnitude, phase):
        axes.axvline(F0, color="grey", linestyle=":", linewidth=1)
        axes.grid(True, which="both", linewidth=0.3)
    phase.text(F0 * 1.06, 0.9, "1.32 MHz", color="grey", transform=phase.get_xaxis_transform())
    phase.set_yticks(range(-180, 181, 45))
    magnitude.set_ylabel(f"Magnitude against {IIN} (dB)")
    phase.set_ylabel(f"Phase against {IIN} (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(10e3, 10e6)
    corners = [Line2D([], [], color=COLOURS[corner], label=corner_label(data, corner)) for corner, data in responses.items()]
    outputs = [Line2D([], [], color="grey", linestyle="-", label=IAP1),
               Line2D([], [], color="grey", linestyle="--", label=IAP2)]
    magnitude.legend(handles=corners + outputs, loc="lower left", ncol=2, fontsize=9)
    magnitude.set_title("All-pass outputs at the trim code chosen by the ac bench")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_split(responses, output):
    figure, axes = plt.subplots(figsize=(8, 4.4))
    for corner, data in responses.items():
        axes.semilogx(data["frequency"], data["split"], color=COLOURS[corner], label=corner_label(data, corner))
    axes.hlines([-SPLIT_LIMIT, SPLIT_LIMIT], SPLIT_START, SPLIT_STOP, color="tab:orange", linewidth=2,
                label="±3 deg limit, 100 kHz to 2.64 MHz")
    axes.axvline(F0, color="grey", linestyle=":", linewidth=1)
    axes.text(F0 * 1.06, 0.04, "1.32 MHz", color="grey", transform=axes.get_xaxis_transform())
    axes.set_xlim(10e3, 10e6)
    low = min(-5.0, min(data["split"].min() for data in responses.values()) - 0.5)
    high = max(5.0, max(data["split"].max() for data in responses.values()) + 0.5)
    axes.set_ylim(low, high)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(f"Phase of {IAP1}/{IAP2} less 180 (deg)")
    axes.set_title("Split error between the outputs")
    axes.legend(loc="upper left", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# WAKE RUN

def plot_wake(runs, output):
    folder = run_folder(runs, "wake", "tt")
    try:
        table = read_table(folder / "wake.dat", WAKE_COLUMNS, until=WAKE_STOP)
    except MeasurementError as error:
        raise PlotError(str(error).replace(str(folder), shown(folder))) from None
    time = table["time"] * 1e6
    figure, (source, outputs, ready) = plt.subplots(3, 1, figsize=(8, 6.4), sharex=True,
                                                    gridspec_kw={"height_ratios": [1, 2, 1]})

    # Vphase repeats the sine of Iin, 1 V for 1 A, because wake.dat holds no current of the source.
    source.plot(time, table["v(phase)"] * 1e6, color="black")
    source.set_ylabel(f"{IIN} (µA)")
    outputs.plot(time, table["i(vsense1)"] * 1e6, color="tab:blue", label="iap1")
    outputs.plot(time, table["i(vsense2)"] * 1e6, color="tab:red", label="iap2")
    outputs.set_ylabel("Output current (µA)")
    outputs.legend(loc="upper left", fontsize=9)
    ready.plot(time, table["v(ready)"], color="black")
    ready.set_ylabel("ready (V)")
    ready.set_xlabel("Time (µs)")
    ready.set_xlim(0, WAKE_STOP * 1e6)
    for axes in (source, outputs, ready):
        axes.axvline(WAKE_RISE * 1e6, color="tab:green", linestyle="--", linewidth=1)
        axes.grid(True, linewidth=0.3)
    ready.text(WAKE_RISE * 1e6 + 0.05, 0.45, "wake rise", color="tab:green", transform=ready.get_xaxis_transform())
    source.set_title("Wake-up at tt")
    figure.align_ylabels()
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    return shown(folder)


# MODEL TABLES

def read_rows(path, header):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{shown(path)}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first is None:
            raise PlotError(f"{shown(path)}: empty")
        if first != header:
            raise PlotError(f"{shown(path)}: header {','.join(first)}, expected {','.join(header)}")
        rows = []
        for fields in reader:
            if not fields:
                continue
            number = reader.line_num
            if len(fields) != len(header):
                raise PlotError(f"{shown(path)}:{number}: {len(fields)} fields, header has {len(header)}")
            if fields[0] not in CORNERS:
                raise PlotError(f"{shown(path)}:{number}: corner {fields[0]!r}, expected one of {', '.join(CORNERS)}")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError as error:
                raise PlotError(f"{shown(path)}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise PlotError(f"{shown(path)}:{number}: non-finite value")
            rows.append((number, fields[0], values))
    missing = [corner for corner in CORNERS if not any(row[1] == corner for row in rows)]
    if missing:
        raise PlotError(f"{shown(path)}: no rows for {', '.join(missing)}")
    return rows


def read_f0_codes(path):
    table = {corner: {} for corner in CORNERS}
    for number, corner, (code, model, transistor) in read_rows(path, F0_HEADER):
        if code != int(code) or int(code) not in CODES:
            raise PlotError(f"{shown(path)}:{number}: code {code:g}, expected 0 to 15")
        if int(code) in table[corner]:
            raise PlotError(f"{shown(path)}:{number}: code {int(code)} repeated at {corner}")
        if model <= 0 or transistor <= 0:
            raise PlotError(f"{shown(path)}:{number}: f0 must be positive")
        table[corner][int(code)] = (model, transistor)
    for corner, codes in table.items():
        if len(codes) != len(CODES):
            raise PlotError(f"{shown(path)}: {corner} has {len(codes)} of the 16 codes")
    return table


def plot_trim(path, output):
    table = read_f0_codes(path)
    figure, axes = plt.subplots(figsize=(8, 4.8))
    axes.axhspan(F0 * (1 - F0_BAND) / 1e6, F0 * (1 + F0_BAND) / 1e6, color="tab:green", alpha=0.15)
    for corner in CORNERS:
        codes = sorted(table[corner])
        model = [table[corner][code][0] for code in codes]
        transistor = [table[corner][code][1] for code in codes]
        colour = COLOURS[corner]
        axes.plot(codes, transistor, color=colour, marker="o", markersize=4, linestyle="-")
        axes.plot(codes, model, color=colour, marker="o", markersize=5, markerfacecolor="none", linestyle="--")
    axes.set_xticks(list(CODES))
    axes.set_xlim(-0.5, 15.5)
    axes.grid(True, linewidth=0.3)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title("f0 against trim code, model and transistors")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", marker="o", markersize=4, label="transistors"),
                Line2D([], [], color="grey", marker="o", markersize=5, markerfacecolor="none", linestyle="--",
                       label="model"),
                plt.Rectangle((0, 0), 1, 1, color="tab:green", alpha=0.15, label="1.32 MHz ±5%")]
    axes.legend(handles=handles, loc="best", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def read_thd(path):
    table = {corner: [] for corner in CORNERS}
    for number, corner, (amplitude, ap1, ap2, _, _) in read_rows(path, THD_HEADER):
        if amplitude <= 0:
            raise PlotError(f"{shown(path)}:{number}: amplitude must be positive")
        table[corner].append((amplitude, ap1, ap2, number))
    for corner, rows in table.items():
        rows.sort()
        for before, after in zip(rows, rows[1:]):
            if before[0] == after[0]:
                raise PlotError(f"{shown(path)}:{after[3]}: amplitude {after[0]:g} uA repeated at {corner}")
        if len(rows) < 2:
            raise PlotError(f"{shown(path)}: {corner} has fewer than two amplitudes")
    return table


def plot_thd(path, output):
    table = read_thd(path)
    figure, axes = plt.subplots(figsize=(8, 4.8))
    for corner in CORNERS:
        amplitude, ap1, ap2, _ = zip(*table[corner])
        colour = COLOURS[corner]
        axes.plot(amplitude, ap1, color=colour, marker="o", markersize=4, linestyle="-")
        axes.plot(amplitude, ap2, color=colour, marker="s", markersize=4, markerfacecolor="none", linestyle="--")
    axes.axhline(THD_LIMIT, color="tab:orange", linewidth=2)
    axes.set_xlim(0, max(21, 1.05 * max(row[0] for rows in table.values() for row in rows)))
    axes.grid(True, linewidth=0.3)
    axes.set_xlabel("Input amplitude (µA peak)")
    axes.set_ylabel("THD (dB)")
    axes.set_title("THD against input amplitude, model anchored to the transistors at 10 µA")
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="grey", marker="o", markersize=4, label=IAP1),
                Line2D([], [], color="grey", marker="s", markersize=4, markerfacecolor="none", linestyle="--",
                       label=IAP2),
                Line2D([], [], color="tab:orange", linewidth=2, label="-40 dB")]
    axes.legend(handles=handles, loc="best", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from finished runs.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"{', '.join(PLOTS)} (default all)")
    parser.add_argument("--runs", default=str(ROOT / "build/plots"),
                        help="folder holding the --out folders ac_tt, ac_ss_cold, ac_ff_hot and wake_tt")
    parser.add_argument("--f0-codes", default=str(ROOT / "records/model/f0_codes.csv"))
    parser.add_argument("--thd", default=str(ROOT / "records/model/thd_amplitude.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args()

    unknown = [plot for plot in arguments.plots if plot not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    chosen = [plot for plot in PLOTS if plot in (arguments.plots or PLOTS)]
    output = Path(arguments.out)
    output.mkdir(parents=True, exist_ok=True)
    responses = None
    failures = 0
    for plot in chosen:
        target = output / f"{plot}.png"
        try:
            if plot in ("response", "split"):
                if responses is None:
                    responses = load_ac(arguments.runs)
                (plot_response if plot == "response" else plot_split)(responses, target)
                source = sources(responses)
            elif plot == "eq_response":
                responses_eq = load_eq_ac(arguments.runs)
                plot_eq_response(responses_eq, target)
                source = sources(responses_eq)
            elif plot == "wake":
                source = plot_wake(arguments.runs, target)
            elif plot == "trim":
                plot_trim(arguments.f0_codes, target)
                source = shown(arguments.f0_codes)
            else:
                plot_thd(arguments.thd, target)
                source = shown(arguments.thd)
        except PlotError as error:
            print(f"datasheet_plots: {plot}: {error}", file=sys.stderr)
            failures += 1
            continue
        print(f"wrote {shown(target)} from {source}")
    if failures:
        sys.exit(f"datasheet_plots: {failures} of {len(chosen)} plots not drawn")


if __name__ == "__main__":
    main()
