#!/usr/bin/env python3
# Integrator core layout

import sys
from pathlib import Path

import gdstk

# Devices: model, drain, gate, source, bulk, total width, length, fingers, units
DEVICES = {
    # flip, feedback and Cos switches
    "XF0AN": ("n", "ca", "p0", "sum", "vss", 4, 0.15, 1, 1),
    "XF0AP": ("p", "ca", "p0b", "sum", "vdd", 8, 0.15, 1, 2),
    "XF0BN": ("n", "cb", "p0", "out", "vss", 4, 0.15, 1, 1),
    "XF0BP": ("p", "cb", "p0b", "out", "vdd", 8, 0.15, 1, 2),
    "XF1AN": ("n", "ca", "p1", "out", "vss", 4, 0.15, 1, 1),
    "XF1AP": ("p", "ca", "p1b", "out", "vdd", 8, 0.15, 1, 2),
    "XF1BN": ("n", "cb", "p1", "sum", "vss", 4, 0.15, 1, 1),
    "XF1BP": ("p", "cb", "p1b", "sum", "vdd", 8, 0.15, 1, 2),
    "XFBN": ("n", "out", "az", "sum", "vss", 4, 0.15, 1, 1),
    "XFBP": ("p", "out", "azb", "sum", "vdd", 8, 0.15, 1, 2),
    "XSAN": ("n", "a", "az", "sum", "vss", 4, 0.15, 1, 1),
    "XSAP": ("p", "a", "azb", "sum", "vdd", 8, 0.15, 1, 2),
    "XSIN": ("n", "a", "in", "vcm", "vss", 4, 0.15, 1, 1),
    "XSIP": ("p", "a", "inb", "vcm", "vdd", 8, 0.15, 1, 2),
    "XSPN": ("n", "pos", "aze", "vcm", "vss", 0.42, 0.15, 1, 1),
    "XSPP": ("p", "pos", "vcm", "vcm", "vdd", 0.42, 1, 1, 1),
    # SUM and OUT tied to VCM
    "XPDI": ("p", "tieb", "tie", "vdd", "vdd", 0.84, 0.5, 1, 1),
    "XPDJ": ("n", "tieb", "tie", "vss", "vss", 0.42, 0.5, 1, 1),
    "XSDN": ("n", "sum", "tie", "vcm", "vss", 4, 0.15, 1, 1),
    "XSDP": ("p", "sum", "tieb", "vcm", "vdd", 8, 0.15, 1, 2),
    "XODN": ("n", "out", "tie", "vcm", "vss", 4, 0.15, 1, 1),
    "XODP": ("p", "out", "tieb", "vcm", "vdd", 8, 0.15, 1, 2),
    # OTA tail, input pair and dump devices
    "XMtail": ("p", "tail", "ptail", "vdd", "vdd", 152, 1, 16, 1),
    "XMinp": ("pl", "fold_l", "pos", "tail", "tail", 14, 1, 1, 4),
    "XMinn": ("pl", "fold_r", "sum", "tail", "tail", 14, 1, 1, 4),
    "XMdumpp": ("pl", "vss", "pos", "tail", "tail", 42, 1, 1, 12),
    "XMdumpn": ("pl", "vss", "sum", "tail", "tail", 42, 1, 1, 12),
    "XMdummy": ("pl", "tail", "tail", "tail", "tail", 14, 1, 1, 4),
    # OTA sinks, cascodes and mirror
    "XMsinkl": ("n", "fold_l", "nbias", "vss", "vss", 33.6, 2, 1, 4),
    "XMsinkr": ("n", "fold_r", "nbias", "vss", "vss", 33.6, 2, 1, 4),
    "XMcasnl": ("n", "mirror", "ncas", "fold_l", "vss", 20, 1, 1, 4),
    "XMcasnr": ("n", "oa", "ncas_r", "fold_r", "vss", 20, 1, 1, 4),
    "XMmirl": ("p", "top_l", "mirror", "vdd", "vdd", 36, 1, 1, 4),
    "XMmirr": ("p", "top_r", "mirror", "vdd", "vdd", 36, 1, 1, 4),
    "XMcaspl": ("p", "mirror", "pcas", "top_l", "vdd", 36, 1, 1, 4),
    "XMcaspr": ("p", "oa", "pcas_r", "top_r", "vdd", 36, 1, 1, 4),
    # OTA cascode boosters
    "XMnbt": ("p", "nboost_tail", "ptail", "vdd", "vdd", 7.2, 1, 1, 1),
    "XMnbl": ("p", "nboost_load", "fold_l", "nboost_tail", "nboost_tail", 2, 1, 1, 1),
    "XMnbr": ("p", "ncas_r", "fold_r", "nboost_tail", "nboost_tail", 2, 1, 1, 1),
    "XMnbd": ("n", "nboost_load", "nboost_load", "vss", "vss", 1, 2, 1, 1),
    "XMnbo": ("n", "ncas_r", "nboost_load", "vss", "vss", 1, 2, 1, 1),
    "XMshl": ("n", "vdd", "top_l", "shift_l", "vss", 2, 1, 1, 1),
    "XMshr": ("n", "vdd", "top_r", "shift_r", "vss", 2, 1, 1, 1),
    "XMshln": ("n", "shift_l", "nbias", "vss", "vss", 2.4, 2, 1, 1),
    "XMshrn": ("n", "shift_r", "nbias", "vss", "vss", 2.4, 2, 1, 1),
    "XMpbt": ("p", "pboost_tail", "ptail", "vdd", "vdd", 3.6, 1, 1, 1),
    "XMpbl": ("pl", "pboost_load", "shift_l", "pboost_tail", "pboost_tail", 2, 1, 1, 1),
    "XMpbr": ("pl", "pcas_r", "shift_r", "pboost_tail", "pboost_tail", 2, 1, 1, 1),
    "XMpbd": ("n", "pboost_load", "pboost_load", "vss", "vss", 1, 2, 1, 1),
    "XMpbo": ("n", "pcas_r", "pboost_load", "vss", "vss", 1, 2, 1, 1),
    # OTA power-down
    "XMinvp": ("p", "pd_n", "pd", "vdd", "vdd", 1, 0.5, 1, 1),
    "XMinvn": ("n", "pd_n", "pd", "vss", "vss", 0.5, 0.5, 1, 1),
    "XMoffn": ("n", "ncas_r", "pd", "vss", "vss", 0.42, 0.5, 1, 1),
    "XMoffp": ("p", "pcas_r", "pd_n", "vdd", "vdd", 0.42, 0.5, 1, 1),
    "XMoffm": ("p", "mirror", "pd_n", "vdd", "vdd", 0.42, 0.5, 1, 1),
    "XMoffb": ("n", "pboost_load", "pd", "vss", "vss", 0.42, 0.5, 1, 1),
    "XMoffl": ("p", "shift_l", "pd_n", "vdd", "vdd", 0.42, 0.5, 1, 1),
    "XMoffr": ("p", "shift_r", "pd_n", "vdd", "vdd", 0.42, 0.5, 1, 1),
}

