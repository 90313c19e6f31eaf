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

def loadstep_table(path, dn_pulses, upb_pulses):
    """A load-step record with known boosts: pulses are (start, stop) pairs in s."""
    time = ramp_time(260e-6, 0.01e-6)
    vout = piecewise(time, [(0, 1.8), (100e-6, 1.8), (100.5e-6, 1.77), (102e-6, 1.79), (160e-6, 1.79),
                            (160.5e-6, 1.812), (163e-6, 1.8), (270e-6, 1.8)])
    eaout = piecewise(time, [(0, 2.5), (100e-6, 2.5), (101.25e-6, 2.2), (160e-6, 2.2), (160.55e-6, 2.5), (270e-6, 2.5)])
    vin = [3.3] * len(time)
    dn = [3.3 if any(start <= t < stop for start, stop in dn_pulses) else 0.0 for t in time]
    upb = [0.0 if any(start <= t < stop for start, stop in upb_pulses) else 3.3 for t in time]
    pg = [1.8] * len(time)
    write_table(path, ["time", "v(vout)", "v(pg)", "v(vdig)", "v(vin)", "v(xdut.xcore.dn)", "v(xdut.xcore.upb)",
                       "v(xdut.xcore.eaout)"], [time, vout, pg, pg, vin, dn, upb, eaout])


def run_loadstep(tmp_path, capsys):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["loadstep", "--table", "loadstep.txt", "--edges", "100e-6", "160e-6", "--stop", "260e-6"]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_loadstep_figures_from_a_table(tmp_path, capsys):
    loadstep_table(tmp_path / "loadstep.txt", [(100.3e-6, 100.6e-6)], [(160.4e-6, 160.5e-6), (161.0e-6, 161.1e-6)])
    printed = run_loadstep(tmp_path, capsys)
    assert printed["undershoot_mv"] == pytest.approx(30, abs=0.01)
    assert printed["overshoot_mv"] == pytest.approx(22, abs=0.01)
    assert printed["pg_drops"] == 0
    assert printed["settle_up_us"] == pytest.approx(1.625, abs=0.06)
    assert printed["boosts_down"] == 1
    assert printed["boosts_up"] == 2
    assert printed["boosts_min"] == 1
    assert printed["rest_boosts"] == 0
    assert printed["boost_delay_down_ns"] == pytest.approx(300, abs=1)
    assert printed["boost_delay_up_ns"] == pytest.approx(400, abs=1)
    # 10% of a 300 mV move over 1.25 us and over 0.55 us
    assert printed["ea_delay_down_ns"] == pytest.approx(125, abs=10)
    assert printed["ea_delay_up_ns"] == pytest.approx(55, abs=10)
    # 300 - 125 on the rising edge against 400 - 55 on the falling one
    assert printed["ffwd_lead_ns"] == pytest.approx(345, abs=10)


@pytest.mark.parametrize("dn_pulses, upb_pulses, lead", [
    ([(100.05e-6, 100.6e-6)], [(160.4e-6, 160.5e-6)], 345),
    ([(100.6e-6, 100.7e-6)], [(160.01e-6, 160.1e-6)], 475)])
def test_loadstep_lead_is_the_later_edge_in_either_order(tmp_path, capsys, dn_pulses, upb_pulses, lead):
    loadstep_table(tmp_path / "loadstep.txt", dn_pulses, upb_pulses)
    assert run_loadstep(tmp_path, capsys)["ffwd_lead_ns"] == pytest.approx(lead, abs=10)


@pytest.mark.parametrize("dn_pulses, upb_pulses", [
    ([(100.3e-6, 100.4e-6), (100.8e-6, 100.9e-6)], [(160.4e-6, 160.5e-6)]),
    ([(100.3e-6, 100.4e-6)], [(160.4e-6, 160.5e-6), (161.0e-6, 161.1e-6)])])
def test_loadstep_boosts_min_in_either_order(tmp_path, capsys, dn_pulses, upb_pulses):
    loadstep_table(tmp_path / "loadstep.txt", dn_pulses, upb_pulses)
    assert run_loadstep(tmp_path, capsys)["boosts_min"] == 1


def test_loadstep_without_boosts(tmp_path, capsys):
    loadstep_table(tmp_path / "loadstep.txt", [], [(160.4e-6, 160.5e-6)])
    printed = run_loadstep(tmp_path, capsys)
    assert printed["boosts_down"] == 0
    assert printed["boosts_min"] == 0
    assert "boost_delay_down_ns" not in printed
    assert "ffwd_lead_ns" not in printed


