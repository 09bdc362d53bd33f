# Drawn core: nblgen, boost and writedriver from the kit's SG13_dev PCells.
#
# Every cell is two rows, NMOS below and PMOS above, with the routing channel between them
# and each gate's two devices one above the other. Every NMOS terminal gets a Metal2 stub up
# to its net's Metal3 track and every PMOS terminal a Metal4 stub down to it, so no two stubs
# can meet and the track order is the whole routing plan. The cmim bank stands to the right
# of the rows and drops to its tracks in Metal4.
import os

import pya

OUT = os.environ.get("CORE_OUT", "build/layout")

ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
NWELL, PSD = (31, 0), (14, 0)
PIN, TEXT = 2, 25

TRACK_SPACE = 0.3
RAIL, RAIL_Y = "VSS", -1.0          # ground runs in Metal2 below the NMOS row
STUB = 0.2
VIA = 0.19


class Cell:
    def __init__(self, layout, name, tracks, wide, nmos_finger, rails=()):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.xn = self.xp = 0.0
        self.down = {}           # net -> NMOS terminals, Metal2 up to the track
        self.up = {}             # net -> PMOS terminals, Metal4 down to the track
        self.drops = []          # (net, x, y_top) Metal4 drops from the bank
        self.rails = rails       # PMOS supplies in Metal4 above the PMOS row, end to end
        self.pmos_top = 0.0

        # channel between the rows
        self.tracks = {}
        y = nmos_finger + 1.0
        for entry in tracks:
            # nets in one entry share a track, end to end
            names = entry if isinstance(entry, tuple) else (entry,)
            width = 0.6 if set(names) & set(wide) else 0.2
            for net in names:
                self.tracks[net] = (y + width / 2, width)
            y += width + TRACK_SPACE
        self.channel_top = y
        self.yp = y + 0.9

    # drawing
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        for purpose in (PIN, TEXT):
            index = self.layout.layer(layer[0], purpose)
            self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def pcell(self, kind, params, x, y):
        variant = self.layout.create_cell(kind, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DVector(x, y))))
        return variant

    def via1(self, x, y):
        self.square(M1, x, y, 0.31)
        self.square(V1, x, y, VIA)

    def terminal(self, net, x, y, upper):
        self.via1(x, y)
        (self.up if upper else self.down).setdefault(net, []).append((x, y))

    # devices
    def mos(self, kind, w, l, ng, drain, gate, source):
        """One PCell at its row's cursor; source on the outer diffusions."""
        finger = round(w / ng, 3)
        pitch = round(l + 0.38, 3)
        upper = kind == "pmos"
        x0, y0 = (self.xp, self.yp) if upper else (self.xn, 0.0)
        self.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x0, y0)
        for column in range(ng + 1):
            self.terminal(source if column % 2 == 0 else drain, x0 + 0.15 + column * pitch, y0 + finger / 2, upper)

        # gates joined on the channel side, contact one pitch past the last column
        xg = x0 + 0.15 + (ng + 1) * pitch
        if upper:
            bar, yg = (y0 - 0.48, y0 - 0.18), y0 - 0.33
            self.tallest = max(self.tallest, finger)
            self.pmos_top = max(self.pmos_top, finger)
            self.xp = xg + 0.45
        else:
            bar, yg = (y0 + finger + 0.18, y0 + finger + 0.48), y0 + finger + 0.33
            self.xn = xg + 0.45
        self.box(POLY, x0 + 0.34, bar[0], xg + 0.15, bar[1])
        self.square(CONT, xg, yg, 0.16)
        self.terminal(gate, xg, yg, upper)

    def nmos(self, w, l, ng, d, g, s):
        self.mos("nmos", w, l, ng, d, g, s)

    def pmos(self, w, l, ng, d, g, s):
        self.mos("pmos", w, l, ng, d, g, s)

    def align(self):
        self.xn = self.xp = max(self.xn, self.xp)

    def ptap(self, net="VSS"):
        self.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, self.xn, 0)
        self.terminal(net, self.xn + 0.39, 0.39, False)
        self.xn += 0.78 + 0.6

    def ntap(self, net):
        self.pcell("ntap1", {"w": "1u", "l": "0.78u"}, self.xp, self.yp)
        self.terminal(net, self.xp + 0.5, self.yp + 0.39, True)
        self.xp += 1.0 + 0.6

    def gap(self, space):
        self.xp += space

    # wells: a PMOS group with a tie at each end, one NWell and one pSD over it
    def well(self, net):
        self.xp += 0.31
        self.well_start = self.xp - 0.31
        self.tallest = 0.78
        self.ntap(net)
        self.psd_start = self.xp - 0.3

    def end_well(self, net):
        self.box(PSD, self.psd_start, self.yp - 0.3, self.xp - 0.45 + 0.33, self.yp + self.tallest + 0.3)
        self.xp += 0.3
        self.ntap(net)
        # The kit's deck grows a buried layer under any NWell that is 3 um across, so the
        # common well stays under that and a taller PMOS keeps its PCell's own well.
        self.box(NWELL, self.well_start, self.yp - 0.31, self.xp - 0.6 + 0.31,
                 self.yp + min(self.tallest, 2.0) + 0.31)
        self.xp += 0.31

    # wiring
    def wire(self):
        spans = {}
        for net, stubs in self.down.items():
            if net == RAIL:
                for x, y in stubs:
                    self.box(M2, x - STUB / 2, RAIL_Y, x + STUB / 2, y + 0.145)
                    spans.setdefault(net, []).append(x)
                continue
            y_track, width = self.tracks[net]
            for x, y in stubs:
                self.box(M2, x - STUB / 2, y - 0.145, x + STUB / 2, y_track + 0.145)
                self.square(V2, x, y_track, VIA)
                spans.setdefault(net, []).append(x)
        rail_y = self.yp + max(self.pmos_top, 0.78) + 1.0
        for net, stubs in self.up.items():
            if net in self.rails:
                for x, y in stubs:
                    self.box(M2, x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)
                    self.square(V2, x, y, VIA)
                    self.box(M3, x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)
                    self.square(V3, x, y, VIA)
                    self.box(M4, x - STUB / 2, y - 0.145, x + STUB / 2, rail_y)
                    spans.setdefault(net, []).append(x)
                self.tracks[net] = (rail_y, 0.6)
                continue
            y_track, width = self.tracks[net]
            for x, y in stubs:
                self.box(M2, x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)
                self.square(V2, x, y, VIA)
                self.box(M3, x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)
                self.square(V3, x, y, VIA)
                self.box(M4, x - STUB / 2, y_track - 0.145, x + STUB / 2, y + 0.145)
                self.square(V3, x, y_track, VIA)
                spans.setdefault(net, []).append(x)
        for net, x, y_top in self.drops:
            if net == RAIL:
                self.box(M4, x - 0.15, RAIL_Y - 0.15, x + 0.15, y_top)
                self.square(V3, x, RAIL_Y, VIA)
                self.box(M3, x - 0.2, RAIL_Y - 0.2, x + 0.2, RAIL_Y + 0.2)
                self.square(V2, x, RAIL_Y, VIA)
                spans.setdefault(net, []).append(x)
                continue
            y_track, width = self.tracks[net]
            self.box(M4, x - 0.15, min(y_track - 0.15, y_top), x + 0.15, max(y_track + 0.15, y_top))
            self.square(V3, x, y_track, VIA)
            spans.setdefault(net, []).append(x)
        self.ends = {}
        taken = {}
        for net, xs in spans.items():
            if net == RAIL:
                left, right = min(xs) - 0.3, max(xs) + 0.3
                self.box(M2, left, RAIL_Y - 0.3, right, RAIL_Y + 0.3)
                self.ends[net] = (left, RAIL_Y, 0.6)
                continue
            if net in self.rails:
                left, right = min(xs) - 0.3, max(xs) + 0.3
                for other, (a, b) in taken.get(rail_y, {}).items():
                    if left < b + 0.6 and a < right + 0.6:
                        raise ValueError(f"{self.cell.name}: rails {net} and {other} overlap")
                taken.setdefault(rail_y, {})[net] = (left, right)
                self.box(M4, left, rail_y - 0.3, right, rail_y + 0.3)
                self.ends[net] = (left, rail_y, 0.6)
                continue
            y_track, width = self.tracks[net]
            left, right = min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 0.6)
            for other, (a, b) in taken.get(y_track, {}).items():
                if left < b + 0.6 and a < right + 0.6:
                    raise ValueError(f"{self.cell.name}: {net} and {other} overlap on one track")
            taken.setdefault(y_track, {})[net] = (left, right)
            self.box(M3, left, y_track - width / 2, right, y_track + width / 2)
            self.ends[net] = (left, y_track, width)

    def ports(self, names):
        for net in names:
            left, y, width = self.ends[net]
            layer = M2 if net == RAIL else M4 if net in self.rails else M3
            self.box((layer[0], PIN), left, y - width / 2, left + 0.4, y + width / 2)
            self.label(layer, left + 0.2, y, net)

    # cmim bank: units in one row right of the devices, each with a Metal5 tab for its bottom plate
    def bank(self, side, plates, top_net, dummy_net="VSS"):
        """plates lists each unit's bottom-plate net, None for a dummy."""
        margin, space = 0.6, 1.0
        pitch = side + 2 * margin + space
        x0 = max(self.xn, self.xp) + 4.0
        y0 = self.channel_top + 5.0
        top_units = []
        for index, plate in enumerate(plates):
            x = x0 + index * pitch
            unit = self.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y0)
            # the PCell's TopMetal1 inset follows its Vmim grid, not the side
            inset = unit.dbbox_per_layer(self.layout.layer(*TM1)).left
            tab = x - margin
            self.box(M5, tab, y0 - margin - 1.2, tab + 0.6, y0 - margin)
            self.square(V4, tab + 0.3, y0 - margin - 0.8, VIA)
            self.box(M4, tab + 0.15, y0 - margin - 1.05, tab + 0.45, y0 - margin - 0.55)
            if plate is None:
                # dummy: top plate down to its own tab, both plates on VSS
                self.box(TM1, tab, y0 + inset, tab + 1.64, y0 + inset + 1.64)
                self.box(M5, tab, y0 - margin - 2.9, tab + 1.64, y0 - margin)
                self.box(TM1, tab, y0 - margin - 2.9, tab + 1.64, y0 + inset + 1.64)
                self.square(TV1, tab + 0.82, y0 - margin - 2.08, 0.42)
                self.drops.append((dummy_net, tab + 0.3, y0 - margin - 0.55))
            else:
                self.drops.append((plate, tab + 0.3, y0 - margin - 0.55))
                top_units.append(x)

        # top plates: one TopMetal1 strap over the live units, down to a landing pad
        left, right = min(top_units), max(top_units) + side
        middle = y0 + side / 2
        self.box(TM1, left + inset, middle - 0.82, right - inset, middle + 0.82)
        centre = top_units[len(top_units) // 2] + side / 2
        pad = y0 - margin - 3.4
        self.box(TM1, centre - 0.82, pad - 0.82, centre + 0.82, middle)
        self.box(M5, centre - 0.82, pad - 0.82, centre + 0.82, pad + 0.82)
        self.square(TV1, centre, pad, 0.42)
        self.square(V4, centre, pad, VIA)
        self.box(M4, centre - 0.15, pad - 0.25, centre + 0.15, pad + 0.25)
        self.drops.append((top_net, centre, pad + 0.15))

    def save(self):
        os.makedirs(OUT, exist_ok=True)
        self.cell.flatten(True)
        self.layout.write(os.path.join(OUT, f"{self.cell.name}.gds"))


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def nblgen():
    c = Cell(new_layout(), "nblgen",
             [("FIRE0_s1", "NBL"), ("FIRE1_s1", "cl_s1"), ("FIRE0_N", "cl_s2"), ("FIRE1_N", "HOLD_N"),
              ("FIRE0", "CLAMP"), ("FIRE1", "cl_p"), "WE2", "NBL_C0", "NBL_C1", "NBL_HOLD",
              "PLATE0", "PLATE1"], (), nmos_finger=2.0, rails=("VDD", "VDDP"))

    # fire gates, delay stages and plate drivers on VDDP
    c.ptap()
    c.well("VDDP")
    c.align()
    c.nmos(0.6, 0.13, 1, "FIRE0_N", "WE2", "FIRE0_s1")
    c.pmos(0.6, 0.13, 1, "FIRE0_N", "WE2", "VDDP")
    c.align()
    c.nmos(0.6, 0.13, 1, "FIRE0_s1", "NBL_C0", "VSS")
    c.pmos(0.6, 0.13, 1, "FIRE0_N", "NBL_C0", "VDDP")
    c.align()
    c.nmos(0.4, 0.13, 1, "FIRE0", "FIRE0_N", "VSS")
    c.pmos(0.8, 0.13, 1, "FIRE0", "FIRE0_N", "VDDP")
    c.align()
    c.nmos(1.0, 0.13, 1, "PLATE0", "FIRE0", "VSS")
    c.pmos(1.0, 0.13, 1, "PLATE0", "FIRE0", "VDDP")
    c.align()
    c.ptap()
    c.nmos(0.8, 0.13, 1, "FIRE1_N", "WE2", "FIRE1_s1")
    c.pmos(0.8, 0.13, 1, "FIRE1_N", "WE2", "VDDP")
    c.align()
    c.nmos(0.8, 0.13, 1, "FIRE1_s1", "NBL_C1", "VSS")
    c.pmos(0.8, 0.13, 1, "FIRE1_N", "NBL_C1", "VDDP")
    c.align()
    c.nmos(0.8, 0.13, 1, "FIRE1", "FIRE1_N", "VSS")
    c.pmos(1.6, 0.13, 1, "FIRE1", "FIRE1_N", "VDDP")
    c.align()
    c.nmos(2.0, 0.13, 1, "PLATE1", "FIRE1", "VSS")
    c.pmos(2.0, 0.13, 1, "PLATE1", "FIRE1", "VDDP")
    c.end_well("VDDP")
    c.ptap()

    # hold inverter and clamp gate on VDD, so the clamp holds through power-down;
    # the clamp itself sits next to the bank to keep the NBL line short
    c.gap(1.6)
    c.well("VDD")
    c.align()
    c.nmos(0.3, 0.13, 1, "HOLD_N", "NBL_HOLD", "VSS")
    c.pmos(0.6, 0.13, 1, "HOLD_N", "NBL_HOLD", "VDD")
    c.align()
    c.nmos(0.9, 0.13, 1, "CLAMP", "WE2", "cl_s1")
    c.pmos(0.9, 0.13, 1, "CLAMP", "WE2", "VDD")
    c.align()
    c.nmos(0.9, 0.13, 1, "cl_s1", "HOLD_N", "cl_s2")
    c.pmos(0.9, 0.13, 1, "CLAMP", "HOLD_N", "VDD")
    c.align()
    c.nmos(0.9, 0.13, 1, "cl_s2", "NBL_C0", "VSS")
    c.pmos(0.9, 0.13, 1, "cl_p", "NBL_C0", "VDD")
    c.align()
    c.nmos(0.9, 0.13, 1, "cl_s2", "NBL_C1", "VSS")
    c.pmos(0.9, 0.13, 1, "CLAMP", "NBL_C1", "cl_p")
    c.end_well("VDD")
    c.ptap()
    # 1.2 um fingers keep the row's length, since the NMOS row has room for 2 um
    c.nmos(9.6, 0.13, 8, "NBL", "CLAMP", "VSS")
    c.ptap()

    # 2:1 bank, 2x halves either side of the 1x unit, dummies at the ends
    c.bank(4.2, [None, "PLATE1", "PLATE0", "PLATE1", None], "NBL")
    c.wire()
    c.ports(["WE2", "NBL_C0", "NBL_C1", "NBL_HOLD", "NBL", "VDDP", "VDD", "VSS"])
    c.save()


def boost():
    c = Cell(new_layout(), "boost",
             [("op_s", "RISE0_s1"), ("ANY_N", "RISE0_s2"), ("EN_OK", "RISE1_s1"),
              ("BST_HOLD", "RISE1_s2"), ("ANY_s", "DLY1"), ("ENOK_s", "DLY2"), ("op_p", "DLY3"),
              "SW_G", "BST_EN", "BST_C0", "BST_C1", "DLY", "OPEN_N", "SW_OFF", "RISE0_N", "RISE1_N",
              "PLATE0", "PLATE1", "VDDA", "VDD", "VDDP"],
             ("VDD", "VDDP", "VDDA"), nmos_finger=3.0)

    # code decode and window gate on VDD
    c.ptap()
    c.well("VDD")
    c.align()
    c.nmos(0.3, 0.13, 1, "ANY_N", "BST_C0", "VSS")
    c.pmos(0.6, 0.13, 1, "ANY_s", "BST_C0", "VDD")
    c.align()
    c.nmos(0.3, 0.13, 1, "ANY_N", "BST_C1", "VSS")
    c.pmos(0.6, 0.13, 1, "ANY_N", "BST_C1", "ANY_s")
    c.align()
    c.nmos(0.6, 0.13, 1, "EN_OK", "ANY_N", "VSS")
    c.pmos(1.2, 0.13, 1, "ENOK_s", "ANY_N", "VDD")
    c.align()
    c.nmos(0.6, 0.13, 1, "EN_OK", "BST_HOLD", "VSS")
    c.pmos(1.2, 0.13, 1, "EN_OK", "BST_HOLD", "ENOK_s")
    c.align()
    c.nmos(2.0, 0.13, 1, "OPEN_N", "BST_EN", "op_s")
    c.pmos(1.2, 0.13, 1, "op_p", "BST_EN", "VDD")
    c.align()
    c.nmos(2.0, 0.13, 1, "OPEN_N", "DLY", "op_s")
    c.pmos(1.2, 0.13, 1, "OPEN_N", "DLY", "op_p")
    c.align()
    c.nmos(2.0, 0.13, 1, "op_s", "EN_OK", "VSS")
    c.pmos(1.0, 0.13, 1, "OPEN_N", "EN_OK", "VDD")
    c.end_well("VDD")
    c.ptap()

    # switch and its gate driver in their own VDDA well
    c.gap(1.6)
    c.well("VDDA")
    c.align()
    c.nmos(1.0, 0.13, 1, "SW_G", "OPEN_N", "VSS")
    c.pmos(1.6, 0.13, 1, "SW_G", "OPEN_N", "VDDA")
    c.pmos(2.0, 0.13, 2, "VDD", "SW_G", "VDDA")
    c.end_well("VDDA")
    c.ptap()

    # delay chain, plate gates and drivers on VDDP
    c.gap(1.6)
    c.well("VDDP")
    c.align()
    c.nmos(0.3, 0.4, 1, "DLY1", "BST_EN", "VSS")
    c.pmos(0.6, 0.4, 1, "DLY1", "BST_EN", "VDDP")
    c.align()
    c.nmos(0.3, 0.4, 1, "DLY2", "DLY1", "VSS")
    c.pmos(0.6, 0.4, 1, "DLY2", "DLY1", "VDDP")
    c.align()
    c.nmos(0.3, 0.4, 1, "DLY3", "DLY2", "VSS")
    c.pmos(0.6, 0.4, 1, "DLY3", "DLY2", "VDDP")
    c.align()
    c.nmos(0.3, 0.4, 1, "DLY", "DLY3", "VSS")
    c.pmos(0.6, 0.4, 1, "DLY", "DLY3", "VDDP")
    c.align()
    c.nmos(1.2, 0.13, 1, "SW_OFF", "OPEN_N", "VSS")
    c.pmos(2.4, 0.13, 1, "SW_OFF", "OPEN_N", "VDDP")
    c.align()
    c.ptap()
    c.nmos(1.5, 0.13, 1, "RISE0_N", "BST_EN", "RISE0_s1")
    c.pmos(0.6, 0.13, 1, "RISE0_N", "BST_EN", "VDDP")
    c.align()
    c.nmos(1.5, 0.13, 1, "RISE0_s1", "SW_OFF", "RISE0_s2")
    c.pmos(0.6, 0.13, 1, "RISE0_N", "SW_OFF", "VDDP")
    c.align()
    c.nmos(1.5, 0.13, 1, "RISE0_s2", "BST_C0", "VSS")
    c.pmos(0.6, 0.13, 1, "RISE0_N", "BST_C0", "VDDP")
    c.align()
    c.nmos(1.8, 0.13, 1, "PLATE0", "RISE0_N", "VSS")
    c.pmos(4.5, 0.13, 3, "PLATE0", "RISE0_N", "VDDP")
    c.align()
    c.ptap()
    c.nmos(3.0, 0.13, 1, "RISE1_N", "BST_EN", "RISE1_s1")
    c.pmos(1.2, 0.13, 1, "RISE1_N", "BST_EN", "VDDP")
    c.align()
    c.nmos(3.0, 0.13, 1, "RISE1_s1", "SW_OFF", "RISE1_s2")
    c.pmos(1.2, 0.13, 1, "RISE1_N", "SW_OFF", "VDDP")
    c.align()
    c.nmos(3.0, 0.13, 1, "RISE1_s2", "BST_C1", "VSS")
    c.pmos(1.2, 0.13, 1, "RISE1_N", "BST_C1", "VDDP")
    c.align()
    c.nmos(3.6, 0.13, 2, "PLATE1", "RISE1_N", "VSS")
    c.pmos(9.0, 0.13, 6, "PLATE1", "RISE1_N", "VDDP")
    c.end_well("VDDP")
    c.ptap()

    c.bank(5.4, [None, "PLATE1", "PLATE0", "PLATE1", None], "VDDA")
    c.wire()
    c.ports(["BST_EN", "BST_C0", "BST_C1", "BST_HOLD", "VDDA", "VDD", "VDDP", "VSS"])
    c.save()


def writedriver():
    c = Cell(new_layout(), "writedriver",
             [("DN_BL", "DN_BLB"), ("UPBL_s1", "NBL", "UPBLB_s1"), "WE1_N", "D", "WE1", "D_N",
              ("WBL", "WBLB"), ("UP_BL_N", "UP_BLB_N"), ("DNBL_s", "DNBLB_s")],
             (), nmos_finger=0.6, rails=("VDDP",))

    # Step-1 path at the centre: both output pairs either side of the WE1 inverter, each
    # side's NOR next to its output and its NAND outside that. The data inverter is at the
    # left end, since D is settled before WE1 rises. The NORs' WE1_N devices are drawn with
    # drain and source swapped, so the quiet terminal and not DN_BL runs beside the gate.
    c.ptap()
    c.well("VDDP")
    c.align()
    c.nmos(0.3, 0.13, 1, "D_N", "D", "VSS")
    c.pmos(0.6, 0.13, 1, "D_N", "D", "VDDP")
    c.align()
    c.nmos(0.6, 0.13, 1, "UP_BL_N", "D", "UPBL_s1")
    c.pmos(0.6, 0.13, 1, "UP_BL_N", "D", "VDDP")
    c.align()
    c.nmos(0.6, 0.13, 1, "UPBL_s1", "WE1", "VSS")
    c.pmos(0.6, 0.13, 1, "UP_BL_N", "WE1", "VDDP")
    c.align()
    c.nmos(0.3, 0.13, 1, "DN_BL", "D", "VSS")
    c.pmos(2.0, 0.13, 2, "DNBL_s", "D", "VDDP")
    c.align()
    c.nmos(0.3, 0.13, 1, "VSS", "WE1_N", "DN_BL")
    c.pmos(2.0, 0.13, 2, "DN_BL", "WE1_N", "DNBL_s")
    c.align()
    c.nmos(2.4, 0.13, 4, "WBL", "DN_BL", "NBL")
    c.pmos(0.8, 0.13, 2, "WBL", "UP_BL_N", "VDDP")
    c.align()
    c.ptap()
    c.nmos(0.9, 0.13, 2, "WE1_N", "WE1", "VSS")
    c.pmos(1.8, 0.13, 2, "WE1_N", "WE1", "VDDP")
    c.align()
    c.nmos(2.4, 0.13, 4, "WBLB", "DN_BLB", "NBL")
    c.pmos(0.8, 0.13, 2, "WBLB", "UP_BLB_N", "VDDP")
    c.align()
    c.nmos(0.3, 0.13, 1, "VSS", "WE1_N", "DN_BLB")
    c.pmos(2.0, 0.13, 2, "DN_BLB", "WE1_N", "DNBLB_s")
    c.align()
    c.nmos(0.3, 0.13, 1, "DN_BLB", "D_N", "VSS")
    c.pmos(2.0, 0.13, 2, "DNBLB_s", "D_N", "VDDP")
    c.align()
    c.nmos(0.6, 0.13, 1, "UPBLB_s1", "WE1", "VSS")
    c.pmos(0.6, 0.13, 1, "UP_BLB_N", "WE1", "VDDP")
    c.align()
    c.nmos(0.6, 0.13, 1, "UP_BLB_N", "D_N", "UPBLB_s1")
    c.pmos(0.6, 0.13, 1, "UP_BLB_N", "D_N", "VDDP")
    c.end_well("VDDP")
    c.ptap()

    c.wire()
    c.ports(["D", "WE1", "WBL", "WBLB", "NBL", "VDDP", "VSS"])
    c.save()


for draw in (nblgen, boost, writedriver):
    draw()
