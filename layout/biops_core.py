"""biops_core layout: phase_shifter with output_buffer, drawn with klayout.db.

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

# Device sizes in um, by instance name in blocks/phase_shifter.spice (xshift) and
# blocks/output_buffer.spice (xbuffer); the floorplan below follows them.
SIZES = {
    "xshift": {
        "XCC1 XCC2": {"w": 16.33, "l": 16.33},
        "XRB1 XRB2": {"w": 0.5, "l": 3.62},
        "XRrep": {"w": 0.5, "l": 4.57},
        "XRdrop": {"w": 0.5, "l": 3.62},
        "XMrep": {"w": 10.0, "l": 0.5, "ng": 1},
        "XQ1 XQ2": {"Nx": 2},
        "XMC1 XMC2": {"w": 120.0, "l": 0.13, "ng": 24},
        "XMT": {"w": 420.0, "l": 0.5, "ng": 42},
    },
    "xbuffer": {
        "XCC1 XCC2": {"w": 10.0, "l": 10.0},
        "XRB1 XRB2": {"w": 0.5, "l": 5.65},
        "XRrep": {"w": 0.5, "l": 4.57},
        "XRdrop": {"w": 0.5, "l": 3.62},
        "XMrep": {"w": 10.0, "l": 0.5, "ng": 1},
        "XQ1 XQ2": {"Nx": 2},
        "XMT": {"w": 140.0, "l": 0.5, "ng": 14},
        "XC1 XC2": {"w": 8.0, "l": 6.0},
        "XR1 XR2": {"w": 1.0, "l": 0.5},
    },
}
SHIFT = SIZES["xshift"]
BUFFER = SIZES["xbuffer"]

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
M1, M2, M3, M4, M5, TM1, TM2 = 1, 2, 3, 4, 5, 6, 7

# cut size, pad enclosure below and above, least pad
CUT_RULES = {
    1: (0.19, 0.1, 0.1, 0.4),
    2: (0.19, 0.1, 0.1, 0.4),
    3: (0.19, 0.1, 0.1, 0.4),
    4: (0.19, 0.1, 0.1, 0.4),
    5: (0.42, 0.1, 0.61, 0.62),
    6: (0.9, 0.5, 0.55, 2.0),
}



def nmos_width(size):
    return size["ng"] * (size["l"] + 0.38) + 0.3


def finger(size):
    return size["w"] / size["ng"]


# Floorplan, um. The differential axis is x = 0; the left half carries in_p, tank_n and out_p.
NPN_PITCH = 7.1
NPN_INNER = 3.55
NPN_HALF = 3.35
CASCODE_GAP = 0.73
X_VTUNE = 0.35
X_VBN = -0.35

X_PTAP = max(NPN_INNER + (SHIFT["XQ1 XQ2"]["Nx"] - 1) * NPN_PITCH + NPN_HALF,
             NPN_INNER + (BUFFER["XQ1 XQ2"]["Nx"] - 1) * NPN_PITCH + NPN_HALF,
             CASCODE_GAP + nmos_width(SHIFT["XMC1 XMC2"])) + 0.5
X_GND = max(X_PTAP + 2.1,
            nmos_width(SHIFT["XMT"]) / 2 + nmos_width(SHIFT["XMrep"]) - 1.15,
            nmos_width(BUFFER["XMT"]) / 2 + nmos_width(BUFFER["XMrep"]) - 1.15)
X_RB = X_GND + 1.4
X_REPLICA = X_GND + 2.9
X_RISER_SHIFT = X_GND + 4.4
X_RISER_BUFFER = X_PTAP
X_VCC = X_GND + 5.6
X_EDGE = X_GND + 7.4

Y_SHIFT_TAIL = SHIFT["XCC1 XCC2"]["l"] + 3.1
Y_SHIFT_PAIR = Y_SHIFT_TAIL + finger(SHIFT["XMT"]) + 4.5
Y_CASCODE = Y_SHIFT_PAIR + 4.8
Y_BUFFER_CAP = Y_CASCODE + finger(SHIFT["XMC1 XMC2"]) + 1.7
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

    def pcell(self, name, x, y, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in parameters.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def npn_cell(self, x, y):
        self.top.insert(db.DCellInstArray(self.npn.cell_index(), db.DTrans(db.DVector(x, y))))

    # Devices

    def nmos(self, x, y, size):
        """Multi-finger NMOS with lower-left Activ corner at (x, y).

        Gates join in a poly bar below the fingers, sources (even strips) in a Metal2 bar over
        the lower finger ends, drains (odd strips) in a Metal1 bar above. Returns the strip
        centres and the y of the gate, source and drain bars.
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
        for centre in strips[0::2]:
            self.box(CUT[1], centre - 0.095, y + 0.1, centre + 0.095, y + 0.29)
            self.metal(M1, centre - 0.105, y + 0.05, centre + 0.105, y + 0.34)
        self.metal(M2, strips[0] - 0.15, y + 0.05, strips[-1 if fingers % 2 == 0 else -2] + 0.15, y + 0.34)

        # drains on Metal1
        top = y + finger_w
        for centre in strips[1::2]:
            self.metal(M1, centre - 0.08, top, centre + 0.08, top + 0.65)
        self.metal(M1, strips[1] - 0.08, top + 0.25, strips[-1 if fingers % 2 else -2] + 0.08, top + 0.65)
        return {"strips": strips, "gate_y": y - 0.38, "source_y": y + 0.195, "drain_y": top + 0.45,
                "left": x, "right": x + fingers * pitch + 0.3}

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

    def pair(self, y, count, base_y_side):
        """npn13G2 cells, count a side (one Nx=1 cell per emitter); returns the cell centres by side."""
        centres = {}
        for side in (-1, 1):
            centres[side] = [side * (NPN_INNER + i * NPN_PITCH) for i in range(count)]
            for x in centres[side]:
                self.npn_cell(x, y)
                # collector and base to Metal2
                self.box(CUT[1], x - 0.095, y + 1.04, x + 0.095, y + 1.23)
                self.metal(M2, x - 0.3, y + 1.035, x + 0.3, y + 1.235)
                for dx in (-0.5, 0.5):
                    self.box(CUT[1], x + dx - 0.095, y - 1.235, x + dx + 0.095, y - 1.045)
            self.hwire(M2, side * (NPN_INNER - 0.9), base_y_side[side], y - 1.14, 0.2)
        return centres


