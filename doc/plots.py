#!/usr/bin/env python3
# Writes the datasheet's plots from one sign-off run folder:
#   python3 doc/plots.py [RUN] [--out doc] [--name "sign-off run of commit X"] [--plots transfer,residual,zero,learn]
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "#1f5fa8", "slow": "#c0392b", "fast": "#2e8b57"}
MARKERS = {"typ": "o", "slow": "s", "fast": "^"}
FULL_SCALE_NS = measure.FULL_SCALE_NS
MAC_LIMIT_PCT = 3.0
ZERO_LIMIT_PCT = 4.0

MAC_LINE = re.compile(r"cycle (\d+): code x tx (\S+) code-us, width (\S+) ns")
NEURON_LINE = re.compile(r"cycle (\d+): codes \(([^)]*)\) tx \(([^)]*)\) ns, width (\S+) ns, nominal (\S+) ns")
ZERO_LINE = re.compile(r"cycle (\d+): width (\S+) ns")
LEARN_LINE = re.compile(r"epoch (\d+) pattern ([01]) ([01]) py_ns (\S+) target ([01]) weights (-?\d+) (-?\d+) (-?\d+)")
PATTERNS = ((1, 1), (0, 1), (1, 0), (0, 0))
TARGETS = {"AND": {(1, 1): 1, (0, 1): 0, (1, 0): 0, (0, 0): 0},
           "OR": {(1, 1): 1, (0, 1): 1, (1, 0): 1, (0, 0): 0}}


# READING

def _lines(path, pattern, prefix):
    """Every line of a log that begins with prefix, each of which must match pattern in full."""
    path = Path(path)
    matches = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line.startswith(prefix):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise ValueError(f"{path}:{number}: unparsed line '{line}'")
        matches.append(match)
    if not matches:
        raise ValueError(f"{path}: no '{prefix}' lines")
    return matches


def _number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}: '{text}' is not finite")
    return value


def view_of(run):
    """The array's view in this run: its extraction from the drawn layout, or its schematic."""
    netlists = Path(run) / "netlists"
    if (netlists / "lusmac_array.spice").is_file():
        return "extracted array"
    if (netlists / "lusmac_array.schematic.spice").is_file():
        return "schematic"
    raise FileNotFoundError(f"{netlists}: no netlist of lusmac_array")


def read_mac(run, corner):
    """The mac bench's points at one corner: code x Tx (code-us) and PY width (ns)."""
    path = Path(run) / "spec" / "mac" / corner / "command.log"
    matches = _lines(path, MAC_LINE, "cycle ")
    x = np.array([_number(match.group(2), path) for match in matches])
    widths = np.array([_number(match.group(3), path) for match in matches])
    if len(x) < 3:
        raise ValueError(f"{path}: {len(x)} points, a line needs 3 or more")
    return x, widths


def mac_residuals(run, corner):
    """Each MAC point's distance from the best-fit line that the mac row takes (bench/measure.py)."""
    x, widths = read_mac(run, corner)
    error_pct, slope, intercept = measure.best_fit_error_pct(x, widths)
    return x, widths - (slope * x + intercept), error_pct


def read_neuron(run, corner):
    """The neuron bench's cycles at one corner: sum of code x Tx (code-us) and PY width (ns)."""
    path = Path(run) / "spec" / "neuron" / corner / "post.log"
    sums, widths = [], []
    for match in _lines(path, NEURON_LINE, "cycle "):
        codes = [_number(value, path) for value in match.group(2).split(",")]
        tx = [_number(value, path) for value in match.group(3).split(",")]
        if len(codes) != 3 or len(tx) != 3:
            raise ValueError(f"{path}: cycle {match.group(1)} does not have three synapses")
        sums.append(sum(code * time for code, time in zip(codes, tx)) / 1000)
        widths.append(_number(match.group(4), path))
    return np.array(sums), np.array(widths)


