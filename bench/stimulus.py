"""Writes the whole-neuron decks from bench/vectors.py: python3 bench/stimulus.py (make decks)."""

import sys
from pathlib import Path

import vectors

HERE = Path(__file__).resolve().parent
T0 = 1e-6
PERIOD = 3e-6
EDGE = 2e-9
PX_RISE = 0.30e-6
WEIGHT_CHANGE = 0.15e-6
PREAMBLE = 50e-9
STEP = "10n"


def bits(code):
    """Two's complement W[4:0], most significant first."""
    if not -16 <= code <= 15:
        raise ValueError(f"code {code} is outside -16..15")
    word = code & 0x1F
    return [(word >> bit) & 1 for bit in range(4, -1, -1)]


def seconds(value):
    return f"{value * 1e6:.6g}u"


def pwl(points):
    """A PWL source text at logic levels 0 and {vdd}, from (time, level) corners."""
    return "pwl(" + " ".join(f"{seconds(time)} {'{vdd}' if level else 0}" for time, level in points) + ")"


def weight_source(cycles, synapse, bit, t0):
    level = bits(cycles[0][0][synapse])[bit]
    points = [(0, level)]
    for index, (codes, _) in enumerate(cycles[1:], start=1):
        new = bits(codes[synapse])[bit]
        if new != level:
            change = t0 + PERIOD * index + WEIGHT_CHANGE
            points += [(change - EDGE / 2, level), (change + EDGE / 2, new)]
            level = new
    return pwl(points)


def pulse_source(cycles, synapse, t0):
    points = [(0, 0)]
    for index, (_, widths) in enumerate(cycles):
        if widths[synapse] <= 0:
            continue
        if not 2 <= widths[synapse] <= 1000:
            raise ValueError(f"input width {widths[synapse]} ns is outside 2..1000 ns")
        width = widths[synapse] * 1e-9
        rise = t0 + PERIOD * index + PX_RISE
        points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + width - EDGE / 2, 1), (rise + width + EDGE / 2, 0)]
    return pwl(points)


def phi1_source(count, t0):
    """PHI1 high 0.10 to 1.90 us into each cycle, as pulse(0 vdd t0+0.1u 2n 2n 1.798u 3u), after a preamble."""
    points = [(0, 1), (PREAMBLE - EDGE / 2, 1), (PREAMBLE + EDGE / 2, 0)]
    for index in range(count):
        rise = t0 + PERIOD * index + 0.1e-6
        points += [(rise, 0), (rise + EDGE, 1), (rise + 1.8e-6, 1), (rise + 1.8e-6 + EDGE, 0)]
    return pwl(points)


