"""Measures the real-number model's parameters at one corner and writes its parameter file:
python3 bench/characterise.py FILE, with the corner's $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_VDD."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import parts
import post
import stimulus
import vectors

CODES = range(-16, 16)
SYNAPSES = range(3)

# the cycle as bench/stimulus.py drives it, between the 50 % points of the 2 ns edges
PHI1_NS = 1800.0

# the VPC deck's one discharge starts this far above VREF, so that it passes every level of the range
VPC_START = 0.26
# half-width of the windows about the zero-weight levels in which the follower's gain and the
# discharge's slope are taken: about the swing of the model's vectors about mid-scale
WINDOW_MV = 75.0

# sane ranges: a value outside one stops the characterisation
RANGES = {
    "cint_pf": (0.7, 1.4),
    "mid_na": (40.0, 150.0),
    "gain_follower": (0.9, 1.05),
    "slope_mv_per_ns": (0.15, 0.40),
    "lag_mv": (-60.0, 60.0),
    "tcmp_ns": (20.0, 150.0),
    "head_start_ns": (95.0, 105.0),
    "swing_min_mv": (-450.0, -50.0),
    "swing_max_mv": (200.0, 1000.0),
    "tmid_ns": (200.0, 800.0),
    "unit_na": (3.0, 10.0),
}


# DECK PARTS

def supply_and_bias():
    return ["* SUPPLY AND BIAS", "vdd vdd 0 {vdd}", "ib vdd ibias 200n", "xcib ibias 0 cparasitic c=100f",
            "xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias", ""]


def held(name, node, level, reference="0"):
    """A bench source behind 500 ohm."""
    return [f"v{name} {node}_s {reference} {level}", f"r{name} {node}_s {node} 500"]


def weight_pins(synapse):
    return " ".join(f"w{synapse}_{bit}" for bit in range(4, -1, -1))


def array_pins(synapse):
    return " ".join([*(f"s{synapse}_up{bit}" for bit in range(4, -1, -1)), *(f"s{synapse}_dn{bit}" for bit in range(4, -1, -1))])


def pwl(points):
    return "pwl(" + " ".join(f"{stimulus.seconds(time)} {'{vdd}' if level else 0}" for time, level in points) + ")"


def clock(edges, high_first):
    """Corners of a 2 ns-edged logic level that toggles at each time of edges (50 % points)."""
    level = high_first
    points = [(0, level)]
    for edge in edges:
        points += [(edge - stimulus.EDGE / 2, level), (edge + stimulus.EDGE / 2, not level)]
        level = not level
    return pwl(points)


def deck(title, header, netlist, body, control):
    return "\n".join([f"* Lusmac characterisation: {title} (written by bench/characterise.py)",
                      f".include {header}", f".include {netlist}", "", *body, ".control", *control, ".endc", ".end"]) + "\n"


# TABLE DECK
# The decode and the array with static pins and PX high. SUM and DUMP are held through 500 ohm
# at the bias block's VCM, taken from a first operating point; the source on SUM carries the
# current sunk from SUM. The weight pins step through the codes with 2 ns edges, one synapse at a
# time and each synapse's 32 codes in Gray order, holding each code 1 us, and each hold is read
# twice near its end. As DC points (a sweep, or operating points with alter) every step that
# flipped a group failed Newton from the last point and fell back on gmin stepping: 1.5 s a code,
# 150 s for the table at typical. This transient with its truncation error check turned off
# gives the same currents within 2e-4 nA of one with the check (slow). Held from the VCM node
# itself, the SUM current ran through the VCM buffer and each flip cost three times as much.
# Ramps of 0.25 us in place of the edges cost half as much at typical, but stopped on "timestep
# too small" at slow

TABLE_HOLD = 1e-6
TABLE_READ = (0.75, 0.99)  # within each hold; the two readings must agree
# within 0.1 % and 5 pA: at slow the P sources still move 0.03 % after a group of 8 is steered
TABLE_SETTLED = (1e-3, 0.005)
# largest time step: with 1 us a flip at typical stopped on "timestep too small"; a run that
# stops so anyway runs once more with 0.2 us (RETRIES)
TABLE_STEP = 0.25e-6
TABLE_RETRY = (f" 0 {stimulus.seconds(TABLE_STEP)}\n", " 0 0.2u\n")


def gray_word(position):
    return position ^ (position >> 1)


def table_codes():
    """(synapse, code) of each hold after the idle one."""
    return [(synapse, gray_word(position) - 32 * (gray_word(position) >= 16))
            for synapse in SYNAPSES for position in range(len(CODES))]


def stepped(levels):
    """A PWL source text at logic levels, holding levels[k] from k x TABLE_HOLD."""
    points = [(0.0, levels[0])]
    for hold, (old, new) in enumerate(zip(levels, levels[1:]), start=1):
        if new != old:
            points += [(hold * TABLE_HOLD - stimulus.EDGE / 2, old), (hold * TABLE_HOLD + stimulus.EDGE / 2, new)]
    return pwl(points)


def table_deck(header, netlist):
    steps = [None, *table_codes()]
    body = supply_and_bias()
    body += ["* SUM AND DUMP AT VCM", "vlevel level 0 0.3", "vsum level sum_s 0", "rsum sum_s sum 500",
             "vdump level dump_s 0", "rdump dump_s dumpa 500", ""]
    body += ["* INPUT PULSES HIGH, WEIGHTS STEPPED"]
    for synapse in SYNAPSES:
        body += held(f"px{synapse}", f"px{synapse}", "{vdd}")
        for bit in range(4, -1, -1):
            levels = [bool(step and step[0] == synapse and (step[1] & 0x1F) >> bit & 1) for step in steps]
            body += [f"vw{synapse}_{bit} w{synapse}_{bit}_s 0 {stepped(levels)}",
                     f"rw{synapse}_{bit} w{synapse}_{bit}_s w{synapse}_{bit} 500"]
    body += ["", "* BLOCKS"]
    for synapse in SYNAPSES:
        body += [f"xdec{synapse} px{synapse} {weight_pins(synapse)} {array_pins(synapse)} vdd 0 lusmac_decode"]
    body += ["xarray sum dumpa " + " ".join(array_pins(synapse) for synapse in SYNAPSES) + " vbn ibias vbp vbpc vdd 0 lusmac_array",
             "xcsum sum 0 cparasitic c=20f", "xcdump dumpa 0 cparasitic c=20f", "", "* QUASI-STATIC STEPS",
             ".option trtol=1e6", ""]
    stop = TABLE_HOLD * len(steps)
    control = ["op", "set opname = $curplot", "let common = v(vcm)", "setplot const", "let vcm_level = {$opname}.common",
               "destroy $opname", "alter vlevel dc = $&vcm_level", "save i(vsum) v(vcm)",
               f"tran {stimulus.seconds(TABLE_HOLD / 4)} {stimulus.seconds(stop)} 0 {stimulus.seconds(TABLE_STEP)}",
               "let sunk = i(vsum)", "wrdata table.dat sunk v(vcm)"]
    return deck("synapse currents through the decode and the array", header, netlist, body, control)


def read_table(time, sunk, common):
    """The table deck's holds as (idle, {(synapse, code): current}, VCM), in nA sunk from SUM and
    V; each code's current is taken against the idle array's, and each hold must be settled."""
    steps = [None, *table_codes()]
    if time[-1] < TABLE_HOLD * len(steps) * (1 - 1e-6):
        raise ValueError(f"table deck: ends at {time[-1]:g} s, before its last hold")
    readings = np.array([[np.interp((hold + fraction) * TABLE_HOLD, time, sunk) for fraction in TABLE_READ]
                         for hold in range(len(steps))]) * 1e9
    relative, absolute = TABLE_SETTLED
    unsettled = np.abs(readings[:, 1] - readings[:, 0]) > relative * np.abs(readings[:, 1]) + absolute
    if unsettled.any():
        hold = int(np.nonzero(unsettled)[0][0])
        raise ValueError(f"table deck: hold {hold} moves {readings[hold, 1] - readings[hold, 0]:.4g} nA, not settled")
    idle = float(readings[0, 1])
    table = {step: float(value) - idle for step, value in zip(steps[1:], readings[1:, 1])}
    return idle, table, float(np.mean(common))


# INTEGRATOR DECK
# The integrator with its reset open, VINT loaded by the shifter. SUM is held through 500 ohm
# by a source on VCM, 50 mV below and above VCM with PHI1 low, which rails the OTA as an
# overload does (VINT's clip levels), then at VCM with PHI1 high: that source's current is the
# mid-scale sink

SWING_INPUT = 0.05


def integrator_deck(header, netlist):
    k = "floor(v(index) + 0.25)"
    body = supply_and_bias()
    body += ["* SWEEP INDEX", "vindex index 0 0", "", "* INPUT",
             f"bsum sum_s vcm v = {-SWING_INPUT} * ({k} == 0) + {SWING_INPUT} * ({k} == 1)", "rsum sum_s sum 500", "",
             "* CLOCKS, STATIC: RESET OPEN", f"bphi1 phi1_s 0 v = {{vdd}} * ({k} == 2)", "rphi1 phi1_s phi1 500",
             *held("phi2", "phi2", 0), ""]
    body += ["* BLOCKS", "xint sum vint vint vcm vcm dump phi1 phi2 vbn ibias vbp vbpc vdd 0 lusmac_integrator",
             "xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter", "xcsum sum 0 cparasitic c=20f",
             "xcvint vint 0 cparasitic c=10f", "xcvs vs 0 cparasitic c=15f", "xcvref vref 0 cparasitic c=15f", ""]
    control = ["dc vindex 0 2 1", "let swing = v(vint) - v(vcm)", "let sunk = -i(bsum)", "wrdata integrator.dat swing sunk"]
    return deck("integrator clip levels and mid-scale sink", header, netlist, body, control)


def read_integrator(index, swing, sunk):
    """VINT's clip levels above VCM in mV and the mid-scale sink in nA: (low, high, mid)."""
    index = np.asarray(index, dtype=float)
    if len(index) != 3 or np.any(np.abs(index - np.arange(3)) > 1e-6):
        raise ValueError(f"integrator deck: index {index}, expected 0, 1, 2")
    # SUM below VCM drives VINT up: the integrator inverts
    return float(1e3 * swing[1]), float(1e3 * swing[0]), float(1e9 * sunk[2])


