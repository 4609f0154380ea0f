#!/usr/bin/env python3
# Fills the figure table of doc/datasheet.md from one sign-off run's spec/values.csv:
#   python3 doc/datasheet.py RUN --name "sign-off run of commit X" [--sheet doc/datasheet.md]
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = (ROOT / "signoff" / "lusmac.limits.toml", ROOT / "signoff" / "lusmac.toml")
CORNERS = ("typ", "slow", "fast")
BEGIN = "<!-- figures: written by doc/datasheet.py from a run's spec/values.csv; edit the script, not the table -->"
END = "<!-- end of figures -->"
SLOT = "from the sign-off run"
COUNTS = {"cycles", "epochs", "failures", "outputs", "violations"}

# rows whose figure is not a transistor bench's: the model, the logic and its flow
VIEWS = {
    "learn_and": "model with the update logic",
    "learn_or": "model with the update logic",
    "model_agreement": "model against the extracted array",
    "logic_bench": "logic (RTL)",
    "logic_reset": "logic (RTL)",
    "flow_slack_slow": "routed logic",
    "flow_slack_fast": "routed logic",
    "flow_routing": "routed logic",
}
# the view of a row whose bench has not run yet
PENDING_VIEWS = {"pins_and": "transistors", "pins_or": "transistors"}


# READING

def read_rows(paths=CONFIGURATIONS):
    """Every [[spec]] row of the configuration, in its order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    for row in rows:
        if not {"name", "figure"} <= set(row) or not {"min", "max"} & set(row):
            raise ValueError(f"row {row.get('name', row)!r} lacks a name, a figure or a limit")
    return rows


def read_values(path):
    """spec/values.csv as {row: [(corner, where, value, unit)]}."""
    path = Path(path)
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected row, where, value, unit")
        for number, line in enumerate(reader, start=2):
            corner = line["where"].split(",")[0].strip()
            if corner not in CORNERS:
                raise ValueError(f"{path}:{number}: unknown corner in '{line['where']}'")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: '{line['value']}' is not a number") from None
            values.setdefault(line["row"], []).append((corner, line["where"], value, line["unit"]))
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def view_of(run, bench):
    """The view a bench simulated in this run: the extracted array where its cells hold the array's
    extraction, else the schematic."""
    cells = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        return None
    text = cells[0].read_text()
    return "extracted array" if "lusmac_array, extracted by Magic" in text else "schematic"


# TABLE

def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def meets(row, value):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def number(value, unit, signed=False):
    if unit in COUNTS and value == int(value):
        return f"{int(value)}"
    text = f"{value:+#.3g}" if signed else f"{value:#.3g}"
    return text.rstrip(".")


def cell(row, entries):
    """One corner's figure: the value, both sides of a statistic, and whether it misses."""
    if not entries:
        return ""
    numbers = [value for _, _, value, _ in entries]
    text = " / ".join(number(value, row.get("unit", ""), signed=len(numbers) > 1) for value in numbers)
    where = entries[0][1].split(",", 1)
    if len(where) > 1:
        text += f" ({where[1].strip()})"
    if not all(meets(row, value) for value in numbers):
        text += " (missed)"
    return text


def table(rows, values, run):
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise ValueError(f"figures for rows that the configuration does not hold: {unknown}")
    lines = ["| row | limit | unit | typ | slow | fast | view | bench |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name, bench = row["name"], row["figure"].split(".")[0]
        # a mismatch row runs its samples at typical unless it names corners
        corners = row.get("corners", ["typ"] if "samples" in row else list(CORNERS))
        entries = values.get(name, [])
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
            elif entries:
                cells.append(cell(row, [entry for entry in entries if entry[0] == corner]))
            else:
                cells.append(SLOT)
        units = {unit for _, _, _, unit in entries}
        if units - {row.get("unit", "")}:
            raise ValueError(f"row {name}: unit {sorted(units)} in the run, {row.get('unit')!r} in the configuration")
        view = VIEWS.get(name) or view_of(run, bench) or PENDING_VIEWS.get(name, SLOT)
        label = f"{name} (stretch)" if row.get("stretch") and not name.endswith("stretch") else name
        lines.append(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {view} | {bench} |")
    return lines


def fill(sheet, lines, name):
    """The sheet's text with the lines between its two markers replaced."""
    text = Path(sheet).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError(f"{sheet}: expected one '{BEGIN}' and one '{END}' marker, in that order")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    body = [f"Figures from the {name} (spec/values.csv). A blank corner is one that the row is not held at; "
            f"'{SLOT}' marks a row whose bench has no figure in this run.", ""] + lines
    return head + BEGIN + "\n" + "\n".join(body) + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="fill doc/datasheet.md's figure table from a run's spec/values.csv")
    parser.add_argument("run", help="the run folder, e.g. build/signoff/lusmac")
    parser.add_argument("--name", required=True, help="the run's name in the sheet, e.g. 'sign-off run of commit X'")
    parser.add_argument("--sheet", default=str(ROOT / "doc" / "datasheet.md"))
    options = parser.parse_args(argv)
    try:
        lines = table(read_rows(), read_values(Path(options.run) / "spec" / "values.csv"), options.run)
        text = fill(options.sheet, lines, options.name)
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet.py failed: {error}", file=sys.stderr)
        return 1
    Path(options.sheet).write_text(text)
    print(f"{options.sheet}: {len(lines) - 2} rows from {options.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