# MIM units: top plate, bottom plate, side
MIM_SIDE = 31.5
MIM_ROW = [("ca", "cb"), ("ca", "cb"), ("ca", "cb"), ("ca", "cb")]
COS = ("pos", "a")
BOOST_CAP = ("ncas_r", "vss")
BOOST_CAP_SIDE = 5
SUM_CAP = ("sum", "vss")
SUM_CAP_SIDE = 16

# Extra drain length of the held node's two devices on pos, in um
DRAIN_EXTENSION = {"XSPN": 0.015, "XSPP": 0.065}

# Row of device groups, left to right, each group inside one guard ring
ROW = [
    ["XF0AN", "XF1AN", "XF0BN", "XF1BN", "XFBN", "XSAN", "XSIN"],
    ["XF0AP", "XF0AP", "XF1AP", "XF1AP", "XF0BP", "XF0BP", "XF1BP", "XF1BP",
     "XFBP", "XFBP", "XSAP", "XSAP", "XSIP", "XSIP"],
    ["XSDN"],
    ["XSDP"],
    ["XSDP"],
    ["XODN"],
    ["XODP"],
    ["XODP"],
    ["XPDJ"],
    ["XPDI"],
    ["XSPN"],
    ["XSPP"],
    "pair",
    ["XMtail"],
    ["XMsinkl", "XMsinkr", "XMsinkr", "XMsinkl"] * 2,
    ["XMcasnl", "XMcasnr", "XMcasnr", "XMcasnl"] * 2,
    ["XMshln", "XMshrn"],
    ["XMshl", "XMshr"],
    ["XMnbd", "XMnbo", "XMpbo", "XMpbd"],
    ["XMoffn"],
    ["XMoffb"],
    ["XMinvn"],
    ["XMmirl", "XMmirr", "XMmirr", "XMmirl"] * 2,
    ["XMcaspl", "XMcaspr", "XMcaspr", "XMcaspl"] * 2,
    ["XMnbt"],
    ["XMpbt"],
    ["XMnbl", "XMnbr"],
    ["XMpbl", "XMpbr"],
    ["XMoffp"],
    ["XMoffm"],
    ["XMoffl"],
    ["XMoffr"],
    ["XMinvp"],
]

