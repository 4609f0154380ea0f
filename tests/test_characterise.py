import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import NS, US, cycle_pulses, trapezoids, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import characterise  # noqa: E402
import model  # noqa: E402

VDD = 1.2
NOMINAL = ROOT / "tests/cases/nominal.params"


# TABLE DECK

def pwl_level(text, time):
    """Logic level of a deck's pwl(...) source text at time, from its corners."""
    corners = re.findall(r"([\d.e+-]+)u (\{vdd\}|0)", text)
    times = np.array([float(stamp) * 1e-6 for stamp, _ in corners])
    levels = np.array([1.0 if level == "{vdd}" else 0.0 for _, level in corners])
    return float(np.interp(time, times, levels))


def test_table_deck_steps_every_code_of_every_synapse():
    deck = characterise.table_deck("header.spice", "cells.spice")
    sources = dict(re.findall(r"^vw(\d_\d) \S+ 0 (pwl\(.*\))$", deck, re.MULTILINE))
    assert len(sources) == 15
    steps = [None, *characterise.table_codes()]
    for hold, step in enumerate(steps):
        time = (hold + characterise.TABLE_READ[0]) * characterise.TABLE_HOLD
        for synapse in range(3):
            word = sum(int(pwl_level(sources[f"{synapse}_{bit}"], time)) << bit for bit in range(5))
            code = word - 32 * (word >= 16)
            assert code == (step[1] if step and step[0] == synapse else 0), (hold, synapse)
    for synapse in range(3):
        codes = [code for owner, code in steps[1:] if owner == synapse]
        assert sorted(codes) == list(range(-16, 16))
        # Gray order: one weight pin a step
        assert all(bin((a ^ b) & 0x1F).count("1") == 1 for a, b in zip(codes, codes[1:]))


def table_run(current, idle=-0.02, drift=0.0, holds=None):
    """The table deck's output for currents current(synapse, code) in nA, settled in each hold
    (drift: nA that each hold moves over its second half)."""
    steps = [None, *characterise.table_codes()]
    hold = characterise.TABLE_HOLD
    time = np.arange(0, hold * len(steps) + 1e-12, 10 * NS)
    index = np.minimum((time / hold).astype(int), len(steps) - 1)
    fraction = time / hold - index
    values = np.array([idle if step is None else idle + current(*step) for step in steps])
    sunk = (values[index] + drift * np.clip(fraction - 0.5, 0, None)) * 1e-9
    keep = slice(None) if holds is None else time <= hold * holds
    return time[keep], sunk[keep], np.full_like(time[keep], 0.3)


def test_read_table():
    idle, table, vcm = characterise.read_table(*table_run(lambda synapse, code: 6.25 * code * (1 + 0.01 * synapse)))
    assert idle == pytest.approx(-0.02, abs=1e-9) and vcm == pytest.approx(0.3)
    assert table[(0, 15)] == pytest.approx(93.75, abs=1e-6)
    assert table[(2, -16)] == pytest.approx(-102.0, abs=1e-6)
    assert table[(1, 0)] == pytest.approx(0, abs=1e-9)
    assert len(table) == 96
    characterise.check_table(table)


def test_read_table_fails():
    with pytest.raises(ValueError, match="not settled"):
        characterise.read_table(*table_run(lambda synapse, code: 6.25 * code, drift=0.1))
    with pytest.raises(ValueError, match="before its last hold"):
        characterise.read_table(*table_run(lambda synapse, code: 6.25 * code, holds=90))


def nominal_table(change=None):
    table = {(synapse, code): 6.25 * code for synapse in range(3) for code in range(-16, 16)}
    if change:
        table.update(change)
    return table


@pytest.mark.parametrize("change", [
    {(1, 7): 2 * 43.75},     # a factor of two
    {(1, -7): -43.75 / 3},   # a third
    {(2, 0): 0.5},           # code 0 sinking
])
def test_check_table_fails(change):
    characterise.check_table(nominal_table())
    with pytest.raises(ValueError):
        characterise.check_table(nominal_table(change))


