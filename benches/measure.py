# ------------------------------------------------------------------------------
# measure.py  transient figures read from ngspice wrdata tables
# ------------------------------------------------------------------------------
"""Figures that the benches compute from a waveform.

Each bench writes its waveform with wrdata (wr_singlescale, wr_vecnames) into
its run folder, and signoff runs this script after the deck as the bench's
post step. The script prints figures as ``name = value`` and exits non-zero on
any table that it cannot read.
"""

import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata table by name, the first being time."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    columns = [[] for _ in names]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{word}' is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: '{word}' is not finite")
            column.append(value)
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return dict(zip(names, columns))


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[name]


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def _window(time, start, stop):
    slack = 1e-6 * (time[-1] - time[0])
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    return [k for k, t in enumerate(time) if start <= t <= stop]


def level(time, value, start, stop):
    """Time average over a window, by the trapezoid rule."""
    points = _window(time, start, stop)
    if len(points) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds under two points")
    area = sum((time[k + 1] - time[k]) * (value[k + 1] + value[k]) / 2 for k in points[:-1])
    return area / (time[points[-1]] - time[points[0]])


def excursions(time, value, edges, stop, before):
    """Deepest dip and highest rise after each edge, against the level just before it.

    Each edge is watched until the next one, or until stop, so a rebound after
    the rising load edge counts as a rise.
    """
    if not edges or sorted(edges) != list(edges):
        raise MeasureError("edges must be given in rising order")
    dip = rise = -math.inf
    for edge, until in zip(edges, [*edges[1:], stop]):
        rest = level(time, value, edge - before, edge)
        after = [value[k] for k in _window(time, edge, until)]
        dip = max(dip, rest - min(after))
        rise = max(rise, max(after) - rest)
    return dip, rise


def settle_time(time, value, start, stop, final, band):
    """Time from start until the value stays within band of final, up to stop."""
    points = _window(time, start, stop)
    outside = [k for k in points if abs(value[k] - final) > band]
    if outside and outside[-1] == points[-1]:
        raise MeasureError(f"the value never settles within {band:g} of {final:g}")
    return time[outside[-1]] - start if outside else 0.0


def falls(time, value, threshold, start):
    """Count of crossings from above the threshold to below it after start."""
    points = [k for k, t in enumerate(time) if t >= start]
    high = [value[k] > threshold for k in points]
    return sum(1 for earlier, later in zip(high, high[1:]) if earlier and not later)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def loadstep(table, edges, stop):
    time, vout, pg, vdig = (column(table, name) for name in ("time", "v(vout)", "v(pg)", "v(vdig)"))
    dip, rise = excursions(time, vout, edges, stop, before=5e-6)
    figures = {"undershoot_mv": 1000 * dip, "overshoot_mv": 1000 * rise,
               "pg_drops": falls(time, pg, 0.5 * vdig[0], start=edges[0] - 10e-6)}
    for name, edge, until in zip(("settle_up_us", "settle_down_us"), edges, [*edges[1:], stop]):
        final = level(time, vout, until - 5e-6, until)
        figures[name] = 1e6 * settle_time(time, vout, edge, until, final, band=5e-3)
    return figures


def startup(table, enable, stop):
    time, vout = column(table, "time"), column(table, "v(vout)")
    final = level(time, vout, stop - 10e-6, stop)
    return {"settle_us": 1e6 * settle_time(time, vout, enable, stop, final, band=0.02 * final)}


def regulate(table, windows, nominal):
    time, vout = column(table, "time"), column(table, "v(vout)")
    errors = [100 * (level(time, vout, start, stop) - nominal) / nominal for start, stop in windows]
    return {"vout_error_pct": worst(errors)}


def _window_pair(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not START:STOP in seconds")
    return start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("loadstep", "startup", "regulate"))
    parser.add_argument("--table", required=True, help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--edges", type=float, nargs="+", help="load edges, s (loadstep)")
    parser.add_argument("--enable", type=float, help="EN crossing, s (startup)")
    parser.add_argument("--stop", type=float, help="end of the watched record, s")
    parser.add_argument("--windows", type=_window_pair, nargs="+", help="settled windows START:STOP, s (regulate)")
    parser.add_argument("--nominal", type=float, default=1.8, help="nominal VOUT, V")
    arguments = parser.parse_args(argv)
    needed = {"loadstep": ("edges", "stop"), "startup": ("enable", "stop"), "regulate": ("windows",)}
    for name in needed[arguments.bench]:
        if getattr(arguments, name) is None:
            parser.error(f"{arguments.bench} needs --{name}")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.table)
    try:
        table = read_table(path)
        if arguments.bench == "loadstep":
            figures = loadstep(table, arguments.edges, arguments.stop)
        elif arguments.bench == "startup":
            figures = startup(table, arguments.enable, arguments.stop)
        else:
            figures = regulate(table, arguments.windows, arguments.nominal)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