# SHIFTER DECK
# The follower and its replica, VS loaded by the VPC tracking in PHI1; VINT held above VCM
# through 500 ohm by a source on VCM, swept over the range of the sample

def shifter_deck(header, netlist):
    body = supply_and_bias()
    body += ["* INPUT", *held("vint", "vint", 0, "vcm"), "", "* CLOCKS, STATIC: THE VPC TRACKS",
             *held("phi1", "phi1", "{vdd}"), *held("phi2", "phi2", 0), ""]
    body += ["* BLOCKS", "xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter",
             "xvpc vs vref phi1 phi2 py vbn ibias vbp vbpc vdd 0 lusmac_vpc", "cpy py 0 20f",
             "xcvs vs 0 cparasitic c=15f", "xcvref vref 0 cparasitic c=15f", ""]
    control = ["dc vvint 0 0.3 0.01", "let input = v(vint) - v(vcm)", "let output = v(vs) - v(vref)",
               "wrdata shifter.dat input output"]
    return deck("follower gain", header, netlist, body, control)


def chord_gain(x, y, centre, half):
    """dy/dx by a least-squares line over x within centre -+ half."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    window = (x >= centre - half) & (x <= centre + half)
    if np.count_nonzero(window) < 3:
        raise ValueError(f"fewer than 3 points within {centre:g} -+ {half:g}")
    return float(np.polyfit(x[window], y[window], 1)[0])


# VPC DECK
# The VPC behind the bias and the shifter, VINT held VPC_START above VCM. The deck starts in PHI1
# (the sampled node tracks VS), PHI1 falls at 1.0 us and PHI2 rises 100 ns later, and stays high
# 1.5 us so that the discharge ends inside it at every corner

VPC_FALL = 1.0e-6
VPC_PHI2 = (0.1e-6, 1.1e-6, 2.6e-6)
VPC_STOP = 2.7e-6


def vpc_deck(header, netlist):
    body = supply_and_bias()
    body += ["* INPUT", *held("vint", "vint", VPC_START, "vcm"), ""]
    body += ["* CLOCKS", f"vphi1 phi1_s 0 {clock([VPC_FALL], True)}", "rphi1 phi1_s phi1 500",
             f"vphi2 phi2_s 0 {clock(VPC_PHI2, True)}", "rphi2 phi2_s phi2 500", ""]
    body += ["* BLOCKS", "xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter",
             "xvpc vs vref phi1 phi2 py vbn ibias vbp vbpc vdd 0 lusmac_vpc", "cpy py 0 20f",
             "xcvs vs 0 cparasitic c=15f", "xcvref vref 0 cparasitic c=15f", "xcvint vint 0 cparasitic c=10f", ""]
    control = ["save v(xvpc.vc) v(vref) v(py) v(phi1) v(phi2)", f"tran 1n {stimulus.seconds(VPC_STOP)}",
               "wrdata vpc.dat v(xvpc.vc) v(vref) v(py) v(phi1) v(phi2)"]
    return deck("discharge slope and comparator delay", header, netlist, body, control)


def falling_times(time, value, levels, start):
    """The first fall of value through each level after start."""
    stop = time[-1]
    return [measure.falling_edge(time, value, level, start, stop) for level in levels]


def discharge(time, vc, vref, py, phi1, vdd, centre_mv, half_mv=WINDOW_MV):
    """Slope in mV/ns of VC - VREF between centre -+ half after PHI1 falls, and the comparator's
    delay in ns from VC = VREF to PY falling."""
    edge = measure.falling_edge(time, phi1, vdd / 2, time[0], time[-1])
    difference = 1e3 * (vc - vref)
    start = float(np.interp(edge + 10e-9, time, difference))
    if start < centre_mv + half_mv:
        raise ValueError(f"the discharge starts {start:.1f} mV above VREF, under the window's top {centre_mv + half_mv:.1f} mV")
    if centre_mv - half_mv <= 0:
        raise ValueError(f"the window {centre_mv:.1f} -+ {half_mv:.1f} mV reaches below VREF")
    high, low, zero = falling_times(time, difference, (centre_mv + half_mv, centre_mv - half_mv, 0.0), edge)
    fall = measure.falling_edge(time, py, vdd / 2, zero, time[-1])
    return 2 * half_mv / ((low - high) * 1e9), (fall - zero) * 1e9


# RAMP DECK
# The integrator behind the bias with the shifter on VINT: released from reset at 0.2 us, then
# PHI1 high for 1.8 us with no input, so that VINT ramps with the mid-scale sink alone. Its
# current is known from the integrator deck, so the slope gives the capacitance that the charge
# meets, as the model counts it

RAMP_PHI2 = 0.2e-6
RAMP_PHI1 = (0.3e-6, 2.1e-6)
# the step response at PHI1 rising overshoots by 0.9 mV and is within 0.03 mV of the final line
# 0.9 us later (typical)
RAMP_FIT = (1.2e-6, 2.0e-6)
RAMP_STOP = 2.1e-6


def ramp_deck(header, netlist):
    body = supply_and_bias()
    body += ["* CLOCKS", f"vphi1 phi1_s 0 {clock(RAMP_PHI1, False)}", "rphi1 phi1_s phi1 500",
             f"vphi2 phi2_s 0 {clock([RAMP_PHI2], True)}", "rphi2 phi2_s phi2 500", ""]
    body += ["* BLOCKS", "xint sum vint vint vcm vcm dump phi1 phi2 vbn ibias vbp vbpc vdd 0 lusmac_integrator",
             "xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter",
             "xcsum sum 0 cparasitic c=20f", "xcdump dump 0 cparasitic c=20f", "xcvint vint 0 cparasitic c=10f",
             "xcvs vs 0 cparasitic c=15f", "xcvref vref 0 cparasitic c=15f", "xcvcm vcm 0 cparasitic c=30f", ""]
    control = ["save v(vint) v(vcm)", f"tran 2n {stimulus.seconds(RAMP_STOP)}", "let swing = v(vint) - v(vcm)",
               "wrdata ramp.dat swing"]
    return deck("integrator ramp on the mid-scale sink", header, netlist, body, control)


def ramp_slope(time, value, start, stop):
    """Slope of a least-squares line over [start, stop], in units of value per ns, and the largest
    residual from it."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 5:
        raise ValueError(f"fewer than 5 points between {start:g} and {stop:g} s")
    slope, offset = np.polyfit(time[window], value[window], 1)
    residual = value[window] - (slope * time[window] + offset)
    return float(slope) * 1e-9, float(np.max(np.abs(residual)))


