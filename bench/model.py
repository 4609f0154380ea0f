import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import characterise
import measure
import parts
import post
import stimulus

HERE = Path(__file__).resolve().parent
MODEL = HERE.parent / "model" / "lusmac_neuron.sv"
DRIVER = HERE / "model_tb.sv"
PROBLEM = re.compile(r"\b(error|fatal|warning)\b", re.IGNORECASE)


# THE MODEL IN ICARUS

def write_vectors(path, cycles):
    lines = [" ".join([*(str(int(code)) for code in codes), *(f"{float(tx):g}" for tx in widths)]) for codes, widths in cycles]
    Path(path).write_text("\n".join(lines) + "\n")


def model_widths(params, cycles, folder):
    """PY width in ns of each cycle, from model/lusmac_neuron.sv with the parameter file params,
    driven by bench/model_tb.sv in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cycles = [post.check_cycle(entry, position) for position, entry in enumerate(cycles)]
    if not cycles:
        raise ValueError("no cycles for the model")
    write_vectors(folder / "vectors.txt", cycles)
    compiled = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(MODEL), str(DRIVER)],
                           capture_output=True, text=True)
    if build.returncode or build.stdout.strip() or build.stderr.strip():
        raise RuntimeError(f"iverilog failed: {(build.stdout + build.stderr).strip()}")
    run = subprocess.run(["vvp", "-n", str(compiled), f"+lusmac_params={Path(params).resolve()}",
                          f"+vectors={(folder / 'vectors.txt').resolve()}"], capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise RuntimeError(f"the model stopped ({run.returncode}): {(run.stdout + run.stderr).strip()}")
    problem = PROBLEM.search(run.stdout + run.stderr)
    if problem:
        raise RuntimeError(f"the model reported '{problem.group(0)}', see {folder / 'model.log'}")
    return read_model_widths(run.stdout, len(cycles))


def read_model_widths(text, count):
    widths = {}
    total = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["width"]:
            if len(fields) != 3:
                raise ValueError(f"unreadable model line '{line}'")
            cycle, width = int(fields[1]), float(fields[2])
            if cycle in widths:
                raise ValueError(f"model cycle {cycle} printed twice")
            widths[cycle] = width
        elif fields[:1] == ["cycles"]:
            total = int(fields[1])
    if total != count or sorted(widths) != list(range(count)):
        raise ValueError(f"the model printed {len(widths)} widths and {total} cycles, expected {count}")
    return [widths[cycle] for cycle in range(count)]


# THE TRANSISTORS IN NGSPICE

def transistor_widths(folder, header, netlist, vdd, cycles, title, lead_in=None):
    """PY width in ns of each cycle, from a whole-neuron deck of bench/stimulus.py that runs a
    lead-in cycle (by default the first cycle again) before them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cycles = [post.check_cycle(entry, position) for position, entry in enumerate(cycles)]
    lead_in = post.check_cycle(lead_in if lead_in is not None else cycles[0], "lead-in")
    deck = stimulus.deck(title, [lead_in, *cycles])
    (folder / "run.sp").write_text(characterise.with_cpu_time(parts.assemble(deck, header, netlist)))
    note = characterise.simulate(folder, characterise.NEURON_RETRY)
    if note:
        print(f"note: {note}")
    return post.read_widths(folder, vdd)[2](range(1, len(cycles) + 1))


# BENCH

def agreement_pct(model, transistors):
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ValueError(f"{model.size} model widths against {transistors.size} transistor widths")
    return float(np.max(np.abs(model - transistors))) / measure.FULL_SCALE_NS * 100


def main():
    parts.niceness = parts.NICENESS["model"]
    folder = Path(post.environment("SIGNOFF_DIR"))
    header, netlist = post.environment("SIGNOFF_HEADER"), post.environment("SIGNOFF_NETLIST")
    vdd = float(post.environment("SIGNOFF_VDD"))
    vectors = post.load_vectors()
    table = [post.check_cycle(entry, position) for position, entry in enumerate(vectors.MODEL)]
    learn = int(vectors.MODEL_LEARN)
    if not 1 <= learn <= len(table):
        raise ValueError(f"MODEL_LEARN = {learn} for {len(table)} vectors")

    # the compared deck beside the characterisation's decks, which run two at a time: the zero-weight
    # deck beside the table deck and then the short ones
    with ThreadPoolExecutor(max_workers=2) as pool:
        params = pool.submit(characterise.characterise, folder / "characterise", header, netlist, vdd,
                             max(1, min(2, characterise.jobs() - 1)))
        neuron = pool.submit(transistor_widths, folder / "neuron", header, netlist, vdd, table,
                             "model agreement vectors", vectors.MODEL_LEAD_IN)
        params, transistors = params.result(), neuron.result()
    model = model_widths(params, table, folder / "model")

    for cycle, ((codes, widths_ns), mine, theirs) in enumerate(zip(table, model, transistors), start=1):
        sum_code_us = sum(code * tx for code, tx in zip(codes, widths_ns)) / 1000
        print(f"vector {cycle}: codes {tuple(codes)} tx {tuple(widths_ns)} ns ({sum_code_us:+.2f} code-us): "
              f"model {mine:.1f} ns, transistors {theirs:.1f} ns, difference {mine - theirs:+.1f} ns")
    for line in Path(params).read_text().splitlines():
        if line.startswith("# note:"):
            print(line[2:])
        elif not line.startswith("#") and not line.startswith("current"):
            print(f"parameter {line}")
    runs = sorted((folder / "characterise").glob("*/run.log"))
    cpu = {run.parent.name: characterise.cpu_seconds(run.parent) for run in runs}
    print("CPU seconds (ngspice analysis): " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items())
          + f", characterisation {sum(cpu.values()):.1f}, compared deck {characterise.cpu_seconds(folder / 'neuron'):.1f}")
    post.figure("agree_pct", agreement_pct(model, transistors))
    post.figure("learn_agree_pct", agreement_pct(model[:learn], transistors[:learn]))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, AttributeError, TypeError, RuntimeError) as error:
        sys.exit(f"model.py failed: {error}")
