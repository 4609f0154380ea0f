from pathlib import Path

import numpy as np

FULL_SCALE_NS = 1000.0
# wrdata prints 9 significant digits, so a deck stopping exactly at a window's end may miss it by a hair
TIME_SLACK = 1e-12


# READING

def read_wrdata(path, columns):
    """Read an ngspice wrdata table of `columns` vectors: returns time and a list of the y arrays."""
    text = Path(path).read_text()
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled table: {error}") from None
    if table.shape[1] != 2 * columns:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {2 * columns} (time, value pairs)")
    if table.shape[0] < 2:
        raise ValueError(f"{path}: only {table.shape[0]} row")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns differ")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def read_loop(path):
    """Read an ngspice wrdata table of one complex AC vector: returns frequency and the complex values."""
    text = Path(path).read_text()
    if not text.strip():
        raise ValueError(f"{path}: empty file")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled table: {error}") from None
    if table.shape[1] != 3:
        raise ValueError(f"{path}: {table.shape[1]} columns, expected 3 (frequency, real, imaginary)")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# PULSE WIDTHS

def pulse_width(t, v, threshold, start, stop):
    """Time in ns that v spends above threshold within [start, stop], edges interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not start < stop:
        raise ValueError(f"window {start:g} .. {stop:g} s is empty")
    if start < t[0] - TIME_SLACK or stop > t[-1] + TIME_SLACK:
        raise ValueError(f"window {start:g} .. {stop:g} s lies outside the data {t[0]:g} .. {t[-1]:g} s")
    start, stop = max(start, t[0]), min(stop, t[-1])

    # clip to window
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))

    # high part of each segment
    t0, t1 = times[:-1], times[1:]
    v0, v1 = values[:-1], values[1:]
    high0, high1 = v0 >= threshold, v1 >= threshold
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
    high = np.where(high0 & high1, t1 - t0, 0.0)
    high = np.where(high0 & ~high1, crossing - t0, high)
    high = np.where(~high0 & high1, t1 - crossing, high)
    return float(np.sum(high)) * 1e9


def cycle_widths(t, v, vdd, cycles, t0=1e-6, period=3e-6):
    """PY widths in ns of the listed cycles, over PHI2 (2.00 .. 3.00 us into the cycle) with 50 ns margin."""
    widths = []
    for cycle in cycles:
        begin = t0 + period * cycle
        widths.append(pulse_width(t, v, vdd / 2, begin + 1.95e-6, begin + 3.05e-6))
    return widths


def falling_edge(t, v, threshold, start, stop):
    """Time of the first fall of v through threshold within [start, stop], interpolated."""
    window = np.nonzero((t >= start) & (t <= stop))[0]
    for index in window[1:]:
        if v[index - 1] >= threshold > v[index]:
            return float(t[index - 1] + (v[index - 1] - threshold) / (v[index - 1] - v[index]) * (t[index] - t[index - 1]))
    raise ValueError(f"no fall through {threshold:g} between {start:g} and {stop:g} s")


def zero_split(t, vint, vcm, vs, vref, vc, py_time, py, vdd, begin, sample_fall=1.901e-6):
    """Where a cycle's PY width comes from: the integrator's output and the follower's offset just
    before the sampling edge, the step of the sampled node at the edge, the discharge slope fitted
    on VC, and the comparator's delay from VC = VREF to PY falling."""
    edge = begin + sample_fall
    before = edge - 5e-9

    def at(y, x):
        return float(np.interp(x, t, y))

    integrator = at(vint, before) - at(vcm, before)
    follower = at(vs, before) - at(vref, before) - integrator
    cross = falling_edge(t, vc - vref, 0.0, edge, begin + 3.05e-6)
    ramp = (t > edge + 30e-9) & (t < cross - 30e-9)
    if np.count_nonzero(ramp) < 3:
        raise ValueError(f"the discharge ends {1e9 * (cross - edge):.0f} ns after the edge: too short to fit")
    slope, start = np.polyfit(t[ramp] - edge, vc[ramp], 1)
    if slope >= 0:
        raise ValueError("VC does not fall after the sampling edge")
    return {"slope_mv_per_ns": -slope * 1e-6, "integrator_mv": 1e3 * integrator, "follower_mv": 1e3 * follower,
            "sample_mv": 1e3 * (start - at(vs, before)), "comparator_ns": 1e9 * (falling_edge(py_time, py, vdd / 2, cross, begin + 3.05e-6) - cross),
            "start_mv": 1e3 * (start - at(vref, before))}


