"""The one-sided sign-delta rule on an ideal neuron, at the level of event times.

PY = clip(Tmid + G x sum(code x Tx) / 1000, 0, 1000) ns from PHI2 rising, ending PY delay later;
DY = 525 ns (target 1) or 475 ns (target 0). The update logic sees each fall at the first clock
edge at or after it (both edges of 20 MHz, so every 25 ns from the first edge after PHI2 rises);
a fall that lands on an edge is seen at that edge. Target 1 steps every active weight up while
PY's edge comes before DY's, target 0 down while it comes after, saturating at -16 and +15.
"""
import itertools

import numpy as np

FULL_SCALE = 1000.0
MID_SCALE = 500.0
STEP = 25.0
DY = {1: 525.0, 0: 475.0}
CODE_MIN, CODE_MAX = -16, 15
# an epoch, (1,1) first
PATTERNS = ((1, 1), (0, 1), (1, 0), (0, 0))
TASKS = {"and": lambda a, b: a & b, "or": lambda a, b: a | b}
OFFSET = 12.5      # ns from the PHI edges to the first clock edge
ALIGNED = 0.0


def width(weights, a, b, gain, mid):
    """PY width in ns; PX0 is the constant input, and a, b drive PX1 and PX2 for 1000 ns."""
    code_us = weights[0] + a * weights[1] + b * weights[2]
    return float(np.clip(mid + gain * code_us, 0.0, FULL_SCALE))


def edge(fall, offset):
    """The first clock edge at or after a fall, in ns from PHI2 rising; a pulse that never
    rises ends at 0 and one still high at PHI2 falling ends there."""
    fall = min(fall, FULL_SCALE)
    return offset + STEP * np.ceil((fall - offset) / STEP)


def step(weights, active, direction):
    moved = False
    for index in range(3):
        if active[index]:
            code = int(np.clip(weights[index] + direction, CODE_MIN, CODE_MAX))
            moved |= code != weights[index]
            weights[index] = code
    return moved


def margin(weights, task, gain, mid):
    """Worst signed distance of PY from mid-scale in ns over the four patterns, positive on
    the correct side."""
    sides = []
    for a, b in PATTERNS:
        distance = width(weights, a, b, gain, mid) - MID_SCALE
        sides.append(distance if TASKS[task](a, b) else -distance)
    return min(sides)


def cycle(weights, a, b, target, gain, mid, delay, offset):
    """One pattern: the step that the rule takes on weights (changed in place); True if a weight moved."""
    py = width(weights, a, b, gain, mid)
    py_end = edge(py + delay if py > 0 else 0.0, offset)
    dy_end = edge(DY[target], offset)
    if target and py_end < dy_end:
        return step(weights, (1, a, b), +1)
    if not target and py_end > dy_end:
        return step(weights, (1, a, b), -1)
    return False


def learn(task, gain, mid, delay, offset, max_epochs=30):
    """Learning from zero weights. Returns (learned, epochs, weights, margin_ns), where epochs
    counts the epochs in which some weight moved, and learned means that an epoch of the four
    patterns moved nothing within max_epochs."""
    weights = [0, 0, 0]
    epochs = 0
    for _ in range(max_epochs):
        moved = False
        for a, b in PATTERNS:
            moved |= cycle(weights, a, b, TASKS[task](a, b), gain, mid, delay, offset)
        if not moved:
            return True, epochs, tuple(weights), margin(weights, task, gain, mid)
        epochs += 1
    return False, epochs, tuple(weights), margin(weights, task, gain, mid)


def sweep(gains, mids, delays, offset, tasks=("and", "or"), max_epochs=30):
    """Every case of the grid as (task, gain, mid, delay, learned, epochs, margin_ns)."""
    cases = []
    for task, gain, mid, delay in itertools.product(tasks, gains, mids, delays):
        learned, epochs, _, worst = learn(task, gain, mid, delay, offset, max_epochs)
        cases.append((task, gain, mid, delay, learned, epochs, worst))
    return cases


if __name__ == "__main__":
    grid = (np.arange(22.0, 28.01, 0.5), np.arange(480.0, 520.01, 2.5), np.arange(1.0, 6.01, 1.0))
    for name, offset in (("offset", OFFSET), ("aligned", ALIGNED)):
        cases = sweep(*grid, offset)
        learned = [case for case in cases if case[4]]
        print(f"{name}: {len(cases)} cases, {len(learned)} learned, "
              f"most epochs {max(case[5] for case in learned)}, "
              f"least margin {min(case[6] for case in learned):.2f} ns")
