"""Known-answer layouts for layout/rules.py."""

import os
import subprocess
import sys

import gdstk
import pytest

from layout import rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = rules.read_layer_table()


def box(name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype)


def tie(x, y):
    # a contacted substrate tie, 1 um square
    return [box("Activ", x, y, x + 1, y + 1), box("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            box("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56), box("Metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7)]


def write(path, shapes, base=True):
    library = gdstk.Library()
    cell = library.new_cell("top")
    cell.add(*shapes)
    if base:
        cell.add(*tie(-100, -100))
    library.write_gds(str(path))
    return str(path)


def run(path, *options):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "rules.py"), path, *options],
                          capture_output=True, text=True)


def violations(tmp_path, shapes):
    found, _ = rules.check(write(tmp_path / "case.gds", shapes))
    return found


# LU.b

def test_n_plus_near_a_tie_passes(tmp_path):
    # N+ from 3 to 12 um right of a tie at the origin, its far corner 11.1 um away
    shapes = tie(0, 0) + [box("Activ", 3, 0, 12, 2)]
    assert violations(tmp_path, shapes) == []


def test_n_plus_far_from_a_tie_fails(tmp_path):
    # the N+ strip reaches 29 um past the tie, and a tie without a contact does not count
    shapes = tie(0, 0) + [box("Activ", 3, 0, 30, 2), box("Activ", 40, 0, 41, 1), box("pSD", 39.8, -0.2, 41.2, 1.2)]
    found = violations(tmp_path, shapes)
    assert len(found) == 1 and found[0].startswith("LU.b")
    # the same strip inside an N-well is not N+ in the substrate
    shapes.append(box("NWell", 2, -1, 31, 3))
    assert violations(tmp_path, shapes) == []


def broken_rules(tmp_path, shapes):
    return [entry.split()[0] for entry in violations(tmp_path, shapes)]


# wide-line spacing

@pytest.mark.parametrize("layer, width, space, expected", [
    ("Metal1", 0.5, 0.22, []),
    ("Metal1", 0.5, 0.21, ["M1.e"]),
    ("Metal1", 0.3, 0.19, []),
    ("Metal3", 0.4, 0.24, []),
    ("Metal3", 0.4, 0.23, ["M3.e"]),
    ("Metal5", 0.39, 0.2, []),
])
def test_wide_line_space(tmp_path, layer, width, space, expected):
    # a line of the given width and a 0.2 um neighbour, both 5 um long
    shapes = [box(layer, 0, 0, 5, width), box(layer, 0, width + space, 5, width + space + 0.2)]
    assert broken_rules(tmp_path, shapes) == expected


def test_short_parallel_run_passes(tmp_path):
    # the neighbour runs beside the wide line for 0.9 um only
    shapes = [box("Metal2", 0, 0, 5, 1), box("Metal2", 2, 1.1, 2.9, 1.3)]
    assert violations(tmp_path, shapes) == []
    shapes = [box("Metal2", 0, 0, 5, 1), box("Metal2", 2, 1.1, 3.1, 1.3)]
    assert broken_rules(tmp_path, shapes) == ["M2.e"]


def test_wide_bus_space(tmp_path):
    # a 12 um bus with a neighbour over 12 um of run needs 0.6 um
    shapes = [box("Metal2", 0, 0, 12, 12), box("Metal2", 12.6, 0, 13, 12)]
    assert broken_rules(tmp_path, shapes) == []
    shapes = [box("Metal2", 0, 0, 12, 12), box("Metal2", 12.5, 0, 13, 12)]
    assert broken_rules(tmp_path, shapes) == ["M2.f"]
    # a wide stub on a narrow line is judged over its own length only
    shapes = [box("Metal1", 0, 0, 0.2, 20), box("Metal1", 0, 5, 0.6, 5.9), box("Metal1", 0.8, 0, 1.0, 20)]
    assert violations(tmp_path, shapes) == []


def test_top_metal_space(tmp_path):
    shapes = [box("TopMetal2", 0, 0, 60, 6), box("TopMetal2", 0, 11, 60, 14)]
    assert violations(tmp_path, shapes) == []
    shapes = [box("TopMetal2", 0, 0, 60, 6), box("TopMetal2", 0, 10.5, 60, 14)]
    assert broken_rules(tmp_path, shapes) == ["TM2.bR"]


# command line

def test_exit_status(tmp_path):
    clean = write(tmp_path / "clean.gds", [box("Metal1", 0, 0, 5, 0.5)])
    result = run(clean)
    assert result.returncode == 0, result.stderr
    assert "0 violations" in result.stdout
    failing = write(tmp_path / "failing.gds", [box("Metal1", 0, 0, 5, 0.5), box("Metal1", 0, 0.7, 5, 0.9)])
    result = run(failing)
    assert result.returncode == 1
    assert "M1.e" in result.stdout


def test_missing_layer_fails(tmp_path):
    # a layout without Metal1
    path = write(tmp_path / "bare.gds", [box("Activ", 0, 0, 1, 1), box("pSD", -0.2, -0.2, 1.2, 1.2),
                                         box("Cont", 0.4, 0.4, 0.56, 0.56)], base=False)
    result = run(path)
    assert result.returncode == 2
    assert "Metal1" in result.stderr
    # a layer table that lacks pSD
    source = open(rules.LAYER_TABLE).read()
    table = tmp_path / "table.lyp"
    table.write_text(source.replace("<name>pSD.drawing</name>", "<name>pSD.renamed</name>"))
    result = run(write(tmp_path / "clean.gds", [box("Metal1", 0, 0, 5, 0.5)]), "--layer-table", str(table))
    assert result.returncode == 2
    assert "pSD" in result.stderr


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 10)
    for path in (str(garbled), str(tmp_path / "absent.gds")):
        result = run(path)
        assert result.returncode == 2, path
        assert "violations" not in result.stdout
