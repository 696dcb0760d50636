#!/usr/bin/env python3
# =============================================================================
# cpu_report.py            CPU-seconds of every bench run of a sign-off
# =============================================================================
"""Reads the cpu_s figure that each bench prints, from the command.log of
every run that a sign-off left in its folder, and prints them by bench and
corner with their total.

    python3 benches/cpu_report.py build/signoff/jacamar
"""

import argparse
import math
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$")


class ReportError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def cpu_of(log):
    """The last cpu_s figure in one command.log, None where the run printed
    none. A cpu_s line that is not a finite number raises."""
    value = None
    for number, line in enumerate(Path(log).read_text(errors="replace").splitlines(), 1):
        found = CPU_LINE.match(line.strip())
        if not found:
            continue
        try:
            value = float(found.group(1))
        except ValueError:
            raise ReportError(f"{log}: line {number}: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ReportError(f"{log}: line {number}: {line.strip()!r}")
    return value


def runs(root):
    """{(group, bench, where): cpu or None} for every command.log under root.
    group is the folder below root (spec, or a fault's folder), where the
    rest of the path (corner, temperature)."""
    root = Path(root)
    if not root.is_dir():
        raise ReportError(f"{root}: no sign-off folder")
    found = {}
    for log in sorted(root.rglob("command.log")):
        parts = log.relative_to(root).parts[:-1]
        if len(parts) < 2:
            raise ReportError(f"{log}: not inside a bench folder")
        if "spec" in parts:
            at = parts.index("spec")
            group = "/".join(parts[:at]) or "spec"
            rest = parts[at + 1:]
        else:
            group, rest = parts[0], parts[1:]
        if len(rest) < 1:
            raise ReportError(f"{log}: no bench folder")
        bench, where = rest[0], "/".join(rest[1:]) or "-"
        found[(group, bench, where)] = cpu_of(log)
    if not found:
        raise ReportError(f"{root}: no command.log of any bench run")
    return found


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def table(found):
    """Lines of the report, the total CPU-seconds of the runs that printed
    one, and the runs that printed none."""
    lines = [f"{'group':<24} {'bench':<12} {'where':<18} {'cpu_s':>9}"]
    total, missing, by_bench = 0.0, [], {}
    for (group, bench, where), cpu in sorted(found.items()):
        shown = "no figure" if cpu is None else f"{cpu:9.1f}"
        lines.append(f"{group:<24} {bench:<12} {where:<18} {shown:>9}")
        if cpu is None:
            missing.append(f"{group} {bench} {where}")
            continue
        total += cpu
        key = (group, bench)
        by_bench[key] = by_bench.get(key, 0.0) + cpu
    lines.append("")
    for (group, bench), cpu in sorted(by_bench.items()):
        lines.append(f"{group:<24} {bench:<12} {'all':<18} {cpu:9.1f}")
    lines.append(f"{'total':<24} {'':<12} {'':<18} {total:9.1f}")
    return lines, total, missing


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="sign-off output folder, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
    except (ReportError, OSError) as exc:
        print(f"cpu_report: {exc}", file=sys.stderr)
        return 1
    lines, total, missing = table(found)
    print("\n".join(lines))
    print(f"bench CPU: {total:.0f} s ({total / 60:.1f} min) over {len(found) - len(missing)} runs")
    if missing:
        print(f"bench CPU is a lower bound: {len(missing)} runs printed no cpu_s "
              f"({', '.join(missing)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