def test_loadstep_counts_boosts_at_rest(tmp_path, capsys):
    # one pull-down pulse 15 us before the rising edge, one pull-up 40 us after
    # it, which falls in the rest before the falling edge
    loadstep_table(tmp_path / "loadstep.txt", [(85e-6, 85.2e-6), (100.3e-6, 100.6e-6)],
                   [(140e-6, 140.1e-6), (160.4e-6, 160.5e-6)])
    printed = run_loadstep(tmp_path, capsys)
    assert printed["rest_boosts"] == 2
    assert printed["boosts_down"] == 1
    assert printed["boosts_up"] == 1


def test_loadstep_needs_the_boost_columns(tmp_path):
    time = ramp_time(260e-6, 0.5e-6)
    write_table(tmp_path / "loadstep.txt", ["time", "v(vout)", "v(pg)", "v(vdig)"], [time, [1.8] * len(time)] + [[1.8] * len(time)] * 2)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["loadstep", "--table", "loadstep.txt", "--edges", "100e-6", "160e-6", "--stop", "260e-6"]) == 1


def test_pulses_count_assertions_in_a_window():
    time = ramp_time(10e-6, 1e-6)
    flags = [True, True, False, True, False, False, True, True, False, True, False]
    assert measure.pulses(time, flags, 0, 10e-6) == 4
    assert measure.pulses(time, flags, 1e-6, 10e-6) == 4
    assert measure.pulses(time, flags, 2e-6, 5e-6) == 1
    assert measure.pulses(time, [False] * len(time), 0, 10e-6) == 0


def test_first_move_counts_a_transient_swing():
    # the value swings 200 mV down and settles 100 mV down: 10% is 20 mV
    time = ramp_time(20e-6, 0.01e-6)
    value = piecewise(time, [(0, 2.0), (10e-6, 2.0), (11e-6, 1.8), (12e-6, 1.9), (20e-6, 1.9)])
    assert measure.first_move(time, value, 10e-6, 20e-6, 5e-6, 0.1) == pytest.approx(0.1e-6, abs=0.011e-6)
    rising = piecewise(time, [(0, 2.0), (10e-6, 2.0), (10.5e-6, 2.4), (20e-6, 2.4)])
    assert measure.first_move(time, rising, 10e-6, 20e-6, 5e-6, 0.1) == pytest.approx(0.05e-6, abs=0.011e-6)


def test_first_move_fails_on_a_flat_value():
    time = ramp_time(20e-6, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_move(time, [2.0] * len(time), 10e-6, 20e-6, 5e-6, 0.1)


def test_regulate_worst_error(tmp_path, capsys):
    time = ramp_time(60e-6, 0.1e-6)
    vout = piecewise(time, [(0, 1.8), (20e-6, 1.8), (20.1e-6, 1.827), (40e-6, 1.827), (40.1e-6, 1.782), (60e-6, 1.782)])
    write_table(tmp_path / "regulate.txt", ["time", "v(vout)"], [time, vout])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["regulate", "--table", "regulate.txt", "--windows", "10e-6:20e-6", "30e-6:40e-6", "50e-6:60e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vout_error_pct"]) == pytest.approx(1.5, abs=1e-6)


def regulate_table(path, line_swing):
    """Enable at 5 us to 1.8 V in 4 us, a load step at 60 us, a line step at 100 us."""
    time = ramp_time(140e-6, 0.02e-6)
    first, second = line_swing
    vout = piecewise(time, [(0, 0.0), (5e-6, 0.0), (9e-6, 1.8), (60e-6, 1.8), (60.2e-6, 1.787), (62e-6, 1.797),
                            (80e-6, 1.797), (80.2e-6, 1.806), (82e-6, 1.8), (100e-6, 1.8),
                            (100.2e-6, 1.8 + first), (100.6e-6, 1.8 + second), (103e-6, 1.8), (150e-6, 1.8)])
    write_table(path, ["time", "v(vout)"], [time, vout])


@pytest.mark.parametrize("line_swing, excursion", [((0.003, -0.005), 5.0), ((-0.005, 0.003), 5.0),
                                                   ((0.004, -0.002), 4.0), ((-0.02, 0.003), 20.0)])
