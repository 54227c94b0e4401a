"""biops_core layout: phase_shifter, tank_bank and output_buffer, drawn with klayout.db.

Run with KLAYOUT_PATH set to the kit's klayout folder. Writes the GDS named on the
command line (default build/layout/biops_core.gds).
"""

import os
import sys

import klayout.db as db

KIT = os.environ["KLAYOUT_PATH"]
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev

# The npn13G2 PCell draws GDS that the DRC deck refuses, so the kit's fixed cell is placed instead.
PDK_ROOT = os.environ["PDK_ROOT"]
CELLS_GDS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# Device sizes in um, by instance name in blocks/phase_shifter.spice (xshift),
# blocks/tank_bank.spice (xbank) and blocks/output_buffer.spice (xbuffer); the floorplan
# below follows them.
SIZES = {
    "xshift": {
        "XCC1 XCC2": {"w": 16.33, "l": 16.33},
        "XRB1 XRB2": {"w": 0.5, "l": 3.62},
        "XRrep": {"w": 0.5, "l": 5.05},
        "XRdrop": {"w": 0.5, "l": 3.62},
        "XMrep": {"w": 10.0, "l": 0.5, "ng": 1},
        "XQ1 XQ2": {"Nx": 2},
        "XMC1 XMC2": {"w": 84.6, "l": 0.15, "ng": 18},
        "XCF1 XCF2": {"w": 4.2, "l": 4.2},
        "XMT": {"w": 420.0, "l": 0.5, "ng": 42},
    },
    "xbank": {
        "XC0P XC0N": {"w": 3.5, "l": 3.5},
        "XM0": {"w": 12.0, "l": 0.13, "ng": 4},
        "XC1P XC1N": {"w": 4.5, "l": 4.5},
        "XM1": {"w": 6.0, "l": 0.13, "ng": 2},
        "XR0P XR0N XR1P XR1N": {"w": 0.5, "l": 20.0},
    },
    "xbuffer": {
        "XCC1 XCC2": {"w": 10.0, "l": 10.0},
        "XRB1 XRB2": {"w": 0.5, "l": 5.65},
        "XRrep": {"w": 0.5, "l": 4.57},
        "XRdrop": {"w": 0.5, "l": 3.62},
        "XMrep": {"w": 10.0, "l": 0.5, "ng": 1},
        "XQ1 XQ2": {"Nx": 2},
        "XMT": {"w": 160.0, "l": 0.5, "ng": 16},
        "XC1 XC2": {"w": 8.0, "l": 6.0},
        "XR1 XR2": {"w": 1.0, "l": 0.5},
    },
}
SHIFT = SIZES["xshift"]
BANK = SIZES["xbank"]
BUFFER = SIZES["xbuffer"]

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
M1, M2, M3, M4, M5, TM1, TM2 = 1, 2, 3, 4, 5, 6, 7

# single cuts: size, pad enclosure below and above, least pad
CUT_RULES = {
    1: (0.19, 0.1, 0.1, 0.4),
    2: (0.19, 0.1, 0.1, 0.4),
    3: (0.19, 0.1, 0.1, 0.4),
    4: (0.19, 0.1, 0.1, 0.4),
    5: (0.42, 0.1, 0.61, 0.62),
    6: (0.9, 0.5, 0.55, 2.0),
}

# cut arrays: size, space, enclosure by the plates below and above. Via1 to Via4 take the
# wider space of large arrays everywhere, so no array needs counting.
ARRAY_RULES = {
    1: (0.19, 0.29, 0.05, 0.05),
    2: (0.19, 0.29, 0.05, 0.05),
    3: (0.19, 0.29, 0.05, 0.05),
    4: (0.19, 0.29, 0.05, 0.05),
    5: (0.42, 0.42, 0.1, 0.42),
    6: (0.9, 1.06, 0.5, 0.5),
}
GRID = 0.005
CUT_NAMES = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}


def snap(value):
    return round(value / GRID) * GRID


def nmos_width(size):
    return size["ng"] * (size["l"] + 0.38) + 0.3


def finger(size):
    return size["w"] / size["ng"]


# Floorplan, um. The differential axis is x = 0; the left half carries in_p, tank_n and out_p.
NPN_PITCH = 7.1
NPN_INNER = 3.55
NPN_HALF = 3.35
# The cascode gate bus must reach past the outer collector strap with room for one more tap.
CASCODE_GAP = max(0.85, NPN_INNER + (SHIFT["XQ1 XQ2"]["Nx"] - 1) * NPN_PITCH + 2.0 - nmos_width(SHIFT["XMC1 XMC2"]))
X_VTUNE = 0.45
X_VBN = -0.45
LINE_WIDTH = 0.5
BASE_DROP = 0.86

X_PTAP = max(NPN_INNER + (SHIFT["XQ1 XQ2"]["Nx"] - 1) * NPN_PITCH + NPN_HALF,
             NPN_INNER + (BUFFER["XQ1 XQ2"]["Nx"] - 1) * NPN_PITCH + NPN_HALF,
             CASCODE_GAP + nmos_width(SHIFT["XMC1 XMC2"])) + 0.5
# gnd rails 1.6 um wide on Metal3, clear of the tails' drain plates
GND_WIDTH = 1.6
GND_STRAP_Y = -4.6
X_GND = max(X_PTAP + 2.1,
            nmos_width(SHIFT["XMT"]) / 2 + nmos_width(SHIFT["XMrep"]) - 1.15) + 0.7
X_RB = X_GND + 1.4
X_REPLICA = X_GND + 2.9
X_RISER_SHIFT = X_GND + 4.4
X_RISER_BUFFER = X_PTAP
X_VCC = X_GND + 5.6
X_EDGE = X_GND + 7.4
# Bank control lines up the outer edges. On the right they keep 1 um from the base riser,
# which they otherwise load with 2.7 fF.
X_GATE0 = X_EDGE - 1.15
X_GATE1 = -(X_VCC + 0.75)
X_VBANK = {-1: -(X_EDGE - 0.28), 1: X_EDGE - 0.35}

