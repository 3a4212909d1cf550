import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import report  # noqa: E402

CONFIG = """
[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "dead_time"
figure = "bbm.dead_ns"
min = 20
unit = "ns"
about = "dead time"

[[spec]]
name = "pin_leakage"
figure = "leakage.leak_na"
max = 30
unit = "nA"
about = "pin leakage"
"""


def write(folder, lines):
    (folder / "crossings.toml").write_text(CONFIG)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder / "crossings.toml", folder / "values.csv"


# KNOWN ANSWERS
@pytest.mark.parametrize("slow, fast, missed", [
    (25.0, 40.0, []),
    (15.0, 40.0, ["dead_time at slow"]),
    (25.0, 19.0, ["dead_time at fast"]),
])
def test_misses_are_marked_on_either_corner(tmp_path, slow, fast, missed):
    config, values = write(tmp_path, [f"dead_time,slow,{slow},ns,schematic", f"dead_time,fast,{fast},ns,schematic",
                                      "pin_leakage,slow,1,nA,schematic", "pin_leakage,fast,31,nA,schematic"])
    text = report.report(config, values)
    assert "- pin_leakage at fast" in text
    for miss in missed:
        assert f"- {miss}" in text
    assert text.count("(missed)") == 1 + len(missed)
    assert "ss, -40 C, 1.62 V" in text and "res and cap high" in text


@pytest.mark.parametrize("library, source", [
    ("", "from the schematics"),
    ('[library]\nlayout = "build/layout/{cell}.mag"\n', "from each cell's extracted layout"),
])
def test_source_of_the_figures_follows_the_configuration(tmp_path, library, source):
    config, values = write(tmp_path, ["dead_time,slow,25,ns,layout", "dead_time,fast,25,ns,layout",
                                      "pin_leakage,slow,1,nA,layout", "pin_leakage,fast,1,nA,layout"])
    config.write_text(CONFIG + library)
    assert f"The figures are {source}." in report.report(config, values)


# MISSING AND GARBLED INPUT
def test_missing_corner_fails(tmp_path):
    config, values = write(tmp_path, ["dead_time,slow,25,ns,schematic", "pin_leakage,slow,1,nA,schematic",
                                      "pin_leakage,fast,1,nA,schematic"])
    with pytest.raises(report.ReportError, match="dead_time at fast"):
        report.report(config, values)


def test_garbled_value_fails(tmp_path):
    config, values = write(tmp_path, ["dead_time,slow,25 ns,ns,schematic", "dead_time,fast,25,ns,schematic",
                                      "pin_leakage,slow,1,nA,schematic", "pin_leakage,fast,1,nA,schematic"])
    with pytest.raises(report.ReportError, match="unparsed"):
        report.report(config, values)


def test_missing_file_fails(tmp_path):
    config, values = write(tmp_path, [])
    values.unlink()
    with pytest.raises(report.ReportError, match="missing"):
        report.report(config, values)
