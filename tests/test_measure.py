import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

VDD = 1.2
NS = 1e-9
US = 1e-6


# SYNTHETIC SIGNALS

def trapezoids(pulses, stop, rise=2 * NS, fall=2 * NS, step=50 * NS):
    """Pulses given by their 50% crossings, on a non-uniform grid; v is linear between corners."""
    corners_t, corners_v = [0.0], [0.0]
    for up, down in pulses:
        corners_t += [up - rise / 2, up + rise / 2, down - fall / 2, down + fall / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t, corners_v = corners_t + [stop], corners_v + [0.0]
    t = np.union1d(corners_t, np.arange(0.0, stop, step))
    return t, np.interp(t, corners_t, corners_v)


def cycle_pulses(widths_ns, high_at_start=()):
    """PY pulses rising at PHI2 of each cycle, and PHI2 itself, over len(widths_ns) cycles."""
    pulses = []
    for cycle, width in enumerate(widths_ns):
        up = 1 * US + 3 * US * cycle + (1.9 * US if cycle in high_at_start else 2 * US)
        if width > 0:
            pulses.append((up, up + width * NS))
    stop = 1 * US + 3 * US * len(widths_ns) + 0.1 * US
    t, py = trapezoids(pulses, stop)
    phi2_high = [(0, 1 * US)] + [(3 * US * k + 3 * US, 3 * US * k + 4 * US) for k in range(len(widths_ns))]
    return t, py, np.interp(t, *trapezoids(phi2_high, stop))


def write_wrdata(path, t, *ys):
    columns = [column for y in ys for column in (t, y)]
    np.savetxt(path, np.column_stack(columns), fmt=" %.8e")


# READING

def test_read_wrdata_round_trip(tmp_path):
    t, py, phi2 = cycle_pulses([300])
    write_wrdata(tmp_path / "py.dat", t, py, phi2)
    time, (py_read, phi2_read) = measure.read_wrdata(tmp_path / "py.dat", 2)
    assert np.allclose(time, t, rtol=1e-7) and np.allclose(py_read, py) and np.allclose(phi2_read, phi2)
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.dat", 2)


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 0\n1e-9 1.2 1e-9 oops\n",
    "0 0 0 0\n1e-9 1.2 1e-9 1.2\n2e-9 1.2 2e-\n",  # truncated mid row
    "0 0 0\n1e-9 1.2 1e-9\n",  # three columns
    "0 0 0 0\n1e-9 nan 1e-9 0\n",
    "0 0 0 0\n2e-9 0 2e-9 0\n1e-9 0 1e-9 0\n",  # time goes back
    "0 0 0 0\n1e-9 0 2e-9 0\n",  # time columns differ
    "0 0 0 0\n",
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    (tmp_path / "py.dat").write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "py.dat", 2)


# PULSE WIDTHS

def test_pulse_width():
    t, v = trapezoids([(200 * NS, 323.4 * NS)], 1 * US, rise=2 * NS, fall=10 * NS)
    assert measure.pulse_width(t, v, VDD / 2, 100 * NS, 900 * NS) == pytest.approx(123.4, abs=0.01)
    t, v = trapezoids([(100 * NS, 200 * NS), (400 * NS, 450.5 * NS), (700 * NS, 900 * NS)], 1 * US)
    assert measure.pulse_width(t, v, VDD / 2, 0, 1 * US) == pytest.approx(350.5, abs=0.01)
    # high at start counts from start, high at stop counts to stop
    assert measure.pulse_width(t, v, VDD / 2, 150 * NS, 800 * NS) == pytest.approx(50 + 50.5 + 100, abs=0.01)
    assert measure.pulse_width(t, v, VDD / 2, 210 * NS, 390 * NS) == 0.0
    for start, stop in [(-1 * NS, 500 * NS), (500 * NS, 1.01 * US), (600 * NS, 500 * NS)]:
        with pytest.raises(ValueError):
            measure.pulse_width(t, v, VDD / 2, start, stop)


