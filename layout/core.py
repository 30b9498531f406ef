"""Draw the core (OTA, CMFB and bias) as build/layout/core.gds, and its split variant core_split.

The devices are the kit's PCells, made by KLayout's Python at the sizes in ip/,
and sit in rows, each inside its own tie ring. Every terminal goes up on Metal2 to
a Metal3 track of its net in the channel above its row, and Metal4 columns at the
left join a net's tracks across the channels. The MIM capacitors hang over the
upper rows or sit in shelves beside the resistor row, and bring their plates up
to a channel of their own.
"""

import argparse
import json
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "top1": (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), "top1": (125, 0)}
PIN3 = (30, 2)

# pitches and clearances, um
STUB = 0.30
TRACK = 0.30
TRACK_PITCH = 0.70
COLUMN_PITCH = 1.00
DEVICE_GAP = 1.60
RING = 0.50
RING_MARGIN = 1.20
ROW_GAP = 1.50
BAND_GAP = 4.0
CAP_GAP = 4.0
CAP_MARGIN = 5.2
SEGMENT_LENGTH = {"rsil": 80.0, "rppd": 80.0, "rhigh": 80.0}
SEGMENT_PITCH = {"rsil": 1.2, "rppd": 1.8, "rhigh": 1.8}
# Each segment added in series brings two more contact heads, which the kit's
# models count as this much more body length (typical corner), so the segments
# are shortened by it to keep the schematic's resistance. LVS allows 1 % on the
# summed length, so the correction stops at 0.9 %, which leaves xrs 0.68 % high
# in 24 segments.
HEAD_LENGTH = {"rsil": 1.34, "rppd": 0.27, "rhigh": 0.11}
HEAD_SHARE = 0.009

# floorplan: one list per row, each entry a device, or a matched group in brackets
# of units written as device:unit-count, with a dummy at each end. The booster
# devices come first in the OTA rows, next to the columns, because the wiring
# on their slow nodes costs more loop bandwidth than any other. The N device of
# xmg, xml and xm7 comes first, which evens the wiring of the two halves.
# The VCMR start-up devices sit where they move no existing track, column or
# capacitor, with their nets' columns, capacitor track and capacitor last
# (LATE), because the common-mode supply rejection is a sum of couplings that
# nearly cancel.
# The switch xms6 follows the CMFB's reference pair, because at the row's far
# end or ahead of the pair it cost 1 to 3 dB.
ROWS = [
    ("bias_n", "n", "VSS", ["xbias.xm1", "xbias.xm1c", "xbias.xm2", "xbias.xm2c", "xbias.xms2",
                            "xbias.xms3", "xbias.xms4", "xbias.xms5", "xbias.xmnpc", "xbias.xmnc",
                            "[xbias.xmn1:2 xbias.xmn2:2]", "[xbias.xmn1c:2 xbias.xmn2c:2]",
                            "xbias.xmot", "[xbias.xmoa:2 xbias.xmob:2]", "xbias.xmos",
                            "xbias.xmosc", "[xbias.xmina:1 xbias.xminb:1]", "xbias.xmio", "xbias.xms9"]),
    ("bias_p", "p", "VDDA", ["xbias.xm4", "xbias.xm3", "xbias.xm3c", "xbias.xms1", "xbias.xmpc",
                             "xbias.xmpnc", "xbias.xmpncc", "[xbias.xmp1:2 xbias.xmp2:2]",
                             "[xbias.xmp1c:2 xbias.xmp2c:2]", "xbias.xmr", "xbias.xmrc",
                             "[xbias.xmopa:1 xbias.xmopb:1]", "xbias.xmoo", "xbias.xmit",
                             "xbias.xmitc", "[xbias.xmia:2 xbias.xmib:2]", "xbias.xmis",
                             "xbias.xmisc", "xbias.xms7", "xbias.xms8"]),
    ("res", "n", "VSS", ["xcmfb.xrs1", "xcmfb.xrr1", "xcmfb.xrr2", "xcmfb.xrs2", "xbias.xrs",
                         "xbias.xrfp", "xbias.xrfn", "xbias.xrvf", "xbias.xra1", "xbias.xra2",
                         "xbias.xrb1", "xbias.xrb2", "xbias.xroz", "xbias.xriz"]),
    ("cmfb_n", "n", "VSS", ["[xcmfb.xms1:2 xcmfb.xms2:2 xcmfb.xmr1:2 xcmfb.xmr2:2]", "xbias.xms6",
                            "[xcmfb.xmnr:2 xcmfb.xmnrs:2]", "xcmfb.xmnx", "xcmfb.xmn0"]),
    ("cmfb_p", "p", "VDDA", ["[xcmfb.xmpa:2 xcmfb.xmpr:2 xcmfb.xmpas:2 xcmfb.xmprs:2]", "xcmfb.xmp0"]),
    ("ota_fp", "p", "xota.SHIFTP", ["xota.xmfp"]),
    ("ota_fn", "p", "xota.SHIFTN", ["xota.xmfn"]),
    ("ota_n", "n", "VSS", ["xota.xmgn", "xota.xmgp", "xota.xmcp", "xota.xmcn", "xota.xm5p",
                           "xota.xm5n", "[xota.xm4p:2 xota.xm4n:2]", "[xota.xm3p:2 xota.xm3n:2]",
                           "xota.xmbnc", "xota.xmbnx", "xota.xmbn"]),
    ("ota_in", "p", "xota.TAIL", ["[xota.xm1:2 xota.xm2:2]"]),
    ("ota_p", "p", "VDDA", ["xota.xmln", "xota.xmlp", "xota.xmsp", "xota.xmsn", "xota.xm7n",
                            "xota.xm7p", "xota.xm6p", "xota.xm6n", "xota.xmt", "xota.xmbp",
                            "xota.xmbpc"]),
]
BANDS = [["bias_n"], ["bias_p"], ["res"], ["cmfb_n", "cmfb_p"], ["ota_fp", "ota_fn"],
         ["ota_n"], ["ota_in"], ["ota_p"]]
