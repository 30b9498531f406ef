import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import clkgen_spice  # noqa: E402
import delays  # noqa: E402


@pytest.fixture(scope="module")
def pins():
    path = clkgen_spice.kit_spice()
    assert path.is_file(), f"kit netlist missing: {path}"
    return clkgen_spice.kit_pins(path)


def test_generated_netlist_is_committed(pins):
    generated = clkgen_spice.netlist(clkgen_spice.SOURCE.read_text(), pins)
    assert generated == clkgen_spice.TARGET.read_text()


def test_first_line_names_generator():
    first = clkgen_spice.TARGET.read_text().splitlines()[0]
    assert "sizing/clkgen_spice.py" in first and "rtl/clkgen.sv" in first


def test_instances_match_kit_pin_lists(pins):
    source = clkgen_spice.parse_instances(clkgen_spice.SOURCE.read_text())
    aliases = clkgen_spice.parse_aliases(clkgen_spice.SOURCE.read_text())
    by_name = {f"x{name}": (cell, connections) for cell, name, connections in source}
    lines = [l for l in clkgen_spice.TARGET.read_text().splitlines() if l.startswith("x")]
    assert len(lines) == len(source)
    for line in lines:
        fields = line.split()
        name, nodes, cell = fields[0], fields[1:-1], fields[-1]
        assert cell in pins, cell
        assert len(nodes) == len(pins[cell]), line
        source_cell, connections = by_name[name]
        assert source_cell == cell
        for pin, node in zip(pins[cell], nodes):
            if pin in clkgen_spice.SUPPLIES:
                assert node == clkgen_spice.SUPPLIES[pin], line
            elif connections[pin]:
                assert node == aliases.get(connections[pin], connections[pin]), f"{line}: {pin}"


def test_subckt_ports():
    text = clkgen_spice.TARGET.read_text()
    header = re.search(r"^\.subckt clkgen (.*)$", text, re.M).group(1).split()
    assert header == clkgen_spice.PORTS


def test_swapped_pin_order_is_caught(pins):
    changed = dict(pins)
    changed["sg13g2_nor2_2"] = ["Y", "B", "A", "VDD", "VSS"]
    generated = clkgen_spice.netlist(clkgen_spice.SOURCE.read_text(), changed)
    assert generated != clkgen_spice.TARGET.read_text()


@pytest.mark.parametrize("text", [
    "",
    "module clkgen; endmodule",
    "sg13g2_nand9_1 broken (.A(x), .Y(y));",
    "sg13g2_inv_1 broken (.A(x), .Z(y));",
    "sg13g2_nor2_1 broken (.A(x), .Y(y));",
])
def test_garbled_source_fails(pins, text):
    with pytest.raises(ValueError):
        clkgen_spice.netlist(text, pins)


def test_unused_phases_have_no_drivers():
    text = clkgen_spice.TARGET.read_text()
    outputs = {line.split()[1] for line in text.splitlines() if line.startswith("x")}
    aliases = clkgen_spice.parse_aliases(clkgen_spice.SOURCE.read_text())
    assert aliases == {"late_one": "PHI1D", "late_two": "PHI2D"}
    assert "PHI1D" in outputs and "PHI2D" in outputs
    assert text.count("sg13g2_buf_8") == 4


@pytest.mark.parametrize("line", [
    "assign PHI1D = PHI1;",
    "assign late_one = early_one;",
    "assign PHI1D = floating_net;",
])
def test_bad_assign_fails(pins, line):
    source = clkgen_spice.SOURCE.read_text().replace("assign PHI1D = late_one;", line)
    with pytest.raises(ValueError):
        clkgen_spice.netlist(source, pins)


def test_chain_length_matches_tables():
    tables = {corner: delays.read_table(corner) for corner in delays.CORNERS}
    stages, gap_fast, lost = delays.pick_stages(tables)
    source = clkgen_spice.SOURCE.read_text()
    for phase in ("one", "two"):
        count = len(re.findall(rf"sg13g2_dlygate4sd1_1 delay_{phase}_", source))
        assert count == stages
    assert gap_fast >= delays.GAP_MIN_FAST_NS
    assert lost <= delays.LOST_MAX_SLOW_NS


def test_delay_interpolation():
    table = {("cell", 10): {"tpd_rise_ns": 1.0}, ("cell", 30): {"tpd_rise_ns": 3.0}}
    assert delays.delay(table, "cell", 20, "rise") == pytest.approx(2.0)
    assert delays.delay(table, "cell", 5, "rise") == pytest.approx(1.0)
    with pytest.raises(KeyError):
        delays.delay(table, "other", 20, "rise")


def test_slower_corner_means_longer_chain_delay():
    fast = delays.read_table("ff")
    slow = delays.read_table("ss")
    assert delays.chain_timing(slow, 3)[1] > delays.chain_timing(fast, 3)[1]
    assert delays.chain_timing(fast, 3)[0] > delays.chain_timing(fast, 2)[0]
