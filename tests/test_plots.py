import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

RUN = ROOT / "tests" / "cases" / "plots_run"
LEARN = RUN / "spec" / "learn" / "typ" / "command.log"
PNG = b"\x89PNG\r\n\x1a\n"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


# READING

def test_mac_residual_known_answer():
    # the widths are 500 + 25 x plus a pattern orthogonal to 1 and x, so the fit returns it exactly
    for corner, pattern in (("typ", [1, -2, 2, -2, 1]), ("slow", [2, -4, 4, -4, 2]), ("fast", [-1, 2, -2, 2, -1])):
        x, residual, error_pct = plots.mac_residuals(RUN, corner)
        assert np.allclose(x, [-2, -1, 0, 1, 2])
        assert np.allclose(residual, pattern, atol=1e-9)
        assert error_pct == pytest.approx(max(map(abs, pattern)) / 10)


def test_mac_residual_in_either_order(run):
    path = run / "spec" / "mac" / "typ" / "command.log"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(list(reversed(lines[:5])) + lines[5:]) + "\n")
    x, residual, error_pct = plots.mac_residuals(run, "typ")
    assert np.allclose(x, [2, 1, 0, -1, -2]) and np.allclose(residual, [1, -2, 2, -2, 1], atol=1e-9)
    assert error_pct == pytest.approx(0.2)


def test_neuron_sums_of_code_times_tx():
    sums, widths = plots.read_neuron(RUN, "slow")
    assert np.allclose(sums, [6.0, 0.0, -48.0])
    assert np.allclose(widths, [638.0, 488.0, 0.0])


def test_zero_widths_in_sample_order():
    assert np.allclose(plots.read_zero(RUN), [515.1, 492.4, 503.0])
    assert np.allclose(plots.read_zero(RUN, "slow"), [508.0, 497.5, 511.0])
    assert np.allclose(plots.read_zero(RUN, "fast"), [481.0, 486.5, 479.0])


def test_zero_samples_in_number_order(run):
    # sample 10 sorts before sample 2 by name; the reader orders by number
    folder = run / "spec" / "zero"
    (folder / "fast_sample_10").mkdir()
    (folder / "fast_sample_10" / "command.log").write_text("cycle 1: width 470.0 ns\n")
    assert np.allclose(plots.read_zero(run, "fast"), [481.0, 486.5, 479.0, 470.0])


def test_learning_trajectories():
    trajectories = plots.read_learning(LEARN)
    assert len(trajectories["AND"]) == 12 and len(trajectories["OR"]) == 8
    epoch, pattern, py, target, weights = trajectories["AND"][7]
    assert (epoch, pattern, py, target, weights) == (2, (0, 0), 450.0, 0, (-2, 1, 1))
    assert trajectories["OR"][3][3] == 0 and trajectories["OR"][1][3] == 1


def test_view_of_the_array():
    assert plots.view_of(RUN) == "extracted array"


def test_view_of_a_schematic_run(run):
    (run / "netlists" / "lusmac_array.spice").rename(run / "netlists" / "lusmac_array.schematic.spice")
    assert plots.view_of(run) == "schematic"
    (run / "netlists" / "lusmac_array.schematic.spice").unlink()
    with pytest.raises(FileNotFoundError):
        plots.view_of(run)


# FAILURES

def test_missing_mac_log_fails(run, tmp_path):
    (run / "spec" / "mac" / "slow" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        plots.read_mac(run, "slow")
    assert plots.main([str(run), "--out", str(tmp_path / "out"), "--plots", "residual"]) == 1


def test_missing_zero_samples_fail(run):
    shutil.rmtree(run / "spec" / "zero")
    with pytest.raises(FileNotFoundError):
        plots.read_zero(run)


def test_a_corner_without_zero_samples_fails(run, tmp_path):
    for folder in (run / "spec" / "zero").glob("slow_sample_*"):
        shutil.rmtree(folder)
    with pytest.raises(FileNotFoundError):
        plots.read_zero(run, "slow")
    assert plots.main([str(run), "--out", str(tmp_path / "out"), "--plots", "zero"]) == 1


@pytest.mark.parametrize("line", ["cycle 3: code x tx abc code-us, width 502.0 ns", "cycle 3: code x tx 0 code-us, width 502.0",
                                  "cycle 3: code x tx 0 code-us, width nan ns"])
def test_garbled_mac_line_fails(run, line):
    path = run / "spec" / "mac" / "typ" / "command.log"
    lines = path.read_text().splitlines()
    lines[2] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        plots.read_mac(run, "typ")


def test_learning_needs_both_tasks(run):
    path = run / "spec" / "learn" / "typ" / "command.log"
    text = path.read_text()
    path.write_text(text[:text.index("learning OR")])
    with pytest.raises(ValueError):
        plots.read_learning(path)


def test_learning_rejects_targets_of_neither_task(run):
    path = run / "spec" / "learn" / "typ" / "command.log"
    path.write_text(path.read_text().replace("epoch 1 pattern 0 1 py_ns 525.0 target 0", "epoch 1 pattern 0 1 py_ns 525.0 target 1"))
    with pytest.raises(ValueError):
        plots.read_learning(path)


def test_learning_rejects_a_garbled_line(run):
    path = run / "spec" / "learn" / "typ" / "command.log"
    path.write_text(path.read_text().replace("epoch 2 pattern 0 1 py_ns 500.0", "epoch 2 pattern 0 1 py 500.0"))
    with pytest.raises(ValueError):
        plots.read_learning(path)


# PLOTS

def test_every_plot_is_written_small_and_names_its_view(tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main([str(RUN), "--out", str(out), "--name", "test run"]) == 0
    titles = capsys.readouterr().out
    for name in ("transfer", "mac_residual", "zero_weight", "learning"):
        data = (out / f"{name}.png").read_bytes()
        assert data.startswith(PNG) and len(data) < 60_000
    assert titles.count("extracted array") == 3 and "model with the update logic" in titles
    assert titles.count("test run") == 4
