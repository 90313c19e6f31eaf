# ------------------------------------------------------------------------------
# bench.py  model bench: block benches, fit, undershoot and noise
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, HERE)
import guestrail_model as model  # noqa: E402

CAPACITOR = 100e-9
ESR       = 0.01
STEP      = 9.9e-3                     # A, 0.1 to 10 mA
EDGE      = 100e-9                     # s, load edge
LIGHT     = "0.1m"
HEAVY     = "10m"
MIDDLE    = "1m"
LINE      = (2.2, 3.6)
AMPLITUDES = (0.005, 0.010, 0.015, 0.020, 0.030)   # V, forced VOUT steps of the fit
LIMIT_STEP = 0.060                     # V, a step that finds the path's highest current
T_STEP    = 60e-6                      # s, step time in step.sp
T_READ    = 400e-9                     # s, end of a record's fast part

# Random parts of the error budget, 3 sigma: the EA offset and the divider
# mismatch that the EA input pair and the divider units are sized for
# (guestrail architecture, section 9). The bench reference adds no error.
OFFSET_3SIGMA  = 6e-3                  # V at the EA input, 0.50% of VOUT through the gain of 1.5
DIVIDER_3SIGMA = 0.003

# Bodies that ngspice's .noise leaves silent (res_xhigh_po), besides the
# divider, which is read from the netlist: the EA's load RL and its lag
# resistor, in squares of the divider's unit, and the EA's gain at the floor
# that ea_gain holds. RL's source reaches the EA input divided by the gain and
# the lag resistor's by the gain over its share of the whole load.
DIVIDER_UNITS   = 6
DIVIDER_SQUARES = 84 / 2.85
LOAD_SQUARES    = 60 / 0.35
LAG_SQUARES     = 130 / 0.35
EA_GAIN         = 10 ** (31 / 20)

SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# The kit's models need ngspice's HSPICE compatibility, as in signoff's runs.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def environment():
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in SETTINGS}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(settings[name]):
            raise BenchError(f"{name} names no file: {settings[name]}")
    for name, key in (("SIGNOFF_VDD", "vdd"), ("SIGNOFF_TEMP", "temp")):
        try:
            settings[key] = float(settings[name])
        except ValueError:
            raise BenchError(f"{name} is not a number")
    return settings


def deck(settings, name, **values):
    with open(os.path.join(HERE, "decks", name + ".sp")) as handle:
        text = handle.read()
    values.update(HEADER=settings["SIGNOFF_HEADER"], NETLIST=settings["SIGNOFF_NETLIST"],
                  TOP=os.path.join(ROOT, "src", "guestrail.spice"))
    for key, value in values.items():
        text = text.replace("@" + key + "@", str(value))
    if "@" in text.split(".control")[0]:
        raise BenchError(f"deck {name} has a field left unfilled")
    return text


