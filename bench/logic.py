import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/lusmac_learn.sv")
MODEL = Path("model/lusmac_neuron.sv")
PARAMS = Path("tests/cases/nominal.params")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$", re.MULTILINE)
# what Icarus prints on $fatal, $error and a failed run
SIMULATION_ERROR = re.compile(r"^(FATAL|ERROR|VVP error|.*\berror\b:)", re.IGNORECASE | re.MULTILINE)


# TOOLS

def run(command, folder, log_name):
    log = folder / log_name
    with open(log, "w") as out:
        code = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if code:
        raise RuntimeError(f"{command[0]} exited with {code}, see {log}")
    return text


def compile_bench(folder, sources, top, includes=()):
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", "bench.vvp"]
    command += [f"-I{path}" for path in includes]
    run(command + [str(Path(source).resolve()) for source in sources], folder, "compile.log")


def simulate(folder, plusargs=(), log_name="run.log"):
    text = run(["vvp", "-n", "bench.vvp", *plusargs], folder, log_name)
    error = SIMULATION_ERROR.search(text)
    if error:
        raise RuntimeError(f"the simulation reported '{error.group(0).strip()}', see {folder / log_name}")
    return text


# FIGURES

def figures(text):
    return [(name, float(value)) for name, value in FIGURE.findall(text)]


def last_figure(text, name):
    """The value of the last figure line, which must be NAME; an integer count."""
    found = figures(text)
    if not found:
        raise ValueError(f"no figure lines in the simulation's output, expected '{name} = N' last")
    last_name, value = found[-1]
    if last_name != name:
        raise ValueError(f"the last figure line is '{last_name}', expected '{name}'")
    if value != int(value) or value < 0:
        raise ValueError(f"{name} = {value} is not a count")
    return int(value)


def figure(text, name):
    values = [value for found, value in figures(text) if found == name]
    if len(values) != 1:
        raise ValueError(f"expected one '{name} = ...' line, found {len(values)}")
    return values[0]


# REGISTERS

def registers(netlist):
    """Names of the module's registers in a Yosys JSON netlist: the named wires whose bits all
    come from flip-flops or latches, enough of them to cover every stored bit."""
    modules = netlist["modules"]
    if len(modules) != 1:
        raise ValueError(f"expected one module in the netlist, found {sorted(modules)}")
    module = next(iter(modules.values()))
    stored = set()
    for cell in module["cells"].values():
        if "dff" in cell["type"] or "dlatch" in cell["type"]:
            stored.update(bit for bit in cell["connections"]["Q"] if isinstance(bit, int))
    if not stored:
        raise ValueError("the netlist holds no flip-flop")
    names, covered = [], set()
    for name, net in sorted(module["netnames"].items()):
        bits = [bit for bit in net["bits"] if isinstance(bit, int)]
        if not net.get("hide_name") and bits and len(bits) == len(net["bits"]) and set(bits) <= stored:
            names.append(name)
            covered.update(bits)
    if covered != stored:
        raise ValueError(f"{len(stored - covered)} stored bits have no register name to check")
    return names


def registers_include(rtl, folder):
    """registers.svh for reset_tb.sv: every register of RTL, read from Yosys's elaboration."""
    run(["yosys", "-q", "-p", f"read_slang {rtl.resolve()} --top lusmac_learn; proc; opt_clean; "
         "write_json registers.json"], folder, "yosys.log")
    names = registers(json.loads((folder / "registers.json").read_text()))
    lines = ["// written by bench/logic.py from Yosys's elaboration of the RTL", "",
             f"int register_count = {len(names)};", "",
             "task automatic check_registers();"]
    lines += [f'    note("dut.{name}", $isunknown(dut.{name}));' for name in names]
    lines += ["endtask", "", "task automatic count_known_registers();"]
    lines += [f'    if (dut.{name} !== {{$bits(dut.{name}){{1\'bx}}}}) known_at_start.push_back("dut.{name}");'
              for name in names]
    lines += ["endtask", ""]
    (folder / "registers.svh").write_text("\n".join(lines))
    return names


# LEARNING

PATTERN_LINE = re.compile(r"^pattern ([01]) ([01]) py_ns = (-?\d+(?:\.\d+)?) target = ([01])$", re.MULTILINE)
TARGETS = {"and": lambda a, b: a & b, "or": lambda a, b: a | b}
ORDER = [(1, 1), (0, 1), (1, 0), (0, 0)]


