#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "amux_ctrl.sv"
BENCHES = (
    ("amux_ctrl_tb", ROOT / "bench" / "amux_ctrl_tb.sv", "failures"),
    ("amux_ctrl_reset_tb", ROOT / "bench" / "amux_ctrl_reset_tb.sv", "unknown_outputs"),
)
TIMEOUT_S = 300  # a guard against a hang, far above the few seconds that a run takes


class BenchError(Exception):
    pass


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"missing tool: {command[0]}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def compile_bench(top, sources, image, log):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source: {source}")
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)], log)


def figure(text, name):
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"unparsed line: {lines[0]!r}")
    return int(match[1])


def measure(folder):
    folder = Path(folder)
    figures = {}
    for top, bench, name in BENCHES:
        image = folder / f"{top}.vvp"

        # The bench goes first, so that the RTL takes its timescale.
        compile_bench(top, [bench, RTL], image, folder / f"{top}.compile.log")
        output = run(["vvp", "-n", str(image)], folder / f"{top}.log")
        figures[name] = figure(output, name)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(folder)
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