def test_cycle_widths():
    t, py, _ = cycle_pulses([700, 123.4, 0, 1000, 250], high_at_start=[4])
    widths = measure.cycle_widths(t, py, VDD, [1, 2, 3, 4, 0])
    # cycle 4 rises before the window, so it counts from 1.95 us
    assert widths == pytest.approx([123.4, 0, 1000, 200, 700], abs=0.01)
    with pytest.raises(ValueError):
        measure.cycle_widths(t, py, VDD, [5])


# TRANSFER AND ERRORS

def test_nominal_width():
    sums = (0, 4, -4, 30, -30)
    assert [measure.nominal_width(sum_code_us) for sum_code_us in sums] == [500, 600, 400, 1000, 0]


def test_worst_error_and_drift_both_orders():
    assert measure.worst_error_pct([510, 480], 500) == pytest.approx(2.0)
    assert measure.worst_error_pct([480, 510], [500, 500]) == pytest.approx(2.0)
    assert measure.worst_error_pct([610, 395], [600, 400]) == pytest.approx(1.0)
    for widths in ([500, 506, 497], [500, 497, 506], [500, 494, 503]):
        assert measure.drift_pct(widths) == pytest.approx(0.6)


def test_best_fit_both_orders():
    # residuals orthogonal to 1 and x, so the fit stays 500 + 25 x and the worst residual is 4 ns
    x = np.arange(5.0)
    for residual in ([3, -4, -1, 2, 0], [0, 2, -1, -4, 3]):
        error, slope, intercept = measure.best_fit_error_pct(x, 500 + 25 * x + np.array(residual))
        assert (error, slope, intercept) == pytest.approx((0.4, 25, 500))
    error, slope, intercept = measure.best_fit_error_pct(x[::-1], 900 - 30 * x[::-1])
    assert (error, slope, intercept) == pytest.approx((0, -30, 900), abs=1e-9)
    with pytest.raises(ValueError):
        measure.best_fit_error_pct([1, 1, 1], [500, 510, 490])


def test_startup_cycles():
    assert measure.startup_cycles([500, 501, 499, 500]) == 0
    assert measure.startup_cycles([600, 520, 502, 500, 500]) == 2
    assert measure.startup_cycles([600, 500, 520, 500, 500, 500]) == 3
    assert measure.startup_cycles([400, 480, 498, 500, 500]) == 2
    # tolerance is 0.5% FS = 5 ns, about the mean of the last three
    assert measure.startup_cycles([506, 500, 500, 500]) == 1
    assert measure.startup_cycles([504, 500, 500, 500]) == 0
    assert measure.startup_cycles([500, 510, 510, 510]) == 1
    with pytest.raises(ValueError):
        measure.startup_cycles([600, 500, 500])


@pytest.mark.parametrize("widths", [
    [900, 700, 600, 540, 510, 500],  # still falling 40 ns in the last three cycles
    [100, 300, 400, 460, 490, 500],  # still rising
    [500, 500, 500, 506],  # one late jump
    [500, 500, 494, 500],
])
def test_startup_fails_unless_settled(widths):
    with pytest.raises(ValueError, match="not settled"):
        measure.startup_cycles(widths)


# LOOP STABILITY

def poles(f, gain, *pole_hz):
    return gain / np.prod([1 + 1j * f / p for p in pole_hz], axis=0)


# second pole at the unity-gain frequency, where it takes 45 deg of margin
SECOND_POLE = 1e3 * np.sqrt((1000 / np.sqrt(2)) ** 2 - 1)


@pytest.mark.parametrize("pole_hz, about", [((1e3,), 90), ((1e3, SECOND_POLE), 45), ((1e3, 1e6), 52),
                                            ((1e3, 1e3, 1e3), -73)])
