import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import post
import stimulus

HERE = Path(__file__).resolve().parent
TOP = HERE.parent / "cells" / "lusmac_neuron.spice"
TOP_INCLUDE = ".include ../cells/lusmac_neuron.spice"

# ngspice says this when gmin and source stepping have both failed and the operating point
# comes from a transient instead; such a start may hide a floating or unsettled node
FALLBACK = "Transient op started"
ERROR = re.compile(r"^\s*(error\b|.*\baborted\b)", re.IGNORECASE | re.MULTILINE)


# DECKS

def assemble(deck, header, netlist):
    """A stimulus deck made to run alone: the corner's header and cells, then the wiring-only top."""
    title, body = deck.split("\n", 1)
    if TOP_INCLUDE not in body:
        raise ValueError(f"deck '{title}' does not include the neuron top")
    body = body.replace(TOP_INCLUDE, f".include {TOP}")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


# The command benches' ngspice run below normal priority: the sign-off counts a command as one
# run though it starts several ngspice, and starts its runs in the order of the rows, drift's 33
# serial cycles after the 30 samples. Below normal priority these take only the cores that the
# decks leave, so drift can start at once and run at full speed. Among themselves the longest
# serial chains go first, so that none is left to run alone at the end: the MAC parts (20 cycles
# each), then the model and learn decks (7 to 15 cycles after the characterisation), then the
# zero-weight samples (2.4 cycles each)
NICENESS = {"mac": 10, "model": 15, "learn": 15, "zero": 19}
niceness = NICENESS["zero"]


def simulate(folder):
    """ngspice on folder/run.sp at this module's niceness, set by each command bench."""
    ngspice = os.environ.get("LUSMAC_NGSPICE", "ngspice")
    with open(folder / "run.log", "w") as log:
        code = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              preexec_fn=lambda: os.nice(niceness)).returncode
    text = (folder / "run.log").read_text()
    if code:
        raise RuntimeError(f"{folder.name}: ngspice exited with {code}, see {folder / 'run.log'}")
    error = ERROR.search(text)
    if error:
        raise RuntimeError(f"{folder.name}: ngspice reported '{error.group(0).strip()}'")
    if FALLBACK in text:
        raise RuntimeError(f"{folder.name}: the operating point converged only by ngspice's transient fallback")


# MAC

def mac(folder, header, netlist, vdd, vectors):
    slices = stimulus.parts(vectors.MAC, int(vectors.MAC_PARTS))
    folders = []
    for index, cycles in enumerate(slices, start=1):
        part = folder / f"part{index}"
        part.mkdir(parents=True, exist_ok=True)
        deck = stimulus.deck(f"multiply-accumulate linearity, synapse 0, part {index} of {len(slices)}",
                             [vectors.MAC_LEAD_IN, *cycles])
        (part / "run.sp").write_text(assemble(deck, header, netlist))
        folders.append(part)

    # one single-threaded ngspice a part
    with ThreadPoolExecutor(max_workers=min(len(folders), os.cpu_count() or 1)) as pool:
        for outcome in [pool.submit(simulate, part) for part in folders]:
            outcome.result()

    # cycle 0 of each part is its lead-in
    widths = []
    for part, cycles in zip(folders, slices):
        widths += post.read_widths(part, vdd)[2](range(1, len(cycles) + 1))
    post.mac(lambda cycles: [widths[cycle - 1] for cycle in cycles], vectors, None)


# ZERO WEIGHT

def zero(folder, header, netlist, vdd, vectors):
    """One mismatch sample (the header carries its seed): the zero-weight deck, run here so that
    it runs at the parts' priority, then measured as bench/post.py measures the deck."""
    (folder / "run.sp").write_text(assemble(stimulus.zero_deck(vectors), header, netlist))
    simulate(folder)
    time, py, widths_of = post.read_widths(folder, vdd)
    post.zero(widths_of, vectors, {"folder": folder, "vdd": vdd, "time": time, "py": py})


# MAIN

BENCHES = {"mac": mac, "zero": zero}


def main(arguments):
    global niceness
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        raise ValueError(f"usage: parts.py {{{','.join(BENCHES)}}}, got {arguments!r}")
    niceness = NICENESS[arguments[0]]
    BENCHES[arguments[0]](Path(post.environment("SIGNOFF_DIR")), post.environment("SIGNOFF_HEADER"),
                          post.environment("SIGNOFF_NETLIST"), float(post.environment("SIGNOFF_VDD")), post.load_vectors())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError, AttributeError, TypeError, RuntimeError) as error:
        sys.exit(f"parts.py failed: {error}")
