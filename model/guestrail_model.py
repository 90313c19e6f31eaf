# ------------------------------------------------------------------------------
# guestrail_model.py  error, load-step and noise model of the regulator
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
from scipy.optimize import least_squares

VOUT_NOMINAL = 1.8


class ModelError(Exception):
    """An input that the model cannot use."""


# ------------------------------------------------------------------------------
# Inputs: printed figures and wrdata tables
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def read_figures(text, names):
    """Figures printed as `name = value` (ngspice's meas and echo lines)."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"garbled figure line: {line.strip()}")
            if not math.isfinite(value):
                raise ModelError(f"figure {match.group(1)} is {value}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return found


def read_table(path, columns):
    """Columns of a wrdata file with vector names, the first one rising."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}")
    if not rows:
        raise ModelError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path} holds a garbled row")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: its first column does not rise")
    table = {}
    for name in columns:
        if name not in header:
            raise ModelError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name)]
    return table


# ------------------------------------------------------------------------------
# Output error budget
# ------------------------------------------------------------------------------

def error_budget(v_light, v_heavy, v_line_low, v_line_high,
                 offset_3sigma_v, divider_3sigma, reference_3sigma_v=0.0):
    """Untrimmed output error in percent of 1.8 V, worst case and root-sum-square.

    The systematic part is the balance error at the centre of the load band,
    half the load band and the line band. The random parts (EA offset,
    divider mismatch, reference) are 3 sigma and add in quadrature in the
    root-sum-square figure.
    """
    centre = (v_light + v_heavy) / 2
    balance = abs(centre - VOUT_NOMINAL) / VOUT_NOMINAL
    load = abs(v_light - v_heavy) / 2 / VOUT_NOMINAL
    line = abs(v_line_high - v_line_low) / VOUT_NOMINAL
    gain = VOUT_NOMINAL / 1.2
    offset = offset_3sigma_v * gain / VOUT_NOMINAL
    reference = reference_3sigma_v * gain / VOUT_NOMINAL
    systematic = balance + load + line
    worst = systematic + offset + divider_3sigma + reference
    rss = systematic + math.sqrt(offset ** 2 + divider_3sigma ** 2 + reference ** 2)
    return {
        "balance_pct": 100 * (centre - VOUT_NOMINAL) / VOUT_NOMINAL,
        "load_regulation_pct": 100 * load,
        "line_regulation_pct": 100 * line,
        "error_worst_pct": 100 * worst,
        "error_rss_pct": 100 * rss,
    }


# ------------------------------------------------------------------------------
# Regulation path: error voltage to pass current
# ------------------------------------------------------------------------------

class RegulationPath:
    """Pass current above its rest value for an error voltage on VOUT.

    The EA, driver and pass device answer an error u after a delay td with a
    fast part that settles to F(u) with the time constant tau, and a slow part
    from the EA's lag section that integrates the error:

        dI_fast/dt = (F(u(t - td)) - I_fast) / tau
        dI_slow/dt = k_slow * u(t - td)

    F is the settled fast current of the step benches, linear between their
    points and clipped at the current limit.
    """

    def __init__(self, steps_v, currents_a, limit_a, k_slow, delay_s, tau_s):
        steps_v = np.asarray(steps_v, dtype=float)
        currents_a = np.asarray(currents_a, dtype=float)
        if len(steps_v) < 2 or np.any(np.diff(steps_v) <= 0):
            raise ModelError("step amplitudes must rise")
        if np.any(np.diff(currents_a) <= 0):
            raise ModelError("the settled current must rise with the step")
        if limit_a <= 0 or tau_s <= 0 or delay_s < 0:
            raise ModelError("implausible limit, delay or time constant")
        self.steps = np.concatenate(([0.0], steps_v))
        self.currents = np.concatenate(([0.0], currents_a))
        self.limit = limit_a
        self.k_slow = k_slow
        self.delay = delay_s
        self.tau = tau_s

    def settled(self, u):
        u = max(u, 0.0)
        if u <= self.steps[-1]:
            current = float(np.interp(u, self.steps, self.currents))
        else:
            slope = (self.currents[-1] - self.currents[-2]) / (self.steps[-1] - self.steps[-2])
            current = self.currents[-1] + slope * (u - self.steps[-1])
        return min(current, self.limit)

    def respond(self, error_v, dt):
        """Pass current above rest for an error sampled every dt."""
        lag = int(round(self.delay / dt))
        fast = slow = 0.0
        out = np.zeros(len(error_v))
        for k in range(len(error_v)):
            u = error_v[k - lag] if k >= lag else 0.0
            fast += (self.settled(u) - fast) * dt / self.tau
            slow += self.k_slow * u * dt
            out[k] = fast + slow
        return out