def build(path):
    core = Core()
    shift, buffer = SHIFT, BUFFER
    sides = (-1, 1)

    # shifter input caps below the tail, in_p left
    in_cap = shift["XCC1 XCC2"]
    for side, net in ((-1, "in_p"), (1, "in_n")):
        x = -1.0 - in_cap["w"] if side < 0 else 1.0
        x1, y1, x2, y2 = core.cmim(x, 0.0, in_cap)
        core.pin(TM1, net, x1 + 1.0, y1 + 1.0, x2 - 1.0, y1 + 3.0)
        # bottom plate (base) out to the riser
        outer = x1 if side < 0 else x2
        core.metal(M5, outer, y2 - 0.2, side * (X_RISER_SHIFT + 0.3), y2 + 0.6)
        core.stack(side * X_RISER_SHIFT, y2 + 0.2, M3, M5)

    # shifter tail on the axis, replica NMOS at its left with the gate bar shared
    tail = shift["XMT"]
    tail_w = nmos_width(tail)
    mt = core.nmos(-tail_w / 2, Y_SHIFT_TAIL, tail)
    rep = core.nmos(-tail_w / 2 - 1.0 - nmos_width(shift["XMrep"]), Y_SHIFT_TAIL, shift["XMrep"])
    core.box(GATPOLY, rep["left"] + 0.34, mt["gate_y"] - 0.2, mt["left"] + 0.5, mt["gate_y"] + 0.2)
    core.metal(M1, rep["left"] + 0.34, mt["gate_y"] - 0.13, mt["left"] + 0.5, mt["gate_y"] + 0.13)
    core.metal(M2, min(rep["left"], -X_GND - 0.2), mt["source_y"] - 0.145, X_GND + 0.2, mt["source_y"] + 0.145)
    for side in sides:
        core.stack(side * X_GND, mt["source_y"], M2, M3)
    core.stack(X_VBN, mt["gate_y"], M1, M3)
    core.ptap(-tail_w / 2 + 0.5, Y_SHIFT_TAIL - 1.8, tail_w / 2 - 0.5, Y_SHIFT_TAIL - 1.0)
    for side in sides:
        core.hwire(M1, side * (tail_w / 2 - 1.0), side * X_GND, Y_SHIFT_TAIL - 1.4, 0.4)
        core.stack(side * X_GND, Y_SHIFT_TAIL - 1.4, M1, M3)

    # shifter pair, bases to the risers from the input caps
    base_y = Y_SHIFT_PAIR - 1.14
    centres = core.pair(Y_SHIFT_PAIR, shift["XQ1 XQ2"]["Nx"], {s: s * (X_RISER_SHIFT + 0.2) for s in sides})
    for side in sides:
        core.vwire(M3, side * X_RISER_SHIFT, in_cap["l"], base_y + 0.2, 0.4)
        core.stack(side * X_RISER_SHIFT, base_y, M2, M3)
        for x in centres[side]:
            core.stack(x, Y_SHIFT_PAIR, M2, M3)
            core.vwire(M3, x, mt["drain_y"], Y_SHIFT_PAIR, 0.4)
            core.onto_drain(mt, x)

    # substrate ties beside the pair and cascodes
    for side in sides:
        core.ptap(side * X_PTAP, Y_SHIFT_PAIR - 3.0, side * (X_PTAP + 0.8), Y_CASCODE + finger(shift["XMC1 XMC2"]))
        core.hwire(M1, side * (X_PTAP + 0.4), side * X_GND, Y_SHIFT_PAIR + 5.5, 0.4)
        core.stack(side * X_GND, Y_SHIFT_PAIR + 5.5, M1, M3)

    # cascodes, MC1 (tank_n) left and MC2 (tank_p) right, gates on one Metal1 bar
    cascode = shift["XMC1 XMC2"]
    cascode_w = nmos_width(cascode)
    mc = {}
    for side in sides:
        x = -CASCODE_GAP - cascode_w if side < 0 else CASCODE_GAP
        mc[side] = core.nmos(x, Y_CASCODE, cascode)
        for xc in centres[side]:
            core.vwire(M2, xc, Y_SHIFT_PAIR + 1.1, mc[side]["source_y"], 0.6)
    core.metal(M1, mc[-1]["left"] + 0.34, mc[-1]["gate_y"] - 0.13, mc[1]["right"] - 0.34, mc[-1]["gate_y"] + 0.13)
    core.vwire(M1, X_VTUNE, Y_SHIFT_PAIR + 3.8, mc[-1]["gate_y"], 0.4)
    core.stack(X_VTUNE, Y_SHIFT_PAIR + 4.0, M1, M3)
    core.vwire(M3, X_VTUNE, -0.6, Y_SHIFT_PAIR + 4.0, 0.3)
    core.pin(M3, "vtune", X_VTUNE - 0.15, -0.6, X_VTUNE + 0.15, 0.4)

    # shifter bias: RB each side, replica chain on the left
    bias_y = Y_SHIFT_PAIR + 2.5
    for side in sides:
        low, high = core.rppd(side * X_RB - shift["XRB1 XRB2"]["w"] / 2, base_y + 0.28, shift["XRB1 XRB2"])
        core.stack(low[0], low[1], M1, M2)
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

    # tank: cascode drains up to TopMetal1, the buffer caps and the coil pins on TopMetal2
    buffer_cap = buffer["XCC1 XCC2"]
    for side, net in ((-1, "tank_n"), (1, "tank_p")):
        x_stack = side * (CASCODE_GAP + cascode_w - 0.6)
        if 1.6 + buffer_cap["w"] > abs(x_stack) - 0.65:
            raise ValueError("the buffer coupling cap reaches the tank via stack; move the cap up")
        core.stack(x_stack, mc[side]["drain_y"], M1, TM2)
        x = -1.0 - buffer_cap["w"] if side < 0 else 1.0
        x1, y1, x2, y2 = core.cmim(x, Y_BUFFER_CAP, buffer_cap)
        core.metal(TM1, x_stack + side * 1.0, mc[side]["drain_y"] - 1.0, (x1 + x2) / 2, y1 + 2.0)
        core.metal(TM2, x_stack, mc[side]["drain_y"] - 1.0, side * X_EDGE, mc[side]["drain_y"] + 1.0)
        core.pin(TM2, net, side * (X_EDGE - 1.5), mc[side]["drain_y"] - 1.0, side * X_EDGE, mc[side]["drain_y"] + 1.0)
        # bottom plate (buffer base) out to the riser
        outer = x1 if side < 0 else x2
        core.metal(M5, outer, y2 - 0.2, side * (X_RISER_BUFFER + 0.3), y2 + 0.6)
        core.stack(side * X_RISER_BUFFER, y2 + 0.2, M3, M5)

    # buffer tail on the axis, replica NMOS at its right
    btail = buffer["XMT"]
    btail_w = nmos_width(btail)
    bt = core.nmos(-btail_w / 2, Y_BUFFER_TAIL, btail)
    brep = core.nmos(btail_w / 2 + 1.0, Y_BUFFER_TAIL, buffer["XMrep"])
    core.box(GATPOLY, bt["right"] - 0.5, bt["gate_y"] - 0.2, brep["right"] - 0.34, bt["gate_y"] + 0.2)
    core.metal(M1, bt["right"] - 0.5, bt["gate_y"] - 0.13, brep["right"] - 0.34, bt["gate_y"] + 0.13)
    core.metal(M2, -X_GND - 0.2, bt["source_y"] - 0.145, max(brep["right"], X_GND + 0.2), bt["source_y"] + 0.145)
    for side in sides:
        core.stack(side * X_GND, bt["source_y"], M2, M3)
    core.stack(X_VBN, bt["gate_y"], M1, M3)
    core.vwire(M3, X_VBN, -0.6, bt["gate_y"], 0.3)
    core.pin(M3, "vbn", X_VBN - 0.15, -0.6, X_VBN + 0.15, 0.4)

    # buffer pair
    bbase_y = Y_BUFFER_PAIR - 1.14
    bcentres = core.pair(Y_BUFFER_PAIR, buffer["XQ1 XQ2"]["Nx"], {s: s * (X_RB + 0.2) for s in sides})
    for side in sides:
        core.vwire(M3, side * X_RISER_BUFFER, Y_BUFFER_CAP + buffer_cap["l"], bbase_y + 0.2, 0.4)
        core.stack(side * X_RISER_BUFFER, bbase_y, M2, M3)
        for x in bcentres[side]:
            core.stack(x, Y_BUFFER_PAIR, M2, M3)
            core.vwire(M3, x, bt["drain_y"], Y_BUFFER_PAIR, 0.4)
            core.onto_drain(bt, x)
        core.ptap(side * X_PTAP, Y_BUFFER_PAIR - 3.0, side * (X_PTAP + 0.8), Y_BUFFER_PAIR + 1.5)
        core.hwire(M1, side * (X_PTAP + 0.4), side * X_GND, Y_BUFFER_PAIR, 0.4)
        core.stack(side * X_GND, Y_BUFFER_PAIR, M1, M3)
    core.ptap(-btail_w / 2 + 0.5, Y_BUFFER_TAIL - 1.6, btail_w / 2 - 0.5, Y_BUFFER_TAIL - 1.0)
    for side in sides:
        core.hwire(M1, side * (btail_w / 2 - 1.0), side * X_GND, Y_BUFFER_TAIL - 1.3, 0.4)
        core.stack(side * X_GND, Y_BUFFER_TAIL - 1.3, M1, M3)

    # buffer bias: RB each side, replica chain on the right
    bbias_y = Y_BUFFER_PAIR - 2.5
    vcc_y = Y_BUFFER_PAIR + 2.5
    for side in sides:
        low, high = core.rppd(side * X_RB - buffer["XRB1 XRB2"]["w"] / 2, bbase_y - buffer["XRB1 XRB2"]["l"] - 0.28, buffer["XRB1 XRB2"])
        core.stack(high[0], high[1], M1, M2)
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
    core.hwire(M4, -X_EDGE, X_REPLICA + 0.2, vcc_y, 0.6)
    core.vwire(M3, -X_VCC, rrep_high[1] - 0.2, vcc_y + 0.3, 0.4)
    core.stack(-X_VCC, vcc_y, M3, M4)
    core.pin(M4, "vcc", -X_EDGE, vcc_y - 0.3, -X_EDGE + 1.0, vcc_y + 0.3)
    out_y = Y_BUFFER_PAIR + 4.5
    for side in sides:
        core.vwire(M3, side * X_GND, -0.6, out_y + 7.0, 0.4)
    core.pin(M3, "gnd", -X_GND - 0.2, -0.6, -X_GND + 0.2, 0.4)

    # outputs: collectors to the fixed caps, de-Q resistors and the coil pins
    fixed = buffer["XC1 XC2"]
    for side, net in ((-1, "out_p"), (1, "out_n")):
        xs = bcentres[side]
        for x in xs:
            core.vwire(M2, x, Y_BUFFER_PAIR + 1.1, out_y + 0.2, 0.6)
        core.hwire(M2, side * (NPN_INNER - 0.3), side * (X_PTAP + 1.0), out_y, 0.4)
        x_mid = sum(xs) / len(xs)
        core.stack(x_mid, out_y, M2, TM1)
        x = x_mid - fixed["w"] / 2
        if abs(x_mid) - fixed["w"] / 2 < 1.0:
            raise ValueError("the fixed tank caps meet on the axis")
        x1, y1, x2, y2 = core.cmim(x, out_y + 1.5, fixed)
        core.metal(TM1, x_mid - 1.0, out_y, x_mid + 1.0, y2 + 3.0)
        core.stack(x_mid, y2 + 2.0, TM1, TM2)
        core.pin(TM2, net, x_mid - 1.0, y2 + 1.0, x_mid + 1.0, y2 + 3.0)
        outer = x1 if side < 0 else x2
        core.metal(M5, outer, y2 - 1.0, side * (X_GND + 0.3), y2 - 0.2)
        core.stack(side * X_GND, y2 - 0.6, M3, M5)
        low, high = core.rppd(side * (X_PTAP + 0.8) - buffer["XR1 XR2"]["w"] / 2, vcc_y + 0.28, buffer["XR1 XR2"])
        core.stack(low[0], low[1], M1, M4)
        core.stack(high[0], out_y, M1, M2)
        core.vwire(M1, high[0], high[1], out_y, 0.3)

    options = db.SaveLayoutOptions()
    options.add_cell(core.top.cell_index())
    core.layout.write(path, options)
    return core


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/biops_core.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    core = build(target)
    box = core.top.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
