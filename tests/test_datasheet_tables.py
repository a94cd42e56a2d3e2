import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_tables  # noqa: E402

ROWS = {
    "psrr_100k": {"min": 26, "max": None, "unit": "dB", "figure": "psrr.psrr_100k_db",
                  "about": "rejection at 100 kHz"},
    "model_agreement": {"min": None, "max": 3, "unit": "mV", "figure": "model.error_mv"},
}


# least, median and greatest
def test_spread_in_any_order():
    assert datasheet_tables.spread([1.0, 2.0, 3.0]) == "1 / 2 / 3"
    assert datasheet_tables.spread([3.0, 1.0, 2.0]) == "1 / 2 / 3"
    assert datasheet_tables.spread([2.0, 2.0]) == "2"


def test_table_gives_each_corner_and_marks_rows_not_run():
    values = {"psrr_100k": {"tt": ([43.5], {"schematic"}), "fast_hot": ([46.7, 40.1], {"schematic"})}}
    status = {"psrr_100k": "met", "model_agreement": "missed, on signoff/pending: not built"}
    lines = datasheet_tables.table(ROWS, values, status, ["tt", "slow_cold", "fast_hot"],
                                   {"psrr": ["ldo_core"]})
    text = "\n".join(lines)
    assert "     - 43.5\n     - not run\n     - 40.1 / 43.4 / 46.7" in text
    assert "extracted ldo_core, other blocks schematic" in text
    assert "rejection at 100 kHz" in text
    assert "model against the extracted core" in text
    assert "not built, on signoff/pending" in text


def test_row_missing_from_report_fails():
    with pytest.raises(ValueError):
        datasheet_tables.table(ROWS, {}, {"psrr_100k": "met"}, ["tt"], {})


def test_missing_markers_fail(tmp_path, monkeypatch):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("no markers\n")
    monkeypatch.setattr(datasheet_tables, "load_run", lambda *a: ({"verdict": "OPEN", "checks": {"spec": {"items": []}}}, {}, ["tt"], {}))
    with pytest.raises(ValueError):
        datasheet_tables.main(["--run", "a test", "--datasheet", str(sheet)])
