import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet  # noqa: E402


def test_report_row_parses():
    entry = datasheet.parse_item(
        "3.017201 mV (at least -5, at most 5) at ff_cold vin=0.2, 3sigma of 40 samples; 30 values from -2.7 to 3.0")
    assert entry == {"value": 3.017201, "unit": "mV", "limit": "at least -5, at most 5",
                     "where": "ff_cold vin=0.2, 3sigma of 40 samples"}


def test_row_without_unit_parses():
    assert datasheet.parse_item("0 (at most 0) at tt")["value"] == 0.0


@pytest.mark.parametrize("text", ["", "there is no [[bench]] named model yet", "mV (at most 5) at tt", "1.5 mV at tt"])
def test_garbled_row_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_item(text)


def test_source_follows_the_deck(tmp_path):
    bias_only = tmp_path / "bias.spice"
    bias_only.write_text("bias alone\nxbias ibias vbp vbpc vbn vdd 0 amux_bias\n.end\n")
    chain = tmp_path / "chain.spice"
    chain.write_text("chain\nxdut ain0 ain1 ain2 ain3 sel0 sel1 sel2 sel3 ibias out vdd 0 amux4\n.end\n")
    assert datasheet.source({"name": "bias", "deck": str(bias_only)}, "models") == "schematic"
    assert datasheet.source({"name": "chain", "deck": str(chain)}, "models") == "extracted core"
    assert datasheet.source({"name": "loop", "deck": "bench/loop.spice"}, "models") == "extracted core"
    assert datasheet.source({"name": "switch_ron", "deck": "bench/switch_ron.spice"}, "analog") == "extracted layout"
    assert datasheet.source({"name": "model", "command": "python3 model/budget.py"}, "models") == "model"
