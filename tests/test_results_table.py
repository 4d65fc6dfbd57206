import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

CONFIG = """\
[[spec]]
name = "settle"
figure = "hold.settle_error_mv"
max = 0.39
unit = "mV"
about = "Settling"

[[spec]]
name = "gain"
figure = "ota_ac.dc_gain_db"
min = 74
unit = "dB"
about = "Gain"
"""


def write(folder, values):
    config = folder / "limits.toml"
    config.write_text(CONFIG)
    table = folder / "values.csv"
    table.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    return str(config), str(table)


def cells(text, about):
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.strip()[2:] for line in lines[start + 1:start + 6]]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_value_in_either_order(tmp_path, order):
    values = ["settle,slow,0.02,mV,schematic", "settle,slow sample 2,0.05,mV,schematic",
              "gain,fast,83.0,dB,schematic", "gain,fast temp=85 vdd=1.08,78.5,dB,schematic"]
    config, table = write(tmp_path, values[::order])
    text = results_table.table(results_table.read_rows([config]), results_table.read_values(table), "a run")
    assert cells(text, "Settling") == ["at most 0.39 mV", "", "0.05", "", "extracted blocks"]
    assert cells(text, "Gain") == ["at least 74 dB", "", "", "78.5", "extracted OTA"]


def test_row_without_values_is_not_measured(tmp_path):
    config, table = write(tmp_path, ["settle,typical,0.02,mV,schematic"])
    text = results_table.table(results_table.read_rows([config]), results_table.read_values(table), "a run")
    assert cells(text, "Gain")[1] == "not measured"


def test_garbled_and_missing_values_fail(tmp_path):
    config, table = write(tmp_path, ["settle,typical,0.0x2,mV,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.read_values(table)
    config, table = write(tmp_path, ["settle,nominal,0.02,mV,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.read_values(table)
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "absent.csv"))
    with pytest.raises(results_table.TableError):
        results_table.read_rows([str(tmp_path / "absent.toml")])
