import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characteristics)

ROWS = {"droop": {"name": "droop", "max": 250, "unit": "uV"}}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def cells_of(text):
    return [line.split("- ", 1)[1] if "- " in line else "" for line in text.splitlines()[12:]]


@pytest.mark.parametrize("order", [1, -1])
def test_minimum_typical_maximum_in_either_order(tmp_path, order):
    lines = ["droop,tt temp=70,12.0,uV,extracted", "droop,ff_hot temp=70,98.0,uV,extracted",
             "droop,ss_cold temp=70,-3.5,uV,extracted"][::order]
    values = characteristics.load_values([write(tmp_path / "values.csv", lines)])
    cells = cells_of(characteristics.table("CI", ROWS, values))
    assert cells[3:6] == ["-3.5", "12", "98"]
    assert cells[6] == "tt, ss_cold, ff_hot"


def test_row_without_value_is_stated(tmp_path):
    values = characteristics.load_values([write(tmp_path / "values.csv", [])])
    assert "no value" in characteristics.table("CI", ROWS, values)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        characteristics.load_values([write(tmp_path / "values.csv", ["droop,tt,twelve,uV,schematic"])])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ndroop,tt,12\n")
    with pytest.raises(ValueError, match="no column"):
        characteristics.load_values([path])


def test_view_names_the_netlists(tmp_path):
    path = write(tmp_path / "values.csv", ["droop,tt temp=70,12.0,uV,schematic"])
    values = characteristics.load_values([f"{path}=extracted storage"])
    assert values["droop"][0][3] == "extracted storage"


def test_samples_are_counted(tmp_path):
    lines = ["droop,tt sample 1,12.0,uV,schematic", "droop,tt sample 2,14.0,uV,schematic"]
    values = characteristics.load_values([write(tmp_path / "values.csv", lines)])
    assert cells_of(characteristics.table("CI", ROWS, values))[6] == "tt, 2 samples"