def deck(title, cycles, reset_first=True, power=None, ramp=None, probes=()):
    """cycles includes the lead-in. Cycle k starts at t0 + k x 3 us."""
    t0 = ramp if ramp else T0
    stop = t0 + PERIOD * len(cycles) + 0.1e-6
    lines = [f"* Lusmac {title} (written by bench/stimulus.py from bench/vectors.py)", ""]
    lines += ["* SUPPLY AND BIAS"]
    lines += [f"vdd vdd 0 pwl(0 0 {seconds(ramp)} {{vdd}})" if ramp else "vdd vdd 0 {vdd}"]
    # the bias input's routing: without it a MAC part at fast stopped on "timestep too small" at IBIAS
    lines += ["ib vdd ibias 200n", "xcib ibias 0 cparasitic c=100f", ""]
    lines += ["* CLOCKS, 500 ohm sources with 2 ns edges"]
    if reset_first:
        lines += ["* PHI1 is high with PHI2 for the first 50 ns, so that the sampled node does not float",
                  "* in the operating point", f"vphi1 phi1_s 0 {phi1_source(len(cycles), t0)}", "rphi1 phi1_s phi1 500"]
        lines += [f"vphi2 phi2_s 0 pulse({{vdd}} 0 {seconds(t0)} 2n 2n 1.998u 3u)"]
    else:
        lines += [f"vphi1 phi1_s 0 pulse(0 {{vdd}} {seconds(t0 + 0.1e-6)} 2n 2n 1.798u 3u)", "rphi1 phi1_s phi1 500"]
        lines += [f"vphi2 phi2_s 0 pulse(0 {{vdd}} {seconds(t0 + 2e-6)} 2n 2n 0.998u 3u)"]
    lines += ["rphi2 phi2_s phi2 500", ""]
    lines += ["* INPUT PULSES AND WEIGHTS"]
    for synapse in range(3):
        lines += [f"vpx{synapse} px{synapse}_s 0 {pulse_source(cycles, synapse, t0)}", f"rpx{synapse} px{synapse}_s px{synapse} 500"]
    for synapse in range(3):
        for bit in range(5):
            name = f"w{synapse}_{4 - bit}"
            lines += [f"v{name} {name}_s 0 {weight_source(cycles, synapse, bit, t0)}", f"r{name} {name}_s {name} 500"]
    pins = " ".join(f"w{synapse}_{bit}" for synapse in range(3) for bit in range(4, -1, -1))
    lines += ["", "* NEURON", ".include ../cells/lusmac_neuron.spice", f"xdut vdd 0 ibias phi1 phi2 px0 px1 px2 {pins} py lusmac_neuron", "cpy py 0 20f", ""]
    lines += [".control", " ".join(["save v(py) v(phi2)" + " v(vdd) i(vdd)" * bool(power), *probes]), f"tran {STEP} {seconds(stop)}"]
    if power:
        # the supply source also feeds the bias current source, so both are counted
        start, end = (t0 + PERIOD * cycle for cycle in power)
        lines += ["let supply_uw = -v(vdd) * i(vdd) * 1e6", f"meas tran avg_uw avg supply_uw from={seconds(start)} to={seconds(end)}"]
    else:
        lines += ["wrdata py.dat v(py) v(phi2)"] + [" ".join(["wrdata probes.dat", *probes])] * bool(probes)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parts(table, count):
    """Consecutive slices of a vector table, as even as whole slices allow."""
    if not 1 <= count <= len(table):
        raise ValueError(f"cannot cut {len(table)} vectors into {count} parts")
    size = -(-len(table) // count)
    return [table[start:start + size] for start in range(0, len(table), size)]


def zero_deck(table):
    """The zero-weight deck of one mismatch sample, from a vectors module (bench/parts.py runs it)."""
    return deck("zero-weight width, one mismatch sample", [table.ZERO_VECTOR] * (1 + int(table.ZERO_CYCLES)),
                probes=table.ZERO_PROBES)


DECKS = {
    "neuron.sp": lambda: deck("whole neuron, mixed vectors", [vectors.NEURON_LEAD_IN, *vectors.NEURON]),
    "zero.sp": lambda: zero_deck(vectors),
    "ends.sp": lambda: deck("whole neuron, mid-scale and full-scale sums", [vectors.ENDS_LEAD_IN, *vectors.ENDS]),
    "drift.sp": lambda: deck("drift with fixed inputs", [vectors.DRIFT_VECTOR] * (vectors.DRIFT_FIRST + vectors.DRIFT_COUNT)),
    "power.sp": lambda: deck("average power, full-scale codes", [vectors.POWER[0], *vectors.POWER], power=(1, 1 + len(vectors.POWER))),
    "startup.sp": lambda: deck("start-up after a supply ramp, no reset first", [vectors.STARTUP_VECTOR] * vectors.STARTUP_CYCLES,
                               reset_first=False, ramp=vectors.STARTUP_T0, probes=vectors.STARTUP_PROBES),
}


def main(arguments):
    folder = Path(arguments[0]) if arguments else HERE
    for name, make in DECKS.items():
        (folder / name).write_text(make())


if __name__ == "__main__":
    main(sys.argv[1:])