def test_phase_margin_matches_formula(pole_hz, about):
    f = np.logspace(0, 9, 2000)
    crossing = brentq(lambda x: abs(poles(x, 1000, *pole_hz)) - 1, 1, 1e9)
    margin = 180 - sum(np.degrees(np.arctan(crossing / p)) for p in pole_hz)
    assert margin == pytest.approx(about, abs=1)
    result, found = measure.phase_margin_deg(f, poles(f, 1000, *pole_hz))
    assert result == pytest.approx(margin, abs=0.1) and found == pytest.approx(crossing, rel=0.01)
    with pytest.raises(ValueError, match="negative-feedback"):
        measure.phase_margin_deg(f, -poles(f, 1000, *pole_hz))  # positive feedback, or a reversed break


def test_phase_margin_rejects_a_right_half_plane_pole():
    # T = 1000 / ((1 - s/p1) (1 + s/p2)): the phase rises from 0 and leads at the crossing
    f = np.logspace(0, 9, 2000)
    gain = 1000 / ((1 - 1j * f / 1e3) * (1 + 1j * f / 1e6))
    with pytest.raises(ValueError, match="right-half-plane"):
        measure.phase_margin_deg(f, gain)
    # the same poles in the left half-plane: 52 deg at the same crossing
    margin, crossing = measure.phase_margin_deg(f, poles(f, 1000, 1e3, 1e6))
    assert margin == pytest.approx(52, abs=1) and crossing == pytest.approx(7.86e5, rel=0.01)


def test_read_loop(tmp_path):
    f = np.logspace(3, 7, 50)
    gain = poles(f, 1000, 1e3, 1e6)
    np.savetxt(tmp_path / "loop.dat", np.column_stack([f, gain.real, gain.imag]), fmt=" %.9e")
    frequency, read = measure.read_loop(tmp_path / "loop.dat")
    assert np.allclose(frequency, f) and np.allclose(read, gain, rtol=1e-6)
    for text in ["", "1e3 1 0 0\n1e4 1 0 0\n", "1e3 1 0\n1e4 nan 0\n", "1e3 1 0\n1e4 1 x\n"]:
        (tmp_path / "loop.dat").write_text(text)
        with pytest.raises(ValueError):
            measure.read_loop(tmp_path / "loop.dat")


def test_phase_margin_rejects_no_crossing():
    f = np.logspace(0, 4, 200)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(f, poles(f, 1000, 1e3))  # still above 1 at 10 kHz
    with pytest.raises(ValueError):
        measure.phase_margin_deg(f, poles(f, 0.5, 1e3))  # starts below 1


# POST END TO END

def zero_probes(path, begin, integrator=0.100, follower=0.002, step=0.001, slope=0.25e6, stop=None):
    """VINT, VCM, VS, VREF and VC of one zero-weight cycle; VC ramps down from the sampling edge."""
    edge = begin + 1.901 * US
    t = np.union1d(np.arange(0.0, stop or begin + 3.1 * US, 5 * NS), [edge])
    vcm = np.full_like(t, 0.30)
    vint = vcm + integrator
    vref = np.full_like(t, 0.60)
    vs = vref + integrator + follower
    vc = np.where(t <= edge, vs, vs + step - slope * (t - edge))
    write_wrdata(path, t, vint, vcm, vs, vref, vc)