def simulate(settings, folder, text):
    """One ngspice run in its own folder; its log is returned."""
    path = os.path.join(settings["SIGNOFF_DIR"], folder)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(path, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log or "error:" in log.lower():
        raise BenchError(f"ngspice failed in {path}, see run.log")
    return path, log


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def rest_voltage(settings, folder, load, vin):
    _, log = simulate(settings, folder, deck(settings, "rest", VIN=vin, ILOAD=load))
    return model.read_figures(log, ["v_rest"])["v_rest"]


def step_record(settings, folder, v_rest, amplitude, vin):
    """Forced step with UV low, so the stage is armed as in regulation.
    Returns t, vout, iout and the time the boost fired."""
    text = deck(settings, "step", VIN=vin, VREST=f"{v_rest:.9g}", VSTEP=amplitude)
    path, _ = simulate(settings, folder, text)
    table = model.read_table(os.path.join(path, "step.txt"),
                             ["time", "v(vout)", "i(vforce)", "v(xcore.dn)"])
    t = table["time"] - T_STEP
    dn = table["v(xcore.dn)"]
    if np.any(dn[t < 0] > settings["vdd"] / 2):
        raise BenchError(f"the boost fired before the step in {folder}")
    fired = np.flatnonzero((dn > settings["vdd"] / 2) & (t > 0))
    t_fire = float(t[fired[0]]) if len(fired) else None
    return t, table["v(vout)"], table["i(vforce)"], t_fire


def run(settings):
    vdd = settings["vdd"]

    # rest points: light and heavy load, and the line ends at 1 mA
    v_light = rest_voltage(settings, "rest_light", LIGHT, vdd)
    v_heavy = rest_voltage(settings, "rest_heavy", HEAVY, vdd)
    v_line_low = rest_voltage(settings, "rest_line_low", MIDDLE, LINE[0])
    v_line_high = rest_voltage(settings, "rest_line_high", MIDDLE, LINE[1])

    # forced steps of VOUT from the light rest point
    steps = {amplitude: step_record(settings, f"step_{amplitude * 1e3:g}mv", v_light, amplitude, vdd)
             for amplitude in AMPLITUDES}
    limit_t, _, limit_i, _ = step_record(settings, "step_limit", v_light, LIMIT_STEP, vdd)

    t5, _, i5, fire5 = steps[AMPLITUDES[0]]
    i_rest = float(np.interp(-0.1e-6, t5, i5))
    limit = float(np.max(limit_i[(limit_t > 0) & (limit_t < T_READ)])) - i_rest

    # The smallest step's slow rise, before any boost, is the lag section's.
    slow_end = min(2e-6, fire5) if fire5 is not None else 2e-6
    if slow_end < 0.8e-6:
        raise BenchError("the smallest step fired a boost within 0.8 us")
    k_slow = ((np.interp(slow_end, t5, i5) - np.interp(T_READ, t5, i5))
              / (slow_end - T_READ) / AMPLITUDES[0])
    # A boost kicks the gate a little before its flag crosses mid-swing.
    records = {a: (t, v, i, min(T_READ, fire - 30e-9) if fire is not None else T_READ)
               for a, (t, v, i, fire) in steps.items()}
    path, fit_rms = model.fit_path(records, v_light, i_rest, limit, k_slow)

    # boost: the current of the smallest step that fired, beyond the path's
    # answer; a boost only adds current
    fired = [a for a, step in steps.items() if step[3] is not None]
    boost = None
    if fired:
        t, vout, iout, fire = steps[min(fired)]
        dt = 1e-9
        grid = np.arange(0.0, t[-1], dt)
        answer = path.respond(v_light - np.interp(grid, t, vout), dt)
        after = grid >= fire
        extra = np.maximum(np.interp(grid[after], t, iout) - i_rest - answer[after], 0.0)
        boost = model.Boost(fire, grid[after] - fire, extra)

    # prediction and the extracted-core load step
    predicted, t_lowest = model.load_step(path, STEP, EDGE, CAPACITOR, ESR, boost)
    _, log = simulate(settings, "loadstep", deck(settings, "loadstep", VIN=vdd, ESR=ESR))
    simulated = model.read_figures(log, ["undershoot_mv"])["undershoot_mv"] * 1e-3

    # noise at the heavy rest point
    nz_path, log = simulate(settings, "noise", deck(settings, "noise", VIN=vdd,
                                                    VFORCE=f"{v_heavy:.9g}"))
    i_force = model.read_figures(log, ["i_force"])["i_force"]
    if abs(i_force - 10e-3) > 3e-3:
        raise BenchError(f"the noise point carries {i_force * 1e3:.2f} mA, not about 10 mA")
    noise = model.read_table(os.path.join(nz_path, "noise.txt"), ["frequency", "inoise_spectrum"])

    # the silent bodies' thermal noise, added to the loop's
    _, log = simulate(settings, "divider", deck(settings, "divider", VFORCE=f"{v_heavy:.9g}"))
    point = model.read_figures(log, ["i_divider", "v_fb"])
    thevenin, divider_gain = model.divider_noise_terms(v_heavy, point["v_fb"], point["i_divider"])
    sheet = v_heavy / point["i_divider"] / DIVIDER_UNITS / DIVIDER_SQUARES
    load, lag = sheet * LOAD_SQUARES, sheet * LAG_SQUARES
    silent_terms = [(thevenin, divider_gain),
                    (load, divider_gain / EA_GAIN),
                    (lag, divider_gain / EA_GAIN * load / (load + lag))]
    silent = model.silent_noise(silent_terms, settings["temp"])
    loop_density = noise["inoise_spectrum"]
    density = model.with_silent_noise(loop_density, silent)

    error_for_heavy = np.interp(STEP, path.currents, path.steps)
    du = 1e-4
    gm = (path.settled(error_for_heavy + du) - path.settled(error_for_heavy - du)) / (2 * du)
    shaping = (gm, path.k_slow, path.delay, path.tau, CAPACITOR, ESR, 1.8 / 10e-3)
    noise_rms = model.closed_loop_noise(noise["frequency"], density, *shaping)
    loop_rms = model.closed_loop_noise(noise["frequency"], loop_density, *shaping)

    budget = model.error_budget(v_light, v_heavy, v_line_low, v_line_high,
                                OFFSET_3SIGMA, DIVIDER_3SIGMA)

    figures = {
        "undershoot_error_pct": 100 * (predicted - simulated) / simulated,
        "undershoot_predicted_mv": predicted * 1e3,
        "undershoot_simulated_mv": simulated * 1e3,
        "predicted_lowest_ns": t_lowest * 1e9,
        "noise_uvrms": noise_rms * 1e6,
        "noise_loop_uvrms": loop_rms * 1e6,
        "noise_silent_nv_rthz": silent * 1e9,
        "divider_thevenin_kohm": thevenin * 1e-3,
        "load_shift_mv": abs(v_light - v_heavy) * 1e3,
        "path_delay_ns": path.delay * 1e9,
        "path_tau_ns": path.tau * 1e9,
        "path_limit_ma": path.limit * 1e3,
        "path_slow_ma_per_us_mv": path.k_slow * 1e-6,
        "path_fit_rms_ma": fit_rms * 1e3,
        "boost_fired": 1 if boost is not None else 0,
        "heavy_transconductance_a_per_v": gm,
        "vout_light_v": v_light,
        "vout_heavy_v": v_heavy,
    }
    if boost is not None:
        figures["boost_delay_ns"] = boost.delay * 1e9
    figures.update(budget)
    return figures


def main():
    try:
        figures = run(environment())
    except (BenchError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
