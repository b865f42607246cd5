"""sample_hold_cds layout from the kit's PCells (usage: sample_hold_cds.py OUT.gds [OUT.png]).

One row of transistors sits over a channel of shielded Metal3 tracks, one a net. Every MOS terminal drops on Metal2
to its track, and every capacitor plate rises on Metal4 to it. The memories form one common-centroid row
(A B B dummy A A B) with a dummy at each end, and the offset-storage and compensation units follow.
"""

import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parent.parent
CELL = "sample_hold_cds"

# layers
ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, NWELL = (
    (1, 0), (6, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0))
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

TRACK_TOP = -1.6
TRACK_PITCH = 0.5
SLOT_GAP = 1.2
WELL_GAP = 2.0
UNIT_PITCH = 18.0


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 100) / 100


def box(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def size_um(text):
    return float(text.rstrip("u"))


# netlist
def read_devices():
    """MOS and MIM devices of the cell, the OTA flattened under xota_."""
    def parse(path):
        devices, body = [], []
        for line in path.read_text().splitlines():
            if line.startswith("+") and body:
                body[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                body.append(line)
        for line in body:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], nodes[:-1], nodes[-1], params))
        return devices

    ota = parse(ROOT / "cells/ota_folded_cascode.sp")
    ota_ports = ["inp", "inn", "out", "ib", "vdd", "vss"]
    result = []
    for name, nodes, model, params in parse(ROOT / "cells/sample_hold_cds.sp"):
        if model != "ota_folded_cascode":
            result.append((name, nodes, model, params))
            continue
        mapping = dict(zip(ota_ports, nodes))
        for inner, inner_nodes, inner_model, inner_params in ota:
            result.append((f"{name}_{inner}", [mapping.get(node, f"{name}_{node}") for node in inner_nodes],
                           inner_model, inner_params))
    return result


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.pcells = {}
        self.drops = {}

    def shape(self, layer, rectangle):
        self.top.shapes(self.layout.layer(*layer)).insert(rectangle)

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.pcells[key]
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
        return cell

    def via(self, bottom, top, x, y):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)

    def drop(self, net, x, y):
        """A Metal2 column from a Metal1 pin at (x, y) down to the net's track."""
        self.via("Metal1", "Metal2", x, y)
        # a short strip under the via alone is below the Metal1 minimum area
        self.shape(METAL1, box(x - 0.145, y - 0.17, x + 0.145, y + 0.17))
        self.drops.setdefault(net, []).append(("Metal2", x, y))

    def rise(self, net, x, y):
        """A Metal4 column from (x, y) up to the net's track."""
        self.drops.setdefault(net, []).append(("Metal4", x, y))


# transistors
def place_mos(drawing, x, name, nodes, model, params):
    drain, gate, source, body = nodes
    kind = "pmos" if "pmos" in model else "nmos"
    fingers = int(params.get("ng", "1"))
    cell = drawing.pcell(kind, x, 0, w=params["w"], l=params["l"], ng=fingers)
    layout = drawing.layout
    strips = sorted((shape.bbox() for shape in pya.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged().each()),
                    key=lambda b: b.left)
    gates = sorted((shape.bbox() for shape in pya.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).merged().each()),
                   key=lambda b: b.left)
    active = pya.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()

    # source and drain strips alternate, starting with the source
    for index, strip in enumerate(strips):
        centre = x + (strip.left + strip.right) / 2000
        bottom = strip.bottom / 1000
        drawing.drop(source if index % 2 == 0 else drain, centre, bottom + 0.105)

    # gate: poly bar under the fingers, contact, Metal1 out to its own column
    right = x + strips[-1].right / 1000
    gate_column = right + 0.47
    first, last = gates[0], gates[-1]
    drawing.shape(GATPOLY, box(x + first.left / 1000, -0.36, x + last.right / 1000, first.bottom / 1000))
    contact = x + (first.left + first.right) / 2000
    drawing.via("GatPoly", "Metal1", contact, -0.5)
    drawing.shape(METAL1, box(contact - 0.13, -0.58, gate_column, -0.42))
    drawing.drop(gate, gate_column, -0.5)

    # body tap beside the device
    tap_x = max(gate_column + 0.4, x + active.right / 1000 + 0.6)
    if kind == "nmos":
        drawing.pcell("ptap1", tap_x, 0, w="0.78u", l="0.78u")
        drawing.drop(body, tap_x + 0.39, 0.39)
        return tap_x + 0.78
    # the kit's ntap1 brings an nBuLay that the deck finds too narrow here, so the tap is drawn
    drawing.shape(ACTIV, box(tap_x, 0.0, tap_x + 0.5, 0.5))
    drawing.shape(CONT, box(tap_x + 0.17, 0.17, tap_x + 0.33, 0.33))
    drawing.drop(body, tap_x + 0.25, 0.25)
    height = max(active.height() / 1000, 0.5)
    drawing.shape(NWELL, box(x - 0.31, -0.31, tap_x + 0.81, height + 0.31))
    return tap_x + 0.81


# capacitors
def place_mim(drawing, x, top, nodes, side):
    """A cap_cmim unit whose MIM starts at x and ends at top; PLUS (TopMetal1) and MINUS (Metal5) rise to the channel."""
    plus, minus = nodes
    drawing.pcell("cmim", x, top - side, w=f"{side}u", l=f"{side}u")

    # PLUS: TopMetal1 strap past the Metal5 plate, then down to Metal4
    strap = snap(x + 0.3 * side)
    drawing.shape(TOPMETAL1, box(strap - 0.82, top - 1.0, strap + 0.82, top + 2.6))
    drawing.via("Metal5", "TopMetal1", strap, top + 1.8)
    drawing.via("Metal4", "Metal5", strap, top + 1.8)
    drawing.rise(plus, strap, top + 1.8)

    # MINUS: Metal5 tab out of the plate
    tab = snap(x + 0.75 * side)
    drawing.shape(METAL5, box(tab - 0.31, top, tab + 0.31, top + 1.2))
    drawing.via("Metal4", "Metal5", tab, top + 0.9)
    drawing.rise(minus, tab, top + 0.9)