def run_post(bench, folder, **extra):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_CORNER="typ",
               LUSMAC_VECTORS=str(ROOT / "tests/cases/vectors_example.py"))
    env.update(extra)
    env = {name: value for name, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, str(ROOT / "bench/post.py"), bench], env=env,
                            capture_output=True, text=True, cwd=ROOT)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("bench, widths, expected", [
    ("neuron", [800, 603, 454.5, 500, 1000, 497], {"err_pct": 0.8, "recovery_ns": 3, "lead_in_ns": 197}),
    # 3 ns long at mid-scale, 12 ns short at -16 code-us (nominal 100 ns); the lead-in is not judged
    ("ends", [200, 503, 600, 88, 700], {"err_pct": 1.2}),
    ("mac", [800, 500 + 3, 512.5 - 4, 525 - 1, 537.5 + 2, 550, 900],
     {"err_pct": 0.4, "slope_ns": 25, "intercept_ns": 500}),
    # VC starts 103 mV above VREF at 0.25 mV/ns, so it crosses 412 ns after the edge, 174 ns before PY
    # falls; the synthetic PY rises at 2.000 us, 1 ns before the deck's PHI2
    ("zero", [800, 500, 500, 487, 700], {"dev_pct": -1.3, "slope_mv_per_ns": 0.25, "integrator_ns": 400,
                                         "follower_ns": 8, "sample_ns": 4, "comparator_ns": 174, "closure_ns": -1}),
    ("drift", [800, 500, 506, 497, 501, 700], {"drift_pct": 0.6}),
    # the probes settle at 5 us: 2 mV high and 3 mV low 50 ns into cycle 1 (4.05 us)
    ("startup", [900, 540, 503, 500, 500, 500, 700], {"cycles": 2, "vbn_mv": 2, "vg_mv": -3}),
])
def test_post(tmp_path, bench, widths, expected):
    write_wrdata(tmp_path / "py.dat", *cycle_pulses(widths))
    if bench == "startup":
        t = np.arange(0, 22.1 * US, 10 * NS)
        write_wrdata(tmp_path / "probes.dat", t, np.where(t < 5 * US, 0.502, 0.5), np.where(t < 5 * US, 0.297, 0.3))
    else:
        zero_probes(tmp_path / "probes.dat", 10 * US, stop=16.1 * US)
    result, figures = run_post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx(expected, abs=1e-4)
    assert not re.search(r"^Error", result.stdout, re.MULTILINE)


def test_post_fails_on_bad_input(tmp_path):
    def fails(bench, **extra):
        result, figures = run_post(bench, tmp_path, **extra)
        return result.returncode != 0 and not figures and "post.py failed" in result.stderr

    assert fails("neuron")  # no py.dat
    t, py, phi2 = cycle_pulses([800, 603, 454.5, 500, 1000])  # one cycle short
    write_wrdata(tmp_path / "py.dat", t, py, phi2)
    assert fails("neuron")
    write_wrdata(tmp_path / "py.dat", *cycle_pulses([800, 503, 600]))  # the third cycle missing
    assert fails("ends")
    write_wrdata(tmp_path / "py.dat", t, py, np.zeros_like(t))  # PHI2 never high
    assert fails("zero")
    write_wrdata(tmp_path / "py.dat", *cycle_pulses([800, 500, 500, 487]))
    assert fails("zero")  # no probes.dat
    zero_probes(tmp_path / "probes.dat", 10 * US, slope=-0.25e6)
    assert fails("zero")  # VC rises after the edge
    zero_probes(tmp_path / "probes.dat", 10 * US, integrator=-0.2)
    assert fails("zero")  # VC starts below VREF and never crosses
    zero_probes(tmp_path / "probes.dat", 10 * US)
    assert fails("nonsense") and fails("zero", SIGNOFF_DIR=None) and fails("zero", SIGNOFF_VDD="1.2V")
    assert fails("zero", LUSMAC_VECTORS=str(tmp_path / "absent.py"))
    assert run_post("zero", tmp_path)[0].returncode == 0


def test_post_loop(tmp_path):
    f = np.logspace(3, 9, 400)
    gain = poles(f, 1000, 1e3, SECOND_POLE)
    np.savetxt(tmp_path / "loop.dat", np.column_stack([f, gain.real, gain.imag]), fmt=" %.9e")
    result, figures = run_post("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    crossing = brentq(lambda x: abs(poles(x, 1000, 1e3, SECOND_POLE)) - 1, 1e3, 1e9)
    assert figures["pm_deg"] == pytest.approx(45, abs=0.2) and figures["ugf_hz"] == pytest.approx(crossing, rel=0.01)
    np.savetxt(tmp_path / "loop.dat", np.column_stack([f, -gain.real, -gain.imag]), fmt=" %.9e")
    result, figures = run_post("loop", tmp_path)
    assert result.returncode != 0 and not figures
    (tmp_path / "loop.dat").unlink()
    result, figures = run_post("loop", tmp_path)
    assert result.returncode != 0 and not figures
