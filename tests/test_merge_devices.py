import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("merge_devices", os.path.join(ROOT, "layout", "merge_devices.py"))
merge_devices = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_devices)

NETLIST = """* test
.subckt cell A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=5u l=0.5u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X3 B G VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 A B cap_cmim l=10u w=10u
Cw0 A B 1e-16
.ends cell
"""


def merged_lines(text):
    lines, before, after = merge_devices.merge(text.splitlines(keepends=True))
    return lines, before, after


def device(lines, name):
    for line in lines:
        if line.split()[:1] == [name]:
            fields = line.split()
            return fields[1:5], dict(field.split("=") for field in fields[6:])
    raise AssertionError(name)


def test_parallel_fingers_become_one_device():
    lines, before, after = merged_lines(NETLIST)
    assert (before, after) == (4, 3)
    nodes, params = device(lines, "X0")
    assert nodes == ["A", "G", "VSS", "VSS"]
    assert float(params["w"]) == pytest.approx(10e-6)
    assert params["ng"] == "2"
    # X1 has drain and source the other way round, so its areas swap over
    assert float(params["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(params["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert not any(line.startswith("X1 ") for line in lines)


def test_other_length_model_and_elements_are_kept():
    lines, _, _ = merged_lines(NETLIST)
    assert device(lines, "X2")[1]["ng"] == "1"
    assert device(lines, "X3")[1]["w"] == "2e-06"
    assert any(line.startswith("X4 A B cap_cmim") for line in lines)
    assert any(line.startswith("Cw0 A B") for line in lines)


def test_multiplier_and_missing_input_fail(tmp_path):
    with pytest.raises(merge_devices.MergeError):
        merged_lines(NETLIST.replace("pre_layout=0\nX1", "m=2 pre_layout=0\nX1", 1))
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A\nR1 A 0 1k\n.ends\n")
    with pytest.raises(merge_devices.MergeError):
        merge_devices.main(["merge", str(empty), str(tmp_path / "out.spice")])
    with pytest.raises(OSError):
        merge_devices.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
