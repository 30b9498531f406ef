import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_run", "tb/logic/run.py")
flow = load("flow_run", "flow/run.py")

DCALC = """\
arc nor_two B Y
Library: sg13g2_stdcell_typ_1p20V_25C
Cell: sg13g2_nor2_2
B ^ -> Y v
Table value = 0.10
Delay = 0.1014

B v -> Y ^
Delay = 0.1392
arc sync_first RESET_B Q
RESET_B v -> Q v
Delay = 0.2356
arc sync_first D Q
"""
ARCS = [("nor_two", "B", "Y"), ("sync_first", "RESET_B", "Q"), ("sync_first", "D", "Q")]


def test_dcalc_known_answer():
    delays = logic.parse_dcalc(DCALC, ARCS)
    assert delays[("nor_two", "B", "Y")] == {"fall": 0.1014, "rise": 0.1392}
    assert delays[("sync_first", "RESET_B", "Q")] == {"fall": 0.2356}
    assert ("sync_first", "D", "Q") not in delays


@pytest.mark.parametrize("text", [
    DCALC.replace("B v -> Y ^\n", ""),
    DCALC.replace("arc nor_two B Y", "arc nor_two B"),
    DCALC.replace("arc sync_first D Q\n", ""),
    "B ^ -> Y v\nDelay = 0.1\n" + DCALC,
])
def test_garbled_dcalc_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_dcalc(text, ARCS)


def test_sdf_leaves_missing_edges_empty():
    instances = [("sg13g2_dfrbp_1", "sync_first", {}), ("sg13g2_tiehi", "tie", {})]
    text = logic.sdf_text(instances, {("sync_first", "RESET_B", "Q"): {"fall": 0.2356}})
    assert "(IOPATH RESET_B Q () (0.2356))" in text
    assert "tie" not in text
    assert text.count("(") == text.count(")")


def test_directions():
    module = "module m (X, A, B);\n\toutput X;\n\tinput A, B;\nendmodule"
    assert logic.directions(module) == (["A", "B"], ["X"])
    with pytest.raises(logic.LogicError):
        logic.directions("module m (A);\n\tinput A;\nendmodule")


def test_missing_kit_cell_fails():
    with pytest.raises(logic.LogicError):
        logic.kit_modules({"sg13g2_nand9_1"})


def test_results():
    output = "RESULT failures 0\nFAIL gap at 1 ns: x\nRESULT gap12_ns 0.9330\n"
    assert logic.results(output, ["failures", "gap12_ns"]) == {"failures": 0.0, "gap12_ns": 0.933}


@pytest.mark.parametrize("output", [
    "RESULT failures 0\n",
    "RESULT failures 0\nRESULT gap12_ns nan0\n",
    "RESULT failures 0\nRESULT gap12_ns 1 2\n",
    "RESULT failures 0\nRESULT gap12_ns nan\n",
    "SDF ERROR: clkgen.sdf:9: Chosen value not defined.\nRESULT failures 0\nRESULT gap12_ns 1\n",
    "ERROR no +sdf= file given\nRESULT failures 0\nRESULT gap12_ns 1\n",
])
def test_garbled_results_fail(output):
    with pytest.raises(logic.LogicError):
        logic.results(output, ["failures", "gap12_ns"])


def test_flow_figures(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 24.5, "finish__timing__hold__ws": "N/A"}')
    data = flow.metrics(path)
    assert flow.figure(data, "finish__timing__setup__ws", path) == 24.5
    with pytest.raises(flow.FlowError):
        flow.figure(data, "finish__timing__hold__ws", path)
    with pytest.raises(flow.FlowError):
        flow.figure(data, "detailedroute__route__drc_errors", path)
    with pytest.raises(flow.FlowError):
        flow.metrics(tmp_path / "missing.json")
    path.write_text('{"finish__timing__setup__ws": 24.5')
    with pytest.raises(flow.FlowError):
        flow.metrics(path)