# ZERO-WEIGHT DECK
# The whole neuron, a lead-in and one cycle at zero weights with full input pulses

ZERO_PROBES = ("v(phi1)", "v(xdut.vint)", "v(xdut.vcm)", "v(xdut.vs)", "v(xdut.vref)", "v(xdut.xvpc.vc)")


def zero_deck():
    return stimulus.deck("zero-weight width for the model's characterisation",
                         [vectors.ZERO_VECTOR] * 2, probes=ZERO_PROBES)


def head_start(phi1_time, phi1, phi2_time, phi2, vdd, begin):
    """PHI1 falling to PHI2 rising in ns, at their 50 % points, in the cycle from begin."""
    fall = measure.falling_edge(phi1_time, phi1, vdd / 2, begin, begin + stimulus.PERIOD)
    rise = measure.falling_edge(phi2_time, -phi2, -vdd / 2, fall, begin + stimulus.PERIOD)
    return (rise - fall) * 1e9


# PARAMETERS

def solve_lag(tmid_ns, mid_na, cint_pf, gain, slope, tcmp_ns, head_ns):
    """V_lag in mV that makes the model give tmid_ns at code 0:
    tmid = a_f (mid x T_PHI1 / Cint - V_lag) / s + t_cmp - head start."""
    swing = mid_na * PHI1_NS / cint_pf / 1000
    return swing - (tmid_ns - tcmp_ns + head_ns) * slope / gain