@pytest.mark.parametrize("change", [
    {(0, -3): 18.75},        # a swapped sign
    {(0, 5): 30.0, (0, 4): 30.5},  # not rising with the code
    {(synapse, code): -6.25 * code for synapse in range(3) for code in range(-16, 16)},  # every sign inverted
])
def test_check_table_keeps_the_circuit_as_measured(change):
    characterise.check_table(nominal_table(change))


# INTEGRATOR AND SHIFTER DECKS

def test_read_integrator():
    low, high, mid = characterise.read_integrator(np.arange(3.0), np.array([0.85, -0.28, 0.1]), np.array([0, 0, 80e-9]))
    assert (low, high, mid) == pytest.approx((-280, 850, 80))
    with pytest.raises(ValueError):
        characterise.read_integrator(np.arange(2.0), np.array([0.85, -0.28]), np.array([0, 0]))


def test_chord_gain():
    x = np.arange(0, 301, 10.0)
    assert characterise.chord_gain(x, 0.99 * x + 3, 130, 75) == pytest.approx(0.99)
    assert characterise.chord_gain(x, -x, 130, 75) == pytest.approx(-1)
    # on a bend the chord is the slope at the window's centre
    assert characterise.chord_gain(x, x + 1e-4 * x ** 2, 130, 70) == pytest.approx(1 + 2e-4 * 130)
    assert characterise.chord_gain(x, x + 1e-4 * x ** 2, 200, 70) == pytest.approx(1 + 2e-4 * 200)
    with pytest.raises(ValueError):
        characterise.chord_gain(x, x, 130, 5)


# VPC DECK

def vpc_run(slope=0.25, tcmp=80.0, start=0.255, fall=1 * US, vdd=VDD):
    """VC, VREF, PY and PHI1 of the VPC deck: VC - VREF falls from start at slope (mV/ns) once
    PHI1 falls, and PY falls tcmp after the crossing."""
    time = np.union1d(np.arange(0, 2.7 * US, 1 * NS), [fall])
    vref = np.full_like(time, 0.57)
    vc = vref + np.where(time <= fall, start, start - slope * 1e6 * (time - fall))
    cross = fall + start / (slope * 1e6)
    py = vdd / VDD * np.interp(time, *trapezoids([(fall + 100 * NS, cross + tcmp * NS)], time[-1]))
    phi1 = vdd / VDD * (1 - np.interp(time, *trapezoids([(fall, time[-1] - 5 * NS)], time[-1])))
    return time, vc, vref, py, phi1


@pytest.mark.parametrize("slope, tcmp", [(0.25, 80), (0.5, 80), (0.25, 40), (0.2, 120)])
def test_discharge(slope, tcmp):
    measured_slope, measured_tcmp = characterise.discharge(*vpc_run(slope, tcmp), VDD, 130)
    assert measured_slope == pytest.approx(slope, rel=1e-3)
    assert measured_tcmp == pytest.approx(tcmp, abs=1.5)


def test_discharge_on_a_bend_takes_the_centre():
    time, vc, vref, py, phi1 = vpc_run()
    # the slope falls 4 % towards VREF: 0.25 (1 - 0.04 (0.255 - v) / 0.255) mV/ns at v above VREF
    level = np.zeros_like(time)
    level[time <= 1 * US] = 0.255
    step = np.diff(time)
    for index in np.nonzero(time > 1 * US)[0]:
        v = level[index - 1]
        level[index] = v - 0.25e6 * (1 - 0.04 * (0.255 - v) / 0.255) * step[index - 1]
    slope, _ = characterise.discharge(time, vref + level, vref, py, phi1, VDD, 130, 75)
    assert slope == pytest.approx(0.25 * (1 - 0.04 * (0.255 - 0.130) / 0.255), rel=2e-3)