# The plates that float in a read take the tracks nearest the row, so that their columns and their neighbours'
# run side by side only briefly. Wider gaps around them were tried and coupled more through the longer columns.
FLOATING = ["inn", "sum", "top_a", "top_b", "bot_a", "bot_b", "out"]


def levels(nets):
    """Track order, each net's level, and the shields' levels."""
    order = FLOATING + sorted(set(nets) - set(FLOATING))
    tracks_at = {net: TRACK_TOP - 2 * index * TRACK_PITCH for index, net in enumerate(order)}
    shields = [TRACK_TOP + TRACK_PITCH - 2 * index * TRACK_PITCH for index in range(len(order) + 1)]
    return order, tracks_at, shields


def tracks(drawing, ports):
    """One Metal3 track per net, joined to its columns, with a grounded Metal3 shield on each side.

    The shields keep the phase lines off the plates that float in a read (sum, inn, the joined top plates).
    Ports are labelled on their tracks.
    """
    nets, tracks_at, shields = levels(drawing.drops)
    xs = [x for columns in drawing.drops.values() for _, x, _ in columns]
    spine = min(xs) - 1.0
    drawing.drops["vss"].append(("Metal2", spine, shields[0]))
    for y in shields:
        drawing.shape(METAL3, box(spine - 0.145, y - 0.1, max(xs) + 0.145, y + 0.1))
        drawing.via("Metal2", "Metal3", spine, y)
    drawing.shape(METAL2, box(spine - 0.1, shields[0], spine + 0.1, shields[-1]))

    for net in nets:
        y = tracks_at[net]
        columns = [x for _, x, _ in drawing.drops[net]]
        for layer, x, start in drawing.drops[net]:
            column = METAL2 if layer == "Metal2" else METAL4
            drawing.shape(column, box(x - 0.1, start, x + 0.1, y))
            drawing.via("Metal2" if layer == "Metal2" else "Metal3", "Metal3" if layer == "Metal2" else "Metal4", x, y)
        left, right = min(columns) - 0.145, max(max(columns) + 0.145, min(columns) + 0.8)
        drawing.shape(METAL3, box(left, y - 0.1, right, y + 0.1))
        if net in ports:
            drawing.shape(METAL3_PIN, box(left, y - 0.1, left + 0.29, y + 0.1))
            drawing.top.shapes(drawing.layout.layer(*METAL3_TEXT)).insert(
                pya.Text(net, pya.Trans(um(left + 0.145), um(y))))


def main(argv):
    out = Path(argv[0])
    devices = read_devices()
    ports = re.search(r"^\.subckt\s+\S+\s+(.*?)$\s*(?=^[^+])", (ROOT / "cells/sample_hold_cds.sp").read_text(),
                      re.M | re.S).group(1).replace("+", " ").split()
    drawing = Drawing()
    mos = {name: (nodes, model, params) for name, nodes, model, params in devices if model.startswith("sg13_lv")}
    mims = {name: (nodes, params) for name, nodes, model, params in devices if model == "cap_cmim"}

    # transistor row: the memories' switches over the memories, then the CDS amplifier's side, each with its
    # PMOS, the OTA pair in its own well, and its NMOS
    memory_nets = {"top_a", "top_b", "bot_a", "bot_b", "mid_a", "mid_b"}
    near_memories = {name for name, (nodes, _, _) in mos.items() if memory_nets & set(nodes)}
    groups = []
    for side in (near_memories, set(mos) - near_memories):
        groups += [[name for name in mos if name in side and "pmos" in mos[name][1] and mos[name][0][3] == "vdd"],
                   [name for name in mos if name in side and "pmos" in mos[name][1] and mos[name][0][3] != "vdd"],
                   [name for name in mos if name in side and "nmos" in mos[name][1]]]
    x = 0.0
    for group in groups:
        if not group:
            continue
        for name in group:
            x = place_mos(drawing, x, name, *mos[name]) + SLOT_GAP
        x += WELL_GAP

    # the channel's depth sets where the capacitors start
    nets = {net for nodes, _, _ in mos.values() for net in nodes} | {net for nodes, _ in mims.values() for net in nodes}
    top = levels(nets)[2][-1] - TRACK_PITCH - 4.0

    # memories in one common-centroid row with dummies, then offset storage and compensation
    memory = {"a": sorted(name for name in mims if name.startswith("xca")),
              "b": sorted(name for name in mims if name.startswith("xcb"))}
    order = "dabbdaabd"
    side = size_um(mims[memory["a"][0]][1]["w"])
    x = 0.0
    for letter in order:
        nodes = mims[memory[letter].pop(0)][0] if letter != "d" else ("vss", "vss")
        place_mim(drawing, x, top, nodes, side)
        x += UNIT_PITCH
    for prefix in ("xcos", "xcomp"):
        for name in sorted(name for name in mims if name.startswith(prefix)):
            nodes, params = mims[name]
            unit = size_um(params["w"])
            place_mim(drawing, x, top, nodes, unit)
            x += unit + 3.0

    tracks(drawing, set(ports))
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))

    if len(argv) > 1:
        view = pya.LayoutView()
        view.load_layout(str(out), True)
        view.max_hier()
        view.zoom_fit()
        view.save_image(argv[1], 1200, 500)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