def model_width(params, table, charge_by_synapse):
    """The model's PY width at code-weighted input times, by its equations (for checks here;
    the model itself is model/lusmac_neuron.sv)."""
    charge = sum(table[(synapse, code)] * tx for synapse, (code, tx) in charge_by_synapse.items())
    swing = (charge + params["mid_na"] * PHI1_NS) / params["cint_pf"] / 1000
    swing = min(max(swing, params["swing_min_mv"]), params["swing_max_mv"])
    over = params["gain_follower"] * (swing - params["lag_mv"])
    width = (over / params["slope_mv_per_ns"] + params["tcmp_ns"] if over > 0 else 0) - params["head_start_ns"]
    return min(max(width, 0.0), 1000.0)


def check_range(name, value):
    low, high = RANGES[name]
    if not (np.isfinite(value) and low <= value <= high):
        raise ValueError(f"{name} = {value:.6g} is outside its sane range {low:g} .. {high:g}")


def check_table(table):
    """Every code's current lies within the unit's sane range per code, and code 0 sinks none.
    Its sign and its order over the codes are written as measured: the model follows the
    circuit, slips included, and the MAC rows judge the transfer on the transistors."""
    for (synapse, code), current in sorted(table.items()):
        if code == 0:
            if abs(current) > 0.05:
                raise ValueError(f"synapse {synapse} code 0 sinks {current:.4g} nA, expected none")
            continue
        check_range("unit_na", abs(current / code))