def test_discharge_fails():
    with pytest.raises(ValueError):
        characterise.discharge(*vpc_run(start=0.150), VDD, 130)  # starts under the window's top
    with pytest.raises(ValueError):
        characterise.discharge(*vpc_run(), VDD, 60, 75)  # window below VREF
    time, vc, vref, py, phi1 = vpc_run()
    with pytest.raises(ValueError):
        characterise.discharge(time, vc, vref, np.zeros_like(py), phi1, VDD, 130)  # PY never falls


# RAMP DECK

def test_ramp_slope():
    time = np.arange(0, 2.1 * US, 2 * NS)
    # 80 mV/us after PHI1 rises at 0.3 us, settling with 0.2 us
    ramp = 80e3 * np.clip(time - 0.3 * US, 0, None) - 2e-3 * np.exp(-np.clip(time - 0.3 * US, 0, None) / (0.2 * US))
    slope, residual = characterise.ramp_slope(time, ramp * 1e3, *characterise.RAMP_FIT)
    assert slope == pytest.approx(0.080, rel=2e-3)
    assert residual < 0.01
    assert characterise.ramp_slope(time, -ramp * 2e3, 1.2 * US, 2.0 * US)[0] == pytest.approx(-0.160, rel=2e-3)
    with pytest.raises(ValueError):
        characterise.ramp_slope(time, ramp, 1.0 * US, 1.005 * US)


# CHAIN AND PARAMETERS

def clocks(begin, fall=1.901, rise=2.001, stop=7.1):
    """PHI1 and PHI2 of one cycle with 2 ns edges, by their 50 % points, each on its own time grid."""
    return (*trapezoids([(begin + 0.101 * US, begin + fall * US)], stop * US),
            *trapezoids([(begin + rise * US, begin + 3.001 * US)], stop * US))


def test_head_start():
    begin = 4 * US
    assert characterise.head_start(*clocks(begin), VDD, begin) == pytest.approx(100.0, abs=0.01)
    assert characterise.head_start(*clocks(begin, rise=2.0063), VDD, begin) == pytest.approx(105.3, abs=0.01)
    with pytest.raises(ValueError):
        characterise.head_start(*clocks(begin, fall=3.2, rise=2.001), VDD, begin)


def test_lag_gives_tmid_at_code_zero():
    params, table = characterise.read_parameters(NOMINAL)
    lag = characterise.solve_lag(500, 80, 1.0, 1.0, 0.25, 60, 100)
    assert lag == pytest.approx(9.0)
    assert characterise.model_width(dict(params, lag_mv=lag), table, {}) == pytest.approx(500)
    # 10 % more follower gain: the lag moves so that Tmid stays
    lag = characterise.solve_lag(487.5, 82, 1.02, 1.1, 0.24, 83, 100)
    params.update(lag_mv=lag, mid_na=82, cint_pf=1.02, gain_follower=1.1, slope_mv_per_ns=0.24, tcmp_ns=83)
    assert characterise.model_width(params, table, {}) == pytest.approx(487.5)


@pytest.mark.parametrize("name, value", [("slope_mv_per_ns", 0.5), ("slope_mv_per_ns", -0.25), ("cint_pf", 2.0),
                                         ("gain_follower", 0.5), ("tcmp_ns", 0), ("head_start_ns", 200),
                                         ("mid_na", 160), ("swing_max_mv", -500), ("tmid_ns", float("nan"))])
def test_check_range_fails(name, value):
    with pytest.raises(ValueError):
        characterise.check_range(name, value)


def test_parameter_file_round_trip(tmp_path):
    params, table = characterise.read_parameters(NOMINAL)
    path = characterise.write_parameters(tmp_path / "p.params", params, table, ["first", "second"])
    assert path.read_text().startswith("# first\n# second\n")
    assert characterise.read_parameters(path) == (pytest.approx(params), pytest.approx(table))
    for text in (NOMINAL.read_text().replace("lag_mv 9.0", "lag_mv x"), NOMINAL.read_text() + "lag_mv 3\n",
                 NOMINAL.read_text().replace("current 1 3 18.7500\n", ""), NOMINAL.read_text() + "current 1 16 5\n"):
        (tmp_path / "bad.params").write_text(text)
        with pytest.raises(ValueError):
            characterise.read_parameters(tmp_path / "bad.params")


