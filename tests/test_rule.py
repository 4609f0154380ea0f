import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import rule  # noqa: E402

GAINS = np.arange(22.0, 28.01, 0.5)
MIDS = np.arange(480.0, 520.01, 2.5)
DELAYS = np.arange(1.0, 6.01, 1.0)


# EDGES AND STEPS

def test_edges_on_both_clocks():
    assert rule.edge(525.0, rule.OFFSET) == 537.5
    assert rule.edge(475.0, rule.OFFSET) == 487.5
    assert rule.edge(512.5, rule.OFFSET) == 512.5
    assert rule.edge(512.6, rule.OFFSET) == 537.5
    assert rule.edge(525.0, rule.ALIGNED) == 525.0
    assert rule.edge(500.5, rule.ALIGNED) == 525.0


def test_pulse_that_never_rises_or_never_falls():
    assert rule.edge(0.0, rule.OFFSET) == 12.5
    assert rule.edge(2500.0, rule.OFFSET) == rule.edge(1000.0, rule.OFFSET) == 1012.5


def test_width_clips():
    assert rule.width((0, 0, 0), 1, 1, 25.0, 500.0) == 500.0
    assert rule.width((2, -1, 3), 1, 0, 25.0, 500.0) == 525.0
    assert rule.width((15, 15, 15), 1, 1, 25.0, 500.0) == 1000.0
    assert rule.width((-16, -16, 0), 1, 1, 25.0, 500.0) == 0.0


def test_step_saturates_at_both_ends():
    weights = [15, -16, 3]
    assert rule.step(weights, (1, 0, 0), +1) is False
    assert weights == [15, -16, 3]
    assert rule.step(weights, (1, 1, 1), -1) is True
    assert weights == [14, -16, 2]


def test_first_epoch_by_hand():
    # G 25 ns, Tmid 500 ns, PY 3 ns late, offset clock, AND. (1,1): PY 500 ends at 512.5 before
    # DY's 537.5, all up. (0,1): 550 against 487.5, w0 and w2 down. (1,0): 525, w0 and w1 down.
    # (0,0): 475 ends at 487.5 with DY, nothing
    weights = [0, 0, 0]
    steps = []
    for a, b in rule.PATTERNS:
        steps.append(rule.cycle(weights, a, b, a & b, 25.0, 500.0, 3.0, rule.OFFSET))
        if (a, b) == (1, 1):
            assert weights == [1, 1, 1]
    assert steps == [True, True, True, False]
    assert weights == [-1, 0, 0]


def test_margin_is_the_worst_side():
    # G 24.5, Tmid 500.5: PY 525, 451.5, 476, 402.5 for the four patterns
    assert rule.margin((-4, 3, 2), "and", 24.5, 500.5) == pytest.approx(24.0)
    # the same weights for OR put (0,1) and (1,0) on the wrong side
    assert rule.margin((-4, 3, 2), "or", 24.5, 500.5) == pytest.approx(-48.5)


# THE CASES OF THE PLAN'S REVIEW (R1)

@pytest.mark.parametrize("delay", DELAYS)
@pytest.mark.parametrize("mid", [500.5, 499.8])
@pytest.mark.parametrize("task", ["and", "or"])
def test_offset_clock_learns(task, mid, delay):
    learned, epochs, _, worst = rule.learn(task, 24.5, mid, delay, rule.OFFSET)
    assert learned and epochs <= 12
    assert worst >= 7.0


@pytest.mark.parametrize("delay", DELAYS)
@pytest.mark.parametrize("mid", [500.5, 499.8])
def test_aligned_clock_fails_and(mid, delay):
    # the review's failing case: AND stops with a pattern within 0.5 ns of mid-scale, or needs
    # more than 12 epochs
    learned, epochs, _, worst = rule.learn("and", 24.5, mid, delay, rule.ALIGNED)
    assert (learned and abs(worst) <= 0.5 + 1e-9) or epochs > 12


def test_offset_clock_over_the_review_grid():
    cases = rule.sweep(GAINS, MIDS, DELAYS, rule.OFFSET)
    assert len(cases) == 2 * 13 * 17 * 6
    assert all(learned for _, _, _, _, learned, _, _ in cases)
    assert max(epochs for *_, epochs, _ in cases) <= 12
    assert min(worst for *_, worst in cases) >= 7.0 - 1e-9


def test_aligned_clock_over_the_review_grid_has_thin_cases():
    cases = rule.sweep(GAINS, MIDS, DELAYS, rule.ALIGNED)
    thin = [case for case in cases if not case[4] or case[5] > 12 or case[6] < 7.0]
    assert thin
