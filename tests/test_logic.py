import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import logic  # noqa: E402

GOOD_OUTPUT = """checks: 338017 over 55969 rising edges, 270 ready rises
failures = 0
bench/amux_ctrl_tb.sv:331: $finish called at 1510045000 (1ps)
"""


# KNOWN ANSWERS
def test_good_output_parses():
    assert logic.figure(GOOD_OUTPUT, "failures") == 0
    assert logic.figure("unknown_outputs = 12\n", "unknown_outputs") == 12


@pytest.mark.parametrize("text", [
    "checks: 0 over 0 rising edges\n",
    "failures_total = 0\n",
])
def test_missing_line_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


@pytest.mark.parametrize("text", [
    "failures = 1O\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 0 of 3\n",
    "failures = 0\nfailures = 0\n",
])
def test_garbled_or_repeated_line_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


# TOOLS
def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n    logic a\nendmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog exited"):
        logic.compile_bench("broken", [broken], tmp_path / "broken.vvp", tmp_path / "broken.log")


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="missing source"):
        logic.compile_bench("absent", [tmp_path / "absent.sv"], tmp_path / "absent.vvp", tmp_path / "absent.log")


def test_failed_simulation_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text('module stops;\n    initial $fatal(1, "stopped");\nendmodule\n')
    logic.compile_bench("stops", [source], tmp_path / "stops.vvp", tmp_path / "stops.compile.log")
    with pytest.raises(logic.BenchError, match="vvp exited"):
        logic.run(["vvp", "-n", str(tmp_path / "stops.vvp")], tmp_path / "stops.log")
