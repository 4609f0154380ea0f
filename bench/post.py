import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

import measure

HERE = Path(__file__).resolve().parent
T0 = 1e-6
PERIOD = 3e-6


# INPUTS

def load_vectors():
    # LUSMAC_VECTORS names another vectors module; only the tests set it
    path = Path(os.environ.get("LUSMAC_VECTORS", HERE / "vectors.py"))
    if not path.is_file():
        raise FileNotFoundError(f"vectors module {path} not found")
    spec = importlib.util.spec_from_file_location("vectors", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise KeyError(f"environment variable {name} is not set")
    return value


def check_phi2(time, phi2, vdd, cycles, t0=T0):
    """Guard against a deck whose timing differs from the windows assumed here."""
    for cycle in cycles:
        begin = t0 + PERIOD * cycle
        if np.interp(begin + 1.0e-6, time, phi2) > vdd / 2 or np.interp(begin + 2.5e-6, time, phi2) < vdd / 2:
            raise ValueError(f"PHI2 in cycle {cycle} is not low at 1.0 us and high at 2.5 us into the cycle")


def read_widths(folder, vdd):
    """A deck's py.dat as (time, PY, widths_of), where widths_of(cycles, t0) gives each cycle's PY
    width after checking PHI2's timing in those cycles."""
    time, (py, phi2) = measure.read_wrdata(folder / "py.dat", 2)

    def widths_of(cycles, t0=T0):
        cycles = list(cycles)
        widths = measure.cycle_widths(time, py, vdd, cycles, t0, PERIOD)
        check_phi2(time, phi2, vdd, cycles, t0)
        return widths

    return time, py, widths_of


def check_cycle(entry, position):
    codes, widths_ns = entry
    if len(codes) != 3 or len(widths_ns) != 3:
        raise ValueError(f"vector {position}: expected 3 codes and 3 widths, got {entry!r}")
    return codes, widths_ns


def figure(name, value):
    print(f"{name} = {value:.6g}")


# BENCHES

def transfer(widths_of, entries):
    """Each cycle's width beside the nominal transfer, cycle 1 on; prints err_pct and returns
    the table and the widths."""
    table = [check_cycle(entry, position) for position, entry in enumerate(entries)]
    cycles = range(1, len(table) + 1)
    widths = widths_of(cycles)
    nominal = []
    for cycle, (codes, widths_ns), width in zip(cycles, table, widths):
        sum_code_us = sum(code * tx for code, tx in zip(codes, widths_ns)) / 1000
        nominal.append(measure.nominal_width(sum_code_us))
        print(f"cycle {cycle}: codes {tuple(codes)} tx {tuple(widths_ns)} ns, "
              f"width {width:.1f} ns, nominal {nominal[-1]:.1f} ns")
    figure("err_pct", measure.worst_error_pct(widths, nominal))
    return table, widths


def neuron(widths_of, vectors, run=None):
    table, widths = transfer(widths_of, vectors.NEURON)

    # recovery from the negative overload, and the lead-in against the same vector after it
    after_overload, after_mid = vectors.NEURON_RECOVERY
    if table[after_overload - 1] != table[after_mid - 1]:
        raise ValueError(f"NEURON_RECOVERY cycles {after_overload} and {after_mid} hold different vectors")
    figure("recovery_ns", abs(widths[after_overload - 1] - widths[after_mid - 1]))
    if tuple(map(tuple, vectors.NEURON_LEAD_IN)) != tuple(map(tuple, table[0])):
        raise ValueError("NEURON_LEAD_IN differs from the first measured cycle")
    (lead_in,) = widths_of([0])
    figure("lead_in_ns", abs(lead_in - widths[0]))


def ends(widths_of, vectors, run=None):
    transfer(widths_of, vectors.ENDS)


def mac(widths_of, vectors, run=None):
    table = [check_cycle(entry, position) for position, entry in enumerate(vectors.MAC)]
    x = []
    for position, (codes, widths_ns) in enumerate(table):
        if any(code * tx for code, tx in zip(codes[1:], widths_ns[1:])):
            raise ValueError(f"MAC vector {position}: only synapse 0 may be active, got {table[position]!r}")
        x.append(codes[0] * widths_ns[0] / 1000)
    cycles = range(1, len(table) + 1)
    widths = widths_of(cycles)
    for cycle, code_us, width in zip(cycles, x, widths):
        print(f"cycle {cycle}: code x tx {code_us:g} code-us, width {width:.1f} ns")
    error, slope, intercept = measure.best_fit_error_pct(x, widths)
    figure("err_pct", error)
    figure("slope_ns", slope)
    figure("intercept_ns", intercept)


def zero(widths_of, vectors, run):
    cycle = int(vectors.ZERO_CYCLES)
    (width,) = widths_of([cycle])

    # the same width split by block, in ns of PY at this sample's own slope
    time, probes = measure.read_wrdata(run["folder"] / "probes.dat", 5)
    split = measure.zero_split(time, *probes, run["time"], run["py"], run["vdd"], T0 + PERIOD * cycle)
    slope = split["slope_mv_per_ns"]

    print(f"cycle {cycle}: width {width:.1f} ns")
    figure("dev_pct", (width - 500.0) / measure.FULL_SCALE_NS * 100)
    figure("slope_mv_per_ns", slope)
    for block in ("integrator", "follower", "sample"):
        figure(f"{block}_ns", split[f"{block}_mv"] / slope)
    figure("comparator_ns", split["comparator_ns"])
    # PY rises 100 ns after the sampling edge, at PHI2
    figure("closure_ns", split["start_mv"] / slope + split["comparator_ns"] - 100 - width)


def drift(widths_of, vectors, run=None):
    cycles = range(int(vectors.DRIFT_FIRST), int(vectors.DRIFT_FIRST) + int(vectors.DRIFT_COUNT))
    widths = widths_of(cycles)
    print(f"cycles {cycles.start} to {cycles.stop - 1}: widths {min(widths):.1f} to {max(widths):.1f} ns")
    figure("drift_pct", measure.drift_pct(widths))


def startup(widths_of, vectors, run=None):
    # cycle 0 counts here: the start-up deck has no reset preamble, and its cycles begin when the supply ramp ends
    cycles = range(int(vectors.STARTUP_CYCLES))
    t0 = float(vectors.STARTUP_T0)
    widths = widths_of(cycles, t0)
    count = measure.startup_cycles(widths)

    # each bias net 50 ns into cycle 1, before any clock edge, against the same phase of the last cycle
    time, probes = measure.read_wrdata(run["folder"] / "probes.dat", len(vectors.STARTUP_PROBES))
    early, late = t0 + PERIOD + 50e-9, t0 + PERIOD * (cycles.stop - 1) + 50e-9
    print("widths " + " ".join(f"{width:.1f}" for width in widths) + " ns")
    print(f"cycles = {count}")
    for name, values in zip(vectors.STARTUP_PROBES, probes):
        net = name[2:-1].split(".")[-1]
        figure(f"{net}_mv", 1e3 * (np.interp(early, time, values) - np.interp(late, time, values)))


def loop(folder):
    frequency, gain = measure.read_loop(folder / "loop.dat")
    margin, crossing = measure.phase_margin_deg(frequency, gain)
    figure("pm_deg", margin)
    figure("ugf_hz", crossing)


BENCHES = {"neuron": neuron, "ends": ends, "mac": mac, "zero": zero, "drift": drift, "startup": startup}


# MAIN

def main(arguments):
    if len(arguments) != 1 or arguments[0] not in [*BENCHES, "loop"]:
        raise ValueError(f"usage: post.py {{{','.join([*BENCHES, 'loop'])}}}, got {arguments!r}")
    folder = Path(environment("SIGNOFF_DIR"))
    if arguments[0] == "loop":
        loop(folder)
        return
    bench = BENCHES[arguments[0]]
    vdd = float(environment("SIGNOFF_VDD"))
    time, py, widths_of = read_widths(folder, vdd)
    bench(widths_of, load_vectors(), {"folder": folder, "vdd": vdd, "time": time, "py": py})


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError, AttributeError, TypeError) as error:
        sys.exit(f"post.py failed: {error}")