# Input pair in common centroid, ABBA over BAAB, dummies at the ends
PAIR = ("XMinp", "XMinn")
DUMPS = ("XMdumpp", "XMdumpn")
PAIR_DUMMY = "XMdummy"


def pair_rows():
    # Centre the pair's units, with the dump units mirrored on both sides
    folds = DEVICES[PAIR[0]][8]
    dumps = DEVICES[DUMPS[0]][8] if DUMPS[0] in DEVICES else 0
    top = [PAIR[0] if column % 4 in (0, 3) else PAIR[1] for column in range(folds)]
    side = [DUMPS[0] if column % 4 in (0, 3) else DUMPS[1] for column in range(dumps // 2)]
    top = [PAIR_DUMMY] + side + top + side[::-1] + [PAIR_DUMMY]
    swap = {PAIR[0]: PAIR[1], PAIR[1]: PAIR[0], DUMPS[0]: DUMPS[1], DUMPS[1]: DUMPS[0]}
    bottom = [swap.get(name, name) for name in top]
    return top, bottom


PAIR_TOP, PAIR_BOTTOM = pair_rows()

# Clock phases run below the row, everything else above it. Cos's bottom plate
# and SUM flank pos, because both follow pos when the stored offset is applied
# and so add no error to it.
CLOCKS = ["p0", "p0b", "p1", "p1b", "aze", "azeb", "az", "azb", "in", "inb"]
PAIR_BELOW = ["pos", "sum", "tail", "vss", "fold_l", "fold_r"]
LOWER_TRACKS = PAIR_BELOW + CLOCKS
UPPER_TRACKS = [
    "a", "pos", "sum", "out", "oa", "ca", "cb", "vcm", "vss", "vdd",
    "tail", "fold_l", "fold_r", "mirror", "top_l", "top_r", "ncas_r", "pcas_r",
    "nboost_tail", "nboost_load", "shift_l", "shift_r", "pboost_tail", "pboost_load",
    "ptail", "nbias", "ncas", "pcas", "pd", "pd_n", "tie", "tieb",
]
PORTS = ["sum", "out", "oa", "vcm", "p0", "p0b", "p1", "p1b", "aze", "azeb", "az", "azb",
         "in", "inb", "pd", "tie", "ptail", "nbias", "ncas", "pcas", "vdd", "vss"]

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
          "pl": "sky130_fd_pr__pfet_01v8_lvt"}

# Layers
DIFF, TAP, PSDM, NSDM = (65, 20), (65, 44), (94, 20), (93, 44)
M1, M2, M3, M4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3 = (68, 44), (69, 44), (70, 44)
LABEL_M3 = (70, 5)

TRACK_PITCH = 0.74
TRACK_WIDTH = 0.34
GROUP_GAP = 2.0
MIM_GAP = 3.0

DEVICE_FOLDER = Path("build/gds/devices")


def unit_of(name):
    model, drain, gate, source, bulk, width, length, fingers, units = DEVICES[name]
    return model, round(width / units / fingers, 3), length, fingers


def variant(name, gate_side):
    model, finger_width, length, fingers = unit_of(name)
    text = f"{model}_w{finger_width}_l{length}_nf{fingers}_{gate_side}"
    return "integrator_" + text.replace(".", "p")


def gate_side_of(name):
    return "bot" if DEVICES[name][2] in CLOCKS else "top"


def check_units():
    placed = {}
    for group in ROW:
        for name in PAIR_TOP + PAIR_BOTTOM if group == "pair" else group:
            placed[name] = placed.get(name, 0) + 1
    for name, entry in DEVICES.items():
        if placed.get(name, 0) != entry[8]:
            sys.exit(f"{name} has {entry[8]} units but {placed.get(name, 0)} are placed")


def device_list():
    cells = {}
    for group in ROW:
        names = PAIR_TOP if group == "pair" else group
        for name in names:
            cells[variant(name, gate_side_of(name))] = name
    for name in PAIR_BOTTOM:
        cells[variant(name, "bot")] = name
    lines = []
    for cell, name in cells.items():
        model, finger_width, length, fingers = unit_of(name)
        top = 1 if cell.endswith("_top") else 0
        bottom = 1 - top
        lines.append(f"{cell} {MODELS[model]} w {finger_width} l {length} nf {fingers} "
                     f"topc {top} botc {bottom} viagl 100")
    lines.append(f"integrator_mim sky130_fd_pr__cap_mim_m3_1 w {MIM_SIDE} l {MIM_SIDE}")
    lines.append(f"integrator_mim_boost sky130_fd_pr__cap_mim_m3_1 "
                 f"w {BOOST_CAP_SIDE} l {BOOST_CAP_SIDE}")
    lines.append(f"integrator_mim_sum sky130_fd_pr__cap_mim_m3_1 "
                 f"w {SUM_CAP_SIDE} l {SUM_CAP_SIDE}")
    return lines


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def bbox_of(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def analyse(cell):
    diff = bbox_of(cell, DIFF)
    dx0 = min(b[0][0] for b in diff)
    dx1 = max(b[1][0] for b in diff)
    dy0 = min(b[0][1] for b in diff)
    dy1 = max(b[1][1] for b in diff)
    strips, pads, ring = [], [], []
    for (x0, y0), (x1, y1) in bbox_of(cell, M1):
        if x1 < dx0 or x0 > dx1:
            ring.append(((x0, y0), (x1, y1)))
        elif y0 < dy1 and y1 > dy0:
            strips.append(((x0, y0), (x1, y1)))
        else:
            pads.append(((x0, y0), (x1, y1)))
    taps = bbox_of(cell, TAP)
    tx0 = min(b[0][0] for b in taps)
    tx1 = max(b[1][0] for b in taps)
    ty0 = min(b[0][1] for b in taps)
    ty1 = max(b[1][1] for b in taps)
    tap_width = min(b[1][0] - b[0][0] for b in taps)
    return {
        "strips": sorted(strips), "pads": sorted(pads), "ring": min(ring),
        "pitch_x": tx1 - tx0 - tap_width, "pitch_y": ty1 - ty0 - tap_width,
        "bbox": cell.bounding_box(), "diff": (dx0, dy0, dx1, dy1),
    }


class Layout:
    def __init__(self, library):
        self.library = library
        self.top = library.new_cell("integrator")
        self.cells = {}
        self.landings = {"upper": {}, "lower": {}}
        self.row_bottom = 0.0

    def device(self, cell_name):
        if cell_name not in self.cells:
            source = gdstk.read_gds(DEVICE_FOLDER / f"{cell_name}.gds")
            cell = next(c for c in source.cells if c.name == cell_name)
            self.library.add(cell)
            self.cells[cell_name] = (cell, analyse(cell))
        return self.cells[cell_name]

    def land(self, channel, net, x):
        self.landings[channel].setdefault(net, []).append(x)

    def stub(self, x, y, channel, net):
        # Pad m1 to the via1 enclosure, then run m2 to the net's track
        box(self.top, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        box(self.top, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        track = self.track_y(channel, net)
        box(self.top, M2, x - 0.13, y - 0.16 if track > y else y + 0.16, x + 0.13, track)
        box(self.top, M2, x - 0.14, track - 0.185, x + 0.14, track + 0.185)
        box(self.top, VIA2, x - 0.1, track - 0.1, x + 0.1, track + 0.1)
        self.land(channel, net, x)

    def track_y(self, channel, net):
        if channel == "upper":
            return 1.6 + TRACK_PITCH * UPPER_TRACKS.index(net)
        return self.lower_top - TRACK_PITCH * LOWER_TRACKS.index(net)

    def place(self, name, x, y, gate_side, sd_side, bulk_stub):
        drain, gate, source, bulk = DEVICES[name][1:5]
        cell, info = self.device(variant(name, gate_side))
        self.top.add(gdstk.Reference(cell, (x, y)))
        up = sd_side == "up"
        sd_channel = "upper" if up else "lower"

        # Source and drain strips alternate, source first
        for index, ((x0, y0), (x1, y1)) in enumerate(info["strips"]):
            net = source if index % 2 == 0 else drain
            cx = x + (x0 + x1) / 2
            cy = y + (y1 - 0.16 if up else y0 + 0.16)
            self.stub(cx, cy, sd_channel, net)

        # Extend the drains on pos so that the two junctions balance
        if name in DRAIN_EXTENSION:
            extension = DRAIN_EXTENSION[name]
            implant = NSDM if DEVICES[name][0] == "n" else PSDM
            dx0, dy0, dx1, dy1 = info["diff"]
            box(self.top, DIFF, x + dx1, y + dy0, x + dx1 + extension, y + dy1)
            box(self.top, implant, x + dx1 - 0.2, y + dy0 - 0.125,
                x + dx1 + extension + 0.125, y + dy1 + 0.125)

        # Join the gate contacts and take the gate to its track. A short gate whose
        # stub leaves on the side of the source and drain stubs has no room between
        # them, so its contact bar is run out past the last strip.
        gate_up = gate_side == "top"
        middle = (info["diff"][1] + info["diff"][3]) / 2
        pads = [pad for pad in info["pads"] if (pad[0][1] > middle) == gate_up]
        (px0, py0), _ = pads[0]
        _, (px1, py1) = pads[-1]
        strips = info["strips"]
        if gate_up == up and DEVICES[name][6] < 0.7:
            gx = strips[-1][1][0] + 0.41
            box(self.top, M1, x + px0, y + py0, x + gx + 0.13, y + py1)
        else:
            gx = (pads[0][0][0] + pads[0][1][0]) / 2
            box(self.top, M1, x + px0, y + py0, x + px1, y + py1)
        gy = py0 + 0.16 if gate_up else py1 - 0.16
        self.stub(x + gx, y + gy, "upper" if gate_up else "lower", gate)

        # Tie the guard ring to the bulk net once per group
        if bulk_stub:
            (rx0, ry0), (rx1, ry1) = info["ring"]
            ry = ry1 - 0.16 if up else ry0 + 0.16
            self.stub(x + (rx0 + rx1) / 2, y + ry, sd_channel, bulk)

    def draw_row(self):
        x = 0.0
        placements = []
        for group in ROW:
            if group == "pair":
                x = self.draw_pair(x, placements)
                continue
            for index, name in enumerate(group):
                info = self.device(variant(name, gate_side_of(name)))[1]
                (bx0, by0), (bx1, by1) = info["bbox"]
                if index == 0:
                    x += -bx0
                placements.append((name, x, -by1, gate_side_of(name), "up", index == 0))
                self.row_bottom = min(self.row_bottom, by0 - by1)
                if index < len(group) - 1:
                    x += info["pitch_x"]
            x += bx1 + GROUP_GAP
        self.lower_top = self.row_bottom - 1.6
        for placement in placements:
            self.place(*placement)

    def draw_pair(self, x, placements):
        for row, names in enumerate((PAIR_TOP, PAIR_BOTTOM)):
            side = "top" if row == 0 else "bot"
            info = self.device(variant(names[0], side))[1]
            (bx0, by0), (bx1, by1) = info["bbox"]
            y = -by1 - row * info["pitch_y"]
            for index, name in enumerate(names):
                placements.append((name, x - bx0 + index * info["pitch_x"], y, side,
                                   "up" if row == 0 else "down", index == 0))
            self.row_bottom = min(self.row_bottom, y + by0)

        # Bridge the guard-ring metal across the shared ring between the two rows
        (rx0, ry0), (rx1, ry1) = info["ring"]
        for index in range(len(PAIR_TOP)):
            cx = x - bx0 + index * info["pitch_x"]
            box(self.top, M1, cx + rx0, y + ry1 - 0.1, cx + rx1, y + info["pitch_y"] + ry0 + 0.1)
        self.pair_x = x - bx0 + (len(PAIR_TOP) - 1) * info["pitch_x"] / 2
        x += -bx0 + (len(PAIR_TOP) - 1) * info["pitch_x"] + bx1 + GROUP_GAP

        # Leave a column for the lines that join the pair's lower tracks to the upper ones
        self.joins = {}
        for net in PAIR_BELOW:
            self.joins[net] = x + 0.5
            x += 1.4
        return x + GROUP_GAP

    def m4_line(self, x, y0, y1, channel_nets):
        box(self.top, M4, x - 0.3, y0, x + 0.3, y1)
        for channel, net in channel_nets:
            y = self.track_y(channel, net)
            box(self.top, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.land(channel, net, x)

    def draw_joins(self):
        for net, x in self.joins.items():
            y0 = self.track_y("lower", net) - 0.3
            y1 = self.track_y("upper", net) + 0.3
            self.m4_line(x, y0, y1, [("lower", net), ("upper", net)])

    def mim(self, name):
        source = gdstk.read_gds(DEVICE_FOLDER / f"{name}.gds")
        cell = next(c for c in source.cells if c.name == name)
        self.library.add(cell)
        strip, plate = sorted(bbox_of(cell, M4), key=lambda b: b[1][0] - b[0][0])
        return cell, strip, plate

    def small_mim(self, name, nets, edge, bottom, from_left):
        """Place a single MIM beside the array with its bottom at bottom; return its plate lines."""
        small, strip, plate = self.mim(name)
        (sx0, sy0), (sx1, sy1) = small.bounding_box()
        x = edge - sx0 if from_left else edge - sx1
        y = bottom - sy0
        self.top.add(gdstk.Reference(small, (x, y)))
        top_net, bottom_net = nets
        line_top = x + sx0 - 1.5
        box(self.top, M4, line_top - 0.3, y - 0.5, x + plate[0][0] + 0.5, y + 0.5)
        return [(line_top, y + 0.5, top_net),
                (x + (strip[0][0] + strip[1][0]) / 2, y + sy0 + 0.5, bottom_net)]

    def draw_mim(self):
        cell, strip, plate = self.mim("integrator_mim")
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        active = [COS] + MIM_ROW
        columns = len(active) + 2
        pitch_x, pitch_y = bx1 - bx0 + MIM_GAP, by1 - by0 + MIM_GAP
        base_y = self.track_y("upper", UPPER_TRACKS[-1]) + 4.0 - by0

        # Put the Cos line above the input pair so that pos stays short
        origin_x = self.pair_x - pitch_x + MIM_GAP - 2.2 - bx0
        lines = []
        for row in range(3):
            for column in range(columns):
                x = origin_x + column * pitch_x
                y = base_y + row * pitch_y
                self.top.add(gdstk.Reference(cell, (x, y)))
                strip_x = x + (strip[0][0] + strip[1][0]) / 2

                # Tab an active unit's top plate to its left gap and its bottom plate to its right gap
                if row == 1 and 0 < column < columns - 1:
                    top_net, bottom_net = active[column - 1]
                    line_top = x + bx0 - MIM_GAP + 2.2
                    line_bottom = x + bx1 + 0.8
                    box(self.top, M4, line_top - 0.3, y - 0.5, x + plate[0][0] + 0.5, y + 0.5)
                    box(self.top, M4, x + strip[0][0], y - 0.5, line_bottom + 0.3, y + 0.5)
                    lines.append((line_top, y + 0.5, top_net))
                    lines.append((line_bottom, y + 0.5, bottom_net))
                    continue

                # Short each dummy's plates and chain the dummies to vss
                box(self.top, M4, x + plate[1][0] - 0.5, y - 1, x + strip[0][0] + 0.5, y + 1)
                if row == 0:
                    lines.append((strip_x, y + by0 + 0.5, "vss"))
                if row == 2 and column < columns - 1:
                    box(self.top, M3, x + bx1 - 0.5, y - 1, x + bx1 + MIM_GAP + 0.5, y + 1)
                if column in (0, columns - 1) and row < 2:
                    box(self.top, M3, x - 1, y + by1 - 0.5, x + 1, y + by1 + MIM_GAP + 0.5)

        # Put the booster's capacitor right of the array and SUM's left of it
        right = origin_x + (columns - 1) * pitch_x + bx1 + 4.0
        left = origin_x + bx0 - 4.0
        lines += self.small_mim("integrator_mim_boost", BOOST_CAP, right, base_y + by0, from_left=True)
        lines += self.small_mim("integrator_mim_sum", SUM_CAP, left, base_y + by0, from_left=False)

        # Drop each plate line to its track
        for x, y_end, net in lines:
            y = self.track_y("upper", net)
            width = 0.48 if net == "vss" else 0.6
            box(self.top, M4, x - width / 2, y - 0.3, x + width / 2, y_end)
            box(self.top, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            self.land("upper", net, x)

    def draw_tracks(self):
        # Give a port that no device uses a stub of its track, so that the cell
        # keeps the pins of its schematic
        for net in PORTS:
            if not any(net in landed for landed in self.landings.values()):
                channel = "lower" if net in CLOCKS else "upper"
                self.land(channel, net, 0.0)
                self.land(channel, net, 2.0)

        for channel, names in (("upper", UPPER_TRACKS), ("lower", LOWER_TRACKS)):
            for net in names:
                xs = self.landings[channel].get(net)
                if not xs:
                    continue
                y = self.track_y(channel, net)
                x0, x1 = min(xs) - 0.4, max(xs) + 0.4
                box(self.top, M3, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
                if net in PORTS and (channel == "upper" or net in CLOCKS):
                    self.top.add(gdstk.Label(net, (x0 + 0.2, y), layer=LABEL_M3[0],
                                             texttype=LABEL_M3[1]))


def main():
    # Write the device list for the Magic generators
    if len(sys.argv) > 2 and sys.argv[1] == "--devices":
        Path(sys.argv[2]).write_text("\n".join(device_list()) + "\n")
        print(f"listed {len(device_list())} device cells")
        return

    check_units()
    library = gdstk.Library("integrator")
    layout = Layout(library)
    print("placing the row")
    layout.draw_row()
    print("placing the capacitor array")
    layout.draw_mim()
    layout.draw_joins()
    layout.draw_tracks()
    Path("build/gds").mkdir(parents=True, exist_ok=True)
    library.write_gds("build/gds/integrator.gds")
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"wrote build/gds/integrator.gds, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