def read_zero(run, corner="typ"):
    """The zero-weight width of each mismatch sample at a corner, in sample order."""
    folders = sorted((Path(run) / "spec" / "zero").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise FileNotFoundError(f"{Path(run) / 'spec' / 'zero'}: no {corner}_sample_* folders")
    widths = []
    for folder in folders:
        path = folder / "command.log"
        matches = _lines(path, ZERO_LINE, "cycle ")
        if len(matches) != 1:
            raise ValueError(f"{path}: {len(matches)} width lines, expected one")
        widths.append(_number(matches[0].group(2), path))
    return np.array(widths)


def read_learning(path):
    """The learn bench's trajectories, as {"AND": rows, "OR": rows}; each row is (epoch, (a, b),
    py_ns, target, (w0, w1, w2)). A new trajectory starts where the epoch count falls back."""
    path = Path(path)
    runs, previous = [], None
    for match in _lines(path, LEARN_LINE, "epoch "):
        epoch = int(match.group(1))
        row = (epoch, (int(match.group(2)), int(match.group(3))), _number(match.group(4), path), int(match.group(5)),
               tuple(int(match.group(index)) for index in (6, 7, 8)))
        if previous is None or epoch < previous:
            runs.append([])
        runs[-1].append(row)
        previous = epoch
    found = {}
    for rows in runs:
        targets = {}
        for index, (epoch, pattern, _, target, _) in enumerate(rows):
            if pattern != PATTERNS[index % 4] or epoch != rows[index - index % 4][0]:
                raise ValueError(f"{path}: epoch {epoch} does not hold the four patterns in the order {PATTERNS}")
            if targets.setdefault(pattern, target) != target:
                raise ValueError(f"{path}: pattern {pattern} has targets {targets[pattern]} and {target}")
        if len(rows) % 4:
            raise ValueError(f"{path}: a trajectory ends inside an epoch")
        names = [name for name, table in TARGETS.items() if targets == table]
        if len(names) != 1:
            raise ValueError(f"{path}: a trajectory whose targets {targets} are neither AND nor OR")
        if names[0] in found:
            raise ValueError(f"{path}: two {names[0]} trajectories")
        found[names[0]] = rows
    if set(found) != set(TARGETS):
        raise ValueError(f"{path}: trajectories for {sorted(found)}, expected AND and OR")
    return found


# PLOTS

def _figure(size=(6.0, 3.6)):
    figure, axes = plt.subplots(figsize=size, dpi=100)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return figure, axes


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_transfer(run, out, name):
    view = view_of(run)
    figure, axes = _figure()
    line = np.linspace(-50, 50, 201)
    axes.plot(line, [measure.nominal_width(value) for value in line], color="#888888", linewidth=1, label="nominal")
    for corner in CORNERS:
        x, widths = read_mac(run, corner)
        sums, neuron_widths = read_neuron(run, corner)
        axes.plot(x, widths, "o", markersize=2.5, color=COLOURS[corner], label=f"{corner}, mac (synapse 0)")
        axes.plot(sums, neuron_widths, "^", markersize=4, markerfacecolor="none", color=COLOURS[corner],
                  label=f"{corner}, neuron (three synapses)")
    axes.set_xlabel("sum of code x Tx (code-us)")
    axes.set_ylabel("PY width (ns)")
    axes.legend(fontsize=6, loc="upper left", ncol=2)
    title = f"Transfer, {view}; {name}"
    axes.set_title(title, fontsize=8)
    _save(figure, Path(out) / "transfer.png")
    return title


def plot_residual(run, out, name):
    view = view_of(run)
    figure, axes = _figure()
    for corner in CORNERS:
        x, residual, error_pct = mac_residuals(run, corner)
        axes.plot(x, residual, MARKERS[corner], markersize=3, markerfacecolor="none", color=COLOURS[corner],
                  label=f"{corner}, largest {error_pct:.2f} % FS")
    limit = MAC_LIMIT_PCT / 100 * FULL_SCALE_NS
    axes.axhline(limit, color="#888888", linestyle="--", linewidth=0.8)
    axes.axhline(-limit, color="#888888", linestyle="--", linewidth=0.8, label=f"row limit {MAC_LIMIT_PCT:g} % FS")
    axes.set_xlabel("code x Tx (code-us), synapse 0")
    axes.text(0.02, 0.95, "every code at Tx 1000 ns, codes +15 and -16 at 125, 250 and 500 ns",
              transform=axes.transAxes, fontsize=6, va="top")
    axes.set_ylabel("PY minus best-fit line (ns)")
    axes.legend(fontsize=6, loc="lower right")
    title = f"MAC residual against the best-fit line, {view}; {name}"
    axes.set_title(title, fontsize=8)
    _save(figure, Path(out) / "mac_residual.png")
    return title


def plot_zero(run, out, name):
    """The zero-weight samples of each corner as a step histogram, with mean -+ 3 sigma and the limit."""
    view = view_of(run)
    deviations = {corner: read_zero(run, corner) - 500.0 for corner in CORNERS}
    every = np.concatenate(list(deviations.values()))
    bins = np.arange(np.floor(every.min() / 2) * 2 - 2, np.ceil(every.max() / 2) * 2 + 4, 2)
    figure, axes = _figure()
    limit = ZERO_LIMIT_PCT / 100 * FULL_SCALE_NS
    for edge in (-limit, limit):
        axes.axvline(edge, color="#888888", linestyle="--", linewidth=0.8)
    lines = []
    for corner, deviation in deviations.items():
        mean = float(np.mean(deviation))
        sigma = float(np.std(deviation, ddof=1)) if len(deviation) > 1 else 0.0
        axes.hist(deviation, bins=bins, histtype="step", color=COLOURS[corner], linewidth=1.2, label=corner)
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axes.axvline(edge, color=COLOURS[corner], linestyle=":", linewidth=1)
        lines.append(f"{corner}: {len(deviation)} samples, mean {mean:+.1f} ns, sigma {sigma:.1f} ns")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("zero-weight PY minus 500 ns (ns)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=6, loc="upper right")
    axes.text(0.02, 0.95, "\n".join(lines) + f"\ndotted: mean -+ 3 sigma; dashed: row limit {ZERO_LIMIT_PCT:g} % FS",
              transform=axes.transAxes, fontsize=6, va="top")
    title = f"Zero-weight width under mismatch, {view}; {name}"
    axes.set_title(title, fontsize=8)
    _save(figure, Path(out) / "zero_weight.png")
    return title


def plot_learning(path, out, name, corner="typ"):
    trajectories = read_learning(path)
    figure, grid = plt.subplots(2, 2, figsize=(6.4, 4.4), dpi=100, sharex="col")
    for column, task in enumerate(("AND", "OR")):
        rows = trajectories[task]
        steps = np.array([epoch + PATTERNS.index(pattern) / 4 for epoch, pattern, _, _, _ in rows])
        weights = np.array([row[4] for row in rows])
        top, bottom = grid[0][column], grid[1][column]
        for index in range(3):
            top.step(steps, weights[:, index], where="post", linewidth=1, label=f"W{index}")
        top.yaxis.get_major_locator().set_params(integer=True)
        top.set_title(f"{task}: weights", fontsize=8)
        top.set_ylabel("code", fontsize=7)
        for pattern in PATTERNS:
            chosen = [row for row in rows if row[1] == pattern]
            target = TARGETS[task][pattern]
            bottom.plot([row[0] for row in chosen], [row[2] for row in chosen], "o-" if target else "s--", markersize=2.5,
                        linewidth=0.8, label=f"({pattern[0]},{pattern[1]}) target {target}")
        bottom.axhline(500, color="#888888", linewidth=0.8)
        bottom.set_title(f"{task}: PY of each pattern", fontsize=8)
        bottom.xaxis.get_major_locator().set_params(integer=True)
        bottom.set_xlabel("epoch", fontsize=7)
        bottom.set_ylabel("PY (ns)", fontsize=7)
        for axes in (top, bottom):
            axes.grid(True, color="#dddddd", linewidth=0.6)
            axes.tick_params(labelsize=6)
            axes.legend(fontsize=5)
    title = f"Learning from zero weights, {corner}, model with the update logic; {name}"
    figure.suptitle(title, fontsize=8)
    _save(figure, Path(out) / "learning.png")
    return title


# MAIN

PLOTS = ("transfer", "residual", "zero", "learn")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from one sign-off run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/lusmac")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--name", help="the run's name in the titles (default: the folder)")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"comma-separated, of {','.join(PLOTS)}")
    parser.add_argument("--learn", help="the learn bench's log (default: RUN/spec/learn/typ/command.log)")
    options = parser.parse_args(argv)
    chosen = options.plots.split(",")
    unknown = sorted(set(chosen) - set(PLOTS))
    if unknown:
        parser.error(f"unknown plots {unknown}")
    run = Path(options.run)
    if not run.is_dir():
        parser.error(f"no run folder {run}")
    name = options.name or f"run {run}"
    Path(options.out).mkdir(parents=True, exist_ok=True)
    try:
        for plot in chosen:
            if plot == "learn":
                title = plot_learning(options.learn or run / "spec" / "learn" / "typ" / "command.log", options.out, name)
            else:
                title = {"transfer": plot_transfer, "residual": plot_residual, "zero": plot_zero}[plot](run, options.out, name)
            print(f"{plot}: {title}")
    except (OSError, ValueError) as error:
        print(f"plots.py failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
