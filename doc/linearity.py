#!/usr/bin/env python3
# Writes doc/linearity.md, the model's linearity record of every code of all three synapses, from
# the parameter files that the model bench of one sign-off run measured at each corner:
#   python3 doc/linearity.py [RUN] [--out doc/linearity.md] [--name "sign-off run of commit X"]
import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import model  # noqa: E402

CORNERS = ("typ", "slow", "fast")
CODES = range(-16, 16)
SYNAPSES = range(3)


def synapse_cycles(synapse):
    """Every code of one synapse at Tx = 1000 ns, the others idle."""
    cycles = []
    for code in CODES:
        codes, widths = [0, 0, 0], [0, 0, 0]
        codes[synapse], widths[synapse] = code, 1000
        cycles.append((tuple(codes), tuple(widths)))
    return cycles


def record(params, folder):
    """{synapse: (widths, error_pct, slope, intercept)} from the model on one parameter file."""
    result = {}
    for synapse in SYNAPSES:
        widths = model.model_widths(params, synapse_cycles(synapse), Path(folder) / f"synapse{synapse}")
        error, slope, intercept = measure.best_fit_error_pct([code for code in CODES], widths)
        result[synapse] = (widths, error, slope, intercept)
    return result


def parameter_file(run, corner):
    path = Path(run) / "spec" / "model" / corner / "characterise" / "lusmac.params"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the model bench's parameter file at {corner} is missing")
    return path


def write(records, name, out):
    lines = ["# Linearity record of the model",
             "",
             f"Written by doc/linearity.py from the model (model/lusmac_neuron.sv) with the parameters that",
             f"bench/characterise.py measured at each corner in the {name}. Every code of each synapse at",
             "Tx = 1000 ns, the other synapses idle; the residual is from each synapse's own best-fit line",
             "of PY on the code, as the mac_error row takes it on the transistors for synapse 0.",
             "",
             "| corner | synapse | slope (ns per code) | intercept (ns) | largest residual (% FS) |",
             "|---|---|---|---|---|"]
    for corner, result in records.items():
        for synapse, (_, error, slope, intercept) in result.items():
            lines.append(f"| {corner} | {synapse} | {slope:.3f} | {intercept:.2f} | {error:.3f} |")
    columns = [(corner, synapse) for corner in records for synapse in SYNAPSES]
    lines += ["", "PY width in ns, model:", "",
              "| code | " + " | ".join(f"{corner} S{synapse}" for corner, synapse in columns) + " |",
              "|---" * (len(columns) + 1) + "|"]
    for index, code in enumerate(CODES):
        cells = [f"{records[corner][synapse][0][index]:.1f}" for corner, synapse in columns]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    Path(out).write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description="the model's linearity record from a sign-off run")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/lusmac", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/linearity.md", type=Path)
    parser.add_argument("--name", default="sign-off run in build/signoff/lusmac")
    options = parser.parse_args(arguments)
    with tempfile.TemporaryDirectory() as scratch:
        records = {corner: record(parameter_file(options.run, corner), Path(scratch) / corner) for corner in CORNERS}
    write(records, options.name, options.out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"linearity.py failed: {error}")