PORTS = {
    "core": ["INP", "INN", "OUTP", "OUTN", "VCMO", "VCMI", "VDDA", "VSS"],
    "core_split": ["INP", "INN", "AP", "AN", "BP", "BN", "VCMO", "VCMI", "VDDA", "VSS"],
}
# core_split is the same cell with each output cut between the OTA (A) and the
# CMFB (B). The CMFB side keeps the output's column, and the OTA side gets a new
# column left of all the others, so the rest of the wiring stays where it was.
CUT = {"BP": "OUTP", "BN": "OUTN"}
ADDED_COLUMNS = ["AN", "AP"]
# Columns and capacitor tracks go in name order, except that the PMOS bias lines,
# which must ride on VDDA, come last beside it, and VCMR sits between the two
# buffered references. In name order VDDA ran beside VCMR and the filtered PMOS
# line beside quiet nets, which cost the output common mode 4 to 8 dB of supply
# rejection.
RIDING = ["xbias.vbp", "xbias.vbpf", "VDDA"]
LATE = ["xbias.delay", "xbias.hold"]
AFTER = {"VCMR": "VCMI"}
# The signal nets keep an empty slot on each side of their tracks and columns,
# because the coupling between the two halves counts twice in the differential
# load. The booster nets are spaced too, because SHIFTP and SHIFTN ran side by
# side in the same channels and coupled 16 fF.
# VCMR, the stack top and the two filtered bias lines are spaced as well, for the
# supply rejection.
SPACED = {"INP", "INN", "OUTP", "OUTN", "AP", "AN", "BP", "BN", "xota.FOLDP", "xota.FOLDN", "xota.SHIFTP",
          "xota.SHIFTN", "xota.GATEP", "xota.GATEN", "VCMR", "xbias.vbnf", "xbias.vbpf",
          "xbias.vcmr_stack"}


