import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "core.gds"
PORTS = ["INP", "INN", "OUTP", "OUTN", "VCMO", "VCMI", "VDDA", "VSS"]
METAL3, METAL3_PIN = (30, 0), (30, 2)


@pytest.fixture(scope="module")
def top():
    # The script needs KLayout's Python ($PYTHON_EXE) and the kit; without them it fails.
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert GDS.is_file()
    cells = gdstk.read_gds(str(GDS)).top_level()
    assert [cell.name for cell in cells] == ["core"]
    return cells[0]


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
    sys.path.insert(0, str(ROOT / "layout"))
    import core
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
    sys.path.insert(0, str(ROOT / "layout"))
    import core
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