def test_regulate_event_figures(tmp_path, capsys, line_swing, excursion):
    regulate_table(tmp_path / "regulate.txt", line_swing)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["regulate", "--table", "regulate.txt", "--windows", "50e-6:60e-6", "--enable", "5e-6",
                         "--load-edges", "60e-6", "80e-6", "--line-edge", "100e-6", "--stop", "139e-6"]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    # inside 2% of 1.8 V from 1.764 V, 0.98 of the 4 us ramp
    assert printed["startup_us"] == pytest.approx(3.92, abs=0.03)
    assert printed["step_dip_mv"] == pytest.approx(13, abs=0.01)
    assert printed["step_rise_mv"] == pytest.approx(9, abs=0.01)
    assert printed["line_excursion_mv"] == pytest.approx(excursion, abs=0.01)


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


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_table(path, upb_pulses, columns=True):
    """Enable at 5 us, VOUT to 1.8 V in 4 us, pull-up pulses given as (start, stop)."""
    time = ramp_time(90e-6, 0.01e-6)
    vout = piecewise(time, [(0, 0.0), (5e-6, 0.0), (9e-6, 1.8), (100e-6, 1.8)])
    names, values = ["time", "v(vout)"], [time, vout]
    if columns:
        upb = [0.0 if any(start <= t < stop for start, stop in upb_pulses) else 3.3 for t in time]
        names += ["v(vin)", "v(xdut.xcore.dn)", "v(xdut.xcore.upb)"]
        values += [[3.3] * len(time), [0.0] * len(time), upb]
    write_table(path, names, values)


def run_startup(tmp_path, capsys):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["startup", "--table", "startup.txt", "--enable", "5e-6", "--stop", "90e-6"]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_startup_settling_and_quiet_boosts(tmp_path, capsys):
    # a pull-up pulse during the ramp does not count, two after 45 us do
    startup_table(tmp_path / "startup.txt", [(8e-6, 8.5e-6), (50e-6, 50.2e-6), (60e-6, 60.2e-6)])
    printed = run_startup(tmp_path, capsys)
    assert printed["settle_us"] == pytest.approx(3.92, abs=0.03)
    assert printed["rest_boosts"] == 2


def test_startup_needs_the_boost_columns(tmp_path):
    startup_table(tmp_path / "startup.txt", [], columns=False)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["startup", "--table", "startup.txt", "--enable", "5e-6", "--stop", "90e-6"]) == 1


# ------------------------------------------------------------------------------
# Short load-step record of the mismatch samples
# ------------------------------------------------------------------------------

def short_loadstep_table(path, dn_pulses, upb_pulses, names=None):
    """Edges at 85 and 110 us to 130 us, boost pulses given as (start, stop) in s."""
    time = ramp_time(130e-6, 0.01e-6)
    vout = piecewise(time, [(0, 1.8), (85e-6, 1.8), (85.5e-6, 1.78), (87e-6, 1.79), (110e-6, 1.79),
                            (110.5e-6, 1.806), (113e-6, 1.8), (140e-6, 1.8)])
    eaout = piecewise(time, [(0, 2.5), (85e-6, 2.5), (86e-6, 2.2), (110e-6, 2.2), (110.5e-6, 2.5), (140e-6, 2.5)])
    vin = [3.3] * len(time)
    dn = [3.3 if any(start <= t < stop for start, stop in dn_pulses) else 0.0 for t in time]
    upb = [0.0 if any(start <= t < stop for start, stop in upb_pulses) else 3.3 for t in time]
    pg = [1.8] * len(time)
    columns = {"time": time, "v(vout)": vout, "v(pg)": pg, "v(vdig)": pg, "v(vin)": vin,
               "v(xdut.xcore.dn)": dn, "v(xdut.xcore.upb)": upb, "v(xdut.xcore.eaout)": eaout}
    names = names or list(columns)
    write_table(path, names, [columns[name] for name in names])


def run_short_loadstep(tmp_path, capsys, *options):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    arguments = ["loadstep", "--table", "loadstep_mc.txt", "--edges", "85e-6", "110e-6", "--stop", "130e-6", *options]
    assert measure.main(arguments) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_short_record_counts_rest_before_the_rising_edge_only(tmp_path, capsys):
    # The rising edge's own boost lies in the 30 us ahead of the falling edge,
    # so only the window before the rising edge is rest.
    short_loadstep_table(tmp_path / "loadstep_mc.txt", [(85.3e-6, 85.6e-6)], [(110.4e-6, 110.5e-6)])
    assert run_short_loadstep(tmp_path, capsys)["rest_boosts"] == 1
    printed = run_short_loadstep(tmp_path, capsys, "--rest-before", "85e-6")
    assert printed["rest_boosts"] == 0
    assert printed["undershoot_mv"] == pytest.approx(20, abs=0.01)
    assert printed["overshoot_mv"] == pytest.approx(16, abs=0.01)
    assert printed["boosts_min"] == 1


