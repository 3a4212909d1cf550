#!/usr/bin/env python3
import csv
import math
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings/crossings.toml"
VALUES = ROOT / "build/signoff/crossings/spec/values.csv"
COMMAND = "make crossings"


class ReportError(Exception):
    pass


def read_values(path, rows, corners):
    """Figures by (row, corner, condition) from signoff's values.csv; every row must have every corner."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing, run {COMMAND}")
    figures = {}
    with path.open(newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), 2):
            try:
                corner, _, condition = record["where"].partition(" ")
                value = float(record["value"])
            except (KeyError, TypeError, ValueError, AttributeError):
                raise ReportError(f"{path}:{number}: unparsed line {record!r}") from None
            if record["row"] not in rows or corner not in corners or not math.isfinite(value):
                raise ReportError(f"{path}:{number}: unexpected row, corner or value {record!r}")
            figures[record["row"], corner, condition] = value
    for row in rows:
        for corner in corners:
            if not any(key[:2] == (row, corner) for key in figures):
                raise ReportError(f"{path}: no figure for {row} at {corner}")
    return figures


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def corner_text(corner):
    passives = f", res and cap {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V{passives}"


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def report(config_path=CONFIG, values_path=VALUES):
    config = tomllib.loads(Path(config_path).read_text())
    corners = {corner["name"]: corner for corner in config["corner"]}
    specs = {spec["name"]: spec for spec in config["spec"]}
    figures = read_values(values_path, specs, corners)

    # COLUMNS
    columns = sorted({(row, condition) for row, _, condition in figures}, key=lambda key: (list(specs).index(key[0]), key[1]))
    misses = []
    body = []
    for name, corner in corners.items():
        cells = [f"{name} ({corner_text(corner)})"]
        for row, condition in columns:
            value = figures.get((row, name, condition))
            if value is None:
                cells.append("")
                continue
            mark = "" if meets(specs[row], value) else " (missed)"
            if mark:
                misses.append(f"{row} at {name} {condition}".rstrip())
            cells.append(f"{value:.4g}{mark}")
        body.append(cells)
    header = ["Corner"] + [f"{row} {condition}".rstrip() for row, condition in columns]

    source = "each cell's extracted layout" if config.get("library", {}).get("layout") else "the schematics"
    day = datetime.fromtimestamp(Path(values_path).stat().st_mtime, timezone.utc).date()
    lines = ["Corner crossings", "================", "",
             "Typed out by ``crossings/report.py`` from the run of ``signoff run crossings/crossings.toml`` "
             f"on {day}, which ``{COMMAND}`` makes. The figures are from {source}.", "",
             "Limits", "------", ""]
    lines += table(["Row", "Block and figure", "Limit"],
                   [[name, spec["about"], limit_text(spec)] for name, spec in specs.items()])
    lines += ["", "Figures", "-------", ""]
    lines += table(header, body)
    lines += ["", "Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] or ["Every figure meets its limit at every crossing."]
    return "\n".join(lines) + "\n"


def main():
    try:
        sys.stdout.write(report())
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