# TRANSFER AND ERRORS

def nominal_width(sum_code_us, gain_ns=25.0, mid_ns=500.0, full_ns=1000.0):
    return min(max(mid_ns + gain_ns * sum_code_us, 0.0), full_ns)


def _widths(values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise ValueError(f"need at least {least} widths, got {values.size}")
    return values


def worst_error_pct(widths, nominal):
    widths = _widths(widths, 1)
    nominal = np.broadcast_to(np.asarray(nominal, dtype=float), widths.shape)
    return float(np.max(np.abs(widths - nominal))) / FULL_SCALE_NS * 100


def best_fit_error_pct(x, widths):
    """Largest residual from the least-squares line, in % FS; returns (error_pct, slope, intercept)."""
    widths = _widths(widths, 3)
    x = np.asarray(x, dtype=float)
    if x.shape != widths.shape:
        raise ValueError(f"{x.size} x values for {widths.size} widths")
    if np.ptp(x) == 0:
        raise ValueError("all x values are equal: no line to fit")
    slope, intercept = np.polyfit(x, widths, 1)
    residual = widths - (slope * x + intercept)
    return float(np.max(np.abs(residual))) / FULL_SCALE_NS * 100, float(slope), float(intercept)


def drift_pct(widths):
    widths = _widths(widths, 2)
    return float(np.max(np.abs(widths - widths[0]))) / FULL_SCALE_NS * 100


def startup_cycles(widths, tolerance_pct=0.5, settled=3):
    """Whole cycles before the width stays within tolerance of its settled value, the mean of the
    last `settled` widths; those must agree within the tolerance, or the deck was too short to tell."""
    widths = _widths(widths, settled + 1)
    tolerance = tolerance_pct / 100 * FULL_SCALE_NS
    tail = widths[-settled:]
    if np.ptp(tail) > tolerance:
        raise ValueError(f"the last {settled} widths spread {np.ptp(tail):.1f} ns, more than the {tolerance:g} ns "
                         "tolerance: not settled by the end of the deck")
    outside = np.abs(widths - tail.mean()) > tolerance
    return int(np.nonzero(outside)[0][-1]) + 1 if outside.any() else 0


# LOOP STABILITY

def phase_margin_deg(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a complex loop gain; returns (margin, crossing)."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be equal-length arrays of 2 or more points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    magnitude = np.log(np.abs(loop_gain))
    if magnitude[0] <= 0:
        raise ValueError(f"loop gain starts at {np.abs(loop_gain[0]):g}, not above 1")
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below 1")

    # unwrapped phase
    # T is the return ratio of a negative-feedback loop, so it starts near 0 deg; one starting near
    # 180 deg is positive feedback at low frequency, or a deck with its break reversed.
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) >= 90:
        raise ValueError(f"loop gain starts at {phase[0]:.0f} deg: not a negative-feedback return ratio")

    # interpolate in log f
    high, low = below[0] - 1, below[0]
    fraction = magnitude[high] / (magnitude[high] - magnitude[low])
    log_f = np.log(frequency)
    crossing = float(np.exp(log_f[high] + fraction * (log_f[low] - log_f[high])))
    phase_at = phase[high] + fraction * (phase[low] - phase[high])
    # a phase above 0 at the crossing, a margin above 180 deg, comes from a T with a pole in the
    # right half-plane, whose plain margin says nothing: a break that some feedback path misses
    if phase_at > 0:
        raise ValueError(f"loop phase {phase_at:.0f} deg at the crossing, above 0: T has a right-half-plane "
                         "pole (a feedback path that misses the break?), so the margin is not defined")
    return float(180 + phase_at), crossing
