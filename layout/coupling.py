#!/usr/bin/env python3
# Coupling from the toggling nets into the analog nets of an extracted netlist (Magic's flat
# SPICE, capacitance only), e.g. after `signoff extract signoff/lusmac_array.toml`:
#   python3 layout/coupling.py build/extracted/lusmac_array.spice --max VBN=1 --max SUM=3
import argparse
import re
import sys
from collections import defaultdict

ANALOG = ("VBN", "VBNC", "VBP", "VBPC", "SUM", "DUMP")
SUPPLIES = ("VDD", "VSS")
# the decoder's control lines; the local inverters' outputs are found from the devices
TOGGLING = r"S\d+_(UP|DN)\d+"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class CannotRun(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CannotRun(f"{where}: cannot read the value '{text}'")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def cards(path):
    """The netlist's cards with their line numbers, continuation lines joined."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CannotRun(f"cannot read {path}: {error}") from None
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise CannotRun(f"{path}:{number}: a continuation line with nothing to continue")
            joined[-1][1] += " " + text[1:].strip()
            continue
        joined.append([number, text])
    return joined


def read(path, cell):
    """Ports, capacitors and MOS devices of one subcircuit."""
    ports, caps, devices = None, [], []
    inside = done = False
    for number, text in cards(path):
        where = f"{path}:{number}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CannotRun(f"{where}: a .subckt card without a name")
            if inside:
                raise CannotRun(f"{where}: a .subckt inside {cell or 'another'}")
            if done or (cell and words[1] != cell):
                raise CannotRun(f"{where}: subcircuit {words[1]} besides the one measured")
            inside, cell, ports = True, words[1], words[2:]
        elif head == ".ends":
            if not inside:
                raise CannotRun(f"{where}: .ends outside a subcircuit")
            inside, done = False, True
        elif head == ".end" and not inside:
            break
        elif not inside:
            raise CannotRun(f"{where}: '{words[0]}' outside the subcircuit")
        elif head[0] == "c":
            if len(words) != 4:
                raise CannotRun(f"{where}: a capacitor needs two nodes and a value: '{text}'")
            caps.append((words[1], words[2], value(words[3], where)))
        elif head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise CannotRun(f"{where}: a device needs four nodes and a model: '{text}'")
            drain, gate, source, _, model = nodes
            devices.append((drain, gate, source, model))
        elif head[0] == "r":
            raise CannotRun(f"{where}: resistors split the nets; extract capacitance only")
        else:
            raise CannotRun(f"{where}: cannot read '{text}'")
    if ports is None:
        raise CannotRun(f"{path} holds no subcircuit")
    if inside:
        raise CannotRun(f"{path}: subcircuit {cell} has no .ends")
    return cell, ports, caps, devices


def toggling_nets(ports, devices, pattern, supplies, analog):
    """The control ports, then every node that a device gated by a toggling net ties to a supply."""
    toggling = {port for port in ports if re.fullmatch(pattern, port)}
    grown = True
    while grown:
        grown = False
        for drain, gate, source, _ in devices:
            if gate not in toggling:
                continue
            for near, far in ((drain, source), (source, drain)):
                if far in supplies and near not in supplies and near not in toggling:
                    if near in analog:
                        raise CannotRun(f"{near} is driven by an inverter on {gate}: the nets are not as expected")
                    toggling.add(near)
                    grown = True
    return toggling


def measure(caps, analog, toggling, supplies, ports):
    figures = {}
    for net in analog:
        each, to_supplies, total = defaultdict(float), 0.0, 0.0
        for a, b, farad in caps:
            if net not in (a, b) or a == b:
                continue
            other = b if a == net else a
            total += farad
            if other in toggling:
                each[other] += farad
            elif other in supplies:
                to_supplies += farad
        largest = max(each, key=each.get) if each else None
        figures[net] = {"toggling": sum(each.values()), "largest": each.get(largest, 0.0),
                        "ports": sum(farad for other, farad in each.items() if other in ports),
                        "largest_net": largest, "supplies": to_supplies, "total": total, "count": len(each)}
    return figures


def limit(text):
    net, _, bound = text.partition("=")
    try:
        return net, float(bound)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NET=fF") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance from toggling nets into analog nets")
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="subcircuit to read (default: the only one)")
    parser.add_argument("--analog", default=",".join(ANALOG), help="analog nets, with commas")
    parser.add_argument("--supplies", default=",".join(SUPPLIES), help="supply nets, with commas")
    parser.add_argument("--toggling", default=TOGGLING, help="ports that toggle (regular expression)")
    parser.add_argument("--max", type=limit, action="append", default=[], metavar="NET=fF",
                        help="largest total from toggling nets allowed on NET")
    options = parser.parse_args(argv)
    analog = [net for net in options.analog.split(",") if net]
    supplies = {net for net in options.supplies.split(",") if net}
    try:
        cell, ports, caps, devices = read(options.netlist, options.cell)
        nets = set(ports) | {node for a, b, _ in caps for node in (a, b)}
        nets |= {node for device in devices for node in device[:3]}
        missing = [net for net in analog + sorted(supplies) if net not in nets]
        if missing:
            raise CannotRun(f"{cell} has no net {', '.join(missing)}")
        unknown = [net for net, _ in options.max if net not in analog]
        if unknown:
            raise CannotRun(f"a limit on {', '.join(unknown)}, which is not an analog net")
        toggling = toggling_nets(ports, devices, options.toggling, supplies, set(analog))
        driven = len([net for net in toggling if net not in ports])
        if driven == len(toggling):
            raise CannotRun(f"no port of {cell} matches {options.toggling}")
        figures = measure(caps, analog, toggling, supplies, set(ports))
    except CannotRun as error:
        print(f"coupling: cannot run: {error}", file=sys.stderr)
        return 2
    print(f"{cell}: {len(toggling) - driven} control ports and {driven} inverter outputs toggle; "
          f"{len(caps)} capacitors")
    for net in analog:
        figure = figures[net]
        largest = f"{figure['largest'] * 1e15:.3f} fF from {figure['largest_net']}" if figure["count"] else "none"
        print(f"coupling.{net}_fF = {figure['toggling'] * 1e15:.3f}  (largest {largest}; "
              f"{figure['count']} toggling nets, {figure['ports'] * 1e15:.3f} fF from ports; to supplies {figure['supplies'] * 1e15:.1f} fF; "
              f"in all {figure['total'] * 1e15:.1f} fF)")
    failed = [(net, bound) for net, bound in options.max if figures[net]["toggling"] * 1e15 > bound]
    for net, bound in failed:
        print(f"OVER coupling.{net}_fF = {figures[net]['toggling'] * 1e15:.3f} (at most {bound:g})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
