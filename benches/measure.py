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


def pulses(time, asserted, start, stop):
    """Count of assertions that begin inside a window, one held from before it included."""
    points = _window(time, start, stop)
    flags = [asserted[k] for k in points]
    return int(flags[0]) + sum(1 for earlier, later in zip(flags, flags[1:]) if later and not earlier)


def first_assertion(time, asserted, start, stop):
    """Time from start to the first assertion in the window, or None."""
    for k in _window(time, start, stop):
        if asserted[k]:
            return time[k] - start
    return None


def first_move(time, value, start, stop, before, share):
    """Time from start until the value has made the given share of its largest move.

    The move is taken from the level over `before` seconds ahead of start to the
    farthest value in the window, so a transient swing counts in full.
    """
    rest = level(time, value, start - before, start)
    points = _window(time, start, stop)
    largest = max(abs(value[k] - rest) for k in points)
    if largest == 0:
        raise MeasureError(f"the value does not move after {start:g} s")
    for k in points:
        if abs(value[k] - rest) >= share * largest:
            return time[k] - start
    raise MeasureError("no move found")


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    if not values:
        raise MeasureError("no values to compare")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def boost_flags(table):
    """Pull-down and pull-up boost asserted at each point: dn high, upb low, at VIN level."""
    vin, dn, upb = (column(table, name) for name in ("v(vin)", "v(xdut.xcore.dn)", "v(xdut.xcore.upb)"))
    pulldown = [volts > 0.5 * supply for volts, supply in zip(dn, vin)]
    pullup = [volts < 0.5 * supply for volts, supply in zip(upb, vin)]
    return pulldown, pullup


def loadstep(table, edges, stop, rest=30e-6, rest_before=None, watch=5e-6):
    """Figures of the load step. rest_before names the edges whose rest windows
    count towards rest_boosts, every edge by default."""
    names = ("time", "v(vout)", "v(pg)", "v(vdig)", "v(xdut.xcore.eaout)")
    time, vout, pg, vdig, eaout = (column(table, name) for name in names)
    dip, rise = excursions(time, vout, edges, stop, before=5e-6)
    figures = {"undershoot_mv": 1000 * dip, "overshoot_mv": 1000 * rise,
               "pg_drops": falls(time, pg, 0.5 * vdig[0], start=edges[0] - 10e-6)}
    for name, edge, until in zip(("settle_up_us", "settle_down_us"), edges, [*edges[1:], stop]):
        final = level(time, vout, until - 5e-6, until)
        figures[name] = 1e6 * settle_time(time, vout, edge, until, final, band=5e-3)

    pulldown, pullup = boost_flags(table)
    either = [down or up for down, up in zip(pulldown, pullup)]
    counts = []
    quiet = edges if rest_before is None else rest_before
    figures["rest_boosts"] = sum(pulses(time, either, edge - rest, edge) for edge in quiet)
    for side, edge, until, asserted in zip(("down", "up"), edges, [*edges[1:], stop], (pulldown, pullup)):
        count = pulses(time, asserted, edge, until)
        counts.append(count)
        figures[f"boosts_{side}"] = count
        delay = first_assertion(time, asserted, edge, until)
        if delay is not None:
            figures[f"boost_delay_{side}_ns"] = 1e9 * delay
        figures[f"ea_delay_{side}_ns"] = 1e9 * first_move(time, eaout, edge, edge + watch, 5e-6, 0.1)
    figures["boosts_min"] = min(counts)

    # lead of the path over the EA, the later edge; with an edge that never
    # fired there is no lead to give
    leads = [figures[f"boost_delay_{side}_ns"] - figures[f"ea_delay_{side}_ns"]
             for side in ("down", "up") if f"boost_delay_{side}_ns" in figures]
    if len(leads) == 2:
        figures["ffwd_lead_ns"] = max(leads)
    return figures


def accuracy(table, edge, hold=0.0, heavy=()):
    """Boost pulses of either side from the stage's arming to the load edge,
    and in the settled windows `heavy` at the full load after it.

    The arm latch's output is high once the stage is armed, and both boosts
    are gated by it. A stage that arms less than `hold` seconds ahead of the
    edge leaves the light load too short a watch, which is an error. A stage
    that has not armed by the edge (its sense current was not between its
    thresholds at any time after the arm delay) reads armed = 0, and its
    pulses are counted over the whole record up to the edge, where there
    should be none.
    """
    time, vin, arm = (column(table, name) for name in ("time", "v(vin)", "v(xdut.xcore.xffwd_arm)"))
    armed = first_assertion(time, [volts > 0.5 * supply for volts, supply in zip(arm, vin)], time[0], edge)
    either = [down or up for down, up in zip(*boost_flags(table))]
    figures = {}
    if heavy:
        if any(start < edge for start, _ in heavy):
            raise MeasureError(f"a full-load window starts before the load edge at {edge:g} s")
        figures["heavy_boosts"] = sum(pulses(time, either, start, stop) for start, stop in heavy)
    if armed is None:
        return {"rest_boosts": pulses(time, either, time[0], edge), "armed": 0, **figures}
    armed += time[0]
    if edge - armed < hold:
        raise MeasureError(f"the stage armed {1e6 * (edge - armed):.3g} us ahead of the load edge, "
                           f"short of the {1e6 * hold:.3g} us hold")
    return {"rest_boosts": pulses(time, either, armed, edge), "armed": 1,
            "armed_us": 1e6 * armed, "hold_us": 1e6 * (edge - armed), **figures}


