import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from layout import core

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "core.gds"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMO", "VCMI", "VDDA", "VSS"]
METAL3, METAL3_PIN = (30, 0), (30, 2)
VIA3, METAL4 = (49, 0), (50, 0)
CUT = {"AP": "OUTP", "AN": "OUTN", "BP": "OUTP", "BN": "OUTN"}


@pytest.fixture(scope="module")
def drawn():
    # The script needs KLayout's Python ($PYTHON_EXE) and the kit; without them it fails.
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    tops = {}
    for name in ("core", "core_split"):
        path = GDS.with_name(f"{name}.gds")
        assert path.is_file()
        cells = gdstk.read_gds(str(path)).top_level()
        assert [cell.name for cell in cells] == [name]
        tops[name] = cells[0]
    return tops


@pytest.fixture(scope="module")
def top(drawn):
    return drawn["core"]


def inside(point, polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0 <= point[0] <= x1 and y0 <= point[1] <= y1


def test_every_port_is_labelled_on_metal3(top):
    labels = {label.text: label for label in top.labels
              if (label.layer, label.texttype) == METAL3_PIN}
    assert sorted(labels) == sorted(PORTS)
    metal = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == METAL3]
    pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == METAL3_PIN]
    for name, label in labels.items():
        assert any(inside(label.origin, polygon) for polygon in metal), name
        assert any(inside(label.origin, polygon) for polygon in pins), name


def test_every_device_of_the_netlists_is_drawn(top):
    devices = core.flatten()
    names = [reference.cell.name for reference in top.references]
    mos = sum(1 for name in names if name.startswith(("nmos", "pmos")))
    caps = sum(1 for name in names if name.startswith("cmim"))
    assert caps == sum(1 for device in devices.values() if device["model"] == "cap_cmim")
    # matched groups add units and dummies, so at least one unit a device
    assert mos >= sum(1 for device in devices.values() if device["model"].startswith("sg13_lv_"))
    # every resistor is one segment or more, and the resistor row has a dummy at each end
    segments = sum(1 for name in names if name.startswith(("rsil", "rppd", "rhigh")))
    assert segments >= sum(1 for device in devices.values()
                           if device["model"] in ("rsil", "rppd", "rhigh")) + 2


def test_unit_split_keeps_the_total_width():
    device = {"model": "sg13_lv_pmos", "pins": [], "w": 120.0, "l": 0.18, "ng": 24}
    unit = core.unit_of(device, 2)
    assert unit["ng"] == 12 and unit["w"] == pytest.approx(60.0)
    odd = core.unit_of(dict(device, w=20.0, ng=1), 2)
    assert odd["ng"] == 1 and odd["w"] == pytest.approx(10.0)
    # an odd finger count splits unevenly and keeps the finger width
    first, second = (core.unit_of(dict(device, w=105.0, ng=21), 2, index) for index in (0, 1))
    assert (first["ng"], second["ng"]) == (10, 11)
    assert first["w"] / first["ng"] == pytest.approx(5.0) and first["w"] + second["w"] == pytest.approx(105.0)


def test_planted_fault_still_applies():
    patch = ROOT / "tests" / "faults" / "layout_wide_metal2_spacing.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    run = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_split_core_cuts_only_the_outputs():
    whole, split = core.flatten("core"), core.flatten("core_split")
    assert sorted(whole) == sorted(split)
    for name, device in split.items():
        joined = dict(device, pins=[CUT.get(pin, pin) for pin in device["pins"]])
        assert joined == whole[name], name
        # the OTA keeps the A side, and the CMFB's sense gates and feedforward plates take the B side
        side = {pin[0] for pin in device["pins"] if pin in CUT}
        assert side <= ({"A"} if name.startswith("xota.") else {"B"}), name
    uses = Counter(pin for device in split.values() for pin in device["pins"] if pin in CUT)
    assert set(uses) == set(CUT)


def shapes(cell, layers=None):
    return Counter((polygon.layer, polygon.datatype, polygon.points.round(3).tobytes())
                   for polygon in cell.polygons
                   if layers is None or (polygon.layer, polygon.datatype) in layers)


def test_split_layout_differs_from_the_core_only_at_the_cut(drawn):
    whole, split = drawn["core"], drawn["core_split"]
    assert Counter((reference.cell.name, tuple(reference.origin)) for reference in whole.references) \
        == Counter((reference.cell.name, tuple(reference.origin)) for reference in split.references)

    # same ports, with the outputs' labels moved to the CMFB side and two pins added for the OTA side
    labels = {label.text: tuple(label.origin) for label in whole.labels}
    split_labels = {label.text: tuple(label.origin) for label in split.labels}
    renamed = {{"OUTP": "BP", "OUTN": "BN"}.get(text, text): origin for text, origin in labels.items()}
    assert {text: origin for text, origin in split_labels.items() if text not in ("AP", "AN")} == renamed
    assert {"AP", "AN"} <= set(split_labels)

    # every change is on Metal3, Via3, Metal4 or the Metal3 pins, and two Via3 move to each new column
    changed = (shapes(whole) - shapes(split)) + (shapes(split) - shapes(whole))
    assert {key[:2] for key in changed} <= {METAL3, METAL3_PIN, VIA3, METAL4}
    removed = shapes(whole, {VIA3}) - shapes(split, {VIA3})
    added = shapes(split, {VIA3}) - shapes(whole, {VIA3})
    assert sum(removed.values()) == sum(added.values()) == 4
    assert sum((shapes(split, {METAL4}) - shapes(whole, {METAL4})).values()) == 2


def test_bias_lines_that_ride_on_vdda_sort_last_beside_it():
    nets = ["VSS", "xbias.vbpf", "VCMO", "VDDA", "xbias.vbnf", "VCMR", "xbias.vbp", "VCMI", "xbias.vbn", "BP"]
    assert sorted(nets, key=core.order) == ["BP", "VCMI", "VCMR", "VCMO", "VSS", "xbias.vbn", "xbias.vbnf",
                                            "xbias.vbp", "xbias.vbpf", "VDDA"]
