import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402
import rule  # noqa: E402

RTL = ROOT / "rtl/lusmac_learn.sv"


# FIGURE LINES

def test_last_figure_known_answer():
    text = "mismatch at 3250.0 ns\ncycles = 692\nfailures = 3\n$finish called\n"
    assert logic.last_figure(text, "failures") == 3
    assert logic.figure(text, "cycles") == 692


@pytest.mark.parametrize("text", ["", "failures = 3\ncycles = 692\n", "failures = 2.5\n", "failures = -1\n",
                                  "failures = three\n"])
def test_last_figure_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        logic.last_figure(text, "failures")


def test_figure_must_be_printed_once():
    with pytest.raises(ValueError):
        logic.figure("cycles = 1\ncycles = 2\n", "cycles")


# REGISTER NAMES FROM A NETLIST

def netlist(cells, netnames):
    return {"modules": {"lusmac_learn": {"cells": cells, "netnames": netnames}}}


def test_registers_known_answer():
    cells = {"a": {"type": "$adff", "connections": {"Q": [2, 3]}}, "b": {"type": "$dff", "connections": {"Q": [4]}}}
    names = {"count": {"bits": [2, 3]}, "count_low": {"bits": [2]}, "armed": {"bits": [4]},
             "sum": {"bits": [3, 5]}, "$auto$1": {"bits": [4], "hide_name": 1}, "tied": {"bits": ["1"]}}
    assert logic.registers(netlist(cells, names)) == ["armed", "count", "count_low"]


def test_registers_refuse_an_unnamed_bit_or_no_register():
    cells = {"a": {"type": "$adff", "connections": {"Q": [2, 3]}}}
    with pytest.raises(ValueError):
        logic.registers(netlist(cells, {"count_low": {"bits": [2]}}))
    with pytest.raises(ValueError):
        logic.registers(netlist({}, {"count": {"bits": [2]}}))


# LEARN LINES

LEARNED = """epochs = 9
learned = 1
weights = -4 3 2
pattern 1 1 py_ns = 525.000 target = 1
pattern 0 1 py_ns = 450.000 target = 0
pattern 1 0 py_ns = 475.000 target = 0
pattern 0 0 py_ns = 400.000 target = 0
margin_pct = 2.500
"""


def test_learn_result_known_answer():
    result = logic.learn_result(LEARNED, "and")
    assert result["epochs"] == 9 and result["learned"] == 1 and result["weights"] == (-4, 3, 2)
    assert result["patterns"][(0, 1)] == (450.0, 0)
    assert result["margin_pct"] == 2.5


@pytest.mark.parametrize("text, task", [
    (LEARNED, "or"),                                                     # targets of AND
    (LEARNED.replace("pattern 0 1 py_ns = 450.000 target = 0\n", ""), "and"),
    (LEARNED.replace("pattern 1 1", "pattern 1 9"), "and"),
    (LEARNED.replace("weights = -4 3 2", "weights = -17 3 2"), "and"),
    (LEARNED.replace("learned = 1", "learned = 2"), "and"),
    (LEARNED.replace("epochs = 9\n", ""), "and"),
    (LEARNED.replace("py_ns = 525.000", "py_ns = 1525.000"), "and"),
])
def test_learn_result_refuses_garbled_output(text, task):
    with pytest.raises(ValueError):
        logic.learn_result(text, task)


# THE BENCHES IN ICARUS

def run_bench(tmp_path, *arguments):
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "bench/logic.py"), *arguments], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(run)), capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (-?\d+(?:\.\d+)?)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def patched_copy(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "lusmac_learn.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reset_leaves_nothing_unknown(tmp_path):
    result, figures = run_bench(tmp_path, "reset")
    assert result.returncode == 0, result.stderr
    assert figures["unknowns"] == 0 and figures["registers"] >= 15
    assert result.stdout.strip().splitlines()[-1] == "unknowns = 0"


def test_reset_finds_a_register_left_out(tmp_path):
    copy = patched_copy(tmp_path, "            armed         <= 1'b0;\n", "")
    result, figures = run_bench(tmp_path, "reset", "--rtl", str(copy))
    assert result.returncode == 0, result.stderr
    assert figures["unknowns"] > 0


def test_reset_refuses_an_initial_value(tmp_path):
    # a register that starts known would hide what reset leaves out
    copy = patched_copy(tmp_path, "    logic                  armed;", "    logic                  armed = 1'b0;")
    result, figures = run_bench(tmp_path, "reset", "--rtl", str(copy))
    assert result.returncode != 0
    assert "unknowns" not in figures


def test_logic_bench_passes_on_the_rtl(tmp_path):
    result, figures = run_bench(tmp_path, "logic")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0 and figures["cycles"] > 600
    assert result.stdout.strip().splitlines()[-1] == "failures = 0"


@pytest.mark.parametrize("old, new", [
    # the planted fault's slip, written here again: no saturation at -16
    ("        else if (down && $signed(code) != W_MIN) return code - 5'd1;",
     "        else if (down)                           return code - 5'd1;"),
    # a step down where PY ends before DY
    ("(py_count > dy_count)", "(py_count < dy_count)"),
    # only the rising-edge samples of PY counted, twice
    ("2'(phi2_on_fall & fall_sample[1])", "2'(phi2_on_rise & rise_sample[4])"),
])
def test_logic_bench_catches_slips(tmp_path, old, new):
    result, figures = run_bench(tmp_path, "logic", "--rtl", str(patched_copy(tmp_path, old, new)))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_logic_bench_fails_to_run_on_a_broken_source(tmp_path):
    copy = patched_copy(tmp_path, "endmodule", "")
    result, figures = run_bench(tmp_path, "logic", "--rtl", str(copy))
    assert result.returncode != 0 and "failures" not in figures


@pytest.mark.parametrize("task", ["and", "or"])
def test_learning_agrees_with_the_rule(tmp_path, task):
    # nominal.params is G 25 ns, Tmid 500 ns, and the model's PY has no delay
    result, figures = run_bench(tmp_path, "learn", "--task", task)
    assert result.returncode == 0, result.stderr
    learned = logic.learn_result(result.stdout, task)
    expected = rule.learn(task, 25.0, 500.0, 0.0, rule.OFFSET)
    assert (learned["learned"], learned["epochs"], learned["weights"]) == expected[:3]
    assert learned["margin_pct"] == pytest.approx(expected[3] / 10.0, abs=1e-3)


def test_learning_fails_without_the_model_parameters(tmp_path):
    empty = tmp_path / "empty.params"
    empty.write_text("# nothing\n")
    result, figures = run_bench(tmp_path, "learn", "--params", str(empty))
    assert result.returncode != 0 and "epochs" not in figures
