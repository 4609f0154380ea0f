import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import cycle_pulses, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import characterise  # noqa: E402
import model  # noqa: E402
import vectors  # noqa: E402

NOMINAL = ROOT / "tests/cases/nominal.params"


# THE MODEL IN ICARUS ON THE NOMINAL PARAMETERS
# G = 25 ns per code-us, Tmid = 500 ns

@pytest.mark.parametrize("cycle, width", [
    (((8, 0, 0), (1000, 0, 0)), 700),
    (((-16, 0, 0), (1000, 0, 0)), 100),
    (((15, 0, 0), (1000, 0, 0)), 875),
    (((0, 0, 0), (0, 0, 0)), 500),
    (((0, 0, 0), (1000, 1000, 1000)), 500),
    (((0, 8, 0), (0, 500, 0)), 600),             # synapse 1, half width
    (((0, 0, -8), (0, 0, 250)), 450),            # synapse 2, negative
    (((-6, 4, 4), (1000, 1000, 1000)), 550),
    (((-6, 4, 4), (1000, 0, 1000)), 450),
    (((11, -7, 9), (900, 400, 700)), 835),
    (((15, 15, 0), (1000, 1000, 0)), 1000),      # +30 code-us clips at full scale
    (((15, 6, 0), (1000, 1000, 0)), 1000),       # +21
    (((-16, -16, 0), (1000, 1000, 0)), 0),       # -32 gives no pulse
    (((-16, -5, 0), (1000, 1000, 0)), 0),        # -21: the comparator delay does not cover the head start
])
def test_nominal_transfer(tmp_path, cycle, width):
    # each vector after a different one, so that nothing carries over between cycles
    widths = model.model_widths(NOMINAL, [((5, 5, 5), (1000, 1000, 1000)), cycle, ((-3, 0, 0), (1000, 0, 0))], tmp_path)
    assert widths[0] == pytest.approx(500 + 25 * 15, abs=0.5)
    assert widths[1] == pytest.approx(width, abs=0.5)
    assert widths[2] == pytest.approx(425, abs=0.5)


def test_model_matches_its_equations(tmp_path):
    """The SystemVerilog model against characterise.model_width, the same equations in Python."""
    params, table = characterise.read_parameters(NOMINAL)
    cycles = vectors.MODEL + [((code, -code // 2, 3), (tx, 700, 300)) for code, tx in ((-16, 125), (9, 800), (15, 600))]
    widths = model.model_widths(NOMINAL, cycles, tmp_path)
    for (codes, txs), width in zip(cycles, widths):
        expected = characterise.model_width(params, table, dict(enumerate(zip(codes, txs))))
        assert width == pytest.approx(expected, abs=0.01)


def write_params(path, change):
    lines = NOMINAL.read_text().splitlines()
    Path(path).write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("slope_mv_per_ns")],     # a scalar missing
    lambda lines: [line for line in lines if line != "current 2 7 43.7500"],               # a table entry missing
    lambda lines: [line.replace("lag_mv 9.0", "lag_mv nine") for line in lines],          # garbled value
    lambda lines: lines + ["gain 1.0"],                                                    # unknown name
    lambda lines: lines + ["current 3 0 0.0"],                                             # no such synapse
    lambda lines: [line.replace("cint_pf 1.0", "cint_pf -1.0") for line in lines],        # out of range
    lambda lines: [],                                                                      # empty
])
def test_model_stops_on_bad_parameters(tmp_path, change):
    path = write_params(tmp_path / "bad.params", change)
    with pytest.raises(RuntimeError, match="model stopped"):
        model.model_widths(path, [((0, 0, 0), (0, 0, 0))], tmp_path)


def test_model_stops_on_missing_parameters(tmp_path):
    with pytest.raises(RuntimeError, match="model stopped"):
        model.model_widths(tmp_path / "absent.params", [((0, 0, 0), (0, 0, 0))], tmp_path)


