#!/usr/bin/env python3
# =============================================================================
# wireload.py              row margins at single and doubled wire load
# =============================================================================
"""Compares two sign-off reports, one run at wire = 1 and one at wire = 2.

Run as `python3 benches/wireload.py WIRE1/report.json WIRE2/report.json
--rst build/wireload/margins.rst`. The figure of every row at every corner is
read from spec/values.csv beside each report.json. Where that file is absent,
the report's own worst figure stands for the row, at the corner the report
names.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402

MISSING = "missing"
WORST_AT = re.compile(r"\)\s+at\s+([^;]+)")
CORNER_ORDER = ("tt", "ss", "ff")


class ReportError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """{row: {where: value}} from a sign-off values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: no row, where and value columns")
        for number_, line in enumerate(reader, 2):
            if None in line.values() or not line["row"] or not line["where"]:
                raise ReportError(f"{path}: line {number_} is ragged")
            where = f"{path}: line {number_}"
            values.setdefault(line["row"], {})[line["where"]] = number(line["value"], where)
    return values


def read_report(path):
    """{row: {where: value}} of one report.json, every spec item listed
    (an item with no figure maps to an empty dict)."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise ReportError(f"{path}: not JSON ({exc})") from None
    try:
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no spec check with items") from None
    if not isinstance(items, list) or not isinstance(figures, dict):
        raise ReportError(f"{path}: spec items or figures of the wrong type")

    beside = path.parent / "spec" / "values.csv"
    per_corner = read_values(beside) if beside.exists() else None
    rows = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise ReportError(f"{path}: spec item without name or status")
        name = item["name"]
        if per_corner is not None:
            rows[name] = dict(per_corner.get(name, {}))
            continue
        key = f"spec.{name}"
        if key not in figures:
            rows[name] = {}
            continue
        match = WORST_AT.search(item.get("text", ""))
        if not match:
            raise ReportError(f"{path}: no corner in the text of {name}")
        rows[name] = {match.group(1).strip(): number(figures[key], f"{path}: {key}")}
    return rows


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------
def margin(value, row):
    """Distance to the limit, positive inside it. A window gives the nearer
    side."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def corner_key(where):
    head = where.split()[0]
    rank = CORNER_ORDER.index(head) if head in CORNER_ORDER else len(CORNER_ORDER)
    return rank, where


def compare(single, double, rows):
    """Lines of the margin table: row, where, limit, unit, value and margin at
    each wire load, and the move of the margin. Rows come in the order of the
    limits files, then rows that only the reports know."""
    limits = {r["name"]: r for r in rows}
    names = [r["name"] for r in rows]
    names += [n for n in list(single) + list(double) if n not in names]
    names = list(dict.fromkeys(names))
    lines = []
    for name in names:
        first, second = single.get(name), double.get(name)
        places = set((first or {}) | (second or {}))
        if not places:
            places = {"-"}
        row = limits.get(name)
        for where in sorted(places, key=corner_key):
            values = [None if r is None else r.get(where) for r in (first, second)]
            margins = [None if v is None or row is None else margin(v, row) for v in values]
            move = (margins[1] - margins[0] if None not in margins else None)
            lines.append({
                "row": name,
                "where": where,
                "limit": crossings.limit_text(row) if row else "unknown",
                "unit": row.get("unit", "") if row else "",
                "values": values,
                "margins": margins,
                "move": move,
            })
    return lines


def cell(value):
    return MISSING if value is None else f"{value:.4g}"


def signed(value):
    return "-" if value is None else f"{value:+.4g}"


def table_rows(lines):
    return [(l["row"], l["where"], f"{l['limit']} {l['unit']}".strip(),
             cell(l["values"][0]), cell(l["values"][1]),
             signed(l["margins"][0]), signed(l["margins"][1]), signed(l["move"]))
            for l in lines]


HEADERS = ["row", "corner", "limit", "wire 1", "wire 2", "margin 1", "margin 2", "move"]


def text_table(rows):
    widths = [max(len(h), *(len(r[i]) for r in rows)) if rows else len(h)
              for i, h in enumerate(HEADERS)]
    out = ["  ".join(h.ljust(w) for h, w in zip(HEADERS, widths)).rstrip()]
    out += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("single", help="report.json of the wire = 1 run")
    parser.add_argument("double", help="report.json of the wire = 2 run")
    parser.add_argument("--rst", required=True, help="rst table to write")
    args = parser.parse_args(argv)

    single = read_report(args.single)
    double = read_report(args.double)
    lines = compare(single, double, crossings.load_rows())
    rows = table_rows(lines)
    Path(args.rst).parent.mkdir(parents=True, exist_ok=True)
    Path(args.rst).write_text(crossings.rst_table(HEADERS, rows))
    sys.stdout.write(text_table(rows))

    missing = sum(1 for l in lines if None in l["values"])
    lost = sum(1 for l in lines if l["move"] is not None and l["move"] < 0)
    crossed = sum(1 for l in lines if None not in l["margins"]
                  and l["margins"][0] >= 0 > l["margins"][1])
    print(f"rows = {len(lines)}")
    print(f"rows_missing = {missing}")
    print(f"margins_lost = {lost}")
    print(f"rows_lost_at_wire2 = {crossed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, crossings.CrossingError, OSError) as exc:
        print(f"wireload: {exc}", file=sys.stderr)
        sys.exit(1)
