"""sample_hold_cds layout from the kit's PCells (usage: sample_hold_cds.py OUT.gds [OUT.png]).

One row of transistors sits over a shallow channel of Metal3 tracks: memory A's switches, the top-plate join,
memory B's switches, the CDS switches and the OTA. Under the channel, the memories form one common-centroid row
(dummy B A A dummy B B A dummy) under their switches, followed by the offset-storage units under the CDS switches
and the compensation units under the OTA.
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
# room between the channel and the capacitors' top edge
CAPACITOR_GAP = 11.0
COMP_GAP = 6.0
# Nets on tracks over the row, with their heights over the memory switches (None: over the whole row).
OVER_ROW = {"top_b": 2.0, "out": None}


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

    def drop(self, net, x, y, jog=0.0):
        """A Metal2 column from a Metal1 pin at (x, y), moved sideways by jog, down to the net's track."""
        self.via("Metal1", "Metal2", x, y)
        # a short strip under the via alone is below the Metal1 minimum area
        self.shape(METAL1, box(x - 0.145, y - 0.17, x + 0.145, y + 0.17))
        if jog:
            self.shape(METAL2, box(x, y - 0.1, x + jog + (0.1 if jog > 0 else -0.1), y + 0.1))
        self.drops.setdefault(net, []).append(("Metal2", x + jog, y))

    def rise(self, net, x, y):
        """A Metal4 column from (x, y) up to the net's track."""
        self.drops.setdefault(net, []).append(("Metal4", x, y))


# transistors

# Switches whose two channel terminals both drop to floating tracks. Their source column steps 1.2 um to the left
# first, which cuts the coupling between the two columns.
SPREAD = {"xnew_a_n", "xnew_a_p", "xnew_b_n", "xnew_b_p", "xtrack_top_a_n", "xtrack_top_a_p"}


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
        net = source if index % 2 == 0 else drain
        if net in OVER_ROW:
            drawing.drop(net, centre, strip.top / 1000 - 0.105)
        else:
            drawing.drop(net, centre, bottom + 0.105, -1.2 if name in SPREAD and index == 0 else 0.0)

    # gate: poly bar under the fingers, contact, Metal1 out to its own column, which keeps 0.6 um off the drain
    # column so that the phase line sees less of a floating drain
    right = x + strips[-1].right / 1000
    gate_column = right + 0.8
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
def place_mim(drawing, x, top, nodes, side, rise=True):
    """A cap_cmim unit whose MIM starts at x and ends at top; PLUS (TopMetal1) and MINUS (Metal5) rise to the channel."""
    plus, minus = nodes
    drawing.pcell("cmim", x, top - side, w=f"{side}u", l=f"{side}u")
    if not rise:
        return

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


def guard(drawing, x, top, side):
    """A grounded Metal5 strip in the gap between two memory units.

    Where an A unit meets a B unit, their bottom plates would otherwise see each other across the 1.95 um gap, and
    the old memory's bottom plate swings with out in a read.
    """
    drawing.shape(METAL5, box(x - 0.3, top - side - 1.5, x + 0.3, top))
    drawing.via("Metal4", "Metal5", x, top - 0.5)
    drawing.rise("vss", x, top - 0.5)


def strap_under(drawing, first, last, top, side):
    """Joins two units of one memory under the row, PLUS on TopMetal1 over MINUS on Metal5, so that the units
    between them see a grounded Metal5 guard and no track of this memory runs over the other memory's switches."""
    plate = top - side - 0.6
    level = plate - 5.0
    for x in (first, last):
        middle = x + 0.5 * side
        drawing.shape(METAL5, box(middle - 0.82, level, middle + 0.82, plate + 0.6))
        drawing.shape(TOPMETAL1, box(middle - 0.82, level, middle + 0.82, top - side + 1.0))
    drawing.shape(METAL5, box(first + 0.5 * side - 0.82, level - 0.82, last + 0.5 * side + 0.82, level + 0.82))
    drawing.shape(TOPMETAL1, box(first + 0.5 * side - 0.82, level - 0.82, last + 0.5 * side + 0.82, level + 0.82))

    # guard along the units in between, joined to their side guards
    drawing.shape(METAL5, box(first + (side + UNIT_PITCH) / 2 - 0.3, plate - 1.5, last - (UNIT_PITCH - side) / 2 + 0.3,
                              plate - 0.9))


# The nodes that float in a read take the tracks nearest the row, so that their columns stay short beside the gate
# columns, with grounded shields between the levels and one between the row and the channel. inn shares the first
# level with bot_a, which ends before the CDS switches start. out runs on its own track over the row, away from all
# of them, because its swing in a read is what the floating nodes must not see. top_b also goes over the row, so
# that the join switches' columns for top_a and top_b leave them in opposite directions instead of side by side.
FLOATING = [["bot_a", "inn"], ["bot_b"], ["sum"], ["top_a"]]
LEVEL_PITCH = 2.0
SEGMENT_GAP = 1.0


def spans(drops):
    return {net: (min(x for _, x, _ in columns), max(x for _, x, _ in columns)) for net, columns in drops.items()}


def levels(drops, over_row):
    """Each net's track level and the shields' levels: the floating nets first, then the rest packed by the
    left-edge rule."""
    tracks_at = {net: TRACK_TOP - index * LEVEL_PITCH for index, level in enumerate(FLOATING) for net in level}
    shields = [TRACK_TOP - (index + 0.5) * LEVEL_PITCH for index in range(-1, len(FLOATING))]
    for net, height in OVER_ROW.items():
        tracks_at[net] = over_row if height is None else height

    extent = spans(drops)
    rest = sorted((net for net in drops if net not in tracks_at), key=lambda net: extent[net])
    ends = []
    for net in rest:
        left, right = extent[net]
        for index, end in enumerate(ends):
            if left - end > SEGMENT_GAP:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = max(right, left + 0.8)
        tracks_at[net] = shields[-1] - (index + 1) * 2 * TRACK_PITCH
    return tracks_at, shields


