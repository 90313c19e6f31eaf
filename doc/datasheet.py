#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  datasheet tables and curves from a sign-off run
# ------------------------------------------------------------------------------
"""Writes doc/datasheet.md and its curves from a run's values and waveforms."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path
from string import Template

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

TYPICAL = "tt"
SIZE    = (6.4, 4.0)
DPI     = 100
MARKERS = ("(transistors)", "(schematic)", "(extracted core)", "(model)")

# Sweeps of the benches, in s. The dropout bench holds VIN at 3.3 V until
# 60 us while VOUT starts. The window bench holds VOUT at 1.8 V until 30 us
# while the bias starts, and lowers EN at 850 us, which forces the outputs.
DROPOUT_SWEEP = 60e-6
WINDOW_SWEEP  = (30e-6, 850e-6)

# Conditions of a bench that a row's own words leave out, added to its
# parameter text. The dropout bench ramps VIN down at 10 mV/us, and 100 nF
# times that slope is 1 mA.
CONDITIONS = {
    "dropout": "read on a VIN ramp of 10 mV/us, on which the output capacitor supplies up to 1 mA of the load",
}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration and results
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"cannot read {path}: {error}")


def read_config(path):
    """Corners, locked rows, own rows and benches of a models configuration."""
    main = read_toml(path)
    includes = main.get("include", [])
    locked, corners = [], []
    for name in [includes] if isinstance(includes, str) else includes:
        part = read_toml(ROOT / name)
        locked += part.get("spec", [])
        corners += part.get("corner", [])
    corners += main.get("corner", [])
    if not locked or not corners:
        raise DatasheetError(f"{path} and its includes hold no locked rows or no corners")
    benches = {bench["name"]: bench for bench in main.get("bench", [])}
    return {"corners": corners, "locked": locked, "own": main.get("spec", []), "benches": benches}


def read_values(path):
    """Values of each row, as (value, where), in the file's order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != 5:
            raise DatasheetError(f"{path}:{number}: {len(words)} fields for 5")
        try:
            value = float(words[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{words[2]}' is not a number")
        values.setdefault(words[0], []).append((value, words[1]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_pending(path):
    reasons = {}
    for line in read_text(path).splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def netlist_of(run):
    """'extracted core' or 'schematic', from the cells that signoff wrote into a run."""
    cells = run / "cells.spice"
    text = read_text(cells)
    if not text.startswith("* The cells of bench"):
        raise DatasheetError(f"{cells} does not start with the cells' header")
    return "extracted core" if re.search(r"^\* core, extracted", text, re.M) else "schematic"


def bench_netlist(folder):
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise DatasheetError(f"{folder} holds no runs")
    kinds = {netlist_of(run) for run in runs}
    if len(kinds) > 1:
        raise DatasheetError(f"{folder} mixes runs on {' and '.join(sorted(kinds))}")
    return kinds.pop()


def conditions_of(run):
    """Corner, supply and temperature from the deck's first line (* run at tt, 3.3 V, 27 C)."""
    deck = run / "run.sp"
    try:
        first = deck.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise DatasheetError(f"cannot read {deck}")
    match = re.fullmatch(r"\* run at (.+)", first.strip())
    if not match:
        raise DatasheetError(f"{deck}: no '* run at' line")
    return match.group(1)


def find_bench(runs, bench):
    found = [folder / bench for folder in runs if (folder / bench).is_dir()]
    if len(found) != 1:
        where = "none of" if not found else "more than one of"
        raise DatasheetError(f"bench {bench}: {where} the run folders {', '.join(map(str, runs))} holds it")
    return found[0]


def run_folder(bench_folder, **conditions):
    """The typical run of a bench at these conditions (tt, tt_esr_0.01_iload_0.001)."""
    name = "_".join([TYPICAL] + [f"{key}_{value}" for key, value in sorted(conditions.items())])
    folder = bench_folder / name
    if not folder.is_dir():
        raise DatasheetError(f"there is no run {folder}")
    return folder


def table(run, name, columns):
    try:
        data = measure.read_table(run / name)
        return [measure.column(data, column) for column in columns]
    except measure.MeasureError as error:
        raise DatasheetError(f"{run / name}: {error}")


def caption(run, netlist, words=None):
    return f"{words or conditions_of(run)}, {netlist}"


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def finish(figure, title, note, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure, path


def style(axes):
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=8)


def driver_boost_inputs(run):
    """The driver's boost inputs (its sixth and seventh ports) in the core of a run."""
    text = read_text(run / "cells.spice")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "xdriver" and len(words) >= 10:
            return words[6], words[7]
    raise DatasheetError(f"{run / 'cells.spice'} has no driver instance")


def plot_loadstep(with_folder, without_folder, path):
    curves = []
    for label, folder, tied in (("with feed-forward", with_folder, False), ("without feed-forward", without_folder, True)):
        run = run_folder(folder, esr=0.01)
        netlist = netlist_of(run)
        if netlist != "schematic":
            raise DatasheetError(f"{run}: the load step {label} must be a schematic run (signoff sim --schematic)")
        if (driver_boost_inputs(run) == ("vin", "gnd")) != tied:
            raise DatasheetError(f"{run}: the driver's boost inputs are {'not ' * tied}tied off, so it is not the run {label}")
        curves.append((label, *table(run, "loadstep.txt", ["time", "v(vout)"])))
    figure, (rise, fall) = new_figure(1, 2, sharey=True)
    for axes, edge, words in ((rise, 100e-6, "0.1 to 10 mA at 0 us"), (fall, 160e-6, "10 to 0.1 mA at 0 us")):
        for label, time, vout in curves:
            points = [k for k, t in enumerate(time) if edge - 1e-6 <= t <= edge + 8e-6]
            axes.plot([1e6 * (time[k] - edge) for k in points], [vout[k] for k in points], linewidth=0.9, label=label)
        axes.set_title(words, fontsize=9)
        axes.set_xlabel("time from the load edge (us)", fontsize=8)
        style(axes)
    rise.set_ylabel("VOUT (V)", fontsize=8)
    rise.legend(fontsize=7)
    return finish(figure, "Load step, 100 ns edges, ESR 10 mOhm, schematic",
                  caption(run_folder(with_folder, esr=0.01), "schematic of every block, both curves"), path)


def plot_startup(runs, path):
    run = run_folder(find_bench(runs, "startup"))
    netlist = netlist_of(run)
    time, vout, current = table(run, "supply.txt", ["time", "v(vout)", "i(vsup)"])
    figure, (upper, lower) = new_figure(2, 1, sharex=True)
    micro = [1e6 * t for t in time]
    upper.plot(micro, vout, linewidth=0.8)
    upper.set_ylabel("VOUT (V)", fontsize=8)
    lower.plot(micro, [-1e3 * i for i in current], linewidth=0.8, color="tab:red")
    lower.set_ylabel("VIN current (mA)", fontsize=8)
    lower.set_xlabel("time (us)", fontsize=8)
    for axes in (upper, lower):
        style(axes)
    return finish(figure, "Start-up with 1 mA (EN rises at 5 us, falls at 90 us, rises at 130 us)",
                  caption(run, netlist), path)


def plot_loop(runs, row, path):
    folder = find_bench(runs, "loop")
    loads, resistances = row["at"]["iload"], row["at"]["esr"]
    figure, (gain, phase) = new_figure(2, 1, sharex=True)
    netlists = set()
    for color, load in zip(("tab:blue", "tab:orange", "tab:green", "tab:red"), loads):
        for dashes, esr in zip(("-", "--", ":"), resistances):
            run = run_folder(folder, esr=esr, iload=load)
            netlists.add(netlist_of(run))
            frequency, decibels, degrees = table(run, "loop.txt", ["frequency", "gain_db", "phase_deg"])
            label = f"{1e3 * load:g} mA, ESR {1e3 * esr:g} mOhm"
            gain.semilogx(frequency, decibels, dashes, color=color, linewidth=0.8, label=label)
            phase.semilogx(frequency, degrees, dashes, color=color, linewidth=0.8)
    if len(netlists) != 1:
        raise DatasheetError(f"{folder} mixes runs on {' and '.join(sorted(netlists))}")
    gain.axhline(0, color="0.4", linewidth=0.5)
    gain.set_ylim(-80, 80)
    phase.set_ylim(-360, 20)
    phase.axhline(-180, color="0.4", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.legend(fontsize=6, ncol=2)
    for axes in (gain, phase):
        style(axes)
    return finish(figure, "Loop gain, broken at the pass-device gate", caption(run, netlists.pop()), path)


def plot_psrr(runs, row, path):
    run = run_folder(find_bench(runs, "psrr"))
    netlist = netlist_of(run)
    frequency, rejection = table(run, "psrr.txt", ["frequency", "rejection"])
    figure, axes = new_figure()
    axes.semilogx(frequency, rejection, linewidth=0.9)
    axes.axhline(row["min"], color="tab:red", linewidth=0.6, linestyle="--", label=f"limit at 10 kHz, {row['min']:g} dB")
    axes.axvline(10e3, color="0.5", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("supply rejection (dB)", fontsize=8)
    axes.legend(fontsize=7)
    style(axes)
    return finish(figure, "Supply rejection, 10 mA", caption(run, netlist), path)


def plot_dropout(runs, row, path):
    folder = find_bench(runs, "dropout")
    figure, axes = new_figure()
    netlists = set()
    for temperature in row["at"]["temp"]:
        run = run_folder(folder, temp=temperature)
        netlists.add(netlist_of(run))
        time, vin, vout = table(run, "dropout.txt", ["time", "v(vin)", "v(vout)"])
        points = [k for k, t in enumerate(time) if t >= DROPOUT_SWEEP]
        if len(points) < 3:
            raise DatasheetError(f"{run / 'dropout.txt'} ends before the sweep")
        axes.plot([vin[k] for k in points], [vout[k] for k in points], linewidth=0.9, label=f"{temperature:g} C")
    if len(netlists) != 1:
        raise DatasheetError(f"{folder} mixes runs on {' and '.join(sorted(netlists))}")
    axes.set_xlabel("VIN at the macro's pin (V)", fontsize=8)
    axes.set_ylabel("VOUT (V)", fontsize=8)
    axes.legend(fontsize=7)
    style(axes)
    return finish(figure, "Dropout, 10 mA, VIN swept down at 10 mV/us", caption(run, netlists.pop(), "tt, VIN swept"), path)


def plot_window(runs, path):
    run = run_folder(find_bench(runs, "window"))
    netlist = netlist_of(run)
    time, vsense, *outputs = table(run, "window.txt", ["time", "v(vsense)", "v(pg)", "v(uv)", "v(ov)"])
    points = [k for k, t in enumerate(time) if WINDOW_SWEEP[0] <= t < WINDOW_SWEEP[1]]
    if len(points) < 3:
        raise DatasheetError(f"{run / 'window.txt'} ends before the sweep")
    figure, panels = new_figure(3, 1, sharex=True)
    for axes, name, values in zip(panels, ("PG", "UV", "OV"), outputs):
        axes.plot([vsense[k] for k in points], [values[k] for k in points], linewidth=0.9)
        for threshold in (0.93 * 1.8, 1.07 * 1.8):
            axes.axvline(threshold, color="0.5", linewidth=0.5, linestyle=":")
        axes.set_ylabel(f"{name} (V)", fontsize=8)
        style(axes)
    panels[-1].set_xlabel("VOUT, swept at 1 mV/us (V)", fontsize=8)
    return finish(figure, "Window comparator outputs against VOUT (dotted: -7% and +7%)", caption(run, netlist), path)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def margin(row, value):
    bars = [sign * (value - bar) for sign, bar in ((1, row.get("min")), (-1, row.get("max"))) if bar is not None]
    return min(bars, default=0)


def cell(text):
    return (text[0].upper() + text[1:]).replace("|", r"\|")


def parameter_text(row):
    text = row.get("about", row["name"])
    for marker in MARKERS:
        text = text.replace(" " + marker, "")
    if row["name"] in CONDITIONS:
        text += ", " + CONDITIONS[row["name"]]
    return cell(text)


def source_of(row, config, runs_of_values=None):
    """model or logic from the row, else the netlist of its bench's runs (or a dash with no runs)."""
    bench = row["figure"].split(".")[0]
    if "(model)" in row.get("about", ""):
        return "model"
    if config["benches"].get(bench, {}).get("no_corners"):
        return "logic"
    return bench_netlist(runs_of_values / bench) if runs_of_values else "-"


def spread(numbers):
    words = list(dict.fromkeys(number(value) for value in sorted(numbers)))
    return words[0] if len(words) == 1 else f"{words[0]} to {words[-1]}"


def characteristics(rows, values, config, runs_of_values, reasons):
    lines = ["| Row | Parameter | Limit | Min | Typ (tt) | Worst | Unit | Status | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    missing = []
    for row in rows:
        found = values.get(row["name"], [])
        name = row["name"] + " (stretch)" * bool(row.get("stretch"))
        unit = row.get("unit", "")
        if not found:
            lines.append(f"| {name} | {parameter_text(row)} | {limit_text(row)} | - | - | - | {unit} "
                         f"| not measured | {source_of(row, config)} |")
            reason = reasons.get(f"guestrail:spec:{row['name']}", "no open item is recorded for it")
            missing.append(f"| {row['name']} | {cell(reason)} |")
            continue
        numbers = [value for value, _ in found]
        typical = [value for value, where in found if re.split(r"[ ,]", where)[0] == TYPICAL]
        worst, where = min(found, key=lambda pair: margin(row, pair[0]))
        status = "met" if margin(row, worst) >= 0 else "missed"
        lines.append(f"| {name} | {parameter_text(row)} | {limit_text(row)} | {number(min(numbers))} "
                     f"| {spread(typical) if typical else '-'} | {number(worst)} ({where}) | {unit} "
                     f"| {status} | {source_of(row, config, runs_of_values)} |")
    return "\n".join(lines), missing


def missing_table(lines):
    if not lines:
        return "Every row was measured in this run."
    return "\n".join(["The rows below have no figure from this run, for the reasons given.", "",
                      "| Row | Reason |", "|---|---|", *lines])


def corner_table(corners):
    lines = ["| Corner | Process | VIN (V) | Temperature (C) | Resistors and capacitors | VDIG (V) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        vdig = corner.get("params", {}).get("vdig", "-")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} | {vdig} |")
    return "\n".join(lines)


def core_figures(path):
    try:
        report = json.loads(read_text(path))
        return report["figures"]["core.area_um2"], report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the core's area and verdict from {path}: {error}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, type=Path, help="spec/values.csv of the run")
    parser.add_argument("--runs", required=True, type=Path, action="append",
                        help="spec folder with the typical runs of the curves' benches (more than one allowed)")
    parser.add_argument("--run-name", required=True, help="name of the run, printed in the header")
    parser.add_argument("--study", type=Path, default=ROOT / "build/studies/ffwd_removed",
                        help="work folder of studies/ffwd_removed.sh, for the load step without the path")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/guestrail.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--core-report", type=Path, default=ROOT / "build/signoff/core/report.json")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)

    try:
        config = read_config(arguments.config)
        values = read_values(arguments.values)
        reasons = read_pending(arguments.pending)
        area, verdict = core_figures(arguments.core_report)
        rows = {row["name"]: row for row in config["locked"]}
        if unknown := sorted(set(values) - set(rows) - {row["name"] for row in config["own"]}):
            raise DatasheetError(f"{arguments.values} holds rows that {arguments.config} lacks: {', '.join(unknown)}")
        runs_of_values = arguments.values.parent
        layout = arguments.out / "core_layout.png"
        if not layout.is_file():
            raise DatasheetError(f"there is no layout plot {layout}")
        without = arguments.study / "build/signoff/guestrail.sim.loadstep/spec/loadstep"

        # curves, kept in memory until every input has been read
        figures = [
            plot_loadstep(find_bench(arguments.runs, "loadstep"), without, arguments.out / "loadstep.png"),
            plot_startup(arguments.runs, arguments.out / "startup.png"),
            plot_loop(arguments.runs, rows["phase_margin"], arguments.out / "loop.png"),
            plot_psrr(arguments.runs, rows["psrr"], arguments.out / "psrr.png"),
            plot_dropout(arguments.runs, rows["dropout"], arguments.out / "dropout.png"),
            plot_window(arguments.runs, arguments.out / "window.png"),
        ]

        # tables
        locked, missing = characteristics(config["locked"], values, config, runs_of_values, reasons)
        own, missing_own = characteristics(config["own"], values, config, runs_of_values, reasons)
        template = Template(read_text(Path(__file__).parent / "datasheet.md.in"))
        text = template.substitute(
            run_name=arguments.run_name,
            corners=corner_table(config["corners"]),
            locked=locked,
            own=own,
            missing=missing_table(missing + missing_own),
            core_area=f"{area:,.0f}",
            core_verdict=verdict,
        )
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    except (KeyError, ValueError) as error:
        print(f"datasheet: error: missing or malformed entry {error}", file=sys.stderr)
        return 1

    for figure, path in figures:
        figure.savefig(path)
        print(f"wrote {path}")
    notice = "<!-- Generated by doc/datasheet.py from doc/datasheet.md.in and a sign-off run. Edit those, not this file. -->\n"
    (arguments.out / "datasheet.md").write_text(notice + text)
    print(f"wrote {arguments.out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