# netlist

def number(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckts(path):
    subckts = {}
    current = None
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".include":
                subckts.update(read_subckts(os.path.join(os.path.dirname(path), words[1])))
            elif words[0].lower() == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subckts


def flatten(name="core"):
    """Devices of a core cell with their nets named as the extracted netlist names them."""
    subckts = read_subckts(os.path.join(ROOT, "ip", f"{name}.sp"))
    core = subckts[name]
    devices = {}
    for words in core["lines"]:
        instance, nets, kind = words[0], words[1:-1], words[-1]
        block = subckts[kind]
        mapping = dict(zip(block["ports"], nets))
        for line in block["lines"]:
            params = dict(word.split("=") for word in line if "=" in word)
            fields = [word for word in line if "=" not in word]
            name, model = fields[0], fields[-1]
            pins = [mapping.get(net, f"{instance}.{net}") for net in fields[1:-1]]
            devices[f"{instance}.{name}"] = {
                "model": model, "pins": pins,
                "w": number(params["w"]), "l": number(params["l"]),
                "ng": int(params.get("ng", 1)),
            }
    return devices


# kit cells through KLayout

PCELL_SCRIPT = r"""
import json, os, sys
import pya
base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib
requests = json.load(open(sys.argv[1]))
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pcells")
for name, (pcell, params) in requests.items():
    variant = layout.create_cell(pcell, "SG13_dev", params)
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
layout.write(sys.argv[2])
"""


RENDER_SCRIPT = r"""
import sys
import pya
view = pya.LayoutView()
view.load_layout(sys.argv[1], 0)
view.load_layer_props(sys.argv[2])
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(sys.argv[3], int(sys.argv[4]), int(sys.argv[5]), 0, 0, 0, pya.DBox(), False)
"""


def klayout(script, name, *arguments):
    """Run a script in KLayout's Python, which carries the kit's PCell library."""
    path = os.path.join(OUT, name)
    with open(path, "w") as handle:
        handle.write(script)
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, path, *arguments], check=True)


def render(path):
    """A small picture of the drawn core, in the kit's layer colours."""
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    klayout(RENDER_SCRIPT, "render_klayout.py", os.path.join(OUT, "core.gds"), properties, path, "720", "600")


def make_pcells(requests):
    os.makedirs(OUT, exist_ok=True)
    request_path = os.path.join(OUT, "pcells.json")
    gds_path = os.path.join(OUT, "pcells.gds")
    with open(request_path, "w") as handle:
        json.dump(requests, handle, indent=1)
    klayout(PCELL_SCRIPT, "pcells_klayout.py", request_path, gds_path)
    library = gdstk.read_gds(gds_path)
    return {cell.name: cell for cell in library.cells}