SCALARS = ("cint_pf", "mid_na", "gain_follower", "slope_mv_per_ns", "lag_mv", "tcmp_ns", "head_start_ns",
           "swing_min_mv", "swing_max_mv")


def write_parameters(path, params, table, comments):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {params[name]:.6f}" for name in SCALARS]
    lines += [f"current {synapse} {code} {table[(synapse, code)]:.5f}" for synapse in SYNAPSES for code in CODES]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    """A parameter file as (scalars, table), checked as the model checks it."""
    params, table = {}, {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if fields[0] == "current" and len(fields) == 4:
                key = (int(fields[1]), int(fields[2]))
                if key[0] not in SYNAPSES or key[1] not in CODES or key in table:
                    raise ValueError
                table[key] = float(fields[3])
            elif fields[0] in SCALARS and len(fields) == 2 and fields[0] not in params:
                params[fields[0]] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}: unreadable line '{line}'") from None
    missing = [name for name in SCALARS if name not in params]
    if missing or len(table) != len(SYNAPSES) * len(CODES):
        raise ValueError(f"{path}: missing {', '.join(missing) or 'current table entries'}")
    return params, table


# CHARACTERISE

def jobs():
    """ngspice runs at once: LUSMAC_JOBS, or one a core."""
    value = int(os.environ.get("LUSMAC_JOBS", os.cpu_count() or 1))
    if value < 1:
        raise ValueError(f"LUSMAC_JOBS = {value}")
    return value


