import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import US, cycle_pulses, write_wrdata, zero_probes

ROOT = Path(__file__).resolve().parents[1]

# stands in for ngspice: copies the table prepared for its part and prints the log asked for
FAKE = """import os, shutil, sys
from pathlib import Path
part = Path.cwd().name
source = Path(os.environ["FAKE_DATA"]) / (part + ".dat")
if source.exists():
    shutil.copy(source, "py.dat")
probes = Path(os.environ["FAKE_DATA"]) / (part + ".probes.dat")
if probes.exists():
    shutil.copy(probes, "probes.dat")
print(os.environ.get("FAKE_LOG", "Note: Simulation executed from .control section"))
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


def run_parts(tmp_path, parts, bench="mac", **extra):
    """parts: the PY widths of each part's cycles, lead-in first (for zero, one list, the run's own)."""
    data = tmp_path / "data"
    data.mkdir(exist_ok=True)
    for index, widths in enumerate(parts, start=1):
        write_wrdata(data / (f"part{index}.dat" if bench == "mac" else "run.dat"), *cycle_pulses(widths))
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!{sys.executable}\n{FAKE}")
    fake.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_VDD="1.2", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), LUSMAC_NGSPICE=str(fake), FAKE_DATA=str(data),
               LUSMAC_VECTORS=str(ROOT / "tests/cases/vectors_example.py"))
    env.update(extra)
    env = {name: value for name, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, str(ROOT / "bench/parts.py"), bench], env=env,
                            capture_output=True, text=True, cwd=ROOT)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}, run


# the example's five MAC vectors in two parts of three and two; lead-ins read 800 and 900 ns.
# Joined in the wrong order the residuals would not be the 4 ns of the known answer
GOOD = [[800, 500 + 3, 512.5 - 4, 525 - 1], [900, 537.5 + 2, 550]]


def test_parts_join_in_order(tmp_path):
    result, figures, run = run_parts(tmp_path, GOOD)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"err_pct": 0.4, "slope_ns": 25, "intercept_ns": 500}, abs=1e-4)
    deck = (run / "part2" / "run.sp").read_text()
    assert deck.splitlines()[1] == f".include {tmp_path / 'header.spice'}"
    assert f".include {ROOT / 'cells' / 'lusmac_neuron.spice'}" in deck and "../cells" not in deck


@pytest.mark.parametrize("extra", [
    {"FAKE_EXIT": "1"},
    {"FAKE_LOG": "Note: Transient op started"},
    {"FAKE_LOG": "Error: no such vector v(py)"},
    {"FAKE_LOG": "tran simulation(s) aborted"},
    {"SIGNOFF_HEADER": None},
    {"SIGNOFF_VDD": "1.2V"},
])
def test_parts_fail(tmp_path, extra):
    result, figures, _ = run_parts(tmp_path, GOOD, **extra)
    assert result.returncode != 0 and not figures and "parts.py failed" in result.stderr


def test_parts_fail_on_a_missing_or_short_table(tmp_path):
    result, figures, _ = run_parts(tmp_path, [GOOD[0]])  # no table for part 2
    assert result.returncode != 0 and not figures
    result, figures, _ = run_parts(tmp_path, [GOOD[0], GOOD[1][:2]])  # part 2 stops a cycle short
    assert result.returncode != 0 and not figures


# the example's zero-weight deck: cycle 3 measured at 487 ns, the probes of test_measure's
# known answer (VC 103 mV above VREF at 0.25 mV/ns, PY falling 174 ns after the crossing)
ZERO = [[800, 500, 500, 487, 700]]
ZERO_FIGURES = {"dev_pct": -1.3, "slope_mv_per_ns": 0.25, "integrator_ns": 400, "follower_ns": 8, "sample_ns": 4,
                "comparator_ns": 174, "closure_ns": -1}


def test_zero_sample(tmp_path):
    (tmp_path / "data").mkdir()
    zero_probes(tmp_path / "data" / "run.probes.dat", 10 * US, stop=16.1 * US)
    result, figures, run = run_parts(tmp_path, ZERO, bench="zero")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx(ZERO_FIGURES, abs=1e-4)
    deck = (run / "run.sp").read_text()
    assert deck.splitlines()[1] == f".include {tmp_path / 'header.spice'}" and "wrdata probes.dat v(xdut.vint)" in deck


@pytest.mark.parametrize("extra", [{"FAKE_LOG": "Note: Transient op started"}, {"FAKE_EXIT": "1"}, {"SIGNOFF_NETLIST": None}])
def test_zero_sample_fails(tmp_path, extra):
    (tmp_path / "data").mkdir()
    zero_probes(tmp_path / "data" / "run.probes.dat", 10 * US, stop=16.1 * US)
    result, figures, _ = run_parts(tmp_path, ZERO, bench="zero", **extra)
    assert result.returncode != 0 and not figures and "parts.py failed" in result.stderr


def test_zero_sample_fails_without_probes(tmp_path):
    result, figures, _ = run_parts(tmp_path, ZERO, bench="zero")
    assert result.returncode != 0 and not figures


def test_parts_refuse_an_unknown_bench(tmp_path):
    result, figures, _ = run_parts(tmp_path, GOOD, bench="drift")
    assert result.returncode != 0 and not figures and "usage" in result.stderr