def test_model_fails_on_bad_vectors(tmp_path):
    with pytest.raises(RuntimeError, match="out of range"):
        model.model_widths(NOMINAL, [((16, 0, 0), (0, 0, 0))], tmp_path)
    with pytest.raises(ValueError):
        model.model_widths(NOMINAL, [((1, 0), (1000, 0))], tmp_path)
    with pytest.raises(ValueError):
        model.model_widths(NOMINAL, [], tmp_path)


def test_driver_stops_on_a_garbled_vector_file(tmp_path):
    model.model_widths(NOMINAL, [((0, 0, 0), (0, 0, 0))], tmp_path)
    for text in ("1 2 3 1000 0\n", "1 2 3 1000 0 x\n", "17 0 0 0 0 0\n", "0 0 0 1001 0 0\n"):
        (tmp_path / "vectors.txt").write_text(text)
        run = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+lusmac_params={NOMINAL}",
                              f"+vectors={tmp_path / 'vectors.txt'}"], capture_output=True, text=True)
        assert run.returncode != 0 and "FATAL" in run.stdout + run.stderr, text


def test_model_warns_at_another_head_start(tmp_path):
    path = write_params(tmp_path / "late.params", lambda lines: [line.replace("head_start_ns 100.0", "head_start_ns 80.0")
                                                                 for line in lines])
    with pytest.raises(RuntimeError, match="(?i)warning"):
        model.model_widths(path, [((0, 0, 0), (0, 0, 0))], tmp_path)


def test_read_model_widths():
    assert model.read_model_widths("width 0 12.5\nwidth 1 0.0000\ncycles 2\n", 2) == [12.5, 0.0]
    for text in ("width 0 12.5\ncycles 2\n", "width 0 1\nwidth 1 2\n", "width 0 1\nwidth 0 2\ncycles 2\n",
                 "width 0 1\nwidth 1 2\ncycles 3\n", "width 0\nwidth 1 2\ncycles 2\n", "width 0 x\nwidth 1 2\ncycles 2\n"):
        with pytest.raises(ValueError):
            model.read_model_widths(text, 2)


# AGREEMENT

def test_agreement_both_orders():
    assert model.agreement_pct([500, 600, 400], [510, 597, 400]) == pytest.approx(1.0)
    assert model.agreement_pct([510, 597, 400], [500, 600, 400]) == pytest.approx(1.0)
    assert model.agreement_pct([500, 600, 400], [500, 597, 388]) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        model.agreement_pct([500], [500, 600])
    with pytest.raises(ValueError):
        model.agreement_pct([], [])


def test_model_vectors():
    learn = vectors.MODEL[:vectors.MODEL_LEARN]
    assert [tuple(codes) for codes, _ in learn] == [vectors.MODEL_WEIGHTS] * 4
    assert [tuple(tx) for _, tx in learn] == [(1000, 1000, 1000), (1000, 0, 1000), (1000, 1000, 0), (1000, 0, 0)]
    assert len(vectors.MODEL) <= 6 and tuple(vectors.MODEL_LEAD_IN) == tuple(vectors.MODEL[0])
    # the mixed vectors stay inside the linear range, with both signs
    for codes, txs in vectors.MODEL[vectors.MODEL_LEARN:]:
        assert abs(sum(code * tx for code, tx in zip(codes, txs))) < 16000
        assert min(codes) < 0 < max(codes) and any(0 < tx < 1000 for tx in txs)


# THE TRANSISTORS, WITH A STAND-IN FOR NGSPICE