def microns(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# drawing helpers

def snap(value):
    """Nearest point of the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.stubs = []
        self.cap_stubs = []
        self.tops = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y, size=0.19):
        x, y = snap(x), snap(y)
        self.rect(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts(self, x0, y0, x1, y1):
        """Contacts of 0.16 um at 0.36 um pitch inside a box."""
        count_x = max(1, int((x1 - x0 - 0.16) / 0.36) + 1)
        count_y = max(1, int((y1 - y0 - 0.16) / 0.36) + 1)
        start_x = snap((x0 + x1) / 2 - (count_x - 1) * 0.18)
        start_y = snap((y0 + y1) / 2 - (count_y - 1) * 0.18)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + 0.36 * i, start_y + 0.36 * j
                self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def geometry(cell):
    """Stripe boxes, gate fingers and Activ top of a kit MOS cell, read from its shapes."""
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    # the PMOS cells repeat some shapes, so each layer is merged first
    boxes = {}
    for key, polygons in shapes.items():
        for merged in gdstk.boolean(polygons, [], "or"):
            (x0, y0), (x1, y1) = merged.bounding_box()
            boxes.setdefault(key, []).append((x0, y0, x1, y1))
    stripes = sorted(boxes[METAL[1]])
    fingers = sorted(boxes[GATPOLY])
    activ_top = max(box[3] for box in boxes[ACTIV])
    return stripes, fingers, activ_top


def draw_mos(drawing, cells, unit, x, y):
    """Place one MOS unit at (x, y), wire its fingers, and leave its stubs."""
    x, y = snap(x), snap(y)
    cell = cells[unit["cell"]]
    drawing.cell.add(gdstk.Reference(cell, (x, y)))
    stripes, fingers, activ_top = geometry(cell)
    stripes = [(x0 + x, y0 + y, x1 + x, y1 + y) for x0, y0, x1, y1 in stripes]
    centres = [(box[0] + box[2]) / 2 for box in stripes]
    drain, gate, source = unit["pins"][0], unit["pins"][1], unit["pins"][2]
    right = stripes[-1][2]
    top = y + activ_top

    # gate bar above the Activ
    poly_left = min(fingers[0][0] + x, (fingers[0][0] + fingers[0][2]) / 2 + x - 0.17)
    poly_right = max(fingers[-1][2] + x, (fingers[-1][0] + fingers[-1][2]) / 2 + x + 0.17)
    drawing.rect(GATPOLY, poly_left, top + 0.17, poly_right, top + 0.53)
    for x0, y0, x1, y1 in fingers:
        drawing.rect(GATPOLY, x0 + x, y1 + y - 0.01, x1 + x, top + 0.2)
        middle = (x0 + x1) / 2 + x
        drawing.rect(CONT, middle - 0.08, top + 0.27, middle + 0.08, top + 0.43)
    drawing.rect(METAL[1], poly_left, top + 0.22, right + 0.70, top + 0.48)
    drawing.via(1, right + 0.45, top + 0.35)
    drawing.stubs.append((gate, right + 0.45, top + 0.35))

    # source bar below
    bottom = min(box[1] for box in stripes)
    for box in stripes[0::2]:
        drawing.rect(METAL[1], box[0], bottom - 0.62, box[2], box[3])
    last_source = stripes[-1] if len(stripes) % 2 == 1 else stripes[-2]
    drawing.rect(METAL[1], x - 0.70, bottom - 0.62, last_source[2], bottom - 0.32)
    drawing.via(1, x - 0.45, bottom - 0.47)
    drawing.stubs.append((source, x - 0.45, bottom - 0.47))

    # drain bar on Metal2 across the middle
    middle_y = snap(y + activ_top / 2)
    drains = centres[1::2]
    for centre in drains:
        drawing.rect(METAL[1], centre - 0.145, middle_y - 0.165, centre + 0.145, middle_y + 0.165)
        drawing.via(1, centre, middle_y)
    drawing.rect(METAL[2], drains[0] - 0.15, middle_y - 0.15, drains[-1] + 0.15, middle_y + 0.15)
    drawing.stubs.append((drain, drains[len(drains) // 2], middle_y))
    return right + 0.70


def draw_resistor(drawing, cells, unit, x, y):
    """Place a resistor as straight segments in series, joined on Metal1."""
    x, y = snap(x), snap(y)
    cell = cells[unit["cell"]]
    count = unit["segments"]
    pitch = unit["pitch"]
    width = unit["w"]
    length = unit["segment_length"]
    for index in range(count):
        drawing.cell.add(gdstk.Reference(cell, (x + 0.7 + index * pitch, y)))
    for index in range(count - 1):
        x0 = x + 0.7 + index * pitch + 0.02
        x1 = x + 0.7 + (index + 1) * pitch + width - 0.02
        if index % 2 == 0:
            drawing.rect(METAL[1], x0, y + length + unit["head_low"], x1, y + length + unit["head_high"])
        else:
            drawing.rect(METAL[1], x0, y - unit["head_high"], x1, y - unit["head_low"])
    first_low, first_high = y - unit["head_high"], y - unit["head_low"]
    drawing.rect(METAL[1], x + 0.05, first_low, x + 0.72, first_high)
    drawing.via(1, x + 0.30, (first_low + first_high) / 2)
    drawing.stubs.append((unit["pins"][0], x + 0.30, (first_low + first_high) / 2))
    last_x = x + 0.7 + (count - 1) * pitch
    if count % 2 == 1:
        low, high = y + length + unit["head_low"], y + length + unit["head_high"]
    else:
        low, high = first_low, first_high
    drawing.rect(METAL[1], last_x + width - 0.02, low, last_x + width + 0.65, high)
    drawing.via(1, last_x + width + 0.40, (low + high) / 2)
    drawing.stubs.append((unit["pins"][1], last_x + width + 0.40, (low + high) / 2))
    return last_x + width + 0.70


def ring(drawing, kind, x0, y0, x1, y1):
    """Substrate or well tie ring of Activ, contacts and Metal1."""
    for index, box in enumerate(((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                                 (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1))):
        drawing.rect(ACTIV, *box)
        drawing.rect(METAL[1], *box)
        # the side strips leave the corners to the top and bottom strips' contacts
        inset = 0.07 if index < 2 else RING + 0.2
        drawing.contacts(box[0] + 0.07, box[1] + inset, box[2] - 0.07, box[3] - inset)
        if kind == "n":
            drawing.rect(PSD, box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)


# floorplan

def expand(devices, row):
    """Units of one row, with each matched group mirrored about its centre between dummies."""
    name, kind, well, entries = row
    rail = "VSS" if kind == "n" else well
    units = []
    for entry in entries:
        if not entry.startswith("["):
            units.append((entry, unit_of(devices[entry], 1)))
            continue
        members = [(item.split(":")[0], int(item.split(":")[1])) for item in entry.strip("[]").split()]
        if all(count == 2 for _, count in members):
            half = [member for member, _ in members]
            pattern = half + half[::-1]
        else:
            pattern = [member for member, count in members for _ in range(count)]
        group = [(member, unit_of(devices[member], dict(members)[member], pattern[:index].count(member)))
                 for index, member in enumerate(pattern)]
        dummy = dict(group[0][1], pins=[rail] * 4)
        units.extend([("dummy", dummy)] + group + [("dummy", dummy)])

    # a resistor row ends in a dummy segment on the tie at each side, so that
    # the outer segments of its end resistors etch like the inner ones
    if not any(unit["model"].startswith("sg13_lv_") for _, unit in units):
        ends = []
        for _, unit in (units[0], units[-1]):
            count = max(1, round(unit["l"] / SEGMENT_LENGTH[unit["model"]]))
            ends.append(("dummy", dict(unit, pins=[rail] * 3, l=unit["l"] / count)))
        units = [ends[0]] + units + [ends[1]]
    return units


def unit_of(device, count, index=0):
    """Unit number index of count units of a device, split by fingers, or by width below count fingers.

    Fingers that do not divide evenly go one each to the last units, so that
    every finger keeps the schematic's width.
    """
    if device["ng"] < count:
        return dict(device, w=device["w"] / count)
    fingers = device["ng"] // count + (1 if index >= count - device["ng"] % count else 0)
    return dict(device, w=device["w"] / device["ng"] * fingers, ng=fingers)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--png", help="also write a picture of the layout here")
    arguments = parser.parse_args()
    for name in PORTS:
        draw(name)
    if arguments.png:
        render(arguments.png)


def draw(cell="core"):
    devices = flatten(cell)
    placed = {name for row in ROWS for entry in row[3] for name in re.findall(r"[\w.]+(?=:|$|\s|\])", entry)}
    missing = sorted(name for name, device in devices.items()
                     if device["model"] != "cap_cmim" and name not in placed)
    if missing:
        sys.exit(f"{cell}: devices with no place in the floorplan: {' '.join(missing)}")
    requests = {}
    plan = []
    for row in ROWS:
        units = expand(devices, row)
        for name, unit in units:
            model = unit["model"]
            body = unit["pins"][-1] if model.startswith("sg13_lv_") else "VSS"
            if body != (row[2] if row[1] == "p" else "VSS"):
                sys.exit(f"core: {name} has its body on {body}, not on the tie of row {row[0]}")
            if model.startswith("sg13_lv_"):
                pcell = "nmos" if model.endswith("nmos") else "pmos"
                key = f"{pcell}_w{unit['w']:.3f}_l{unit['l']:.3f}_ng{unit['ng']}".replace(".", "p")
                requests[key] = [pcell, {"w": microns(unit["w"]), "l": microns(unit["l"]), "ng": unit["ng"]}]
            else:
                count = max(1, round(unit["l"] / SEGMENT_LENGTH[model]))
                unit["segments"] = count
                heads = min((count - 1) * HEAD_LENGTH[model], HEAD_SHARE * unit["l"])
                unit["segment_length"] = snap((unit["l"] - heads) / count)
                unit["pitch"] = SEGMENT_PITCH[model] + unit["w"] - 0.5
                key = f"{model}_w{unit['w']:.3f}_l{unit['segment_length']:.3f}".replace(".", "p")
                requests[key] = [model, {"w": microns(unit["w"]), "l": microns(unit["segment_length"]), "b": 0}]
            unit["cell"] = key
        plan.append((row, units))
    for device in devices.values():
        if device["model"] == "cap_cmim":
            key = f"cmim_w{device['w']:.3f}_l{device['l']:.3f}".replace(".", "p")
            requests[key] = ["cmim", {"w": microns(device["w"]), "l": microns(device["l"])}]
            device["cell"] = key
    cells = make_pcells(requests)

    drawing = Drawing(cell)
    channels = []
    outlines = {}
    y = 0.0
    rows = {row[0]: (row, units) for row, units in plan}
    for band in BANDS:
        # rows of a band sit side by side, and their channels are stacked above
        # the band in the same order, so that no track crosses another row's stubs
        x = 0.0
        drawn = []
        for name in band:
            right, top, stubs = draw_row(drawing, cells, *rows[name], x, y)
            drawn.append(stubs)
            outlines[name] = (x, y, right, top)
            x = snap(right + BAND_GAP)
        channel_base = snap(max(top for top in drawing.tops[-len(band):]) + 1.5)
        for stubs in drawn:
            nets = sorted({net for net, _, _ in stubs}, key=lambda n: min(s[1] for s in stubs if s[0] == n))
            tracks = {net: channel_base + 0.5 + TRACK_PITCH * slot for net, slot in slots(nets).items()}
            for net, sx, sy in stubs:
                ty = tracks[net]
                drawing.rect(METAL[2], sx - STUB / 2, sy - STUB / 2, sx + STUB / 2, ty + STUB / 2)
                drawing.via(2, sx, ty)
            spans = {net: (min(s[1] for s in stubs if s[0] == net), max(s[1] for s in stubs if s[0] == net))
                     for net in nets}
            channels.append((tracks, spans))
            channel_base = snap(channel_base + 0.5 + TRACK_PITCH * (max(slots(nets).values()) + 1))
        y = snap(channel_base + ROW_GAP)

    # the capacitors hang over the upper rows, with their channel above them
    cap_channel_base = snap(y + 3.4 + 1.5)
    nets_of_caps = sorted({net for device in devices.values() if device["model"] == "cap_cmim"
                           for net in device["pins"][:2]}, key=order)
    draw_caps(drawing, cells, devices, y, outlines)
    cap_tracks = {net: cap_channel_base + 0.5 + TRACK_PITCH * slot for net, slot in slots(nets_of_caps).items()}
    spans = {}
    for net, sx, sy in drawing.cap_stubs:
        ty = cap_tracks[net]
        drawing.rect(METAL[4], sx - 0.2, min(sy, ty) - 0.2, sx + 0.2, max(sy, ty) + 0.2)
        drawing.via(3, sx, ty)
        low, high = spans.get(net, (sx, sx))
        spans[net] = (min(low, sx), max(high, sx))
    channels.append((cap_tracks, spans))

    # Metal4 columns to the left join every net found in more than one channel
    count = {}
    for tracks, _ in channels:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    ports = PORTS[cell]
    added = [net for net in ADDED_COLUMNS if net in count]
    joined = sorted((net for net in count if (count[net] > 1 or net in ports) and net not in added),
                    key=order) + added
    columns = {net: -2.0 - COLUMN_PITCH * slot for net, slot in slots(joined).items()}
    extents = {}
    for tracks, spans in channels:
        for net, ty in tracks.items():
            low, high = spans[net]
            if net in columns:
                low = min(low, columns[net])
                drawing.via(3, columns[net], ty)
                bottom, top = extents.get(net, (ty, ty))
                extents[net] = (min(bottom, ty), max(top, ty))
            drawing.rect(METAL[3], low - 0.2, ty - TRACK / 2, high + 0.2, ty + TRACK / 2)
    for net, x in columns.items():
        bottom, top = extents[net]
        drawing.rect(METAL[4], x - 0.2, bottom - 0.2, x + 0.2, top + 0.2)

    # port labels on a Metal3 stub left of each port's column
    for net in ports:
        for tracks, spans in channels:
            if net in tracks:
                ty = tracks[net]
                x = columns[net] - 0.6
                drawing.rect(METAL[3], x - 0.3, ty - TRACK / 2, columns[net], ty + TRACK / 2)
                drawing.rect(PIN3, x - 0.3, ty - TRACK / 2, x + 0.3, ty + TRACK / 2)
                drawing.cell.add(gdstk.Label(net, (x, ty), layer=PIN3[0], texttype=PIN3[1]))
                break

    library = gdstk.Library(cell, unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    library.write_gds(os.path.join(OUT, f"{cell}.gds"))
    print(f"{cell}: {len(drawing.stubs)} stubs, {len(joined)} columns, written to build/layout/{cell}.gds")


def draw_row(drawing, cells, row, units, left, y):
    """Devices of one row from (left, y) inside their tie ring; gives its right edge, top and stubs."""
    name, kind, well, _ = row
    height = max(unit["segment_length"] if "segments" in unit else unit["w"] / unit["ng"] for _, unit in units)
    base = snap(y + RING + RING_MARGIN + 0.7)
    x = left + RING + RING_MARGIN + 0.7
    first_stub = len(drawing.stubs)
    for _, unit in units:
        if "segments" in unit:
            unit["head_low"], unit["head_high"] = pin_heights(cells[unit["cell"]])
            x = draw_resistor(drawing, cells, unit, x, base + 0.7)
        else:
            x = draw_mos(drawing, cells, unit, x, base)
        x = snap(x + DEVICE_GAP)
    top = snap(base + height + 2.2)
    right = snap(x - DEVICE_GAP + RING_MARGIN)

    # tie ring, its stub, and the well of a PMOS row
    ring(drawing, kind, left, y, right + RING, top + RING)
    tie_net = "VSS" if kind == "n" else well
    drawing.stubs.append((tie_net, left + RING / 2, top + RING / 2))
    drawing.via(1, left + RING / 2, top + RING / 2)
    if kind == "p":
        drawing.rect(NWELL, left - 0.4, y - 0.4, right + RING + 0.4, top + RING + 0.4)
        drawing.rect(PSD, left + RING + 0.5, y + RING + 0.5, right - 0.5, top - 0.5)
    drawing.tops.append(top + RING)
    return right + RING, top + RING, drawing.stubs[first_stub:]


def order(net):
    """Sort key of a net's column and capacitor track."""
    if net in RIDING:
        return (1, RIDING.index(net), "")
    if net in LATE:
        return (2, LATE.index(net), "")
    net = CUT.get(net, net)
    return (0, AFTER[net], net) if net in AFTER else (0, net, "")


def slots(nets):
    """Track or column slot of each net in order, with a free slot each side of a spaced net."""
    result = {}
    slot = 0
    for net in nets:
        if net in SPACED:
            slot += 1
        result[net] = slot
        slot += 2 if net in SPACED else 1
    return result


def pin_heights(cell):
    """Heights of a resistor segment's Metal1 heads below its body, from the PCell."""
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == METAL[1]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y1 <= 0:
                return -y1, -y0
    raise ValueError(f"no Metal1 head in {cell.name}")


def draw_caps(drawing, cells, devices, top, outlines):
    """MIM capacitors over the rows, each plate brought up on Metal4 to the channel above them.

    The band under the common top edge holds the capacitors on the OTA's nets and
    then the biggest ones, no wider than the rows. The rest go in shelves in the
    free space right of the resistor row, and their Metal4 runs up past the band.
    """
    caps = sorted((name for name, device in devices.items() if device["model"] == "cap_cmim"),
                  key=lambda name: (bool(set(devices[name]["pins"][:2]) & set(LATE)), -devices[name]["w"]))
    limit = max(outline[2] for outline in outlines.values())
    signal = [name for name in caps if set(devices[name]["pins"][:2]) & SPACED]
    band = []
    width = sum(devices[name]["w"] + CAP_MARGIN for name in signal)
    for name in caps:
        if name not in signal and width + devices[name]["w"] + CAP_MARGIN <= limit:
            band.append(name)
            width += devices[name]["w"] + CAP_MARGIN
    band += signal
    rest = [devices[name] for name in caps if name not in band]
    band = [devices[name] for name in band]
    used = []
    x = 0.0
    for device in band:
        x = draw_cap(drawing, cells, device, x, top, used)

    # shelves right of the resistor row, below the CMFB band
    left = snap(outlines["res"][2] + CAP_GAP)
    shelf_top = snap(outlines["cmfb_n"][1] - 3.4 - ROW_GAP)
    shelf_height = rest[0]["l"] if rest else 0.0
    x = left
    for device in rest:
        if x + device["w"] + CAP_MARGIN > limit:
            shelf_top = snap(shelf_top - shelf_height - CAP_GAP - 3.4)
            shelf_height = device["l"]
            x = left
        if shelf_top - device["l"] < outlines["res"][1]:
            sys.exit(f"core: no room for the capacitor {device['cell']} right of the resistor row")
        x = draw_cap(drawing, cells, device, x, shelf_top, used)


def draw_cap(drawing, cells, device, x, top, used):
    """One MIM hung from a top edge at the first place right of x whose Metal4 runs clear the others."""
    width, length = device["w"], device["l"]
    top_net, bottom_net = device["pins"][:2]
    left = snap(x + 0.6)
    while any(abs(stub - other) < 1.0 for stub in (left + 1.5, left + width) for other in used):
        left = snap(left + 0.5)
    used += [left + 1.5, left + width]
    drawing.cell.add(gdstk.Reference(cells[device["cell"]], (left, snap(top - length))))

    # top plate tab up to its own Metal5 patch
    drawing.rect(METAL["top1"], left + 0.5, top - 1.0, left + 2.5, top + 3.4)
    drawing.rect(METAL[5], left + 0.5, top + 1.6, left + 2.5, top + 3.4)
    drawing.via("top1", left + 1.5, top + 2.0, size=0.42)
    drawing.via(4, left + 1.5, top + 3.0)
    drawing.cap_stubs.append((top_net, left + 1.5, top + 3.0))

    # bottom plate tab
    drawing.rect(METAL[5], left + width - 0.6, top + 0.6, left + width + 0.6, top + 3.4)
    drawing.via(4, left + width, top + 3.0)
    drawing.cap_stubs.append((bottom_net, left + width, top + 3.0))
    return left + width + 0.6 + CAP_GAP


if __name__ == "__main__":
    main()