def startup(table, enable, stop, quiet=40e-6):
    time, vout = column(table, "time"), column(table, "v(vout)")
    final = level(time, vout, stop - 10e-6, stop)
    figures = {"settle_us": 1e6 * settle_time(time, vout, enable, stop, final, band=0.02 * final)}
    if quiet is not None:
        either = [down or up for down, up in zip(*boost_flags(table))]
        figures["rest_boosts"] = pulses(time, either, enable + quiet, stop)
    return figures


def regulate(table, windows, nominal, enable=None, load_edges=(), line_edge=None, stop=None):
    time, vout = column(table, "time"), column(table, "v(vout)")
    errors = [100 * (level(time, vout, start, stop) - nominal) / nominal for start, stop in windows]
    figures = {"vout_error_pct": worst(errors)}
    events = sorted([*load_edges, *([line_edge] if line_edge is not None else [])])
    end = stop if stop is not None else time[-1]
    if enable is not None:
        first = events[0] if events else end
        figures["startup_us"] = startup(table, enable, first, quiet=None)["settle_us"]
    if load_edges:
        later = [event for event in events if event > max(load_edges)]
        dip, rise = excursions(time, vout, sorted(load_edges), later[0] if later else end, before=5e-6)
        figures["step_dip_mv"], figures["step_rise_mv"] = 1000 * dip, 1000 * rise
    if line_edge is not None:
        following = [edge for edge in events if edge > line_edge]
        until = following[0] if following else end
        rest = level(time, vout, line_edge - 5e-6, line_edge)
        figures["line_excursion_mv"] = 1000 * max(abs(vout[k] - rest) for k in _window(time, line_edge, until))
    return figures


def _window_pair(text):
    try:
        start, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not START:STOP in seconds")
    return start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("loadstep", "startup", "regulate", "accuracy"))
    parser.add_argument("--table", required=True, help="wrdata file, relative to $SIGNOFF_DIR")
    parser.add_argument("--edges", type=float, nargs="+", help="load edges, s (loadstep, accuracy)")
    parser.add_argument("--enable", type=float, help="EN crossing, s (startup)")
    parser.add_argument("--stop", type=float, help="end of the watched record, s")
    parser.add_argument("--hold", type=float, default=0.0,
                        help="least light-load time from the stage's arming to the load edge, s (accuracy)")
    parser.add_argument("--heavy", type=_window_pair, nargs="+", default=(),
                        help="settled full-load windows START:STOP after the load edge, s (accuracy)")
    parser.add_argument("--rest", type=float, default=30e-6, help="rest window ahead of a load edge, s (loadstep)")
    parser.add_argument("--rest-before", type=float, nargs="+",
                        help="load edges whose rest windows count, s (loadstep; default every edge)")
    parser.add_argument("--windows", type=_window_pair, nargs="+", help="settled windows START:STOP, s (regulate)")
    parser.add_argument("--nominal", type=float, default=1.8, help="nominal VOUT, V")
    parser.add_argument("--load-edges", type=float, nargs="+", default=(), help="load edges, s (regulate)")
    parser.add_argument("--line-edge", type=float, help="supply edge, s (regulate)")
    arguments = parser.parse_args(argv)
    needed = {"loadstep": ("edges", "stop"), "startup": ("enable", "stop"), "regulate": ("windows",),
              "accuracy": ("edges",)}
    for name in needed[arguments.bench]:
        if getattr(arguments, name) is None:
            parser.error(f"{arguments.bench} needs --{name}")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.table)
    try:
        table = read_table(path)
        if arguments.bench == "loadstep":
            figures = loadstep(table, arguments.edges, arguments.stop, rest=arguments.rest,
                               rest_before=arguments.rest_before)
        elif arguments.bench == "accuracy":
            if len(arguments.edges) != 1:
                parser.error("accuracy takes one load edge")
            figures = accuracy(table, arguments.edges[0], hold=arguments.hold, heavy=arguments.heavy)
        elif arguments.bench == "startup":
            figures = startup(table, arguments.enable, arguments.stop)
        else:
            figures = regulate(table, arguments.windows, arguments.nominal, arguments.enable,
                               arguments.load_edges, arguments.line_edge, arguments.stop)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