def learn_result(text, task):
    """The learn bench's lines as a dict: epochs, learned, weights (three codes), patterns
    ({(a, b): (py_ns, target)} in the epoch's order) and margin_pct."""
    epochs = figure(text, "epochs")
    learned = figure(text, "learned")
    if epochs != int(epochs) or epochs < 0 or learned not in (0, 1):
        raise ValueError(f"epochs = {epochs}, learned = {learned}: not a count and a flag")
    weights = re.findall(r"^weights = (-?\d+) (-?\d+) (-?\d+)$", text, re.MULTILINE)
    if len(weights) != 1:
        raise ValueError(f"expected one 'weights = w0 w1 w2' line, found {len(weights)}")
    codes = tuple(int(code) for code in weights[0])
    if not all(-16 <= code <= 15 for code in codes):
        raise ValueError(f"weights {codes} outside -16 to +15")
    patterns = [(int(a), int(b), float(py), int(target)) for a, b, py, target in PATTERN_LINE.findall(text)]
    if [(a, b) for a, b, _, _ in patterns] != ORDER:
        raise ValueError(f"expected the patterns {ORDER} once each in order, found {patterns}")
    for a, b, py, target in patterns:
        if target != TARGETS[task](a, b) or not 0 <= py <= 1000:
            raise ValueError(f"pattern {a} {b}: PY {py} ns, target {target} for {task}")
    return {"epochs": int(epochs), "learned": int(learned), "weights": codes,
            "patterns": {(a, b): (py, target) for a, b, py, target in patterns},
            "margin_pct": figure(text, "margin_pct")}


# BENCHES

def reset(folder, rtl):
    names = registers_include(rtl, folder)
    compile_bench(folder, [rtl, ROOT / "bench/reset_tb.sv"], "reset_tb", includes=[folder])
    text = simulate(folder)
    unknowns = last_figure(text, "unknowns")
    if figure(text, "registers") != len(names):
        raise ValueError("the bench checked another number of registers than the netlist holds")
    known = int(figure(text, "known_at_start"))
    if known:
        raise ValueError(f"{known} registers held a value before reset, so the test cannot see "
                         f"what reset leaves out (an initial value in the RTL?), see {folder / 'run.log'}")
    print(f"registers = {len(names)}")
    print(f"unknowns = {unknowns}")


def logic(folder, rtl):
    compile_bench(folder, [rtl, MODEL, ROOT / "bench/logic_tb.sv"], "logic_tb")
    text = simulate(folder, [f"+lusmac_params={PARAMS.resolve()}"])
    failures = last_figure(text, "failures")
    print(f"cycles = {int(figure(text, 'cycles'))}")
    print(f"failures = {failures}")


def learn(folder, rtl, task, params, max_epochs):
    compile_bench(folder, [rtl, MODEL, ROOT / "bench/learn_tb.sv"], "learn_tb")
    text = simulate(folder, [f"+lusmac_params={params.resolve()}", f"+task={task}", f"+max_epochs={max_epochs}"],
                    log_name=f"learn_{task}.log")
    result = learn_result(text, task)
    print(f"epochs = {result['epochs']}")
    print(f"learned = {result['learned']}")
    print("weights = {} {} {}".format(*result["weights"]))
    for (a, b), (py, target) in result["patterns"].items():
        print(f"pattern {a} {b} py_ns = {py:.3f} target = {target}")
    print(f"margin_pct = {result['margin_pct']:.3f}")


BENCHES = {"reset": reset, "logic": logic, "learn": learn}


def main(arguments):
    parser = argparse.ArgumentParser(description="Icarus benches of the update logic")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", type=Path, default=RTL, help="the update logic's source")
    parser.add_argument("--task", choices=sorted(TARGETS), default="and", help="learn: the function learned")
    parser.add_argument("--params", type=Path, default=PARAMS, help="learn: the model's parameter file")
    parser.add_argument("--max-epochs", type=int, default=30, help="learn: epochs before giving up")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (options.rtl, options.params):
        if not path.is_file():
            raise FileNotFoundError(f"{path} not found")
    if options.bench == "learn":
        learn(folder, options.rtl, options.task, options.params, options.max_epochs)
    else:
        BENCHES[options.bench](folder, options.rtl)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        sys.exit(f"logic.py failed: {error}")