def cpu_seconds(folder):
    """The analysis time that ngspice reports for a run, in CPU seconds (it leaves out reading the
    netlist and the models, about a second)."""
    found = re.findall(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", (folder / "run.log").read_text())
    if not found:
        raise ValueError(f"{folder.name}: no CPU time in the log")
    return float(found[-1])


def with_cpu_time(text):
    """A deck that prints ngspice's analysis time at the end of its control block."""
    if text.count(".endc") != 1:
        raise ValueError("deck without one control block")
    return text.replace(".endc", "rusage time\n.endc")


# RETRIES
# ngspice can stop on "timestep too small" (each time at the IBIAS node) with these models. The
# model bench's whole-neuron deck at typical did, as the comparator flipped at a PY fall 6.554 us
# into the run, every time with the 10 ns step, and ran through with 9 ns (or 5 ns, or chgtol
# 1e-15); steps of 5 and 10 ns give widths within 0.4 ns (notes/neuron.md). Such a deck runs once
# more with its step changed, and the run says so
TOO_SMALL = "Timestep too small"
NEURON_RETRY = (f"\ntran {stimulus.STEP} ", "\ntran 9n ")


def simulate(folder, retry=None):
    """parts.simulate, run once more with the deck's text changed by retry = (old, new) if ngspice
    stopped on a time step too small; returns a note of the retry, or None."""
    try:
        parts.simulate(folder)
        return None
    except RuntimeError:
        log = folder / "run.log"
        if retry is None or not log.is_file() or TOO_SMALL not in log.read_text():
            raise
    first = re.search(r"Timestep too small; time = ([^,\s]+)", (folder / "run.log").read_text())
    (folder / "run.log").rename(folder / "first.log")
    old, new = retry
    deck = (folder / "run.sp").read_text()
    if deck.count(old) != 1:
        raise RuntimeError(f"{folder.name}: no '{old.strip()}' to change for the second run")
    (folder / "run.sp").write_text(deck.replace(old, new))
    parts.simulate(folder)
    return (f"{folder.name}: ngspice stopped on a time step too small at {first.group(1) if first else '?'} s, "
            f"and ran through with '{old.strip()}' changed to '{new.strip()}'")


def run_decks(folder, decks, workers=None):
    """Writes and runs each deck in its own folder, side by side; returns the folders and CPU seconds."""
    folders = {}
    for name, text in decks.items():
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(with_cpu_time(text))
        folders[name] = run
    with ThreadPoolExecutor(max_workers=min(len(folders), workers or jobs())) as pool:
        outcomes = [pool.submit(simulate, run, RETRIES.get(name)) for name, run in folders.items()]
        notes = [note for note in (outcome.result() for outcome in outcomes) if note]
    return folders, {name: cpu_seconds(run) for name, run in folders.items()}, notes


DECKS = ("zero", "table", "integrator", "shifter", "vpc", "ramp")
RETRIES = {"zero": NEURON_RETRY, "table": TABLE_RETRY}


def characterise(folder, header, netlist, vdd, workers=None):
    """Runs the characterisation decks in folder and writes folder/lusmac.params; returns its path."""
    folder = Path(folder)
    # the longest first
    decks = {"zero": parts.assemble(zero_deck(), header, netlist), "table": table_deck(header, netlist),
             "integrator": integrator_deck(header, netlist), "shifter": shifter_deck(header, netlist),
             "vpc": vpc_deck(header, netlist), "ramp": ramp_deck(header, netlist)}
    runs, cpu, notes = run_decks(folder, decks, workers)
    return parameters(folder, vdd, cpu, notes)


def parameters(folder, vdd, cpu, notes=()):
    """Measures the characterisation runs in folder and writes folder/lusmac.params; returns its path."""
    runs = {name: folder / name for name in DECKS}

    # currents, mid-scale sink, clip levels
    time, (sunk, common) = measure.read_wrdata(runs["table"] / "table.dat", 2)
    idle, table, vcm_level = read_table(time, sunk, common)
    check_table(table)
    index, (swing, sunk) = measure.read_wrdata(runs["integrator"] / "integrator.dat", 2)
    clip_low, clip_high, mid_integrator = read_integrator(index, swing, sunk)
    # the idle array's current flows whenever the integrator integrates
    mid = mid_integrator + idle

    # capacitance from the mid-scale ramp
    time, (swing,) = measure.read_wrdata(runs["ramp"] / "ramp.dat", 1)
    ramp, ramp_residual = ramp_slope(time, swing * 1e3, *RAMP_FIT)
    cint = mid * 1e-3 / ramp

    # the chain at zero weights: Tmid, head start, and the levels about which gain and slope are taken
    time, py, widths_of = post.read_widths(runs["zero"], vdd)
    (tmid,) = widths_of([1])
    probe_time, (phi1, vint, vcm, vs, vref, vc) = measure.read_wrdata(runs["zero"] / "probes.dat", len(ZERO_PROBES))
    _, (_, phi2) = measure.read_wrdata(runs["zero"] / "py.dat", 2)
    begin = stimulus.T0 + stimulus.PERIOD
    head = head_start(probe_time, phi1, time, phi2, vdd, begin)
    split = measure.zero_split(probe_time, vint, vcm, vs, vref, vc, time, py, vdd, begin)

    # follower gain about the zero-weight VINT
    _, (shifter_in, shifter_out) = measure.read_wrdata(runs["shifter"] / "shifter.dat", 2)
    gain = chord_gain(shifter_in * 1e3, shifter_out * 1e3, split["integrator_mv"], WINDOW_MV)

    # discharge slope about the zero-weight start, and the comparator's delay
    time, (vc_block, vref_block, py_block, phi1_block, _) = measure.read_wrdata(runs["vpc"] / "vpc.dat", 5)
    slope, tcmp = discharge(time, vc_block, vref_block, py_block, phi1_block, vdd, split["start_mv"])

    params = {"cint_pf": cint, "mid_na": mid, "gain_follower": gain, "slope_mv_per_ns": slope, "tcmp_ns": tcmp,
              "head_start_ns": head, "swing_min_mv": clip_low, "swing_max_mv": clip_high}
    params["lag_mv"] = solve_lag(tmid, mid, cint, gain, slope, tcmp, head)
    for name, value in params.items():
        check_range(name, value)
    check_range("tmid_ns", tmid)

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    comments = [
        f"Written by bench/characterise.py at corner {corner} "
        f"({os.environ.get('SIGNOFF_PROCESS', '?')}, {vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C), from the decks",
        "table (decode and array, each code held 1 us: quasi-static transient), integrator (mid-scale sink and",
        "clip levels: DC), shifter (follower: DC), vpc (discharge and comparator: transient), ramp (integrator",
        "on the mid-scale sink: transient), zero (whole neuron, lead-in and one zero-weight cycle: transient)",
        f"zero-weight width {tmid:.2f} ns; idle array {idle:.4f} nA; ramp {ramp * 1e3:.3f} mV/us "
        f"(residual {ramp_residual:.3f} mV)",
        f"chain at zero weights: VINT - VCM {split['integrator_mv']:.2f} mV, follower {split['follower_mv']:.2f} mV, "
        f"sample step {split['sample_mv']:.2f} mV, VC0 - VREF {split['start_mv']:.2f} mV, "
        f"slope {split['slope_mv_per_ns']:.4f} mV/ns, comparator {split['comparator_ns']:.2f} ns",
        "CPU seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items()),
        *(f"note: {note}" for note in notes),
    ]
    path = write_parameters(folder / "lusmac.params", params, table, comments)
    return path


# MAIN

def main(arguments):
    if len(arguments) != 1:
        raise ValueError(f"usage: characterise.py FILE, got {arguments!r}")
    folder = Path(post.environment("SIGNOFF_DIR")) / "characterise"
    path = characterise(folder, post.environment("SIGNOFF_HEADER"), post.environment("SIGNOFF_NETLIST"),
                        float(post.environment("SIGNOFF_VDD")))
    Path(arguments[0]).write_text(path.read_text())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        sys.exit(f"characterise.py failed: {error}")
