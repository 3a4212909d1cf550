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
    kit = tmp_path / "kit.spice"
    kit.write_text("kit only\nxm1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.end\n")
    assert datasheet.source({"name": "bias", "deck": str(bias_only)}, "models") == "extracted cells"
    assert datasheet.source({"name": "chain", "deck": str(chain)}, "models") == "extracted macro"
    assert datasheet.source({"name": "kit", "deck": str(kit)}, "models") == "schematic"
    assert datasheet.source({"name": "loop", "deck": "bench/loop.spice"}, "models") == "extracted cells"
    assert datasheet.source({"name": "function", "deck": "bench/function.spice"}, "models") == "extracted macro"
    assert datasheet.source({"name": "switch_ron", "deck": "bench/switch_ron.spice"}, "analog") == "extracted layout"
    assert datasheet.source({"name": "model", "command": "python3 model/budget.py"}, "models") == "model"


def test_macro_size_from_the_lef(tmp_path):
    lef = tmp_path / "amux4.lef"
    lef.write_text("MACRO amux4\n  CLASS BLOCK ;\n  SIZE 218.455 BY 166.485 ;\nEND amux4\n")
    assert datasheet.macro_size(lef) == (218.455, 166.485)
    lef.write_text("MACRO amux4\n  CLASS BLOCK ;\nEND amux4\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.macro_size(lef)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.macro_size(tmp_path / "missing.lef")
