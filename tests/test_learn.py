import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import learn  # noqa: E402

NOMINAL = ROOT / "tests/cases/nominal.params"


# MARGIN

def test_margin_known_answer():
    # 525 ns for target 1 is 2.5 % FS on the correct side, 450 ns for target 0 is 5 %
    assert learn.margin_pct([525.0, 450.0], [1, 0]) == pytest.approx(2.5)
    assert learn.margin_pct([450.0, 525.0], [0, 1]) == pytest.approx(2.5)


def test_margin_sign_follows_target():
    assert learn.margin_pct([480.0, 400.0], [1, 0]) == pytest.approx(-2.0)
    assert learn.margin_pct([520.0, 400.0], [0, 0]) == pytest.approx(-2.0)


def test_margin_worst_in_both_orders():
    assert learn.margin_pct([600.0, 510.0], [1, 1]) == pytest.approx(1.0)
    assert learn.margin_pct([510.0, 600.0], [1, 1]) == pytest.approx(1.0)


@pytest.mark.parametrize("widths, targets", [([], []), ([500.0], [1, 0])])
def test_margin_refuses_mismatched_input(widths, targets):
    with pytest.raises(ValueError):
        learn.margin_pct(widths, targets)


def test_pin_cycles_drive_the_constant_input():
    cycles = learn.pin_cycles((-4, 3, 2))
    assert cycles == [((-4, 3, 2), (1000, 1000, 1000)), ((-4, 3, 2), (1000, 0, 1000)),
                      ((-4, 3, 2), (1000, 1000, 0)), ((-4, 3, 2), (1000, 0, 0))]


# CO-SIMULATION ON THE NOMINAL MODEL

def test_nominal_and_is_learned(tmp_path):
    result = learn.cosimulate(tmp_path, NOMINAL, "and")
    assert result["learned"] and not result["saturated"]
    assert result["epochs"] == 9
    assert result["weights"] == (-4, 3, 2)
    assert result["model_margin_pct"] == pytest.approx(2.5, abs=0.01)


def test_inverted_weights_stop_at_saturation(tmp_path):
    # every code's current with its sign turned round: the logic steps until the weights
    # saturate, and an epoch then moves nothing with every pattern on the wrong side
    lines = []
    for line in NOMINAL.read_text().splitlines():
        if line.startswith("current "):
            _, synapse, code, value = line.split()
            line = f"current {synapse} {code} {-float(value):.4f}"
        lines.append(line)
    params = tmp_path / "inverted.params"
    params.write_text("\n".join(lines) + "\n")
    result = learn.cosimulate(tmp_path / "run", params, "and")
    assert result["saturated"]
    assert result["model_margin_pct"] < 0


def test_garbled_parameters_fail(tmp_path):
    params = tmp_path / "garbled.params"
    params.write_text(NOMINAL.read_text().replace("slope_mv_per_ns 0.25", "slope_mv_per_ns"))
    with pytest.raises(RuntimeError):
        learn.cosimulate(tmp_path / "run", params, "and")