def fit_path(records, v_rest, i_rest, limit_a, k_slow, dt=1e-9):
    """Fit the delay, the time constant and the settled currents to step records.

    records maps each step amplitude to (t, vout, iout, t_end), time zero at
    the step. Each record is read up to t_end, before any boost acted. The
    settled current of each step is fitted as a rising sequence, starting
    from its current at t_end less the slow part integrated until then.
    """
    if len(records) < 2:
        raise ModelError("at least two step records are needed")
    amplitudes = sorted(records)
    start = []
    for amplitude in amplitudes:
        t, _, iout, t_end = records[amplitude]
        if t_end < 150e-9 or t_end > t[-1]:
            raise ModelError(f"the {amplitude * 1e3:g} mV record ends too early to read")
        current = np.interp(t_end, t, iout) - i_rest
        start.append(max(current - k_slow * amplitude * (t_end - 100e-9), 1e-6))
    start = np.maximum.accumulate(start)
    rises = np.maximum(np.diff(np.concatenate(([0.0], start))), 1e-6)

    def path_of(p):
        return RegulationPath(amplitudes, np.cumsum(p[2:]) * 1e-3, limit_a, k_slow,
                              p[0] * 1e-9, p[1] * 1e-9)

    def residual(p):
        path = path_of(p)
        parts = []
        for amplitude in amplitudes:
            t, vout, iout, t_end = records[amplitude]
            grid = np.arange(0.0, t_end, dt)
            error = v_rest - np.interp(grid, t, vout)
            model = path.respond(error, dt)
            parts.append((model - (np.interp(grid, t, iout) - i_rest)) * 1e3)
        return np.concatenate(parts)

    # delay and time constant in ns, current rises in mA
    first = np.concatenate(([40.0, 20.0], rises * 1e3))
    lower = np.concatenate(([0.0, 1.0], np.full(len(rises), 1e-3)))
    upper = np.concatenate(([300.0, 500.0], np.full(len(rises), 1e3)))
    # The delay moves the answer in whole time steps, so the fit steps by 5%.
    fit = least_squares(residual, first, bounds=(lower, upper), diff_step=0.05)
    if not fit.success:
        raise ModelError("the step fit did not converge")
    rms = float(np.sqrt(np.mean(fit.fun ** 2))) * 1e-3
    return path_of(fit.x), rms


# ------------------------------------------------------------------------------
# Feed-forward boost
# ------------------------------------------------------------------------------

class Boost:
    """Extra pass current of the feed-forward boost.

    The current is what a step record carries beyond the path's own answer,
    from the time the boost fired. It adds to the path's current from
    delay_s after the load edge.
    """

    def __init__(self, delay_s, t_s, current_a):
        self.delay = delay_s
        self.t = np.asarray(t_s, dtype=float)
        self.current = np.asarray(current_a, dtype=float)

    def at(self, t_since_edge):
        local = t_since_edge - self.delay
        if local < 0 or local > self.t[-1]:
            return 0.0
        return float(np.interp(local, self.t, self.current))


# ------------------------------------------------------------------------------
# Load step by charge balance on the output capacitor
# ------------------------------------------------------------------------------

