#!/usr/bin/env python3
# Draws the adder, its amplifier, the preamplifier and the comparator as sky130 leaf cells
import argparse
import math
import os

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "met2_label": (69, 5),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}

CELLS = {
    "col_preamp": "circuits/preamp.sp",
    "col_comp": "circuits/comparator.sp",
    "col_amp": "circuits/amplifier.sp",
    "col_adder": "circuits/adder.sp",
}

# capacitor order in the row, dummies as None
CAP_ORDER = {
    "col_comp": [None, "XCA1", "XCB1", "XCT", "XCB2", "XCA2", None, "XCR", "XCY"],
    "col_adder": ["XC2A", "XC2B", None, "XC1"],
}

# capacitor placed over the start of the row; those before it hang out to the left
CAP_ANCHOR = {"col_adder": "XC1"}

# High-impedance nets. Their tracks are the lowest in the channel and their devices come first in
# the row, under the capacitors, so that their strips and tracks stay short and only cross others.
QUIET = {
    "col_adder": ["NB2", "SUM"],
    "col_comp": ["X", "YR"],
    "col_amp": ["IN"],
    "col_preamp": ["X"],
}

GRID = 0.005
# Fingers stay well under the 15 um latch-up distance, because the well tap strip runs only along
# the top of the row.
FINGER_MAX = 12.0
CONTACT_ROW = 0.33
QUIET_ROW = 2.0
STRIP = 0.32
TRACK_PITCH = 0.6
TAP_EVERY = 20.0
TAP_GAP = 0.35
TAP_STRIP = 0.41

# static nets laid between quiet tracks as shields
SHIELD = {"col_adder": "VCM"}

# nets that load the amplifier take the tracks just above the quiet ones, which keeps their strips short
LOADING = {"col_adder": ["A", "C", "OUT"]}

# Top plates wired over the capacitor row instead of through the channel. The C track crossed the
# stub of the summing node, and 0.08 fF from C to SUM moved every addition by a share of its ph2 swing.
OVER = {"col_adder": ["C"]}
OVER_GAP = 3.0

# Cells whose PMOS row faces the NMOS row across the channel, each PMOS above the NMOS that it
# pairs with in a transmission gate. The rows are half as long, and so are the tracks between them.
FACING = {"col_adder"}

# device order in the row where it matters, after the quiet devices; the rest keep the schematic's order
ORDER = {"col_adder": ["XSCON", "XSCZN", "XSON", "XSI1N", "XSI3N", "XSZN", "XSPN", "XSNN"]}


def snap(value):
    return round(value / GRID) * GRID