def tracks(drawing, ports, over_row):
    """Joins every column to its net's Metal3 track, draws the shields and labels the ports."""
    extent = spans(drawing.drops)
    spine = min(left for left, _ in extent.values()) - 1.0
    far_end = max(end for _, end in extent.values()) + 0.145
    drawing.drops["vss"].append(("Metal2", spine, TRACK_TOP + 0.5 * LEVEL_PITCH))
    tracks_at, shields = levels(drawing.drops, over_row)
    for y in shields:
        drawing.shape(METAL3, box(spine - 0.145, y - 0.1, far_end, y + 0.1))
        drawing.via("Metal2", "Metal3", spine, y)

    for net, y in tracks_at.items():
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
    return min(tracks_at.values())


def row_order(mos):
    """Transistor groups from left to right, each group in one well or one substrate strip."""
    def memory(letter):
        pmos = [f"xtrack_in_{letter}_p", f"xtrack_top_{letter}_p", f"xrst_bot_{letter}_p", f"xbot_{letter}_p",
                f"xold_{letter}_p", f"xnew_{letter}_p"]
        nmos = [f"xnew_{letter}_n", f"xold_{letter}_n", f"xbot_{letter}_n", f"xrst_bot_{letter}_n",
                f"xrst_top_{letter}", f"xtrack_top_{letter}_n", f"xmid_{letter}", f"xtrack_in_{letter}_n"]
        return pmos, nmos

    a_pmos, a_nmos = memory("a")
    b_pmos, b_nmos = memory("b")
    groups = [a_pmos, a_nmos,
              ["xjoin_a_p", "xjoin_b_p"], ["xjoin_a_n", "xjoin_b_n"],
              list(reversed(b_nmos)), list(reversed(b_pmos)),
              ["xdummy_sum_n", "xcds_sum_n", "xlate_n"],
              ["xdummy_sum_p", "xcds_sum_p", "xlate_p", "xcds_fb_p", "xdummy_inn_p"],
              ["xcds_fb_n", "xdummy_inn_n"]]
    placed = {name for group in groups for name in group}
    ota = [name for name in mos if name not in placed]
    groups += [[name for name in ota if "pmos" in mos[name][1] and mos[name][0][3] != "vdd"],
               [name for name in ota if "pmos" in mos[name][1] and mos[name][0][3] == "vdd"],
               [name for name in ota if "nmos" in mos[name][1]]]
    assert sorted(name for group in groups for name in group) == sorted(mos)
    return groups


def build(top, mos, mims, ports):
    drawing = Drawing()

    x = 0.0
    for group in row_order(mos):
        for name in group:
            x = place_mos(drawing, x, name, *mos[name]) + SLOT_GAP
        x += WELL_GAP

    # memories in one common-centroid row with dummies under their switches, then offset storage under the CDS
    # switches and compensation under the amplifier
    memory = {"a": sorted(name for name in mims if name.startswith("xca")),
              "b": sorted(name for name in mims if name.startswith("xcb"))}
    side = size_um(mims[memory["a"][0]][1]["w"])

    # The B unit in slot 1 sits under memory A's switches, so it joins its neighbour in slot 5 under the row
    # instead of rising to the channel there. The A unit in slot 7 rises under B's switches, because a strap to
    # slot 3 over the row crosses B's columns and gave slightly more carry.
    for index, letter in enumerate("dbaadbbad"):
        x = index * UNIT_PITCH
        nodes = mims[memory[letter].pop(0)][0] if letter != "d" else ("vss", "vss")
        place_mim(drawing, x, top, nodes, side, rise=index != 1)
        # where A meets B, and at the end of the guard under the strap
        if index in (1, 4, 6):
            guard(drawing, x + (side + UNIT_PITCH) / 2, top, side)
    strap_under(drawing, 1 * UNIT_PITCH, 5 * UNIT_PITCH, top, side)
    x = 9 * UNIT_PITCH
    for prefix in ("xcos", "xcomp"):
        # out's plate kept well away from inn's, since out swings in a read and inn must hold its charge
        x += COMP_GAP if prefix == "xcomp" else 0.0
        for name in sorted(name for name in mims if name.startswith(prefix)):
            nodes, params = mims[name]
            unit = size_um(params["w"])
            place_mim(drawing, x, top, nodes, unit)
            x += unit + 3.0

    over_row = drawing.top.bbox().top / 1000 + 1.5
    bottom = tracks(drawing, set(ports), over_row)
    return drawing, bottom


def main(argv):
    out = Path(argv[0])
    devices = read_devices()
    ports = re.search(r"^\.subckt\s+\S+\s+(.*?)$\s*(?=^[^+])", (ROOT / "cells/sample_hold_cds.sp").read_text(),
                      re.M | re.S).group(1).replace("+", " ").split()
    mos = {name: (nodes, model, params) for name, nodes, model, params in devices if model.startswith("sg13_lv")}
    mims = {name: (nodes, params) for name, nodes, model, params in devices if model == "cap_cmim"}

    # the channel's depth sets where the capacitors start, so the cell is drawn twice
    _, bottom = build(-100.0, mos, mims, ports)
    drawing, _ = build(bottom - 2 * TRACK_PITCH - CAPACITOR_GAP, mos, mims, ports)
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
