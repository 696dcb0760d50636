#!/usr/bin/env python3
# =============================================================================
# datasheet.py             datasheet and README results from a sign-off run
# =============================================================================
"""Writes doc/datasheet.rst from doc/datasheet_source.rst and a sign-off run,
and the results table of README.md between its two results markers.

    python3 doc/datasheet.py --run "clean-clone CI run of commit abc1234"

The run's folder (build/signoff/jacamar) gives spec/table.md, spec/values.csv
and report.json. The wire-load margins come from make wireload and the
crossing table from make crossings, each named by its own label.
"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
import wireload   # noqa: E402

CORNERS = ("tt", "ss", "ff")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
README_BEGIN = "<!-- results begin: written by doc/datasheet.py -->"
README_END = "<!-- results end -->"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

# where a figure comes from, by bench
SOURCES = {
    "loop":       "schematic",
    "ring":       "schematic",
    "quadrature": "schematic, 16 seeds",
    "monitor":    "schematic, 16 seeds",
    "chargepump": "schematic",
    "model":      "model",
    "logic":      "RTL in Icarus",
    "flow":       "OpenROAD flow",
}
SOURCE_OF_ROW = {"agreement": "model and schematic"}

# What a row's figures leave out, added to the run's status of the row. The
# model's jitter weights the ring's own devices, the reference, pump and
# filter, and has no source for the bias block's noise on vtop.
BIAS_NOISE = ("the figures leave out the bias block's noise on vtop, and with it "
              "counted the jitter row fails at ss (signoff/pending, jitter_bias_noise)")
ROW_NOTES = {"jitter": BIAS_NOISE, "jitter_stretch": BIAS_NOISE}


class DatasheetError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Sign-off run
# -----------------------------------------------------------------------------
def read_table(path):
    """{about: row of table.md} from a sign-off spec/table.md."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing, run a sign-off first")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: unknown header {header}")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: line {number} is ragged")
        rows[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return rows


def corner_of(where):
    head = where.split()[0]
    if head not in CORNERS:
        raise DatasheetError(f"unknown corner in {where!r}")
    return head


def worst_by_corner(places, row):
    """{corner: (value, where)} keeping, within each corner, the value
    nearest its limit or furthest past it."""
    worst = {}
    for where, value in places.items():
        corner = corner_of(where)
        kept = worst.get(corner)
        if kept is None or wireload.margin(value, row) < wireload.margin(kept[0], row):
            worst[corner] = (value, where)
    return worst


def source_of(row):
    if row["name"] in SOURCE_OF_ROW:
        return SOURCE_OF_ROW[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: no source known for bench {bench}")
    return SOURCES[bench]


def number_text(value):
    return f"{value:.4g}"


def characteristics(rows, table, values):
    """Lines of the characteristics table: name, about, limit, unit, source,
    tt, ss, ff and the run's own status of the row."""
    lines = []
    for row in rows:
        about = row.get("about")
        if about not in table:
            raise DatasheetError(f"row {row['name']} is not in the run's table")
        worst = worst_by_corner(values.get(row["name"], {}), row)
        cells = [number_text(worst[c][0]) if c in worst else "-" for c in CORNERS]
        status = table[about]["Status"]
        if row.get("stretch"):
            status = f"stretch, {status}"
        if row["name"] in ROW_NOTES:
            status = f"{status}; {ROW_NOTES[row['name']]}"
        lines.append([row["name"], about, crossings.limit_text(row), row.get("unit", ""),
                      source_of(row), *cells, status])
    return lines


def read_report(path):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: missing, run a sign-off first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: not JSON ({exc})") from None
    if not isinstance(report, dict) or "verdict" not in report or "checks" not in report:
        raise DatasheetError(f"{path}: no verdict or checks")
    return report


def fault_lines(report):
    """(name, status, text) of every planted fault of the run, or None where
    the run left the faults out."""
    faults = report["checks"].get("faults")
    if faults is None:
        return None
    items = faults.get("items") if isinstance(faults, dict) else None
    if not isinstance(items, list):
        raise DatasheetError("report: faults check without items")
    lines = []
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise DatasheetError("report: fault item without name or status")
        lines.append((item["name"], item["status"], item.get("text", "")))
    return lines


# -----------------------------------------------------------------------------
# Pending list
# -----------------------------------------------------------------------------
def read_pending(path):
    """[(key, reason)] of signoff/pending; a key without a reason raises."""
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: line {number} has no reason")
        entries.append((parts[0], parts[1].strip()))
    if not entries:
        raise DatasheetError(f"{path}: no rows")
    return entries


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------
HEADERS = ["Row", "Parameter", "Limit", "Unit", "Source", "tt", "ss", "ff", "Status"]


def markdown_table(headers, rows):
    out = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(out) + "\n"


def grid(headers, rows):
    """An rst grid table, which holds long cells that a simple table cannot."""
    cells = [[str(c) if str(c) else "-" for c in row] for row in rows]
    widths = [max(len(h), *(len(r[i]) for r in cells)) if cells else len(h)
              for i, h in enumerate(headers)]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"
    head_rule = rule.replace("-", "=")

    def line(values):
        return "| " + " | ".join(v.ljust(w) for v, w in zip(values, widths)) + " |"

    out = [rule, line(headers), head_rule]
    for row in cells:
        out += [line(row), rule]
    return "\n".join(out) + "\n"


def fill(template, values):
    """The template without its own banner, every {{name}} replaced."""
    lines = template.splitlines()
    while lines and lines[0].startswith(".."):
        lines.pop(0)
    text = "\n".join(lines).lstrip("\n") + "\n"
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise DatasheetError(f"template names unknown parts {missing}")
    return PLACEHOLDER.sub(lambda m: values[m.group(1)].rstrip("\n"), text)


def sections(args):
    rows = crossings.load_rows()
    folder = Path(args.signoff)
    table = read_table(folder / "spec" / "table.md")
    values = wireload.read_values(folder / "spec" / "values.csv")
    report = read_report(folder / "report.json")
    lines = characteristics(rows, table, values)

    faults = fault_lines(report)
    if faults is None:
        fault_text = "The planted faults were not run in this sign-off run.\n"
    else:
        caught = sum(1 for _, status, _ in faults if status == "pass")
        fault_text = (f"The planted faults of the same run are listed below. {caught} of "
                      f"{len(faults)} were caught.\n\n"
                      + grid(["Fault", "Status", "Sign-off's reading"], faults))

    for name, path in (("wire-load", args.wireload), ("crossing", args.crossings)):
        if not Path(path).exists():
            raise DatasheetError(f"{path}: no {name} table, run make "
                                 f"{'wireload' if name == 'wire-load' else 'crossings'} first")

    pending = read_pending(args.pending)
    parts = {
        "banner": (".. " + "=" * 77 + "\n"
                   + ".. datasheet.rst            written by doc/datasheet.py, do not edit\n"
                   + ".. " + "=" * 77 + "\n"),
        "provenance": (f"This datasheet was written by ``doc/datasheet.py`` from "
                       f"``doc/datasheet_source.rst`` and the {args.run}.\n"),
        "verdict": (f"The {args.run} ended SIGNOFF {report['verdict']}. Each row below "
                    "gives the worst figure at each corner, over both temperature ends "
                    "where the row is judged at both, with its source and the run's own "
                    "status. Rows marked open stand in section 9.\n"),
        "characteristics": grid(HEADERS, lines),
        "faults": fault_text,
        "wireload": (f"Every row was run again with each local net's wire load doubled "
                     f"({args.wireload_run}). The margins at both loads are listed below, "
                     f"positive inside the limit; a missing figure is a run that gave "
                     f"none.\n\n" + Path(args.wireload).read_text()),
        "crossings": (f"The block benches were run where process, temperature, supply and "
                      f"passives cross ({args.crossings_run}). RC is the resistor and "
                      f"capacitor scale of the run. The judged rows are listed below.\n\n"
                      + Path(args.crossings).read_text()),
        "pending": ("Every row, part and fault that is not met or not built is listed below, "
                    "with its figure and reason, exactly as signoff/pending holds it.\n\n"
                    + grid(["Item", "Figure and reason"], pending)),
    }
    return parts, lines


def readme_block(args, lines):
    rows = [[name, limit + (f" {unit}" if unit else ""), source, tt, ss, ff, status]
            for name, _, limit, unit, source, tt, ss, ff, status in lines]
    return (f"{README_BEGIN}\n\nThe table below is written by `make datasheet` from the "
            f"{args.run}.\n\n"
            + markdown_table(["Row", "Limit", "Source", "tt", "ss", "ff", "Status"], rows)
            + f"\n{README_END}")


def replace_block(text, block):
    start, end = text.find(README_BEGIN), text.find(README_END)
    if start < 0 or end < start:
        raise DatasheetError("README.md has no results markers")
    return text[:start] + block + text[end + len(README_END):]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the sign-off run, as the text names it")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "jacamar"))
    parser.add_argument("--wireload", default=str(ROOT / "build" / "wireload" / "margins.rst"))
    parser.add_argument("--wireload-run", default="make wireload after that run")
    parser.add_argument("--crossings", default=str(ROOT / "build" / "crossings" / "table.rst"))
    parser.add_argument("--crossings-run", default="make crossings")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--source", default=str(ROOT / "doc" / "datasheet_source.rst"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)

    parts, lines = sections(args)
    text = fill(Path(args.source).read_text(), parts)
    readme = replace_block(Path(args.readme).read_text(), readme_block(args, lines))
    Path(args.output).write_text(text)
    Path(args.readme).write_text(readme)
    print(f"datasheet: {args.output}, {len(lines)} rows from the {args.run}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, wireload.ReportError, crossings.CrossingError, OSError) as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        sys.exit(1)