def read_subckt(path, name):
    ports, devices, inside = [], [], False
    with open(path) as handle:
        lines = [line.split("$")[0].rstrip() for line in handle]
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(word.lower().split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append({"name": words[0], "model": plain[-1], "nodes": plain[:-1],
                            "w": float(params["w"]), "l": float(params["l"])})
    return ports, devices


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {key: layout.layer(*value) for key, value in LAYER.items()}
        self.mirror = None

    # a row drawn upside down about y = mirror / 2
    def y(self, value):
        return value if self.mirror is None else self.mirror - value

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    # the centre goes on the grid first, so that every cut keeps its exact size
    def square(self, layer, x, y, size):
        x, y = snap(x), snap(self.y(y))
        mirror, self.mirror = self.mirror, None
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.mirror = mirror

    def label(self, text, x, y):
        self.cell.shapes(self.index["met2_label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def merge(self, layer):
        shapes = self.cell.shapes(self.index[layer])
        region = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(region)


def fingers_of(device):
    return max(1, math.ceil(device["w"] / FINGER_MAX - 1e-9))


def footprint(device):
    fingers = fingers_of(device)
    return 1.35 + fingers * device["l"] + (fingers + 1) * CONTACT_ROW


def contact_column(draw, x, y1, y2):
    """Licon, li and mcon over a source, drain or tap column; returns where its met1 strip starts."""
    count = max(1, int((y2 - y1 - 0.12 - 0.17) / 0.36) + 1)
    span = (count - 1) * 0.36
    start = snap((y1 + y2) / 2 - span / 2)
    for k in range(count):
        y = start + k * 0.36
        draw.square("licon", x, y, 0.17)
        draw.square("mcon", x, y, 0.17)
    draw.box("li", x - 0.115, start - 0.165, x + 0.115, start + span + 0.165)
    return start - 0.145


class Cell:
    def __init__(self, name, root):
        self.name = name
        self.ports, self.devices = read_subckt(os.path.join(root, CELLS[name]), name)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.draw = Drawing(self.layout, self.layout.create_cell(name))
        self.stubs = []      # (net, x, y_low, layer) strips that end on a track
        self.cursor = 0.0
        self.caps_top = 0.0

    def mos(self):
        return [d for d in self.devices if "fet" in d["model"]]

    def caps(self):
        return [d for d in self.devices if "cap_mim" in d["model"]]

    def place_tap(self, kind, height):
        draw = self.draw
        x = self.cursor + 0.5
        top = height + TAP_GAP + TAP_STRIP
        draw.box("tap", x - 0.235, 0, x + 0.235, top)
        draw.box("psdm" if kind == "p" else "nsdm", x - 0.36, -0.125, x + 0.36, top + 0.125)
        low = contact_column(draw, x, 0, height)
        net = "VSSA" if kind == "p" else "VDDA"
        self.stubs.append((net, x, draw.y(low), "met1"))
        self.cursor = x + 0.235 + 0.6
        return x

    # tap strip along the top of a section, joining its end taps
    def tap_strip(self, kind, height, x1, x2):
        draw = self.draw
        low, high = height + TAP_GAP, height + TAP_GAP + TAP_STRIP
        draw.box("tap", x1, low, x2, high)
        draw.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, low - 0.125, x2 + 0.125, high + 0.125)
        middle = (low + high) / 2
        count = max(1, int((x2 - x1 - 0.6) / 1.0) + 1)
        for k in range(count):
            draw.square("licon", x1 + 0.3 + k * 1.0, middle, 0.17)
        draw.box("li", x1 + 0.3 - 0.165, middle - 0.165, x1 + 0.3 + (count - 1) * 1.0 + 0.165, middle + 0.165)

    def place_mos(self, device, height):
        draw = self.draw
        drain, gate, source, bulk = device["nodes"]
        # the first column of a quiet device takes its quietest net, so that the track of that net
        # ends before the other column and no strip crosses it
        quiet = QUIET.get(self.name, [])
        ranked = [net for net in quiet if net in (drain, source)]
        if ranked and ranked[0] == drain:
            drain, source = source, drain
        fingers = fingers_of(device)
        width = snap(device["w"] / fingers)
        length = device["l"]
        pmos = "pfet" in device["model"]
        # spread the columns of a quiet device apart to cut the coupling between its strips
        row = QUIET_ROW if ranked else CONTACT_ROW

        # gate strip, then diffusion
        gate_x = self.cursor + 0.3
        left = gate_x + 0.55
        right = left + fingers * length + (fingers + 1) * row
        # diffusion at the top of the row, which keeps the strips to the channel short
        base = height - width
        draw.box("diff", left, base, right, height)
        draw.box("psdm" if pmos else "nsdm", left - 0.125, base - 0.125, right + 0.125, height + 0.125)
        if "lvt" in device["model"]:
            draw.box("lvtn", left - 0.18, base - 0.2, right + 0.18, height + 0.2)

        # fingers joined by a poly bar below the diffusion
        bar_top = base - 0.13
        bar_low = bar_top - 0.37
        for k in range(fingers):
            x = left + row + k * (length + row)
            draw.box("poly", x, bar_low, x + length, height + 0.13)
        draw.box("poly", gate_x - 0.185, bar_low, right - row, bar_top)
        gate_y = (bar_low + bar_top) / 2
        draw.square("licon", gate_x, gate_y, 0.17)
        draw.square("npc", gate_x, gate_y, 0.37)
        draw.square("li", gate_x, gate_y, 0.33)
        draw.square("mcon", gate_x, gate_y, 0.17)
        if self.name in FACING:
            self.stubs.append((gate, gate_x, draw.y(gate_y), "gate"))
        else:
            self.stubs.append((gate, gate_x, draw.y(gate_y - 0.145), "met1"))

        # source and drain columns alternate
        for k in range(fingers + 1):
            x = left + row / 2 + k * (length + row)
            low = contact_column(self.draw, x, base, height)
            self.stubs.append((source if k % 2 == 0 else drain, x, draw.y(low), "met1"))

        # grounded met1 over each gate of a quiet device, between its source and drain strips
        if row > CONTACT_ROW:
            for k in range(fingers):
                x = left + row + k * (length + row) + length / 2
                self.stubs.append(("VSSA", x, draw.y(base), "met1"))
        self.cursor = right + 0.5

    def row_devices(self):
        quiet = QUIET.get(self.name, [])
        rank = {net: k for k, net in enumerate(quiet)}
        order = {name: k for k, name in enumerate(ORDER.get(self.name, []))}
        devices = sorted(self.mos(), key=lambda d: (min([rank[n] for n in d["nodes"][:3] if n in rank] or [len(quiet)]),
                                                    order.get(d["name"], len(order))))
        nmos = [d for d in devices if "nfet" in d["model"]]
        pmos = [d for d in devices if "pfet" in d["model"]]
        for device in nmos:
            assert device["nodes"][3] == "VSSA", device["name"]
        for device in pmos:
            assert device["nodes"][3] == "VDDA", device["name"]
        return nmos, pmos

    # substrate taps at both ends, between every few devices and along the top
    def nmos_row(self, nmos, height):
        first = self.place_tap("p", height)
        since = 0.0
        for device in nmos:
            if since and since + footprint(device) > TAP_EVERY:
                self.place_tap("p", height)
                since = 0.0
            since += footprint(device)
            self.place_mos(device, height)
        last = self.place_tap("p", height)
        self.tap_strip("p", height, first - 0.235, last + 0.235)

    # one n-well for every PMOS, with its own taps
    def pmos_row(self, pmos, height):
        well_left = self.cursor
        self.cursor += 0.2
        first = self.place_tap("n", height)
        since = 0.0
        for device in pmos:
            if since and since + footprint(device) > TAP_EVERY:
                self.place_tap("n", height)
                since = 0.0
            since += footprint(device)
            self.place_mos(device, height)
        last = self.place_tap("n", height)
        top = height + TAP_GAP + TAP_STRIP
        if pmos:
            self.tap_strip("n", height, first - 0.235, last + 0.235)
            self.draw.box("nwell", well_left, -0.9, self.cursor, top + 0.25)
        return top + 0.25

    def channel_height(self):
        nets = set(self.ports) | {n for d in self.devices for n in d["nodes"]}
        return 0.8 + (len(nets) + 2) * TRACK_PITCH

    # devices in one row, NMOS left, PMOS right in one n-well
    def draw_row(self):
        nmos, pmos = self.row_devices()
        if self.name in FACING:
            return self.draw_facing(nmos, pmos)
        height = max(snap(d["w"] / fingers_of(d)) for d in nmos + pmos)
        height = max(height, 1.0)
        self.nmos_row(nmos, height)
        self.cursor += 1.0
        self.row_top = self.pmos_row(pmos, height)
        self.rows_top = self.row_top + self.channel_height()

    # gate nets of one row only, which a facing cell routes on the far side of that row
    def outer_nets(self):
        nmos, pmos = self.row_devices()
        ends = {n for d in nmos + pmos for n in d["nodes"][0:3:2]} | {n for d in self.caps() for n in d["nodes"]}
        ends |= {"VSSA", "VDDA"}
        gates_n = {d["nodes"][1] for d in nmos} - ends
        gates_p = {d["nodes"][1] for d in pmos} - ends
        return gates_n - gates_p, gates_p - gates_n

    # NMOS row under the channel, PMOS row drawn upside down over it, each PMOS over its partner
    def draw_facing(self, nmos, pmos):
        partner = {}
        for device in pmos:
            ends = set(device["nodes"][0:3:2])
            for other in nmos:
                if set(other["nodes"][0:3:2]) == ends and other["name"] not in partner.values():
                    partner[device["name"]] = other["name"]
                    break
        above = {nmos_name: next(d for d in pmos if d["name"] == pmos_name) for pmos_name, nmos_name in partner.items()}
        height_n = max(1.0, max(snap(d["w"] / fingers_of(d)) for d in nmos))
        height_p = max(1.0, max(snap(d["w"] / fingers_of(d)) for d in pmos))
        self.row_top = height_n + TAP_GAP + TAP_STRIP + 0.25
        low_nets, high_nets = self.outer_nets()
        nets = set(self.ports) | {n for d in self.devices for n in d["nodes"]}
        middle = 0.8 + (len(nets - low_nets - high_nets) + 2) * TRACK_PITCH
        top_p = height_p + TAP_GAP + TAP_STRIP + 0.25
        mirror = self.row_top + middle + 0.8 + top_p
        draw = self.draw

        # one tap in each row wherever either row needs one, so that partners stay aligned
        def taps(first_p):
            draw.mirror = None
            x = self.place_tap("p", height_n)
            if first_p is not None:
                self.cursor = x - 0.5
                draw.mirror = mirror
                self.place_tap("n", height_p)
                draw.mirror = None
            return x

        first_n = taps(None)
        first_p = None
        since = 0.0
        for device in nmos:
            twin = above.get(device["name"])
            width = max(footprint(device), footprint(twin)) if twin else footprint(device)
            if twin and first_p is None:
                self.cursor += 0.5
                well_left = self.cursor
                self.cursor += 0.2
                draw.mirror = mirror
                first_p = self.place_tap("n", height_p)
                draw.mirror = None
                since = 0.0
            elif since and since + width > TAP_EVERY:
                taps(first_p)
                since = 0.0
            since += width
            start = self.cursor
            self.place_mos(device, height_n)
            end = self.cursor
            if twin:
                self.cursor = start
                draw.mirror = mirror
                self.place_mos(twin, height_p)
                draw.mirror = None
                end = max(end, self.cursor)
            self.cursor = end
        last_n = taps(first_p)
        self.tap_strip("p", height_n, first_n - 0.235, last_n + 0.235)
        if first_p is not None:
            draw.mirror = mirror
            self.tap_strip("n", height_p, first_p - 0.235, last_n + 0.235)
            draw.box("nwell", well_left, -0.9, self.cursor, top_p)
            draw.mirror = None
        assert len(above) == len(pmos), "every PMOS needs an NMOS partner in a facing cell"
        self.low_channel = -1.3
        self.high_channel = mirror + 1.7
        self.rows_top = self.high_channel + len(high_nets) * TRACK_PITCH

    def draw_caps(self, bottom):
        order = CAP_ORDER.get(self.name, [d["name"] for d in self.caps()])
        by_name = {d["name"]: d for d in self.caps()}
        units = [by_name[name] if name else None for name in order]
        template = self.caps()[0] if self.caps() else None
        pitch = [(by_name[name] if name else template)["w"] + 0.28 + 1.4 for name in order]
        anchor = order.index(CAP_ANCHOR[self.name]) if self.name in CAP_ANCHOR else 0
        x = 0.5 - sum(pitch[:anchor])
        for unit in units:
            device = unit or template
            top_net, bottom_net = device["nodes"] if unit else ("VSSA", "VSSA")
            width, length = device["w"], device["l"]
            left, low = x + 0.14, bottom + 0.14
            draw = self.draw
            draw.box("capm", left, low, left + width, low + length)
            draw.box("met3", x, bottom, x + width + 0.28, bottom + length + 0.28)

            # top plate through a via3 array to met4
            count_x = max(1, int((width - 0.6 - 0.2) / 0.4) + 1)
            count_y = max(1, int((length - 0.6 - 0.2) / 0.4) + 1)
            start_x = left + width / 2 - (count_x - 1) * 0.2
            start_y = low + length / 2 - (count_y - 1) * 0.2
            for i in range(count_x):
                for j in range(count_y):
                    draw.square("via3", start_x + i * 0.4, start_y + j * 0.4, 0.2)
            draw.box("met4", left + 0.1, low + 0.1, left + width - 0.1, low + length - 0.1)

            # stubs down to the channel
            bottom_x = x + 0.35
            top_x = left + width - 0.4
            draw.box("met3", bottom_x - 0.2, bottom + 0.1, bottom_x + 0.2, bottom + 0.5)
            self.stubs.append((bottom_net, bottom_x, bottom + 0.3, "met3"))
            if top_net in OVER.get(self.name, []):
                self.stubs.append((top_net, top_x, low + length - 0.4, "over"))
            else:
                draw.box("met4", top_x - 0.2, low + 0.2, top_x + 0.2, low + 0.6)
                self.stubs.append((top_net, top_x, low + 0.4, "met4"))
            self.caps_top = max(self.caps_top, bottom + length + 0.28)
            x += width + 0.28 + 1.4

    def route(self):
        draw = self.draw
        quiet = QUIET.get(self.name, [])
        shield = SHIELD.get(self.name)
        nets = []
        for k, net in enumerate(quiet):
            if k and shield:
                nets.append(shield)
            nets.append(net)
        if shield:
            nets.append("VSSA")
        for net in LOADING.get(self.name, []) + self.ports + [stub[0] for stub in self.stubs]:
            if net not in nets:
                nets.append(net)
        low_nets, high_nets = self.outer_nets() if self.name in FACING else (set(), set())
        nets = [net for net in nets if net not in low_nets | high_nets]
        channel = self.row_top + 0.8
        track_y = {net: channel + k * TRACK_PITCH for k, net in enumerate(nets)}
        for k, net in enumerate(sorted(low_nets)):
            track_y[net] = self.low_channel - k * TRACK_PITCH
        for k, net in enumerate(sorted(high_nets)):
            track_y[net] = self.high_channel + k * TRACK_PITCH
        nets += sorted(low_nets) + sorted(high_nets)

        # over the capacitors, then down beside the first device of the net
        over = {}
        for net, x, end, layer in self.stubs:
            if layer == "over":
                over.setdefault(net, []).append(x)
                draw.box("met4", x - 0.2, end, x + 0.2, self.caps_top + OVER_GAP + 0.2)
        stubs = [stub for stub in self.stubs if stub[3] != "over"]
        for net, xs in over.items():
            drop = max(min(x for name, x, end, layer in stubs if name == net) - 0.9, max(xs) + 0.9)
            draw.box("met4", min(xs) - 0.2, self.caps_top + OVER_GAP - 0.2, drop + 0.2, self.caps_top + OVER_GAP + 0.2)
            stubs.append((net, drop, self.caps_top + OVER_GAP, "met4"))

        span = {}
        for net, x, end, layer in stubs:
            y = track_y[net]
            if layer == "gate":
                end += -0.145 if end < y else 0.145
                layer = "met1"
            if layer == "met1":
                draw.box("met1", x - STRIP / 2, end, x + STRIP / 2, y + (0.16 if end < y else -0.16))
                draw.square("via1", x, y, 0.15)
            elif layer == "met3":
                draw.box("met3", x - 0.2, y - 0.2, x + 0.2, end)
                draw.square("via2", x, y, 0.2)
                draw.box("met2", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
            else:
                draw.box("met4", x - 0.2, y - 0.2, x + 0.2, end)
                draw.square("via3", x, y, 0.2)
                draw.square("met3", x, y, 0.5)
                draw.square("via2", x, y, 0.2)
                draw.box("met2", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))

        # a shield runs the whole length of the quiet tracks beside it
        if shield:
            ends = [span[net] for net in quiet] + [span[shield]]
            span[shield] = (min(end[0] for end in ends), max(end[1] for end in ends))

        for net in nets:
            low, high = span[net]
            y = track_y[net]
            draw.box("met2", low - 0.2, y - 0.16, high + 0.2, y + 0.16)
            if net in self.ports:
                draw.label(net, low, y)

    def build(self):
        self.draw_row()
        if self.caps():
            self.draw_caps(self.rows_top + 2.0)
        self.route()
        for layer in ("nsdm", "psdm", "lvtn", "nwell", "met1", "met2", "met3", "met4", "li", "poly", "diff", "tap"):
            self.draw.merge(layer)
        return self.layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args()
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(args.out, exist_ok=True)
    for name in args.cells:
        layout = Cell(name, root).build()
        layout.write(os.path.join(args.out, name + ".gds"))
        box = layout.top_cell().dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
