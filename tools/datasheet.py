#!/usr/bin/env python3
"""Fill the generated tables of doc/datasheet.md and README.md from a whole `signoff run`.

datasheet.py [SPEC] reads SPEC/values.csv and the model bench's logs under
SPEC (default build/signoff/stim/spec), and the core's values.csv of its own
run, and rewrites the parts of the datasheet between the GENERATED markers.
"""
import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
MODEL_FIGURES = ("transfer_ma_per_v", "offset_ua", "trim_step_ua", "settle_us", "error_pct")

# where each row's figure comes from, by the bench that prints it
SOURCES = {"core": "extracted core alone", "model": "model against extracted core", "sequencer_bench": "RTL and model in Icarus",
           "sequencer_flow": "routed layout", "drive_error": "stim_drive schematic alone",
           "short_switch": "stim_short schematic alone", "trim_dac": "stim_trim_dac schematic alone",
           "opamp": "stim_opamp schematic alone", "bias": "stim_bias schematic alone",
           "crossing": "extracted core, other leaves schematic, passives crossed"}
DEFAULT_SOURCE = "extracted core, other leaves schematic"


class DatasheetError(Exception):
    pass


def rows_from(paths):
    """Each [[spec]] row of the given files, in order: name, figure, min or max, unit, about."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows.append(row)
    return rows


def worst_by_corner(values, rows):
    """{row: {corner: worst value}} from values.csv lines; the worst of the samples at each corner."""
    bound = {row["name"]: ("min" if "min" in row else "max") for row in rows}
    table = {}
    for line in values:
        name, where, value = line["row"], line["where"], line["value"]
        if name not in bound:
            continue
        corner = where.split()[0]
        try:
            number = float(value)
        except ValueError:
            raise DatasheetError(f"values.csv: {name} at {where} is not a number: {value!r}") from None
        kept = table.setdefault(name, {})
        if corner not in kept:
            kept[corner] = number
        else:
            kept[corner] = min(kept[corner], number) if bound[name] == "min" else max(kept[corner], number)
    return table


def worst_with_place(values, rows):
    """{row: (worst value, where)} over every corner, sample and condition."""
    bound = {row["name"]: ("min" if "min" in row else "max") for row in rows}
    worst = {}
    for line in values:
        name, where = line["row"], line["where"]
        if name not in bound:
            continue
        try:
            number = float(line["value"])
        except ValueError:
            raise DatasheetError(f"values.csv: {name} at {where} is not a number: {line['value']!r}") from None
        if name not in worst or (number < worst[name][0] if bound[name] == "min" else number > worst[name][0]):
            worst[name] = (number, where)
    return worst


def pending_rows(text):
    """Row names listed in signoff/pending as NAME:spec:ROW."""
    names = set()
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split()[0].split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def results(rows, worst, pending):
    """The README's table: each row's worst figure, where it fell, what was simulated and whether it is met."""
    lines = ["| Row | Limit | Worst | Where | Simulated | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if row["name"] in worst:
            value, where = worst[row["name"]]
            figure = f"{value:.4g} {row.get('unit', '')}".strip()
            if "min" in row:
                met = value >= row["min"]
            else:
                met = "max" not in row or value <= row["max"]
        else:
            figure, where, met = "no figure", "", False
        if row.get("stretch") and "min" not in row and "max" not in row:
            status = "reported"
        elif met:
            status = "met"
        elif row.get("stretch"):
            status = "stretch, missed"
        elif row["name"] in pending:
            status = "missed, pending"
        else:
            status = "missed"
        lines.append(f"| {row['name']} | {limit_text(row)} {row.get('unit', '')} | {figure} | {where} |"
                     f" {SOURCES.get(bench, DEFAULT_SOURCE)} | {status} |")
    return lines


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    if not lines or not {"row", "where", "value"} <= set(lines[0]):
        raise DatasheetError(f"{path}: no rows, or not the columns row, where, value")
    return lines


def model_figures(text):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    try:
        return {name: float(found[name]) for name in MODEL_FIGURES}
    except (KeyError, ValueError):
        raise DatasheetError("the model bench's log lacks a figure or has a garbled one") from None


def channel_inputs(text):
    """Inputs (V) for +2 mA and -2 mA that the channel bench found, from its log."""
    found = re.findall(r"^# inputs for \+2 mA and -2 mA: (\S+) V, (\S+) V", text, re.M)
    if len(found) != 1:
        raise DatasheetError("the channel bench's log gives its inputs for +-2 mA not once")
    try:
        positive, negative = float(found[0][0]), float(found[0][1])
    except ValueError:
        raise DatasheetError("the channel bench's log has a garbled input") from None
    if not positive > 0 > negative:
        raise DatasheetError(f"the channel bench's inputs {positive:g} V and {negative:g} V do not straddle VMID")
    return positive, negative


def limit_text(row):
    if "min" in row:
        return f"≥ {row['min']:g}"
    if "max" in row:
        return f"≤ {row['max']:g}"
    return "reported"


def electrical(rows, table):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From |", "|---" * (4 + len(CORNERS)) + "|"]
    for row in rows:
        figures = table.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        cells = [f"{figures[c]:.4g}" if c in figures else "–" for c in CORNERS]
        lines.append(f"| {row['about']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {SOURCES.get(bench, DEFAULT_SOURCE)} |")
    return lines


def transfer(models, inputs):
    lines = ["| Corner | Input for +2 mA (V) | Input for −2 mA (V) | Transfer (mA/V) | Offset at code 0 (µA) |"
             " Trim step at the electrode (µA) | Release settling (µs) | Model error (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = models[corner]
        positive, negative = inputs[corner]
        lines.append(f"| {corner} | {positive:.3f} | {negative:.3f} | {figures['transfer_ma_per_v']:.4g} |"
                     f" {figures['offset_ua']:.2g} | {figures['trim_step_ua']:.3g} | {figures['settle_us']:.3g} |"
                     f" {figures['error_pct']:.2g} |")
    return lines


def replace(text, key, lines):
    start = f"<!-- GENERATED {key}: tools/datasheet.py writes this table from a whole signoff run -->"
    end = f"<!-- END {key} -->"
    if start not in text or end not in text:
        raise DatasheetError(f"the datasheet has no {key} markers")
    before, rest = text.split(start, 1)
    _, after = rest.split(end, 1)
    return before + start + "\n" + "\n".join(lines) + "\n" + end + after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", nargs="?", default=os.path.join(ROOT, "build/signoff/stim/spec"))
    parser.add_argument("--core-spec", default=os.path.join(ROOT, "build/signoff/stim_core/spec"))
    parser.add_argument("--datasheet", default=os.path.join(ROOT, "doc/datasheet.md"))
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    args = parser.parse_args(argv)
    try:
        rows = rows_from([os.path.join(ROOT, "signoff/stim.limits.toml"), os.path.join(ROOT, "signoff/stim.toml")])
        values = read_values(os.path.join(args.spec, "values.csv"))
        core_values = read_values(os.path.join(args.core_spec, "values.csv"))
        table = worst_by_corner(values, rows)
        core_rows = rows_from([os.path.join(ROOT, "signoff/stim_core.limits.toml")])
        table.update(worst_by_corner(core_values, core_rows))
        worst = worst_with_place(values, rows)
        worst.update(worst_with_place(core_values, core_rows))
        rows += core_rows
        with open(os.path.join(ROOT, "signoff/pending")) as handle:
            pending = pending_rows(handle.read())
        models, inputs = {}, {}
        for corner in CORNERS:
            for bench, parse, kept in (("model", model_figures, models), ("channel", channel_inputs, inputs)):
                path = os.path.join(args.spec, bench, corner, "command.log")
                try:
                    with open(path) as handle:
                        kept[corner] = parse(handle.read())
                except OSError:
                    raise DatasheetError(f"{path} is missing") from None
        with open(args.datasheet) as handle:
            text = handle.read()
        text = replace(text, "ELECTRICAL", electrical(rows, table))
        text = replace(text, "TRANSFER", transfer(models, inputs))
        with open(args.readme) as handle:
            readme = replace(handle.read(), "RESULTS", results(rows, worst, pending))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    with open(args.readme, "w") as handle:
        handle.write(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())
