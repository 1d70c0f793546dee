import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
import touchstone  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def lines(*pairs):
    return [{"where": where, "value": value} for where, value in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_is_the_least(order):
    row = {"min": 10.0}
    picked = datasheet.worst(row, lines(("tt", 13.8), ("slow_hot", 12.5))[::order])
    assert picked["where"] == "slow_hot"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_is_the_greatest(order):
    row = {"max": -7.0}
    picked = datasheet.worst(row, lines(("tt", -12.2), ("slow_cold", -8.9))[::order])
    assert picked["where"] == "slow_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_nearest_either_edge(order):
    row = {"min": 10.0, "max": 14.0}
    picked = datasheet.worst(row, lines(("tt", 10.5), ("fast_cold", 13.8))[::order])
    assert picked["where"] == "fast_cold"
    assert datasheet.margin(row, 13.8) == pytest.approx(0.2)


def test_views():
    assert datasheet.view_of({"figure": "model.s21_error_db"}, {"netlist": "configured"}) == "model"
    assert datasheet.view_of({"figure": "rules.src_pads"}, {"netlist": "layout"}) == "drawn GDS"
    assert datasheet.view_of({"figure": "sp.s21_hg_min_db"}, {"netlist": "schematic"}) == "schematic"
    assert datasheet.view_of({"figure": "sp.s21_hg_min_db"}, {"netlist": "configured"}) == "extracted"


def test_row_table_from_values(tmp_path):
    write(tmp_path, "signoff/limits.toml",
          'kind = "models"\n[[spec]]\nname = "gain"\nfigure = "sp.gain_db"\nmin = 10\nunit = "dB"\n'
          '[[spec]]\nname = "ripple"\nfigure = "model.ripple_db"\nmax = 0.5\nunit = "dB"\nstretch = true\n')
    write(tmp_path, "signoff/lna.toml", 'include = "signoff/limits.toml"\n')
    write(tmp_path, "values.csv", HEADER + "gain,tt,13.2,dB,configured\ngain,slow_hot,11.9,dB,configured\n"
          "ripple,tt,0.61,dB,configured\n")
    table = datasheet.row_table("signoff/lna.toml", "values.csv", tmp_path)
    assert table[0][1:6] == ["at least 10", "11.9", "dB", "slow_hot", "extracted"]
    assert table[1][0].endswith("(stretch)")
    assert table[1][2:6] == ["0.61", "dB", "tt", "model"]


@pytest.mark.parametrize("text", [
    "row,where,value\ngain,tt,13\n",
    HEADER + "gain,tt,nan,dB,configured\n",
    HEADER + "gain,tt,thirteen,dB,configured\n",
    HEADER + "gain,tt,13,dB\n",
    HEADER,
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(write(tmp_path, "values.csv", text))


def test_missing_values_and_unknown_rows_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "values.csv")
    write(tmp_path, "signoff/lna.toml", '[[spec]]\nname = "gain"\nfigure = "sp.gain_db"\nmin = 10\n')
    write(tmp_path, "values.csv", HEADER + "noise,tt,2.0,,configured\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_table("signoff/lna.toml", "values.csv", tmp_path)


def test_touchstone_view_and_missing_corner(tmp_path):
    write(tmp_path, "spec/values.csv", HEADER + "s21,tt,13,dB,schematic\n")
    assert touchstone.view(tmp_path, "sp") == "schematic"
    write(tmp_path, "spec/values.csv", HEADER + "s21,tt,13,dB,schematic\ns21,ff,14,dB,configured\n")
    with pytest.raises(ValueError):
        touchstone.view(tmp_path, "sp")
    with pytest.raises(ValueError):
        touchstone.corner_folders(tmp_path, "sp")