# CHARACTERISE END TO END, WITH A STAND-IN FOR NGSPICE
# The decks' outputs with known answers: Iu 6.25 nA (synapse 2 1 % high), idle -0.02 nA, mid-scale
# 80.02 nA, ramp 80 mV/us (so Cint 1.0 pF), follower gain 0.99, slope 0.25 mV/ns, t_cmp 80 ns,
# head start 100 ns, Tmid 500 ns; so V_lag = 80 x 1.8 / 1.0 - (500 - 80 + 100) x 0.25 / 0.99 mV

LAG = 80 * 1.8 - 520 * 0.25 / 0.99

FAKE = """import os, shutil, sys
from pathlib import Path
name = Path.cwd().name
deck = Path("run.sp").read_text()
if os.environ.get("FAKE_TOO_SMALL") == name and "tran 10n" in deck:
    print("doAnalyses: TRAN:  Timestep too small; time = 6.55e-06, timestep = 1.25e-20: trouble with node \\"ibias\\"")
    sys.exit(1)
for source in (Path(os.environ["FAKE_DATA"]) / name).glob("*"):
    shutil.copy(source, source.name)
print("Note: Simulation executed from .control section")
print("Total analysis time (seconds) = 2.5")
sys.exit(1 if os.environ.get("FAKE_FAIL") == name else 0)
"""


def write_runs(data, slope=0.25):
    for name in characterise.DECKS:
        (data / name).mkdir(parents=True, exist_ok=True)
    write_wrdata(data / "table" / "table.dat", *table_run(lambda synapse, code: 6.25 * code * (1 + 0.01 * (synapse == 2))))
    write_wrdata(data / "integrator" / "integrator.dat", np.arange(3.0), np.array([0.85, -0.28, 0.1]),
                 np.array([0, 0, 80.04e-9]))
    x = np.arange(0, 0.301, 0.01)
    write_wrdata(data / "shifter" / "shifter.dat", x, x, 0.99 * x)
    write_wrdata(data / "vpc" / "vpc.dat", *vpc_run(slope, 80.0), np.zeros(len(vpc_run()[0])))
    time = np.arange(0, 2.1 * US, 2 * NS)
    write_wrdata(data / "ramp" / "ramp.dat", time, 80e3 * np.clip(time - 0.3 * US, 0, None))
    # the zero-weight deck: PY 500 ns in cycle 1; VINT 130 mV above VCM, follower -5 mV, sample -1 mV
    write_wrdata(data / "zero" / "py.dat", *cycle_pulses([480, 500]))
    begin, edge = 4 * US, 4 * US + 1.9 * US
    time = np.union1d(np.arange(0, 7.1 * US, 1 * NS), [edge])
    vcm, vref = np.full_like(time, 0.30), np.full_like(time, 0.57)
    vs = vref + 0.130 - 0.005
    vc = np.where(time <= edge, vs, vs - 0.001 - 0.25e6 * (time - edge))
    phi1 = np.interp(time, *trapezoids([(begin + 0.1 * US, edge)], time[-1]))
    write_wrdata(data / "zero" / "probes.dat", time, phi1, vcm + 0.130, vcm, vs, vref, vc)