def test_rest_windows_end_at_the_given_edges(tmp_path, capsys):
    # two pulses 25 and 12 us ahead of the rising edge, one just after it and
    # one 20 us ahead of the falling edge
    short_loadstep_table(tmp_path / "loadstep_mc.txt", [(60e-6, 60.2e-6), (73e-6, 73.1e-6), (85.3e-6, 85.6e-6)],
                         [(90e-6, 90.1e-6), (110.4e-6, 110.5e-6)])
    assert run_short_loadstep(tmp_path, capsys, "--rest-before", "85e-6")["rest_boosts"] == 2
    assert run_short_loadstep(tmp_path, capsys, "--rest-before", "110e-6", "--rest", "22e-6")["rest_boosts"] == 1
    assert run_short_loadstep(tmp_path, capsys, "--rest-before", "85e-6", "--rest", "20e-6")["rest_boosts"] == 1


def test_rest_window_outside_the_record_fails(tmp_path):
    short_loadstep_table(tmp_path / "loadstep_mc.txt", [(85.3e-6, 85.6e-6)], [(110.4e-6, 110.5e-6)])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["loadstep", "--table", "loadstep_mc.txt", "--edges", "85e-6", "110e-6", "--stop", "130e-6",
                         "--rest-before", "20e-6"]) == 1


def test_rest_boosts_need_the_boost_columns(tmp_path):
    names = ["time", "v(vout)", "v(pg)", "v(vdig)", "v(vin)", "v(xdut.xcore.dn)", "v(xdut.xcore.eaout)"]
    short_loadstep_table(tmp_path / "loadstep_mc.txt", [], [], names)
    with pytest.raises(measure.MeasureError):
        measure.loadstep(measure.read_table(tmp_path / "loadstep_mc.txt"), [85e-6, 110e-6], 130e-6,
                         rest_before=[85e-6])


def test_garbled_rest_edge_is_refused(tmp_path):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    with pytest.raises(SystemExit):
        measure.main(["loadstep", "--table", "loadstep_mc.txt", "--edges", "85e-6", "110e-6", "--stop", "130e-6",
                      "--rest-before", "85us"])


# ------------------------------------------------------------------------------
# Boosts at rest in the accuracy record
# ------------------------------------------------------------------------------

def accuracy_table(path, arm_at, dn_pulses, upb_pulses, names=None):
    """Arm latch rising at arm_at (None: never), boosts as (start, stop) in s,
    VIN stepped from 2.2 to 3.6 V at 70 us."""
    time = ramp_time(180e-6, 0.05e-6)
    vin = [2.2 if t < 70e-6 else 3.6 for t in time]
    arm = [supply if arm_at is not None and t >= arm_at else 0.0 for t, supply in zip(time, vin)]
    dn = [supply if any(start <= t < stop for start, stop in dn_pulses) else 0.0 for t, supply in zip(time, vin)]
    upb = [0.0 if any(start <= t < stop for start, stop in upb_pulses) else supply for t, supply in zip(time, vin)]
    vout = [1.8] * len(time)
    columns = {"time": time, "v(vout)": vout, "v(vin)": vin, "v(xdut.xcore.dn)": dn,
               "v(xdut.xcore.upb)": upb, "v(xdut.xcore.xffwd_arm)": arm}
    names = names or list(columns)
    write_table(path, names, [columns[name] for name in names])


def run_accuracy(tmp_path, capsys, *options):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", *options]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_accuracy_counts_boosts_from_arming_to_the_load_edge(tmp_path, capsys):
    # One pulse before arming, three pull-downs 4.3 us apart and one pull-up
    # after it, and the load edge's own boost after 100 us.
    short = [(20e-6, 20.2e-6), (35e-6, 35.2e-6), (39.3e-6, 39.5e-6), (43.6e-6, 43.8e-6), (100.3e-6, 100.6e-6)]
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, short, [(80e-6, 80.1e-6)])
    printed = run_accuracy(tmp_path, capsys)
    assert printed["rest_boosts"] == 4
    assert printed["armed_us"] == pytest.approx(31.5, abs=0.06)


