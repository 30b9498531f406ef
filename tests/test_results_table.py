"""Tests of the README and datasheet table writer."""

import os

import pytest

from scripts import results_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Centre gain at every corner | at least -1.5 | 0.07 | dB | typ_1p20V_27C | 0.07 | 0.3 | met on the schematic |
"""


def write(folder, values, table=TABLE):
    (folder / "values.csv").write_text(values)
    (folder / "table.md").write_text(table)


@pytest.fixture(autouse=True)
def root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_corners_and_samples(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\n"
          "centre_gain,fast_1p32V_70C,0.3,dB,schematic\n"
          "centre_gain,typ_1p20V_27C,0.07,dB,schematic\n"
          "psrr_differential,typ_1p20V_27C seed 2,61,dB,schematic\n"
          "psrr_differential,typ_1p20V_27C seed 1,48,dB,schematic\n")
    table = {line[0]: line for line in results_table.build(str(tmp_path))}
    gain = table["Centre gain at every corner"]
    assert gain[3] == "extracted"
    assert gain[4:7] == ["0.07", "not run", "0.3"]
    assert gain[7] == "met on the schematic"
    rows = results_table.read_rows(results_table.CONFIG)
    about = next(row["about"] for row in rows if row["name"] == "psrr_differential")
    assert table[about][4] == "48 .. 61 (2 runs)"
    assert table[about][7] == "not run"


def test_missing_input_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.build(str(tmp_path))


def test_garbled_value_fails(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\ncentre_gain,typ_1p20V_27C,abc,dB,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.build(str(tmp_path))


def test_unknown_corner_fails(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\ncentre_gain,nokit_corner,1,dB,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.build(str(tmp_path))


def test_every_bench_has_a_netlist_mark():
    for config in (results_table.CONFIG, results_table.CORE_CONFIG):
        for row in results_table.read_rows(config):
            assert results_table.mark(row) in ("extracted", "schematic", "model",
                                                "schematic (gate level)", "extracted (routed)")
    with pytest.raises(results_table.TableError):
        results_table.mark({"name": "x", "figure": "nobench.value"})