FAKE = """import os, shutil, sys
from pathlib import Path
deck = Path("run.sp").read_text()
Path("seen.sp").write_text(deck)
if os.environ.get("FAKE_TOO_SMALL") and "tran 10n" in deck:
    print("doAnalyses: TRAN:  Timestep too small; time = 6.55e-06, timestep = 1.25e-20: trouble with node \\"ibias\\"")
    sys.exit(1)
shutil.copy(os.environ["FAKE_DATA"], "py.dat")
print("Note: Simulation executed from .control section")
print("Total analysis time (seconds) = 12.5")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!{sys.executable}\n{FAKE}")
    fake.chmod(0o755)
    monkeypatch.setenv("LUSMAC_NGSPICE", str(fake))
    return tmp_path


def test_transistor_widths(fake_ngspice, monkeypatch):
    data = fake_ngspice / "py.dat"
    write_wrdata(data, *cycle_pulses([800, 550.5, 450, 349.5]))
    monkeypatch.setenv("FAKE_DATA", str(data))
    cycles = vectors.MODEL[:3]
    widths = model.transistor_widths(fake_ngspice / "run", fake_ngspice / "header.spice", fake_ngspice / "cells.spice",
                                     1.2, cycles, "test vectors", ((0, 0, 0), (0, 0, 0)))
    assert widths == pytest.approx([550.5, 450, 349.5], abs=0.01)
    deck = (fake_ngspice / "run" / "seen.sp").read_text()
    assert deck.splitlines()[1] == f".include {fake_ngspice / 'header.spice'}"
    # the lead-in runs first: PX1 pulses in cycles 1 and 2 only
    assert "vpx1 px1_s 0 pwl(0u 0 4.299u 0" in deck
    assert characterise.cpu_seconds(fake_ngspice / "run") == 12.5


def test_transistor_widths_rerun_on_a_too_small_step(fake_ngspice, monkeypatch):
    data = fake_ngspice / "py.dat"
    write_wrdata(data, *cycle_pulses([550, 550]))
    monkeypatch.setenv("FAKE_DATA", str(data))
    monkeypatch.setenv("FAKE_TOO_SMALL", "1")
    widths = model.transistor_widths(fake_ngspice / "run", "h", "n", 1.2, vectors.MODEL[:1], "test")
    assert widths == pytest.approx([550], abs=0.01)
    assert "\ntran 9n " in (fake_ngspice / "run" / "seen.sp").read_text()
    assert "Timestep too small" in (fake_ngspice / "run" / "first.log").read_text()


def test_transistor_widths_fail(fake_ngspice, monkeypatch):
    data = fake_ngspice / "py.dat"
    write_wrdata(data, *cycle_pulses([550, 550]))  # one cycle short
    monkeypatch.setenv("FAKE_DATA", str(data))
    with pytest.raises(ValueError):
        model.transistor_widths(fake_ngspice / "run", "h", "n", 1.2, vectors.MODEL[:2], "test")
    monkeypatch.setenv("FAKE_DATA", str(fake_ngspice / "absent.dat"))
    with pytest.raises(RuntimeError):
        model.transistor_widths(fake_ngspice / "run", "h", "n", 1.2, vectors.MODEL[:1], "test")


# THE BENCH

def test_bench_prints_both_figures(tmp_path, monkeypatch, capsys):
    params = tmp_path / "lusmac.params"
    params.write_text("# note: zero: a retry\n" + NOMINAL.read_text())
    (tmp_path / "characterise" / "zero").mkdir(parents=True)
    (tmp_path / "characterise" / "zero" / "run.log").write_text("Total analysis time (seconds) = 70\n")
    (tmp_path / "neuron").mkdir()
    (tmp_path / "neuron" / "run.log").write_text("Total analysis time (seconds) = 250\n")
    transistors = [548, 452, 447, 350, 845, 225]  # against the nominal model's 550, 450, 450, 350, 835, 227.5
    monkeypatch.setattr(characterise, "characterise", lambda *arguments: params)
    monkeypatch.setattr(model, "transistor_widths", lambda *arguments: transistors)
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.2"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("LUSMAC_VECTORS", raising=False)
    model.main()
    out = capsys.readouterr().out
    assert "agree_pct = 1\n" in out and "learn_agree_pct = 0.3\n" in out
    assert "note: zero: a retry" in out and "compared deck 250.0" in out