@pytest.fixture
def fake(tmp_path, monkeypatch):
    ngspice = tmp_path / "ngspice"
    ngspice.write_text(f"#!{sys.executable}\n{FAKE}")
    ngspice.chmod(0o755)
    monkeypatch.setenv("LUSMAC_NGSPICE", str(ngspice))
    monkeypatch.setenv("FAKE_DATA", str(tmp_path / "data"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    write_runs(tmp_path / "data")
    return tmp_path


def characterise_fake(fake):
    return characterise.characterise(fake / "run", fake / "header.spice", fake / "cells.spice", VDD, 2)


def test_characterise_known_answers(fake):
    path = characterise_fake(fake)
    params, table = characterise.read_parameters(path)
    assert params == pytest.approx({"cint_pf": 1.0, "mid_na": 80.02, "gain_follower": 0.99, "slope_mv_per_ns": 0.25,
                                    "lag_mv": LAG, "tcmp_ns": 80, "head_start_ns": 100, "swing_min_mv": -280,
                                    "swing_max_mv": 850}, rel=2e-3)
    assert table[(2, 15)] == pytest.approx(93.75 * 1.01, abs=1e-6) and table[(0, -16)] == pytest.approx(-100, abs=1e-6)
    text = path.read_text()
    assert text.startswith("# Written by bench/characterise.py at corner typ")
    assert "table" in text.splitlines()[1] and "CPU seconds: zero 2.5" in text
    # the decks name the corner's header and cells
    for name in characterise.DECKS:
        assert f".include {fake / 'header.spice'}" in (fake / "run" / name / "run.sp").read_text()
    # the model on these parameters gives Tmid at code 0
    (width,) = model.model_widths(path, [((0, 0, 0), (1000, 1000, 1000))], fake / "model")
    assert width == pytest.approx(500, abs=0.3)


def test_characterise_reruns_a_too_small_step(fake, monkeypatch):
    monkeypatch.setenv("FAKE_TOO_SMALL", "zero")
    path = characterise_fake(fake)
    assert "note: zero: ngspice stopped on a time step too small at 6.55e-06 s" in path.read_text()
    assert "\ntran 9n " in (fake / "run" / "zero" / "run.sp").read_text()


@pytest.mark.parametrize("name", characterise.DECKS)
def test_characterise_fails_when_a_run_fails(fake, monkeypatch, name):
    monkeypatch.setenv("FAKE_FAIL", name)
    with pytest.raises(RuntimeError, match=name):
        characterise_fake(fake)


@pytest.mark.parametrize("name, output", [("table", "table.dat"), ("integrator", "integrator.dat"),
                                          ("shifter", "shifter.dat"), ("vpc", "vpc.dat"), ("ramp", "ramp.dat"),
                                          ("zero", "probes.dat"), ("zero", "py.dat")])
def test_characterise_fails_on_a_missing_output(fake, name, output):
    (fake / "data" / name / output).unlink()
    with pytest.raises(OSError):
        characterise_fake(fake)


def test_characterise_fails_on_garbled_or_insane_output(fake):
    (fake / "data" / "ramp" / "ramp.dat").write_text("0 0\n1e-9 nan\n")
    with pytest.raises(ValueError):
        characterise_fake(fake)
    write_runs(fake / "data", slope=0.5)  # a factor of two in the slope
    with pytest.raises(ValueError, match="slope_mv_per_ns"):
        characterise_fake(fake)


def test_cpu_seconds(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 77.25\n")
    assert characterise.cpu_seconds(tmp_path) == 77.25
    (tmp_path / "run.log").write_text("no time\n")
    with pytest.raises(ValueError):
        characterise.cpu_seconds(tmp_path)


def test_characterise_command(fake):
    env = dict(os.environ, SIGNOFF_DIR=str(fake), SIGNOFF_HEADER=str(fake / "h.spice"), SIGNOFF_NETLIST=str(fake / "n.spice"),
               SIGNOFF_VDD="1.2", LUSMAC_JOBS="2")
    result = subprocess.run([sys.executable, str(ROOT / "bench/characterise.py"), str(fake / "out.params")], env=env,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert characterise.read_parameters(fake / "out.params")[0]["tcmp_ns"] == pytest.approx(80, abs=0.2)
    for arguments, extra in (([], {}), ([str(fake / "out.params")], {"SIGNOFF_VDD": ""}),
                             ([str(fake / "out.params")], {"FAKE_FAIL": "vpc"})):
        result = subprocess.run([sys.executable, str(ROOT / "bench/characterise.py"), *arguments], env=dict(env, **extra),
                                capture_output=True, text=True, cwd=ROOT)
        assert result.returncode != 0 and "characterise.py failed" in result.stderr