def test_accuracy_reads_the_flags_against_the_supply(tmp_path, capsys):
    # the arm latch at 1.0 V is low against VIN = 2.2 V, so it arms at 70 us
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, [(50e-6, 50.2e-6), (90e-6, 90.2e-6)], [])
    table = measure.read_table(tmp_path / "accuracy.txt")
    table["v(xdut.xcore.xffwd_arm)"] = [1.0 if t < 70e-6 else 3.6 for t in table["time"]]
    figures = measure.accuracy(table, 100e-6)
    assert figures["rest_boosts"] == 1
    assert figures["armed_us"] == pytest.approx(70, abs=0.06)


def test_accuracy_quiet_record_reads_zero(tmp_path, capsys):
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, [(100.3e-6, 100.6e-6)], [])
    assert run_accuracy(tmp_path, capsys)["rest_boosts"] == 0


def test_accuracy_counts_the_whole_record_when_the_stage_never_arms(tmp_path, capsys):
    # two pulses with no arming count over the whole record, a hold asked
    # does not apply, and the edge's own boost after 100 us is left out
    accuracy_table(tmp_path / "accuracy.txt", None, [(20e-6, 20.2e-6), (100.3e-6, 100.6e-6)],
                   [(50e-6, 50.2e-6)])
    assert run_accuracy(tmp_path, capsys, "--hold", "70e-6") == {"rest_boosts": 2, "armed": 0}


def test_accuracy_reads_an_arming_at_the_edge_as_armed(tmp_path, capsys):
    # armed at 99 us, 1 us ahead of the edge, is armed and too short a hold
    accuracy_table(tmp_path / "accuracy.txt", 99e-6, [], [])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", "--hold", "70e-6"]) == 1
    assert "armed 1 us ahead" in capsys.readouterr().err


def test_accuracy_gives_the_hold_from_arming_to_the_edge(tmp_path, capsys):
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, [], [])
    assert run_accuracy(tmp_path, capsys, "--hold", "60e-6")["hold_us"] == pytest.approx(68.5, abs=0.06)


def test_accuracy_fails_on_a_hold_shorter_than_asked(tmp_path, capsys):
    # armed at 31.5 us, 68.5 us ahead of the edge; 70 us asked fails, while
    # an arming at 29.5 us would have passed
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, [], [])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", "--hold", "70e-6"]) == 1
    assert "short of the 70 us hold" in capsys.readouterr().err
    accuracy_table(tmp_path / "accuracy.txt", 29.5e-6, [], [])
    assert measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", "--hold", "70e-6"]) == 0


def test_accuracy_counts_boosts_in_the_full_load_windows(tmp_path, capsys):
    # the edge's own pulse at 100.3 us lies outside both windows, two pulses
    # lie in the first and one pull-up in the second, one falls between them;
    # the windows given in either order count the same
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6,
                   [(100.3e-6, 100.6e-6), (112e-6, 112.2e-6), (115e-6, 115.2e-6), (135e-6, 135.2e-6)],
                   [(150e-6, 150.2e-6)])
    for windows in (["110e-6:130e-6", "140e-6:180e-6"], ["140e-6:180e-6", "110e-6:130e-6"]):
        printed = run_accuracy(tmp_path, capsys, "--heavy", *windows)
        assert printed["heavy_boosts"] == 3
        assert printed["rest_boosts"] == 0


def test_accuracy_refuses_a_full_load_window_before_the_edge(tmp_path, capsys):
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, [], [])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", "--heavy", "90e-6:130e-6"]) == 1
    assert "before the load edge" in capsys.readouterr().err
    assert measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", "--heavy", "150e-6:190e-6"]) == 1
    assert "outside the record" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", "--heavy", "150e-6"])


def test_accuracy_fails_without_the_arm_column(tmp_path):
    names = ["time", "v(vout)", "v(vin)", "v(xdut.xcore.dn)", "v(xdut.xcore.upb)"]
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, [], [], names)
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    assert measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6"]) == 1


def test_accuracy_takes_one_edge(tmp_path):
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, [], [])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    with pytest.raises(SystemExit):
        measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", "140e-6"])


def test_accuracy_refuses_a_garbled_hold(tmp_path):
    accuracy_table(tmp_path / "accuracy.txt", 31.5e-6, [], [])
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    with pytest.raises(SystemExit):
        measure.main(["accuracy", "--table", "accuracy.txt", "--edges", "100e-6", "--hold", "300us"])
