# ------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform figures
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp_time(stop, step):
    return [k * step for k in range(int(round(stop / step)) + 1)]


def piecewise(time, points):
    """Linear interpolation through (time, value) points."""
    values = []
    for t in time:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
    return values


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Level and excursions
# ------------------------------------------------------------------------------

def test_level_of_a_ramp_is_its_midpoint():
    time = ramp_time(10e-6, 0.1e-6)
    value = [1.0 + t * 1e5 for t in time]
    assert measure.level(time, value, 2e-6, 4e-6) == pytest.approx(1.3, abs=1e-9)


def test_excursions_dip_and_rebound():
    # 40 mV dip after the first edge, then a 25 mV rebound above the old level,
    # and a 30 mV rise after the second edge.
    time = ramp_time(60e-6, 0.05e-6)
    vout = piecewise(time, [(0, 1.8), (10e-6, 1.8), (11e-6, 1.76), (13e-6, 1.825), (20e-6, 1.79),
                            (30e-6, 1.79), (31e-6, 1.82), (40e-6, 1.80), (60e-6, 1.80)])
    dip, rise = measure.excursions(time, vout, [10e-6, 30e-6], 60e-6, before=5e-6)
    assert dip == pytest.approx(0.040, abs=1e-6)
    assert rise == pytest.approx(0.030, abs=1e-6)


def test_excursions_rebound_larger_than_second_edge():
    time = ramp_time(60e-6, 0.05e-6)
    vout = piecewise(time, [(0, 1.8), (10e-6, 1.8), (11e-6, 1.76), (13e-6, 1.85), (20e-6, 1.79),
                            (30e-6, 1.79), (31e-6, 1.80), (60e-6, 1.80)])
    dip, rise = measure.excursions(time, vout, [10e-6, 30e-6], 60e-6, before=5e-6)
    assert rise == pytest.approx(0.050, abs=1e-6)


def test_excursions_refuse_unordered_edges():
    time = ramp_time(60e-6, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.excursions(time, [1.8] * len(time), [30e-6, 10e-6], 60e-6, before=5e-6)


# ------------------------------------------------------------------------------
# Settling, counting and the worst value
# ------------------------------------------------------------------------------

def test_settle_time_of_a_known_decay():
    # 100 mV step decaying with 2 us: inside 5 mV after 2 us x ln(20) = 5.99 us
    time = ramp_time(40e-6, 0.01e-6)
    value = [1.8 if t < 10e-6 else 1.8 - 0.1 * pow(2.718281828459045, -(t - 10e-6) / 2e-6) for t in time]
    assert measure.settle_time(time, value, 10e-6, 40e-6, 1.8, 5e-3) == pytest.approx(5.99e-6, abs=0.02e-6)


def test_settle_time_fails_when_never_settled():
    time = ramp_time(40e-6, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, [2.0] * len(time), 10e-6, 40e-6, 1.8, 5e-3)


def test_falls_count_only_falling_crossings():
    time = ramp_time(10e-6, 1e-6)
    pg = [1.8, 1.8, 0.0, 0.0, 1.8, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0]
    assert measure.falls(time, pg, 0.9, start=0) == 3
    assert measure.falls(time, pg, 0.9, start=3e-6) == 2
    rising_only = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
    assert measure.falls(time, rising_only, 0.9, start=0) == 0


@pytest.mark.parametrize("values, expected", [([0.5, -1.5, 1.0], -1.5), ([1.0, -1.5, 0.5], -1.5),
                                              ([-0.4, 1.2], 1.2), ([1.2, -0.4], 1.2)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert measure.worst(values) == expected


# ------------------------------------------------------------------------------
# Whole benches through the command line
# ------------------------------------------------------------------------------

def test_loadstep_figures_from_a_table(tmp_path, capsys):
    time = ramp_time(260e-6, 0.05e-6)
    vout = piecewise(time, [(0, 1.8), (100e-6, 1.8), (100.5e-6, 1.77), (102e-6, 1.79), (160e-6, 1.79),
                            (160.5e-6, 1.812), (163e-6, 1.8), (260e-6, 1.8)])
    pg = [1.8] * len(time)
    write_table(tmp_path / "loadstep.txt", ["time", "v(vout)", "v(pg)", "v(vdig)"], [time, vout, pg, pg])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["loadstep", "--table", "loadstep.txt", "--edges", "100e-6", "160e-6", "--stop", "260e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["undershoot_mv"]) == pytest.approx(30, abs=0.01)
    assert float(printed["overshoot_mv"]) == pytest.approx(22, abs=0.01)
    assert float(printed["pg_drops"]) == 0
    assert float(printed["settle_up_us"]) == pytest.approx(1.625, abs=0.06)


def test_regulate_worst_error(tmp_path, capsys):
    time = ramp_time(60e-6, 0.1e-6)
    vout = piecewise(time, [(0, 1.8), (20e-6, 1.8), (20.1e-6, 1.827), (40e-6, 1.827), (40.1e-6, 1.782), (60e-6, 1.782)])
    write_table(tmp_path / "regulate.txt", ["time", "v(vout)"], [time, vout])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["regulate", "--table", "regulate.txt", "--windows", "10e-6:20e-6", "30e-6:40e-6", "50e-6:60e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vout_error_pct"]) == pytest.approx(1.5, abs=1e-6)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["startup", "--table", "absent.txt", "--enable", "5e-6", "--stop", "90e-6"]) == 1


@pytest.mark.parametrize("case", ["garbled_value.txt", "short_row.txt", "time_backwards.txt", "header_only.txt"])
def test_garbled_tables_fail(case):
    os.environ["SIGNOFF_DIR"] = CASES
    assert measure.main(["startup", "--table", case, "--enable", "1e-6", "--stop", "3e-6"]) == 1


def test_missing_column_fails(tmp_path):
    time = ramp_time(10e-6, 0.1e-6)
    write_table(tmp_path / "regulate.txt", ["time", "v(out)"], [time, [1.8] * len(time)])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["regulate", "--table", "regulate.txt", "--windows", "1e-6:2e-6"]) == 1


def test_window_outside_record_fails(tmp_path):
    time = ramp_time(10e-6, 0.1e-6)
    write_table(tmp_path / "regulate.txt", ["time", "v(vout)"], [time, [1.8] * len(time)])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["regulate", "--table", "regulate.txt", "--windows", "5e-6:20e-6"]) == 1
