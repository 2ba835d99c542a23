import pytest

from talc import datasheet


def test_single_figure():
    assert datasheet.cell([(22.6569, "tt")]) == "22.66"


def test_samples_give_their_range_in_either_order():
    entries = [(0.10, "tt sample 1"), (-2.29, "tt sample 2"), (1.45, "tt sample 3")]
    assert datasheet.cell(entries) == "-2.29 to 1.45 (3 samples)"
    assert datasheet.cell(entries[::-1]) == "-2.29 to 1.45 (3 samples)"


def test_statistic_names_its_sample_count():
    entries = [(-1.655, "tt, 3sigma of 20 samples"), (3.15, "tt, 3sigma of 20 samples")]
    assert datasheet.cell(entries) == "-1.655 to 3.15 (mean ± 3sigma, 20 samples)"


def test_empty_corner():
    assert datasheet.cell([]) == ""


@pytest.mark.parametrize("row, text", [
    ({"min": 20, "unit": "dB"}, ">= 20 dB"),
    ({"max": 2, "unit": "% FS"}, "<= 2 % FS"),
    ({"min": -1, "max": 1, "unit": "dB"}, "-1 to 1 dB"),
    ({"min": -5, "max": 5, "unit": "mV", "statistic": "3sigma"}, "-5 to 5 mV (3sigma)"),
])
def test_limits(row, text):
    assert datasheet.limit(row) == text


def test_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="values.csv is missing"):
        datasheet.values("talc")


def test_garbled_values_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    folder = tmp_path / "build" / "signoff" / "talc" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,fast,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.values("talc")