def load_step(path, step_a, edge_s, capacitance, esr, boost=None, dt=1e-9, record=5e-6):
    """VOUT dip for a load step, and the time of its lowest point.

        C dVc/dt = I_path + I_boost - I_load(t)
        VOUT     = Vc + ESR (I_path + I_boost - I_load(t))

    VOUT is given against its level before the edge.
    """
    if capacitance <= 0 or step_a <= 0 or edge_s <= 0:
        raise ModelError("capacitance, step and edge must be positive")
    # VOUT of the step before at least, since this step's is not known yet
    lag = max(int(round(path.delay / dt)), 1)
    steps = int(record / dt)
    fast = slow = vc = 0.0
    vout = np.zeros(steps)
    for k in range(steps):
        t = k * dt
        load = step_a * min(t / edge_s, 1.0)
        u = -vout[k - lag] if k >= lag else 0.0
        fast += (path.settled(u) - fast) * dt / path.tau
        slow += path.k_slow * u * dt
        extra = boost.at(t) if boost is not None else 0.0
        net = fast + slow + extra - load
        vc += net * dt / capacitance
        vout[k] = vc + esr * net
    lowest = int(np.argmin(vout))
    return -vout[lowest], lowest * dt


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

def closed_loop_noise(frequency, density, transconductance, k_slow, delay, tau,
                      capacitance, esr, r_load, band=(10.0, 100e3)):
    """RMS output noise over the band.

    density is the loop's noise referred to VOUT (V/sqrt(Hz)). The loop
    T = G(f) Z(f), with G the path's fast and slow transconductance and Z the
    output capacitor with its ESR in parallel with the load, shapes it by
    |T / (1 + T)|.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise frequencies must rise")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ModelError("noise density is negative or not finite")
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise ModelError("noise record does not cover the band")
    s = 2j * np.pi * frequency
    g = transconductance * np.exp(-s * delay) / (1 + s * tau) + k_slow / s
    z_cap = esr + 1 / (s * capacitance)
    z = z_cap * r_load / (z_cap + r_load)
    loop = g * z
    shaped = density * np.abs(loop / (1 + loop))
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return integrate_rms(frequency[inside], shaped[inside])


BOLTZMANN = 1.380649e-23


def thermal_density(resistance, temperature_c):
    """Thermal noise of a resistor, 4kTR, as V/sqrt(Hz)."""
    if not resistance > 0 or not math.isfinite(resistance):
        raise ModelError(f"resistance {resistance!r} is not a positive value")
    if not temperature_c > -273.15:
        raise ModelError(f"temperature {temperature_c!r} C lies below absolute zero")
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)


def silent_noise(resistors, temperature_c):
    """Output noise of the resistors that .noise leaves silent, V/sqrt(Hz) at VOUT.

    Each entry is (resistance, gain), the gain taking the resistor's own 4kTR
    source to VOUT inside the loop's bandwidth. The sources are independent, so
    they add in quadrature.
    """
    total = 0.0
    for resistance, gain in resistors:
        if not math.isfinite(gain):
            raise ModelError(f"gain {gain!r} is not finite")
        total += (gain * thermal_density(resistance, temperature_c)) ** 2
    return math.sqrt(total)


def with_silent_noise(density, silent):
    """The .noise density with a flat silent part added in quadrature."""
    density = np.asarray(density, dtype=float)
    if not silent >= 0 or not math.isfinite(silent):
        raise ModelError(f"silent noise {silent!r} is not a density")
    return np.sqrt(density ** 2 + silent ** 2)


def divider_noise_terms(v_out, v_fb, current):
    """Thevenin resistance of the divider at VFB and its gain to VOUT, from one
    operating point: VOUT, VFB and the divider's current."""
    if not (0 < v_fb < v_out) or not current > 0:
        raise ModelError(f"divider point VOUT {v_out!r}, VFB {v_fb!r}, {current!r} A is not a divider")
    upper = (v_out - v_fb) / current
    lower = v_fb / current
    return upper * lower / (upper + lower), v_out / v_fb


def integrate_rms(frequency, density):
    """Square root of the integral of density squared over frequency."""
    return math.sqrt(np.trapezoid(np.asarray(density) ** 2, np.asarray(frequency)))