Y_SHIFT_TAIL = SHIFT["XCC1 XCC2"]["l"] + 3.1
Y_SHIFT_PAIR = Y_SHIFT_TAIL + finger(SHIFT["XMT"]) + 4.5
Y_CASCODE = Y_SHIFT_PAIR + 4.8
# Capacitor bank over the cascodes, one row a bit, each switch on the axis with its two
# capacitors centred on it. The MIM corners of the rows are at Y_CAP0 and Y_CAP1, and the
# cut arrays from the switch to the bottom plates fill X_BANK_LINK to X_BANK_CAP.
Y_BANK0 = Y_CASCODE + finger(SHIFT["XMC1 XMC2"]) + 2.6
Y_CAP0 = Y_BANK0 + (finger(BANK["XM0"]) - BANK["XC0P XC0N"]["l"]) / 2
Y_CAP1 = max(Y_CAP0 + BANK["XC0P XC0N"]["l"], Y_BANK0 + finger(BANK["XM0"])) + 2.2
Y_BANK1 = Y_CAP1 + (BANK["XC1P XC1N"]["l"] - finger(BANK["XM1"])) / 2
X_BANK_LINK = 1.45
X_BANK_CAP = 3.3
Y_BUFFER_CAP = Y_CAP1 + BANK["XC1P XC1N"]["l"] + 1.45
Y_BUFFER_TAIL = Y_BUFFER_CAP + BUFFER["XCC1 XCC2"]["l"] + 2.0
Y_BUFFER_PAIR = Y_BUFFER_TAIL + finger(BUFFER["XMT"]) + 4.5


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.layout.read(CELLS_GDS)
        self.npn = self.layout.cell("npn13G2")
        self.top = self.layout.create_cell("biops_core")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def metal(self, level, x1, y1, x2, y2):
        self.box(METAL[level], x1, y1, x2, y2)

    def hwire(self, level, x1, x2, y, width):
        self.metal(level, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, level, x, y1, y2, width):
        self.metal(level, x - width / 2, y1, x + width / 2, y2)

    def pin(self, level, name, x1, y1, x2, y2):
        layer = (METAL[level][0], 2)
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def stack(self, x, y, low, high):
        """One cut on each level from metal low to metal high, centred on (x, y)."""
        for level in range(low, high):
            size, below, above, least = CUT_RULES[level]
            self.box(CUT[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for pad_level, enclosure in ((level, below), (level + 1, above)):
                half = max(size / 2 + enclosure, least / 2)
                if pad_level == TM1:
                    half = max(half, 0.82)
                self.metal(pad_level, x - half, y - half, x + half, y + half)

    def array(self, low, high, x1, y1, x2, y2):
        """Plates on every metal from low to high over the box, and each via level between them
        filled with cuts; returns the cut count of each level."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for level in range(low, high + 1):
            self.metal(level, x1, y1, x2, y2)
        counts = {}
        for level in range(low, high):
            size, space, below, above = ARRAY_RULES[level]
            enclosure = max(below, above)
            pitch = size + space
            columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6)
            rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6)
            if columns < 1 or rows < 1:
                raise ValueError(f"no cut of level {level} fits in {x2 - x1:.2f} x {y2 - y1:.2f} um")
            x0 = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
            y0 = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
            for i in range(columns):
                for j in range(rows):
                    cx, cy = x0 + i * pitch, y0 + j * pitch
                    self.box(CUT[level], cx, cy, cx + size, cy + size)
            counts[level] = columns * rows
        return counts

    def pcell(self, name, x, y, rotation=db.DTrans.R0, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))
        return cell

    def npn_cell(self, x, y):
        self.top.insert(db.DCellInstArray(self.npn.cell_index(), db.DTrans(db.DVector(x, y))))

    # Devices

    def nmos(self, x, y, size, source_rows=1, drain_rows=0):
        """Multi-finger NMOS with lower-left Activ corner at (x, y).

        Gates join in a poly bar below the fingers, sources (even strips) in a Metal2 bar over
        the lower finger ends, drains (odd strips) in Metal1 and Metal2 bars above. With
        drain_rows, each drain strip also climbs to Metal2 through a column of that many Via1
        cuts from the top down. Returns the strip centres, the y of the gate, source and drain
        bars and the box that the drain strips cover on Metal2.
        """
        fingers = int(size["ng"])
        length = size["l"]
        finger_w = size["w"] / fingers
        self.pcell("nmos", x, y, w=f"{size['w']}u", l=f"{length}u", ng=fingers)
        pitch = length + 0.38
        strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        first_gate = x + 0.34
        last_gate = x + 0.34 + (fingers - 1) * pitch + length

        # gate bar
        self.box(GATPOLY, first_gate - 0.12, y - 0.58, last_gate + 0.12, y - 0.18)
        for i in range(fingers):
            centre = x + 0.34 + i * pitch + length / 2
            self.box(CONT, centre - 0.08, y - 0.46, centre + 0.08, y - 0.30)
        self.metal(M1, first_gate - 0.12, y - 0.51, last_gate + 0.12, y - 0.25)

        # sources on Metal2
        source_top = y + 0.34 + (source_rows - 1) * 0.48
        for centre in strips[0::2]:
            for row in range(source_rows):
                cy = y + 0.195 + row * 0.48
                self.box(CUT[1], centre - 0.095, cy - 0.095, centre + 0.095, cy + 0.095)
            self.metal(M1, centre - 0.125, y + 0.05, centre + 0.125, source_top)
        self.metal(M2, strips[0] - 0.15, y + 0.05, strips[-1 if fingers % 2 == 0 else -2] + 0.15, source_top)

        # drains on Metal1, and on Metal2 through cut columns
        top = y + finger_w
        drains = strips[1::2]
        for centre in drains:
            self.metal(M1, centre - 0.08, top, centre + 0.08, top + 0.65)
        self.metal(M1, drains[0] - 0.08, top + 0.25, drains[-1] + 0.08, top + 0.65)
        drain_box = None
        if drain_rows:
            lowest = top + 0.45 - (drain_rows - 1) * 0.48
            if lowest - 0.145 < source_top + 0.21:
                raise ValueError("the drain cut columns reach the source bar")
            for centre in drains:
                for row in range(drain_rows):
                    cy = top + 0.45 - row * 0.48
                    self.box(CUT[1], centre - 0.095, cy - 0.095, centre + 0.095, cy + 0.095)
                self.metal(M1, centre - 0.125, lowest - 0.145, centre + 0.125, top + 0.65)
                self.metal(M2, centre - 0.125, lowest - 0.145, centre + 0.125, top + 0.65)
            self.metal(M2, drains[0] - 0.125, top + 0.25, drains[-1] + 0.125, top + 0.65)
            drain_box = (drains[0] - 0.125, lowest - 0.145, drains[-1] + 0.125, top + 0.65)
        return {"strips": strips, "gate_y": y - 0.38, "source_y": (y + 0.05 + source_top) / 2,
                "source_top": source_top, "drain_y": top + 0.45, "drain_box": drain_box,
                "drain_rows": drain_rows, "top": top,
                "left": x, "right": x + fingers * pitch + 0.3}

    def drain_stack(self, device):
        """Each drain strip climbs on its own cut column to Metal5, then through a column of
        TopVia1 cuts into a TopMetal1 plate over the device; returns the plate and the cut counts.
        Strips rather than plates on Metal3 to Metal5 keep the drain off the source strips."""
        x1, y1, x2, y2 = device["drain_box"]
        counts = {level: 0 for level in range(1, 6)}
        counts[1] = len(device["strips"][1::2]) * device["drain_rows"]
        for centre in device["strips"][1::2]:
            for row in range(device["drain_rows"]):
                cy = device["top"] + 0.45 - row * 0.48
                for level in (2, 3, 4):
                    self.box(CUT[level], centre - 0.095, cy - 0.095, centre + 0.095, cy + 0.095)
                    counts[level] += 1
            for level in (M3, M4):
                self.metal(level, centre - 0.125, y1, centre + 0.125, y2)
            self.metal(M5, centre - 0.31, y1, centre + 0.31, y2)
            size, space, below, above = ARRAY_RULES[5]
            rows = int((y2 - y1 - 2 * above + space) / (size + space) + 1e-6)
            y0 = snap((y1 + y2) / 2 - (rows * (size + space) - space) / 2)
            for row in range(rows):
                cy = y0 + row * (size + space)
                self.box(CUT[5], centre - size / 2, cy, centre + size / 2, cy + size)
                counts[5] += 1
        self.metal(TM1, x1 - 0.55, y1, x2 + 0.55, y2)
        return counts

    def drain_plate(self, device, keep_out=None):
        """Via2 on every drain cut and a Metal3 plate over the drain strips, split around the
        band keep_out = (x1, x2) where another Metal3 line passes."""
        x1, y1, x2, y2 = device["drain_box"]
        for centre in device["strips"][1::2]:
            if keep_out and keep_out[0] - 0.3 < centre < keep_out[1] + 0.3:
                continue
            for row in range(device["drain_rows"]):
                cy = device["top"] + 0.45 - row * 0.48
                self.box(CUT[2], centre - 0.095, cy - 0.095, centre + 0.095, cy + 0.095)
        if keep_out:
            pieces = [(x1, keep_out[0] - 0.26), (keep_out[1] + 0.26, x2)]
        else:
            pieces = [(x1, x2)]
        for a, b in pieces:
            if b > a:
                self.metal(M3, a, y1, b, y2)
        return pieces

    def onto_drain(self, device, x):
        """Metal3 at x down onto the drain bar, with a jog where x lies past the outer drain strip."""
        drains = device["strips"][1::2]
        x_bar = min(max(x, drains[0]), drains[-1])
        self.stack(x_bar, device["drain_y"], M1, M3)
        if x_bar != x:
            self.hwire(M3, x_bar, x, device["drain_y"], 0.4)

    def rppd(self, x, y, size):
        """Straight rppd, body from (x, y); returns the centres of its lower and upper terminals."""
        self.pcell("rppd", x, y, w=f"{size['w']}u", l=f"{size['l']}u", b=0)
        centre = x + size["w"] / 2
        return (centre, y - 0.28), (centre, y + size["l"] + 0.28)

    def rppd_across(self, x, y, size):
        """Straight rppd lying along x, body from x and centred on y; returns the centres of its
        left and right terminals."""
        self.pcell("rppd", x + size["l"], y - size["w"] / 2, rotation=db.DTrans.R90,
                   w=f"{size['w']}u", l=f"{size['l']}u", b=0)
        return (x - 0.28, y), (x + size["l"] + 0.28, y)

    def cmim(self, x, y, size):
        """MIM capacitor with its MIM corner at (x, y): top plate on TopMetal1, bottom on Metal5."""
        self.pcell("cmim", x, y, w=f"{size['w']}u", l=f"{size['l']}u")
        return (x, y, x + size["w"], y + size["l"])

    def ptap(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.metal(M1, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        columns = int((x2 - x1 - 0.14 + 0.18) // 0.34)
        rows = int((y2 - y1 - 0.14 + 0.18) // 0.34)
        x0 = (x1 + x2) / 2 - (columns * 0.34 - 0.18) / 2
        y0 = (y1 + y2) / 2 - (rows * 0.34 - 0.18) / 2
        for i in range(columns):
            for j in range(rows):
                self.box(CONT, x0 + i * 0.34, y0 + j * 0.34, x0 + i * 0.34 + 0.16, y0 + j * 0.34 + 0.16)

    def tie(self, side, x_from, y1, y2):
        """Metal1 from a substrate tie over to the gnd rail, and a cut array up to the rail's Metal3."""
        rail = GND_WIDTH / 2
        self.metal(M1, side * x_from, y1, side * (X_GND + rail), y2)
        self.array(M1, M3, side * X_GND - rail, y1, side * X_GND + rail, y2)

    def pair(self, y, count, base_y_side):
        """npn13G2 cells, count a side (one Nx=1 cell per emitter); returns the cell centres by side.

        Each collector bar is widened on Metal1 and climbs to a Metal2 pad through eight cuts,
        and each emitter, which the cell brings up to Metal2, climbs to Metal3 through twelve.
        """
        centres = {}
        self.collector_cuts = {}
        for side in (-1, 1):
            centres[side] = [side * (NPN_INNER + i * NPN_PITCH) for i in range(count)]
            self.collector_cuts[side] = 0
            for x in centres[side]:
                self.npn_cell(x, y)
                self.metal(M1, x - 0.925, y + 1.01, x + 0.925, y + 1.95)
                self.collector_cuts[side] += self.array(M1, M2, x - 0.925, y + 1.06, x + 0.925, y + 1.95)[1]
                self.array(M2, M3, x - 0.925, y - 0.785, x + 0.925, y + 0.77)
                for dx in (-0.72, -0.24, 0.24, 0.72):
                    self.box(CUT[1], x + dx - 0.095, y - 1.235, x + dx + 0.095, y - 1.045)
            # base strap widened downward, away from the emitter plate above it
            self.metal(M2, side * (NPN_INNER - 0.9), y - 1.14 - BASE_DROP, base_y_side[side] + side * 0.3, y - 1.04)
        return centres


def build(path):
    core = Core()
    shift, buffer = SHIFT, BUFFER
    sides = (-1, 1)
    rail = GND_WIDTH / 2

    # shifter input caps below the tail, in_p left
    in_cap = shift["XCC1 XCC2"]
    for side, net in ((-1, "in_p"), (1, "in_n")):
        x = -1.0 - in_cap["w"] if side < 0 else 1.0
        x1, y1, x2, y2 = core.cmim(x, 0.0, in_cap)
        core.pin(TM1, net, x1 + 1.0, y1 + 1.0, x2 - 1.0, y1 + 3.0)
        # bottom plate (base) out to the riser
        outer = x1 if side < 0 else x2
        core.metal(M5, outer, y2 - 0.6, side * (X_RISER_SHIFT + 0.5), y2 + 0.6)
        core.array(M3, M5, side * X_RISER_SHIFT - 0.5, y2 - 1.4, side * X_RISER_SHIFT + 0.5, y2 + 0.6)

    # shifter tail on the axis, replica NMOS at its left with the gate bar shared
    tail = shift["XMT"]
    tail_w = nmos_width(tail)
    mt = core.nmos(-tail_w / 2, Y_SHIFT_TAIL, tail, source_rows=3, drain_rows=3)
    rep = core.nmos(-tail_w / 2 - 1.0 - nmos_width(shift["XMrep"]), Y_SHIFT_TAIL, shift["XMrep"])
    core.box(GATPOLY, rep["left"] + 0.34, mt["gate_y"] - 0.2, mt["left"] + 0.5, mt["gate_y"] + 0.2)
    core.metal(M1, rep["left"] + 0.34, mt["gate_y"] - 0.13, mt["left"] + 0.5, mt["gate_y"] + 0.13)
    source_low = Y_SHIFT_TAIL + 0.05
    core.metal(M2, min(rep["left"], -X_GND - rail), source_low, X_GND + rail, mt["source_top"])
    for side in sides:
        core.array(M2, M4, side * X_GND - rail, source_low, side * X_GND + rail, mt["source_top"])
    core.stack(X_VBN, mt["gate_y"], M1, M3)
    core.ptap(-tail_w / 2 + 0.5, Y_SHIFT_TAIL - 1.8, tail_w / 2 - 0.5, Y_SHIFT_TAIL - 1.0)
    for side in sides:
        core.tie(side, tail_w / 2 - 1.0, Y_SHIFT_TAIL - 1.8, Y_SHIFT_TAIL - 1.0)
    core.drain_plate(mt, keep_out=(X_VBN - LINE_WIDTH / 2, X_VTUNE + LINE_WIDTH / 2))

    # shifter pair, emitters down to the tail's drain plate, bases to the risers from the input caps
    base_y = Y_SHIFT_PAIR - 1.14
    centres = core.pair(Y_SHIFT_PAIR, shift["XQ1 XQ2"]["Nx"], {s: s * (X_RISER_SHIFT + 0.2) for s in sides})
    for side in sides:
        core.vwire(M3, side * X_RISER_SHIFT, in_cap["l"], base_y + 0.1, 1.0)
        core.array(M2, M3, side * X_RISER_SHIFT - 0.5, base_y - BASE_DROP, side * X_RISER_SHIFT + 0.5, base_y + 0.1)
        for x in centres[side]:
            core.vwire(M3, x, mt["drain_box"][1], Y_SHIFT_PAIR, 1.6)

    # substrate ties beside the pair and cascodes
    for side in sides:
        core.ptap(side * X_PTAP, Y_SHIFT_PAIR - 3.0, side * (X_PTAP + 0.8), Y_CASCODE + finger(shift["XMC1 XMC2"]) + 1.8)
        # the cascodes' drain junctions return through this tie, so it meets the rail twice
        core.tie(side, X_PTAP + 0.4, Y_SHIFT_PAIR - 2.98, base_y - BASE_DROP - 0.38)
        core.tie(side, X_PTAP + 0.4, Y_CASCODE + 1.5, Y_CASCODE + 3.5)

    # cascodes, MC1 (tank_n) left and MC2 (tank_p) right, gates on one Metal1 bar,
    # sources on the pair collectors through 1.6 um Metal2 straps
    cascode = shift["XMC1 XMC2"]
    cascode_w = nmos_width(cascode)
    mc = {}
    for side in sides:
        x = -CASCODE_GAP - cascode_w if side < 0 else CASCODE_GAP
        mc[side] = core.nmos(x, Y_CASCODE, cascode, source_rows=2, drain_rows=9)
        for xc in centres[side]:
            core.vwire(M2, xc, Y_SHIFT_PAIR + 1.06, mc[side]["source_top"], 1.6)
    # Gate bus: the Metal1 bar under both cascodes climbs to Metal3 and Metal4 through cut
    # arrays between the collector straps. The gates of the two sides must be one node at
    # the LO, or the drain swing couples through Cgd into a differential gate swing.
    gate_y = mc[-1]["gate_y"]
    gate_x1, gate_x2 = mc[-1]["left"] + 0.34, mc[1]["right"] - 0.34
    bus_low, bus_high = gate_y - 0.72, gate_y + 0.13
    tap_low = gate_y - 2.0
    core.metal(M1, gate_x1, tap_low, gate_x2, bus_high)
    core.metal(M3, gate_x1, bus_low, gate_x2, gate_y + 0.3)
    # taps between the collector straps and around the vbn line, reaching down over the pair
    edges = sorted([gate_x1 - 0.24, gate_x2 + 0.24, X_VBN - LINE_WIDTH / 2 - 0.02, X_VBN + LINE_WIDTH / 2 + 0.02]
                   + [xc + d * 1.04 for xc in centres[-1] + centres[1] for d in (-1, 1)])
    for x1, x2 in zip(edges[0::2], edges[1::2]):
        core.array(M1, M3, x1 + 0.24, tap_low, x2 - 0.24, bus_high)
    for x1, x2 in ((gate_x1, X_VBN - LINE_WIDTH / 2 - 0.25), (X_VBN + LINE_WIDTH / 2 + 0.25, gate_x2)):
        core.array(M3, M4, x1, bus_low, x2, gate_y + 0.3)
    core.vwire(M3, X_VTUNE, -0.6, gate_y, LINE_WIDTH)

    # Substrate tie along the cascode drains, joined to the ties beside them. Magic reads the
    # substrate as a resistive sheet, and each cascode's drain junction (much of the tank
    # capacitance) returns through it to the nearest tie.
    top = mc[1]["top"]
    core.ptap(-X_PTAP + 0.5, top + 1.0, X_PTAP - 0.5, top + 1.8)
    for side in sides:
        core.metal(M1, side * (X_PTAP - 0.6), top + 1.07, side * (X_PTAP + 0.4), top + 1.73)
    core.pin(M3, "vtune", X_VTUNE - LINE_WIDTH / 2, -0.6, X_VTUNE + LINE_WIDTH / 2, 0.4)

    # shifter bias: RB each side, replica chain on the left
    bias_y = Y_SHIFT_PAIR + 2.5
    for side in sides:
        low, high = core.rppd(side * X_RB - shift["XRB1 XRB2"]["w"] / 2, base_y + 0.28, shift["XRB1 XRB2"])
        pad_x1, pad_x2 = sorted((low[0] - side * 0.23, low[0] + side * 0.75))
        core.array(M1, M2, pad_x1, low[1] - BASE_DROP, pad_x2, low[1] + 0.15)
        core.stack(high[0], high[1], M1, M4)
        core.vwire(M4, high[0], high[1], bias_y, 0.4)
    core.hwire(M4, -X_REPLICA - 0.2, X_RB + 0.2, bias_y, 0.4)
    core.metal(M1, rep["strips"][1] - 0.08, rep["drain_y"] - 0.15, -X_REPLICA, rep["drain_y"] + 0.15)
    drop_low, drop_high = core.rppd(-X_REPLICA - 0.25, rep["drain_y"] + 0.28, shift["XRdrop"])
    rrep_low, rrep_high = core.rppd(-X_REPLICA - 0.25, drop_high[1] + 0.85, shift["XRrep"])
    core.vwire(M1, -X_REPLICA, drop_high[1], rrep_low[1], 0.46)
    junction = (drop_high[1] + rrep_low[1]) / 2
    core.stack(-X_REPLICA, junction, M1, M4)
    core.vwire(M4, -X_REPLICA, junction, bias_y, 0.4)
    core.hwire(M1, -X_REPLICA, -X_VCC, rrep_high[1], 0.3)
    core.stack(-X_VCC, rrep_high[1], M1, M3)

    # Tank: the drain strips climb to a TopMetal1 plate over each cascode, which runs on into
    # the buffer cap's top plate and out to the coil pin.
    buffer_cap = buffer["XCC1 XCC2"]
    tank_cuts = {}
    for side, net in ((-1, "tank_n"), (1, "tank_p")):
        device = mc[side]
        x1, y1, x2, y2 = device["drain_box"]
        tank_cuts[net] = core.drain_stack(device)
        x = -1.0 - buffer_cap["w"] if side < 0 else 1.0
        cx1, cy1, cx2, cy2 = core.cmim(x, Y_BUFFER_CAP, buffer_cap)
        if cy1 - 0.6 - y2 < 0.3:
            raise ValueError("the buffer cap's bottom plate reaches the tank plates")
        # A spine as wide as the bank capacitors joins the tank plate to the bank and the buffer
        # cap. A plate over the whole side put more TopMetal1 over the substrate.
        core.metal(TM1, side * X_BANK_CAP, y1, side * (X_BANK_CAP + BANK["XC0P XC0N"]["w"]), cy1 + 1.0)
        core.metal(TM1, side * X_BANK_CAP, Y_CAP1, side * (X_BANK_CAP + BANK["XC1P XC1N"]["w"]), cy1 + 1.0)
        core.metal(TM1, x1 if side > 0 else x2, y1, side * X_EDGE, y2)
        core.pin(TM1, net, side * (X_EDGE - 1.5), y1, side * X_EDGE, y2)
        # bottom plate (buffer base) out to the riser
        outer = cx1 if side < 0 else cx2
        core.metal(M5, outer, cy2 - 0.6, side * (X_RISER_BUFFER + 0.5), cy2 + 0.6)
        core.array(M3, M5, side * X_RISER_BUFFER - 0.5, cy2 - 1.4, side * X_RISER_BUFFER + 0.5, cy2 + 0.6)

    # Feed-forward caps beside the cascodes, top plates under the tank straps. Each bottom plate
    # drops through cut arrays onto the far end of its own cascode's source bar.
    feed = shift["XCF1 XCF2"]
    feed_cuts = {}
    for side, net in ((-1, "col_p"), (1, "col_n")):
        device = mc[side]
        edge = device["right"] if side > 0 else device["left"]
        x = edge + 0.55 if side > 0 else edge - 0.55 - feed["w"]
        feed_low = core.cmim(x, Y_CASCODE + 1.45, feed)[1]
        core.metal(M2, edge - side * 0.3, Y_CASCODE + 0.05, edge + side * 0.1, device["source_top"])
        feed_cuts[net] = core.array(M2, M5, edge, Y_CASCODE - 1.5, edge + side * 2.5, device["source_top"])
        core.metal(M5, edge, Y_CASCODE - 1.5, edge + side * 2.5, feed_low)

    # Capacitor bank, a row a bit. The switch sits on the axis with its source (bitN_n) left and
    # its drain (bitN_p) right, and each climbs through cut arrays beside it to the bottom plate.
    bias = BANK["XR0P XR0N XR1P XR1N"]
    bank_cuts = {}
    rows = ((0, Y_BANK0, Y_CAP0, BANK["XM0"], BANK["XC0P XC0N"], 3, 4, X_GATE0),
            (1, Y_BANK1, Y_CAP1, BANK["XM1"], BANK["XC1P XC1N"], 3, 4, X_GATE1))
    bias_high = {}
    for bit, y, cap_y, switch, cap, source_rows, drain_rows, x_gate in rows:
        width = nmos_width(switch)
        sw = core.nmos(-width / 2, y, switch, source_rows=source_rows, drain_rows=drain_rows)
        link_high = max(cap_y + cap["l"] + 0.6, sw["top"] + 0.65)
        core.metal(M2, -X_BANK_LINK - 0.1, y + 0.05, sw["left"] + 0.3, sw["source_top"])
        core.metal(M2, sw["strips"][-2], sw["top"] + 0.25, X_BANK_LINK + 0.1, sw["top"] + 0.65)
        # two more Via1 cuts on the drain bar, one of them on a stub past the last drain strip
        core.metal(M1, sw["strips"][-2], sw["top"] + 0.25, sw["right"] - 0.095, sw["top"] + 0.65)
        # a single-finger switch has its drain strip on the axis, so its column is all there is
        extra = [0.0, sw["right"] - 0.24] if int(switch["ng"]) > 1 else []
        for x in extra:
            core.box(CUT[1], x - 0.095, sw["top"] + 0.355, x + 0.095, sw["top"] + 0.545)
        fingers = int(switch["ng"])
        vias = {-1: (fingers // 2 + 1) * source_rows, 1: (fingers + 1) // 2 * drain_rows + len(extra)}
        y_bias = y + finger(switch) / 2
        for side, net in ((-1, f"bit{bit}_n"), (1, f"bit{bit}_p")):
            x = X_BANK_CAP if side > 0 else -X_BANK_CAP - cap["w"]
            core.cmim(x, cap_y, cap)
            links = core.array(M2, M5, side * X_BANK_LINK, y + 0.1, side * (X_BANK_CAP - 0.1), link_high)
            bank_cuts[net] = {1: vias[side], **links}

            # bias resistor out to the vbank line at the edge
            start = X_BANK_CAP + 0.55
            if side > 0:
                switch_end, line_end = core.rppd_across(start, y_bias, bias)
            else:
                line_end, switch_end = core.rppd_across(-start - bias["l"], y_bias, bias)
            core.stack(switch_end[0], y_bias, M1, M2)
            core.hwire(M2, side * (X_BANK_CAP - 0.2), switch_end[0], y_bias, 0.4)
            core.hwire(M1, line_end[0], X_VBANK[side], y_bias, 0.4)
            core.stack(X_VBANK[side], y_bias, M1, M3)
            bias_high[side] = max(bias_high.get(side, y_bias), y_bias)

        # Gate line in from its own edge. The lower row's gate climbs beside the switch on Metal1
        # to a lane between the rows, because a line along the top edge of the tank plate doubled
        # its coupling to tank_p.
        if bit == 0:
            lane, riser = Y_CAP1 - 1.1, sw["right"] + 0.235
            core.metal(M1, sw["right"] - 0.22, sw["gate_y"] - 0.13, riser + 0.08, sw["gate_y"] + 0.13)
            core.vwire(M1, riser, sw["gate_y"] - 0.13, lane, 0.16)
            core.stack(riser, lane, M1, M2)
            core.hwire(M2, riser, x_gate, lane, 0.4)
        else:
            # 0.03 um below the gate bar, so the 0.4 um pad and line keep 0.24 um from the wide
            # source bar above them (M2.e)
            lane = sw["gate_y"] - 0.03
            core.stack(0.0, lane, M1, M2)
            core.hwire(M2, 0.0, x_gate, lane, 0.4)
        core.stack(x_gate, lane, M2, M3)
        core.vwire(M3, x_gate, -0.6, lane + 0.2, LINE_WIDTH)
        core.pin(M3, f"gate{bit}", x_gate - LINE_WIDTH / 2, -0.6, x_gate + LINE_WIDTH / 2, 0.4)

    # substrate ties beside the switches, joined to the tie along the cascode drains
    tie_low = mc[1]["top"] + 1.8
    tie_high = Y_BANK1 + finger(BANK["XM1"]) + 1.0
    for side in sides:
        inner, outer = sorted((side * 1.8, side * 2.3))
        core.ptap(inner, tie_low, outer, tie_high)
        core.metal(M1, inner + 0.07, mc[1]["top"] + 1.1, outer - 0.07, tie_low + 0.1)

    # vbank up both edges, joined along the lower edge
    for side, x in X_VBANK.items():
        core.vwire(M3, x, -1.45, bias_high[side] + 0.2, LINE_WIDTH)
        core.stack(x, -1.2, M2, M3)
    core.hwire(M2, X_VBANK[-1], X_VBANK[1], -1.2, 0.5)
    core.pin(M3, "vbank", X_VBANK[1] - LINE_WIDTH / 2, -0.6, X_VBANK[1] + LINE_WIDTH / 2, 0.4)

    # buffer tail on the axis, replica NMOS at its right
    btail = buffer["XMT"]
    btail_w = nmos_width(btail)
    bt = core.nmos(-btail_w / 2, Y_BUFFER_TAIL, btail, source_rows=3, drain_rows=3)
    brep = core.nmos(btail_w / 2 + 1.0, Y_BUFFER_TAIL, buffer["XMrep"])
    core.box(GATPOLY, bt["right"] - 0.5, bt["gate_y"] - 0.2, brep["right"] - 0.34, bt["gate_y"] + 0.2)
    core.metal(M1, bt["right"] - 0.5, bt["gate_y"] - 0.13, brep["right"] - 0.34, bt["gate_y"] + 0.13)
    bsource_low = Y_BUFFER_TAIL + 0.05
    core.metal(M2, -X_GND - rail, bsource_low, max(brep["right"], X_GND + rail), bt["source_top"])
    for side in sides:
        core.array(M2, M3, side * X_GND - rail, bsource_low, side * X_GND + rail, bt["source_top"])
    core.stack(0.0, bt["gate_y"], M1, M3)
    # vbn climbs to Metal4 where it crosses the cascode gate bus
    cross_low, cross_high = Y_CASCODE - 1.62, Y_CASCODE + 0.42
    core.vwire(M3, X_VBN, -0.6, cross_low, LINE_WIDTH)
    core.stack(X_VBN, cross_low, M3, M4)
    core.vwire(M4, X_VBN, cross_low, cross_high, LINE_WIDTH)
    # on the axis past the cascodes, so both tank nodes see it alike
    core.hwire(M4, X_VBN - LINE_WIDTH / 2, LINE_WIDTH / 2, cross_high, LINE_WIDTH)
    core.stack(0.0, cross_high, M3, M4)
    core.vwire(M3, 0.0, cross_high, bt["gate_y"], LINE_WIDTH)
    core.pin(M3, "vbn", X_VBN - LINE_WIDTH / 2, -0.6, X_VBN + LINE_WIDTH / 2, 0.4)
    core.drain_plate(bt)

    # buffer pair, emitters down to the tail's drain plate
    bbase_y = Y_BUFFER_PAIR - 1.14
    bcentres = core.pair(Y_BUFFER_PAIR, buffer["XQ1 XQ2"]["Nx"], {s: s * (X_RB + 0.2) for s in sides})
    for side in sides:
        core.vwire(M3, side * X_RISER_BUFFER, Y_BUFFER_CAP + buffer_cap["l"], bbase_y + 0.1, 1.0)
        core.array(M2, M3, side * X_RISER_BUFFER - 0.5, bbase_y - BASE_DROP, side * X_RISER_BUFFER + 0.5, bbase_y + 0.1)
        plate_x1, plate_y1, plate_x2, plate_y2 = bt["drain_box"]
        for x in bcentres[side]:
            core.vwire(M3, x, plate_y1, Y_BUFFER_PAIR, 1.6)
            # risers past the tail's plate reach it along its own height
            core.metal(M3, x - side * 0.8, plate_y1, side * min(abs(plate_x1), abs(plate_x2)), plate_y2)
        core.ptap(side * X_PTAP, Y_BUFFER_PAIR - 3.0, side * (X_PTAP + 0.8), Y_BUFFER_PAIR + 1.5)
        core.tie(side, X_PTAP + 0.4, bbase_y + 0.45, Y_BUFFER_PAIR + 1.3)
    core.ptap(-btail_w / 2 + 0.5, Y_BUFFER_TAIL - 1.6, btail_w / 2 - 0.5, Y_BUFFER_TAIL - 1.0)
    for side in sides:
        core.tie(side, btail_w / 2 - 1.0, Y_BUFFER_TAIL - 1.6, Y_BUFFER_TAIL - 1.0)

    # buffer bias: RB each side, replica chain on the right
    bbias_y = Y_BUFFER_PAIR - 2.5
    vcc_y = Y_BUFFER_PAIR + 2.5
    for side in sides:
        low, high = core.rppd(side * X_RB - buffer["XRB1 XRB2"]["w"] / 2, bbase_y - buffer["XRB1 XRB2"]["l"] - 0.28, buffer["XRB1 XRB2"])
        pad_x1, pad_x2 = sorted((high[0] - side * 0.23, high[0] + side * 0.75))
        core.array(M1, M2, pad_x1, high[1] - 0.15, pad_x2, high[1] + 0.8)
        core.stack(low[0], low[1], M1, M4)
        core.vwire(M4, low[0], low[1], bbias_y, 0.4)
    core.hwire(M4, -X_RB - 0.2, X_REPLICA + 0.2, bbias_y, 0.4)
    core.metal(M1, brep["strips"][1] - 0.08, brep["drain_y"] - 0.15, X_REPLICA, brep["drain_y"] + 0.15)
    bdrop_low, bdrop_high = core.rppd(X_REPLICA - 0.25, brep["drain_y"] + 0.28, buffer["XRdrop"])
    brrep_low, brrep_high = core.rppd(X_REPLICA - 0.25, bdrop_high[1] + 0.85, buffer["XRrep"])
    core.vwire(M1, X_REPLICA, bdrop_high[1], brrep_low[1], 0.46)
    bjunction = (bdrop_high[1] + brrep_low[1]) / 2
    core.stack(X_REPLICA, bjunction, M1, M4)
    core.vwire(M4, X_REPLICA, bbias_y, bjunction, 0.4)
    core.stack(X_REPLICA, brrep_high[1], M1, M4)
    core.vwire(M4, X_REPLICA, vcc_y, brrep_high[1], 0.4)

    # supply rails
    core.hwire(M4, -X_EDGE, X_REPLICA + 0.2, vcc_y, 1.2)
    core.vwire(M3, -X_VCC, rrep_high[1] - 0.2, vcc_y + 0.3, 0.4)
    core.stack(-X_VCC, vcc_y, M3, M4)
    core.pin(M4, "vcc", -X_EDGE, vcc_y - 0.6, -X_EDGE + 1.0, vcc_y + 0.6)
    out_y = Y_BUFFER_PAIR + 4.8
    top_y = out_y + 2.4 + buffer["XC1 XC2"]["l"] + 3.0
    # gnd rails, doubled on Metal4 up to the shifter bias line, joined under the input caps on TopMetal1
    for side in sides:
        core.vwire(M3, side * X_GND, GND_STRAP_Y, top_y, GND_WIDTH)
        core.array(M3, M4, side * X_GND - rail, -0.6, side * X_GND + rail, source_low - 0.3)
        core.array(M3, M4, side * X_GND - rail, mt["source_top"] + 0.3, side * X_GND + rail, bias_y - 0.9)
        core.array(M3, TM1, side * X_GND - 1.3, GND_STRAP_Y, side * X_GND + 1.3, GND_STRAP_Y + 2.8)
    core.metal(TM1, -X_GND - 1.3, GND_STRAP_Y, X_GND + 1.3, GND_STRAP_Y + 2.8)
    core.pin(M3, "gnd", -X_GND - rail, -0.6, -X_GND + rail, 0.4)

    # Outputs: the collectors climb through 1.6 um Metal2 straps into a plate on every metal up
    # to TopMetal1, which runs on into the fixed cap's top plate and climbs to the TopMetal2 pin.
    fixed = buffer["XC1 XC2"]
    out_cuts = {}
    for side, net in ((-1, "out_p"), (1, "out_n")):
        xs = bcentres[side]
        for x in xs:
            core.vwire(M2, x, Y_BUFFER_PAIR + 1.06, out_y, 1.6)
        inner, outer_x = sorted((side * (NPN_INNER - 0.8), side * (NPN_INNER + NPN_PITCH * (len(xs) - 1) + 0.8)), key=abs)
        bar = (min(inner, outer_x), out_y - 1.1, max(inner, outer_x), out_y + 1.1)
        out_cuts[net] = {1: core.collector_cuts[side], **core.array(M2, TM1, *bar)}
        x_mid = sum(xs) / len(xs)
        if abs(x_mid) - fixed["w"] / 2 < 1.0:
            raise ValueError("the fixed tank caps meet on the axis")
        x1, y1, x2, y2 = core.cmim(x_mid - fixed["w"] / 2, out_y + 2.4, fixed)
        core.metal(TM1, x1, bar[1], x2, y1 + 1.0)
        out_cuts[net].update(core.array(TM1, TM2, x1, bar[1], x2, y1 - 0.3))
        strap = (x2, x2 + 2.5) if side > 0 else (x1 - 2.5, x1)
        core.metal(TM2, strap[0], bar[1], strap[1], top_y)
        core.pin(TM2, net, strap[0], top_y - 2.0, strap[1], top_y)
        # bottom plate to the gnd rail
        outer = x1 if side < 0 else x2
        core.metal(M5, outer, y1 - 0.6, side * (X_GND + rail), y2 + 0.6)
        core.array(M3, M5, side * X_GND - rail, y1 - 0.6, side * X_GND + rail, y2 + 0.6)
        # de-Q resistor from vcc to the output plate
        low, high = core.rppd(side * (X_PTAP + 0.8) - buffer["XR1 XR2"]["w"] / 2, vcc_y + 0.28, buffer["XR1 XR2"])
        core.array(M1, M4, low[0] - 0.48, low[1] - 0.15, low[0] + 0.48, low[1] + 0.15)
        core.metal(M1, high[0] - 0.48, high[1] - 0.15, high[0] + 0.48, out_y + 0.5)
        core.array(M1, M2, high[0] - 0.48, out_y - 0.5, high[0] + 0.48, out_y + 0.5)
        core.hwire(M2, bar[2] if side > 0 else bar[0], high[0], out_y, 1.0)

    options = db.SaveLayoutOptions()
    options.add_cell(core.top.cell_index())
    core.layout.write(path, options)
    core.tank_cuts, core.out_cuts = tank_cuts, out_cuts
    core.bank_cuts, core.feed_cuts = bank_cuts, feed_cuts
    return core


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/biops_core.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    core = build(target)
    box = core.top.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    for net, counts in {**core.tank_cuts, **core.out_cuts, **core.bank_cuts, **core.feed_cuts}.items():
        print(f"{net}: cuts by level " + ", ".join(f"{CUT_NAMES[level]} {count}" for level, count in sorted(counts.items())))
