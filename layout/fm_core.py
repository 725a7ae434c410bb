#!/usr/bin/env python3
import os
import subprocess
from pathlib import Path

import gdstk

from sizes import POLY_HEAD, bank_units, cap_unit, kit_devices, mos_unit, parse_subckt, res_unit, tag

ROOT = Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
DEVICES = ROOT / "build" / "devices"
OUTPUT = ROOT / "build" / "gds" / "fm_core.gds"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def read_cell(name):
    return parse_subckt((CIRCUITS / f"{name}.spice").read_text(), name)


# kit generators

def generate(units):
    """Write one GDS a unit with Magic's generator, and read them back."""
    DEVICES.mkdir(parents=True, exist_ok=True)
    listing = "".join(f"{name} {model} "
                      + " ".join(f"{key} {value:g}" for key, value in params.items()) + "\n"
                      for name, (model, params) in sorted(units.items()))
    list_path = DEVICES / "devices.list"
    stale = not list_path.exists() or list_path.read_text() != listing
    stale = stale or any(not (DEVICES / f"{name}.gds").exists() for name in units)
    if stale:
        list_path.write_text(listing)
        for old in DEVICES.glob("*.gds"):
            old.unlink()
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout" / "devices.tcl")],
                       cwd=DEVICES, env={**os.environ, "FM_DEVICES": str(DEVICES), "TMPDIR": "/tmp"},
                       check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL)
    cells = {}
    for name in units:
        path = DEVICES / f"{name}.gds"
        if not path.exists():
            raise RuntimeError(f"Magic wrote no {path}")
        cells[name] = gdstk.read_gds(str(path)).top_level()[0]
    return cells


# layers and drawing

LAYER = {"li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
         "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "tap": (65, 44), "capm": (89, 44), "boundary": (235, 4)}
METALS = ["m1", "m2", "m3", "m4"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3"}
# cut size, enclosure below, enclosure above
CUT_RULES = {"via1": (0.15, 0.085, 0.085), "via2": (0.2, 0.085, 0.09), "via3": (0.2, 0.09, 0.09)}
# pads on met3 and met4 are held to the minimum area of those layers
MIN_PAD = {"m1": 0.32, "m2": 0.32, "m3": 0.5, "m4": 0.5}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {layer} rectangle at {x0} {y0}")
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def hbar(self, layer, y, x0, x1, width):
        return self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vbar(self, layer, x, y0, y1, width):
        return self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, bottom, top):
        """One cut on each level from one metal to another, with a pad on every metal between."""
        x, y = snap(x), snap(y)
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        pads = {}
        for lower, upper in zip(levels, levels[1:]):
            size, below, above = CUT_RULES[CUTS[lower]]
            self.rect(CUTS[lower], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for metal, enclosure in ((lower, below), (upper, above)):
                pads[metal] = max(pads.get(metal, 0), size + 2 * enclosure, MIN_PAD[metal])
        for metal, side in pads.items():
            half = snap(side / 2 + GRID / 2)
            self.rect(metal, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x0, y0, x1, y1):
        number = LAYER[layer][0]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=16))
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=5))


def bbox(polygons):
    xs = [point[0] for polygon in polygons for point in polygon.points]
    ys = [point[1] for polygon in polygons for point in polygon.points]
    return (min(xs), min(ys), max(xs), max(ys))


def shapes(cell, layer):
    number, datatype = LAYER[layer]
    return [tuple(round(v, 4) for v in bbox([polygon]))
            for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


class Unit:
    """A generated device cell and its terminals, in its own coordinates."""

    def __init__(self, cell, kind):
        self.cell, self.kind = cell, kind
        self.box = tuple(round(v, 4) for v in (*cell.bounding_box()[0], *cell.bounding_box()[1]))
        taps = shapes(cell, "tap")
        self.ring = bbox([gdstk.rectangle(r[:2], r[2:]) for r in taps]) if taps else None
        if kind == "mos":
            metal = shapes(cell, "m1")
            self.stripes = sorted((r for r in metal if r[3] - r[1] > r[2] - r[0]), key=lambda r: r[0])
            pads = [r for r in metal if r[3] - r[1] <= r[2] - r[0]]
            self.top_pads = sorted((r for r in pads if r[1] > 0), key=lambda r: r[0])
            self.bottom_pads = sorted((r for r in pads if r[3] < 0), key=lambda r: r[0])
            if len(self.stripes) < 2 or not (self.top_pads or self.bottom_pads):
                raise RuntimeError(f"{cell.name}: no stripes or gate contacts found")
        elif kind == "res":
            self.pads = sorted(shapes(cell, "m1"), key=lambda r: r[1])
            if len(self.pads) != 2:
                raise RuntimeError(f"{cell.name}: expected two end contacts")
        else:
            metal = sorted(shapes(cell, "m4"), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            self.strip, self.plate = metal[0], metal[-1]
            self.bottom = bbox([gdstk.rectangle(r[:2], r[2:]) for r in shapes(cell, "m3")])
            self.capm = shapes(cell, "capm")[0]

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


class Placed:
    """A unit placed at (x, y), optionally mirrored left to right."""

    def __init__(self, canvas, unit, x, y, flip=False):
        self.unit, self.x, self.y, self.flip = unit, snap(x), snap(y), flip
        canvas.cell.add(gdstk.Reference(unit.cell, (self.x, self.y), rotation=3.141592653589793 if flip else 0,
                                        x_reflection=flip))

    def at(self, rect):
        x0, y0, x1, y1 = rect
        if self.flip:
            x0, x1 = -x1, -x0
        return (snap(x0 + self.x), snap(y0 + self.y), snap(x1 + self.x), snap(y1 + self.y))

    @property
    def box(self):
        return self.at(self.unit.box)

    @property
    def ring(self):
        return self.at(self.unit.ring)

    def stripes(self):
        return sorted((self.at(r) for r in self.unit.stripes), key=lambda r: r[0])


# device wiring

STRAP = 0.4
SPINE = 0.2
# centre of a via stack from a MIM's bottom plate; unrelated met3 keeps 1.34 um from capm (capm.11)
MIM_CLEARANCE = 1.5


def strap_mos(canvas, placed, nets, rows, reach=(0.0, 0.0)):
    """Met2 straps across the stripes, one row a net, with a via on each stripe of that net.

    nets gives the net of the even and the odd stripes, rows the strap centre of each net
    relative to the unit, and reach how far the straps run past the outer stripes."""
    stripes = [(index, placed.at(rect)) for index, rect in enumerate(placed.unit.stripes)]
    left = min(rect[0] for _, rect in stripes) - reach[0]
    right = max(rect[2] for _, rect in stripes) + reach[1]
    straps = {}
    for net, offset in rows.items():
        y = placed.y + offset
        straps[net] = canvas.hbar("m2", y, left, right, STRAP)
        for index, rect in stripes:
            if nets[index % 2] == net:
                canvas.via((rect[0] + rect[2]) / 2, y, "m1", "m2")
    return straps


def gate_mos(canvas, placed, side="left"):
    """Met1 straps over the gate contacts, joined by a spine on one side; returns the via points."""
    stripes = placed.stripes()
    if side == "left":
        spine = stripes[0][0] - 0.205 - SPINE / 2
    else:
        spine = stripes[-1][2] + 0.205 + SPINE / 2
    points = []
    ends = []
    for pads in (placed.unit.top_pads, placed.unit.bottom_pads):
        if not pads:
            continue
        rects = [placed.at(r) for r in pads]
        y0, y1 = rects[0][1], rects[0][3]
        x0 = min(min(r[0] for r in rects), spine - SPINE / 2)
        x1 = max(max(r[2] for r in rects), spine + SPINE / 2)
        canvas.rect("m1", x0, y0, x1, y1)
        points.append((spine, (y0 + y1) / 2))
        ends.append((y0 + y1) / 2)
    if len(ends) == 2:
        canvas.vbar("m1", spine, min(ends), max(ends), SPINE)
    return points


def tie(canvas, placed, rail=None, side="bottom"):
    """Contacts on one side of a guard ring, and optionally vias to a met2 rail."""
    x0, y0, x1, y1 = placed.ring
    y = y0 + 0.085 if side == "bottom" else y1 - 0.085
    count = int((x1 - x0 - 0.6) // 0.36)
    start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    for index in range(count):
        cx = start + index * 0.36
        canvas.rect("mcon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
    canvas.hbar("m1", y, x0 + 0.05, x1 - 0.05, 0.35)
    if rail:
        vias = max(1, int((x1 - x0 - 0.8) // 0.64))
        for index in range(vias):
            cx = (x0 + x1) / 2 + (index - (vias - 1) / 2) * 0.64
            canvas.via(cx, y, "m1", "m2")
        canvas.hbar("m2", y, rail[0], rail[1], 0.5)
    return y


def res_pads(placed):
    bottom, top = (placed.at(r) for r in placed.unit.pads)
    return bottom, top


def reach_plate(canvas, cap, y, edge):
    """Met2 to a MIM's top plate: a via stack just outside the bottom plate on one edge (+1 right,
    -1 left), then met4 onto the plate. Returns the x of the stack."""
    bottom, plate = cap.at(cap.unit.bottom), cap.at(cap.unit.plate)
    x = bottom[2] + MIM_CLEARANCE if edge > 0 else bottom[0] - MIM_CLEARANCE
    canvas.via(x, y, "m2", "m4")
    target = min(max(y, plate[1] + 0.5), plate[3] - 0.5)
    if abs(target - y) > GRID:
        canvas.vbar("m4", x, min(y, target) - 0.5, max(y, target) + 0.5, 1.0)
    inner = plate[2] - 1.0 if edge > 0 else plate[0] + 1.0
    canvas.hbar("m4", target, min(x, inner), max(x, inner), 1.0)
    return x


def clear_of(x, taken, distance):
    """The point nearest x that keeps the given distance from every taken point."""
    candidates = [x] + [point + side * distance for point in taken for side in (-1, 1)]
    free = [point for point in candidates if all(abs(point - other) >= distance - 1e-9 for other in taken)]
    return min(free, key=lambda point: (abs(point - x), point))


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def drop(canvas, placed, parity, to_y):
    """Extend the stripes of one parity down to a ring tie."""
    for index, rect in enumerate(placed.unit.stripes):
        if index % 2 == parity:
            x0, y0, x1, _ = placed.at(rect)
            canvas.rect("m1", x0, to_y, x1, y0 + 0.01)


# floorplan

GAP = 1.0
TRACK = 0.9
LO_CLEARANCE = 2.5


class Core:
    def __init__(self):
        self.gm = kit_devices(read_cell("fm_gm"))
        self.quad = kit_devices(read_cell("fm_quad"))
        self.load = kit_devices(read_cell("fm_load"))
        self.trim = kit_devices(read_cell("fm_trim"))
        specs = {
            "pair_top": ("mos", mos_unit(self.gm["XM1"], 2, "top")),
            "pair_bottom": ("mos", mos_unit(self.gm["XM2"], 2, "bottom")),
            "tail": ("mos", mos_unit(self.gm["XM3"], 1, "top")),
            "clamp": ("mos", mos_unit(self.gm["XM5"], 1, "top")),
            "clamp_tail": ("mos", mos_unit(self.gm["XM4"], 1, "top")),
            "rf_cap": ("cap", cap_unit(self.gm["XC1"])),
            "term_cap": ("cap", cap_unit(self.gm["XC2"])),
            "bias_rf": ("res", res_unit(self.gm["XR1"])),
            "term": ("res", res_unit(self.gm["XR3"])),
            "term_fine": ("res", res_unit(self.gm["XR5"])),
            "switch": ("mos", mos_unit(self.quad["XM1"], 2, "both")),
            "lo_cap": ("cap", cap_unit(self.quad["XC1"])),
            "gate_res": ("res", res_unit(self.quad["XR3"])),
            "bias_lo": ("res", res_unit(self.quad["XR1"])),
            "header": ("mos", mos_unit(self.load["XM1"], 1, "both")),
            "load_res": ("res", res_unit(self.load["XR1"])),
            "load_cap": ("cap", cap_unit(self.load["XC1"])),
            "pulldown": ("mos", mos_unit(self.load["XM2"], 1, "top")),
            "trim_lo": ("cap", cap_unit(self.trim["XC1"])),
            "trim_if": ("cap", cap_unit(self.trim["XC2"])),
        }
        segments = {bit: self.trim[f"XR{bit}"] for bit in range(4)}
        self.bank_counts, cells = bank_units(segments)
        for bit in range(4):
            width, length = cells[bit]
            specs[f"segment{bit}"] = ("res", (f"rpoly_w{tag(width)}_l{tag(length)}_bare", segments[bit].model,
                                              {"w": width, "l": length, "guard": 0, "res_to_endcont": POLY_HEAD}))
            specs[f"bypass{bit}"] = ("mos", mos_unit(self.trim[f"XM{bit}"], 1, "both"))
        self.check_matched()
        cells = generate({name: (model, params) for _, (name, model, params) in specs.values()})
        self.units = {key: Unit(cells[name], kind) for key, (kind, (name, _, _)) in specs.items()}
        self.canvas = Canvas("fm_core")

    def check_matched(self):
        """Mirrored halves are drawn from one unit, so their sizes must agree."""
        pairs = [(self.gm, "XM1", "XM2"), (self.gm, "XM5", "XM6"), (self.gm, "XC1", "XC2"),
                 (self.gm, "XR1", "XR2"), (self.quad, "XM1", "XM2"), (self.quad, "XM1", "XM3"),
                 (self.quad, "XM1", "XM4"), (self.quad, "XC1", "XC2"), (self.quad, "XR3", "XR4"),
                 (self.quad, "XR1", "XR2"), (self.load, "XR1", "XR2"), (self.load, "XC1", "XC2"),
                 (self.load, "XM2", "XM3"), (self.gm, "XR3", "XR4")]
        for devices, first, second in pairs:
            if devices[first].params != devices[second].params or devices[first].model != devices[second].model:
                raise ValueError(f"{first} and {second} are drawn as a matched pair but differ in size")

    def port(self, name, layer, rect):
        self.canvas.label(layer, name, *rect)

    def vss_drop(self, x, top, bottom):
        """A met3 drop from one ring tie (met1) to another."""
        self.canvas.via(x, top, "m1", "m3")
        self.canvas.vbar("m3", x, bottom, top, 0.5)
        self.canvas.via(x, bottom, "m1", "m3")

    def draw_gm(self):
        c, u = self.canvas, self.units
        tail_unit, clamp_unit, clamp_tail_unit = u["tail"], u["clamp"], u["clamp_tail"]
        top_unit, bottom_unit = u["pair_top"], u["pair_bottom"]
        cap_unit_, bias_unit, term_unit = u["rf_cap"], u["bias_rf"], u["term"]

        # tail and its clamp on the bottom rail
        rail = 0.0
        tail = Placed(c, tail_unit, 0, rail - tail_unit.ring[1] - 0.085)
        tie(c, tail, rail=(tail.box[0], tail.box[2]))
        drop(c, tail, 0, rail)
        height = tail_unit.stripes[0][3] - tail_unit.stripes[0][1]
        jog = tail.box[2] + GAP / 2
        tail_strap = strap_mos(c, tail, ("VSS", "TAIL"), {"TAIL": height / 4}, reach=(0, jog - tail.stripes()[-1][2]))
        (tail_gate_x, tail_gate_y), = gate_mos(c, tail, "left")
        top_tie = tie(c, tail, side="top")

        clamp_tail = Placed(c, clamp_tail_unit, jog + GAP / 2 - clamp_tail_unit.box[0],
                            rail - clamp_tail_unit.ring[1] - 0.085)
        tie(c, clamp_tail, rail=(clamp_tail.box[0], clamp_tail.box[2]))
        drop(c, clamp_tail, 0, rail)
        strap = strap_mos(c, clamp_tail, ("VSS", "TAIL"), {"TAIL": 0.0}, reach=(GAP, 0))["TAIL"]
        c.hbar("m2", strap[1] + STRAP / 2, jog - 0.2, strap[0] + 0.01, STRAP)
        c.vbar("m2", jog, strap[1], tail_strap["TAIL"][3], STRAP)
        (clamp_gate_x, clamp_gate_y), = gate_mos(c, clamp_tail, "right")

        # channel between tail and pair
        y_pd = tail.box[3] + 0.6
        y_vrf = y_pd + TRACK

        # pair in common centroid, XM1 with its gate contacts on top, XM2 below
        row0 = y_vrf + 1.0 - top_unit.box[1]
        row1 = row0 + top_unit.height + 0.6
        left, right = -(0.3 + top_unit.box[2]), 0.3 - top_unit.box[0]
        units = [(Placed(c, top_unit, left, row0), 1), (Placed(c, bottom_unit, right, row0), 2),
                 (Placed(c, bottom_unit, left, row1), 2), (Placed(c, top_unit, right, row1), 1)]
        pair_height = top_unit.stripes[0][3] - top_unit.stripes[0][1]
        offsets = {1: 0.3 * pair_height, 2: 0.1 * pair_height, "TAIL": -0.2 * pair_height}
        drain_x = {1: -(0.3 + top_unit.width + GAP), 2: 0.3 + top_unit.width + GAP}
        gate_xs = {1: drain_x[1] - GAP, 2: drain_x[2] + GAP}
        drains = {1: [], 2: []}
        gates = {1: [], 2: []}
        tails = []
        for placed, side in units:
            net = f"D{side}"
            straps = strap_mos(c, placed, ("TAIL", net), {net: offsets[side], "TAIL": offsets["TAIL"]})
            strap = straps[net]
            y = (strap[1] + strap[3]) / 2
            c.hbar("m2", y, min(strap[0], drain_x[side] - 0.25), max(strap[2], drain_x[side] + 0.25), STRAP)
            c.via(drain_x[side], y, "m2", "m3")
            drains[side].append(y)
            tails.append(straps["TAIL"])
            (x, y), = gate_mos(c, placed, "left" if side == 1 else "right")
            c.via(x, y, "m1", "m2")
            c.hbar("m2", y, min(x, gate_xs[side]), max(x, gate_xs[side]), STRAP)
            c.via(gate_xs[side], y, "m2", "m3")
            gates[side].append(y)
        for row in (0, 2):
            first, second = tails[row], tails[row + 1]
            c.hbar("m2", (first[1] + first[3]) / 2, min(first[0], second[0]), max(first[2], second[2]), STRAP)
            c.via(0, (first[1] + first[3]) / 2, "m2", "m3")
        tail_y = (tail_strap["TAIL"][1] + tail_strap["TAIL"][3]) / 2
        c.via(0, tail_y, "m2", "m3")
        c.vbar("m3", 0, tail_y, (tails[2][1] + tails[2][3]) / 2, 0.5)

        # bias resistors, drain clamps and gate capacitors, mirrored
        middle = (row0 + row1) / 2
        track_pd = []
        caps = {}
        self.gm_nets = {}
        for side in (1, 2):
            sign = -1 if side == 1 else 1
            flip = side == 2
            bias_x = gate_xs[side] + sign * (GAP + bias_unit.width / 2)
            bias = Placed(c, bias_unit, bias_x, middle - (bias_unit.box[1] + bias_unit.box[3]) / 2, flip)
            bottom, top = res_pads(bias)
            c.via(bias_x, centre(top)[1], "m1", "m3")
            c.hbar("m3", centre(top)[1], min(bias_x, gate_xs[side]), max(bias_x, gate_xs[side]), 0.5)
            gates[side].append(centre(top)[1])
            c.via(bias_x, centre(bottom)[1], "m1", "m2")
            c.vbar("m2", bias_x, y_vrf, centre(bottom)[1], 0.4)
            ring_tie = tie(c, bias)
            self.vss_drop(bias_x - sign * 0.7, ring_tie, top_tie)

            clamp_x = bias.box[0] - GAP - clamp_unit.box[2] if side == 1 else bias.box[2] + GAP + clamp_unit.box[2]
            clamp = Placed(c, clamp_unit, clamp_x, middle, flip)
            clamp_tie = tie(c, clamp)
            drop(c, clamp, 0, clamp_tie)
            strap = strap_mos(c, clamp, ("VSS", f"D{side}"), {f"D{side}": 0.0})[f"D{side}"]
            y = (strap[1] + strap[3]) / 2
            c.hbar("m2", y, min(strap[0], drain_x[side]), max(strap[2], drain_x[side]), STRAP)
            c.via(drain_x[side], y, "m2", "m3")
            drains[side].append(y)
            self.vss_drop(clamp_x, clamp_tie, top_tie)
            (x, y), = gate_mos(c, clamp, "left" if side == 1 else "right")
            pd_x = clamp.box[0 if side == 1 else 2] + sign * GAP
            c.via(x, y, "m1", "m2")
            c.hbar("m2", y, min(x, pd_x), max(x, pd_x), STRAP)
            c.via(pd_x, y, "m2", "m3")
            c.via(pd_x, y_pd, "m2", "m3")
            c.vbar("m3", pd_x, y_pd, y, 0.5)
            track_pd.append(pd_x)

            c.vbar("m3", drain_x[side], min(drains[side]) - 0.25, max(drains[side]) + 0.25, 0.5)
            self.gm_nets[f"D{side}"] = (drain_x[side], max(drains[side]))

            # gate capacitor, top plate on the gate and its contact strip outside toward the pin
            inner = max(abs(pd_x) + 3.0, clamp_tail.box[2] + 3.0)
            cap_x = sign * (inner - cap_unit_.box[0])
            cap = Placed(c, cap_unit_ if side == 1 else u["term_cap"], cap_x, rail - 0.5 - cap_unit_.box[1], side == 1)
            gate_y = gates[side][2] + 0.8
            plate_x = reach_plate(c, cap, gate_y, -sign)
            c.hbar("m2", gate_y, min(plate_x, gate_xs[side]), max(plate_x, gate_xs[side]), STRAP)
            c.via(gate_xs[side], gate_y, "m2", "m3")
            c.vbar("m3", gate_xs[side], min(gates[side]) - 0.25, max(gates[side] + [gate_y]) + 0.25, 0.5)
            caps[side] = cap
            self.gm_caps = cap.box[3]

        # pd and vrf tracks
        c.hbar("m2", y_vrf, -abs(gate_xs[1]) - GAP - bias_unit.width / 2 - 0.2,
               abs(gate_xs[1]) + GAP + bias_unit.width / 2 + 0.2, 0.4)
        c.via(clamp_gate_x, clamp_gate_y, "m1", "m2")
        c.vbar("m2", clamp_gate_x, clamp_gate_y, y_pd, 0.4)
        c.hbar("m2", y_pd, min(track_pd) - 0.25, max(max(track_pd), clamp_gate_x) + 0.25, 0.4)
        self.gm_nets["PD"] = (min(track_pd), y_pd)

        # rf pin and the 50 ohm termination (three resistors in a row), drawn alike on the two sides
        strip = caps[2].at(caps[2].unit.strip)
        edge = caps[2].box[2] + 3.0
        y_tab = None
        for unit in (term_unit, term_unit, u["term_fine"]):
            term = Placed(c, unit, edge + unit.box[2], rail - unit.ring[1] - 0.085, True)
            bottom, top = res_pads(term)
            y_pad = centre(top)[1]
            y_tab = y_pad if y_tab is None else y_tab
            c.via(term.x, y_pad, "m1", "m4")
            if abs(y_pad - y_tab) > GRID:
                c.vbar("m4", term.x, min(y_tab, y_pad) - 0.5, max(y_tab, y_pad) + 0.5, 1.0)
            ring_tie = tie(c, term, rail=(term.box[0], term.box[2]))
            c.rect("m1", bottom[0], ring_tie, bottom[2], bottom[1] + 0.01)
            edge = term.box[2] + GAP
        c.rect("m4", strip[0], y_tab - 1.0, term.x + 0.5, y_tab + 1.0)
        half = term.box[2] + 0.5
        rf_strip = caps[1].at(caps[1].unit.strip)
        tab = c.rect("m4", -term.x - 0.5, y_tab - 1.0, rf_strip[2], y_tab + 1.0)
        self.port("RF", "m4", (tab[0], tab[1], tab[0] + 1.0, tab[3]))

        # rails and bias pins
        vss = c.hbar("m2", rail, -half, half, 0.5)
        self.port("VSS", "m2", (-half, vss[1], -half + 1.0, vss[3]))
        line = c.hbar("m1", tail_gate_y, tail.box[0] - 1.0, tail_gate_x, 0.23)
        self.port("VBT", "m1", (line[0], line[1], line[0] + 0.5, line[3]))
        self.half = half
        self.gm_nets["VRF"] = (0, y_vrf)
        self.gm_top = row1 + top_unit.box[3]

    def draw_quad(self, bottom):
        c, u = self.canvas, self.units
        switch, bias_unit, gate_unit, cap_unit_ = u["switch"], u["bias_lo"], u["gate_res"], u["lo_cap"]
        height = switch.stripes[0][3] - switch.stripes[0][1]
        pad_top = centre(switch.top_pads[0])[1]
        pad_bottom = centre(switch.bottom_pads[0])[1]
        bias_bottom, bias_top = (centre(r)[1] for r in bias_unit.pads)
        gate_bottom, gate_top = (centre(r)[1] for r in gate_unit.pads)

        # quad row height from the lowest part, the lo bias resistor under the gate line
        y_row = bottom + (bias_top - bias_bottom) + (bias_bottom - bias_unit.box[1])
        y_gp, y_gn = y_row + pad_top, y_row + pad_bottom
        # each if node has a strap near the gp line and one near the gn line, so that both lo phases see it alike
        upper = {"IFIN": 0.375 * height, "IFIP": 0.225 * height, "D1": 0.075 * height, "D2": -0.075 * height}
        lower = {"IFIP": -0.225 * height, "IFIN": -0.375 * height}

        # switches interdigitated, mirrored about the axis
        order = [("IFIP", "GP", "D1"), ("IFIN", "GN", "D1"), ("IFIP", "GN", "D2"), ("IFIN", "GP", "D2")]
        order = order + order[::-1]
        pitch = switch.width + 0.4
        reach = switch.stripes[0][0] - switch.box[0] + 0.2
        straps = {}
        for index, (drain, gate, source) in enumerate(order):
            flip = index >= 4
            placed = Placed(c, switch, (index - 3.5) * pitch, y_row, flip)
            for rows in (upper, lower):
                made = strap_mos(c, placed, (drain, source), rows, reach=(reach, reach))
                for net, rect in made.items():
                    key = (net, rect[1])
                    old = straps.get(key, rect)
                    straps[key] = (min(old[0], rect[0]), rect[1], max(old[2], rect[2]), rect[3])
            # spines face the neighbours so that each gate sees one IFIP and one IFIN drain across a gap
            inner = index % 2 == 0 if index < 4 else (7 - index) % 2 == 1
            top, low = gate_mos(c, placed, "right" if inner else "left")
            c.via(*(top if gate == "GP" else low), "m1", "m2")
            tie(c, placed)
        row_left, row_right = -4 * pitch, 4 * pitch
        y_of = {}
        for (net, _), rect in straps.items():
            y_of.setdefault(net, []).append((rect[1] + rect[3]) / 2)

        # lo side resistors, coupling capacitors and lo pins, mirrored
        self.quad_nets = {}
        for side, lo in ((1, "LOP"), (2, "LON")):
            sign = -1 if side == 1 else 1
            flip = side == 2
            y_gate = y_gp if side == 1 else y_gn
            bias_x = sign * (abs(row_left) + GAP + bias_unit.width / 2)
            bias = Placed(c, bias_unit, bias_x, y_row - bias_top, flip)
            gate_x = bias_x + sign * (bias_unit.width / 2 + GAP + gate_unit.width / 2)
            gate_res = Placed(c, gate_unit, gate_x, y_row - gate_bottom, flip)
            y_vlo = y_row - bias_top + bias_bottom
            c.via(bias_x, y_row, "m1", "m2")
            c.via(bias_x, y_vlo, "m1", "m2")
            c.via(gate_x, y_row, "m1", "m2")
            far = -sign * (abs(row_right) + 0.3)
            c.hbar("m2", y_gate, min(bias_x, far), max(bias_x, far), STRAP)
            c.vbar("m2", bias_x, min(y_gate, y_row), max(y_gate, y_row), STRAP)
            c.hbar("m2", y_row, min(bias_x, gate_x), max(bias_x, gate_x), STRAP)
            y_cp = y_row - gate_bottom + gate_top
            # lo capacitor, top plate toward the gate resistor and its contact strip outside on the lo line
            cap_x = gate_res.box[0 if side == 1 else 2] + sign * (2.5 - cap_unit_.box[0])
            cap_y = max(y_cp + 2.0 - cap_unit_.box[3], self.gm_caps + 2.0 - cap_unit_.box[1])
            cap = Placed(c, cap_unit_, cap_x, cap_y, side == 1)
            cap_top = cap.box[3]
            c.via(gate_x, y_cp, "m1", "m2")
            plate_x = reach_plate(c, cap, y_cp, -sign)
            c.hbar("m2", y_cp, min(gate_x, plate_x), max(gate_x, plate_x), STRAP)
            self.quad_nets[lo] = cap.at(cap_unit_.strip)
            self.quad_nets["VLO"] = y_vlo
        c.hbar("m2", y_vlo, -abs(bias_x), abs(bias_x), STRAP)
        self.quad_nets["straps"] = y_of
        self.quad_nets["row"] = (row_left, row_right, y_gp, y_gn)
        self.quad_top = max(cap_top, y_cp + gate_unit.box[3] - gate_top)

    def draw_load(self, bottom):
        c, u = self.canvas, self.units
        self.load_bottom = bottom
        header_unit, res_unit_, cap_unit_, pull_unit = u["header"], u["load_res"], u["load_cap"], u["pulldown"]
        height = header_unit.stripes[0][3] - header_unit.stripes[0][1]
        res_bottom, res_top = (centre(r)[1] for r in res_unit_.pads)

        # header between the loads, its drains (TOP) on the upper strap
        y_top = bottom + res_top - res_unit_.box[1]
        y_header = y_top - 0.25 * height
        y_if = y_top - res_top + res_bottom
        res_x = header_unit.box[2] + 2.0 + res_unit_.width / 2
        header = Placed(c, header_unit, 0, y_header)
        straps = strap_mos(c, header, ("VDD", "TOP"), {"TOP": 0.25 * height, "VDD": -0.25 * height}, reach=(0, 0.65))
        c.hbar("m2", y_top, -res_x, res_x, STRAP)
        _, low_point = gate_mos(c, header, "left")
        ring = tie(c, header, side="top")
        vdd_x = header.stripes()[-1][2] + 0.45
        c.via(vdd_x, ring, "m1", "m3")
        c.via(vdd_x, y_header - 0.25 * height, "m2", "m3")
        c.vbar("m3", vdd_x, ring, y_header - 0.25 * height, 0.5)
        vdd = straps["VDD"]
        self.port("VDD", "m2", (vdd[2] - 0.5, vdd[1], vdd[2], vdd[3]))
        y_pd = low_point[1]
        c.via(*low_point, "m1", "m2")

        self.load_nets = {"if_x": res_x, "y_if": y_if}
        for side in (1, 2):
            sign = -1 if side == 1 else 1
            flip = side == 1
            Placed(c, res_unit_, sign * res_x, y_top - res_top, side == 2)
            c.via(sign * res_x, y_top, "m1", "m2")
            c.via(sign * res_x, y_if, "m1", "m4")

            # pull-down outside the load, its gate on the pd line
            pull_x = sign * (res_x + res_unit_.width / 2 + GAP + pull_unit.box[2])
            pull = Placed(c, pull_unit, pull_x, y_if, side == 2)
            net = f"IFI{'P' if side == 1 else 'N'}"
            strap = strap_mos(c, pull, ("VSS", net), {net: 0.0})[net]
            c.hbar("m2", y_if, min(strap[0], sign * res_x), max(strap[2], sign * res_x), STRAP)
            pull_tie = tie(c, pull)
            drop(c, pull, 0, pull_tie)
            (gate_x, gate_y), = gate_mos(c, pull, "left" if side == 1 else "right")
            c.via(gate_x, gate_y, "m1", "m2")
            c.vbar("m2", gate_x, gate_y, y_pd, STRAP)
            c.hbar("m2", y_pd, min(gate_x, low_point[0]), max(gate_x, low_point[0]), STRAP)

            # load capacitor, its contact strip outside so that it screens the plate from the lo line
            inner = pull.box[0 if side == 1 else 2] + sign * 2.5
            cap = Placed(c, cap_unit_, inner + sign * cap_unit_.box[2], bottom - cap_unit_.box[1], flip)
            plate = cap.at(cap_unit_.plate)
            plate_x = plate[2] - 1.0 if side == 1 else plate[0] + 1.0
            c.hbar("m4", y_if, min(sign * res_x, plate_x), max(sign * res_x, plate_x), 1.0)
            c.via(pull_x, pull_tie, "m1", "m2")
            self.load_nets[f"vss{side}"] = (pull_x, pull_tie)
            self.load_nets[f"cap{side}"] = cap
        self.load_nets["PD"] = (low_point[0], y_pd)
        self.load_top = max(header.box[3], bottom + cap_unit_.height, y_top + res_unit_.box[3] - res_top)

    def draw_trim(self, bottom):
        c, u = self.canvas, self.units
        lo_unit, if_unit = u["trim_lo"], u["trim_if"]
        bits = (3, 2, 1, 0)
        segments = {bit: u[f"segment{bit}"] for bit in bits}
        bypasses = {bit: u[f"bypass{bit}"] for bit in bits}
        string = ["MID", "N1", "N2", "N3", "VSS"]

        # one column: switches, two riser tracks, then the segment units stacked from MID up to VSS
        bypass_width = max(unit.width for unit in bypasses.values())
        unit_width = max(unit.width for unit in segments.values())
        pad_half = min(min(-unit.pads[0][0], unit.pads[0][2]) for unit in segments.values())
        x_switch = 0.5 + bypass_width / 2
        tracks = (0.5 + bypass_width + 0.8, 0.5 + bypass_width + 1.8)
        x_res = tracks[1] + 1.4 + unit_width / 2
        width = max(x_res + unit_width / 2 + 1.0, x_res + lo_unit.width / 2 + 1.0)
        riser = {node: tracks[index % 2] for index, node in enumerate(string)}

        def place_x(column, local):
            return (column - 2) * width + local if column < 2 else (column - 1) * width - local

        # cross and straight pairs interleaved, mirrored about the axis
        columns = [("LOP", "IFIN", "GC"), ("LOP", "IFIP", "GS"), ("LON", "IFIN", "GS"), ("LON", "IFIP", "GC")]
        left, right = -2 * width, 2 * width

        # if busses under the if capacitors
        bus = {"IFIN": bottom + 0.5, "IFIP": bottom + 1.7}
        for net, y in bus.items():
            c.hbar("m2", y, left, right, 0.5)
            self.port(net, "m2", (left, y - 0.25, left + 0.5, y + 0.25))
        if_y = bus["IFIP"] + 2.0 - if_unit.capm[1]
        lo_y = if_y + if_unit.box[3] + 1.2 - lo_unit.box[1]
        y_mid = lo_y + lo_unit.box[3] + MIM_CLEARANCE
        y_lo = y_mid + 1.1
        y_jog = y_lo + 1.3
        for index, (lo, net, _) in enumerate(columns):
            flip = index >= 2
            x = place_x(index, x_res)
            offset = (if_unit.plate[0] + if_unit.plate[2]) / 2
            cap_if = Placed(c, if_unit, x + offset if flip else x - offset, if_y, flip)
            offset = (lo_unit.plate[0] + lo_unit.plate[2]) / 2
            cap_lo = Placed(c, lo_unit, x + offset if flip else x - offset, lo_y, flip)

            # bottom plates down to the if bus and up to the lo line
            low = cap_if.at(if_unit.bottom)
            c.vbar("m3", x, bus[net], low[1] + 0.5, 0.5)
            c.via(x, bus[net], "m2", "m3")
            strip = cap_lo.at(lo_unit.strip)
            c.vbar("m4", centre(strip)[0], strip[3] - 0.5, y_lo, 0.5)

            # MID joins the two top plates on narrow met4 and drops to met3 above the lo capacitor,
            # to keep its own capacitance small
            upper, lower = cap_lo.at(lo_unit.plate), cap_if.at(if_unit.plate)
            c.vbar("m4", x, lower[3] - 0.5, upper[1] + 0.5, 0.5)
            c.vbar("m4", x, upper[3] - 0.5, y_mid, 0.5)
            c.via(x, y_mid, "m3", "m4")
            c.vbar("m3", x, y_mid, y_jog, 0.5)
            mid_x = place_x(index, riser["MID"])
            c.hbar("m3", y_jog, min(x, mid_x) - 0.25, max(x, mid_x) + 0.25, 0.5)
        for first, last in ((left, -1.0), (1.0, right)):
            c.hbar("m4", y_lo, first, last, 1.0)
        self.trim_nets = {"y_lo": y_lo, "left": left, "right": right, "bus": bus,
                          "tabs": [place_x(index, x_res) for index in range(4)]}

        # the string, bottom up: (bit, unit, node below, node above)
        stack = []
        for bit in bits:
            near, far = string[3 - bit], string[4 - bit]
            series, parallel = self.bank_counts[bit]
            for branch in range(parallel):
                ends = (near, far) if branch % 2 == 0 else (far, near)
                for step in range(series):
                    below = ends[0] if step == 0 else f"{bit}.{branch}.{step}"
                    above = ends[1] if step == series - 1 else f"{bit}.{branch}.{step + 1}"
                    stack.append((bit, segments[bit], below, above))

        # units, joined where the nodes meet, and every node occurrence taken to its riser
        y = y_jog + 1.2
        spans = {bit: [] for bit in bits}
        taps = {node: [] for node in string}
        joins = {node: [] for node in string}
        pads = []
        for bit, unit, below, above in stack:
            placed = [Placed(c, unit, place_x(index, x_res), y - unit.box[1], index >= 2) for index in range(4)]
            low, high = res_pads(placed[0])
            pads.append((low, high, below, above, unit.pads))
            spans[bit].append((y, y + unit.height))
            y += unit.height + 0.5
        for index, (low, high, below, above, own) in enumerate(pads):
            if index + 1 < len(pads) and above == pads[index + 1][2]:
                following, other = pads[index + 1][0], pads[index + 1][4]
                span = (min(own[1][0], other[0][0]), max(own[1][2], other[0][2]))
                for column in range(4):
                    x0, x1 = sorted((place_x(column, x_res + span[0]), place_x(column, x_res + span[1])))
                    c.rect("m1", x0, high[3] - 0.5, x1, following[1] + 0.5)
                if above in joins:
                    joins[above].append((high[3] + following[1]) / 2)
            elif above in joins:
                joins[above].append(centre(high)[1])
            if (index == 0 or pads[index - 1][3] != below) and below in joins:
                joins[below].append(centre(low)[1])
        top = y

        # switches beside their segments, pushed up where a larger one needs the room
        floor = y_jog + 1.2
        lines = {}
        for bit in bits:
            unit = bypasses[bit]
            stripe = unit.stripes[0][3] - unit.stripes[0][1]
            centre_y = (spans[bit][0][0] + spans[bit][-1][1]) / 2
            y_switch = max(centre_y, floor - unit.box[1])
            floor = y_switch + unit.box[3] + 0.6
            near, far = string[3 - bit], string[4 - bit]
            taps[near].append(y_switch - 0.25 * stripe)
            taps[far].append(y_switch + 0.25 * stripe)
            for index, (_, _, group) in enumerate(columns):
                flip = index >= 2
                switch = Placed(c, unit, place_x(index, x_switch), y_switch, flip)
                straps = strap_mos(c, switch, (far, near), {near: -0.25 * stripe, far: 0.25 * stripe})
                for node in (near, far):
                    strap = straps[node]
                    x = place_x(index, riser[node])
                    c.hbar("m2", (strap[1] + strap[3]) / 2, min(strap[0], x) - 0.2, max(strap[2], x) + 0.2, STRAP)
                    c.via(x, (strap[1] + strap[3]) / 2, "m2", "m3")
                top_point, low_point = gate_mos(c, switch, "right" if flip else "left")
                point = top_point if group == "GC" else low_point
                c.via(*point, "m1", "m4")
                lines[f"{group}{bit}"] = point[1]
        top = max(top, floor)
        for name, y_line in lines.items():
            line = c.hbar("m4", y_line, left, right, 0.4)
            self.port(name, "m4", (line[0], line[1], line[0] + 0.5, line[3]))

        # risers; nodes that share a track must not overlap
        y_vss = top + 0.5
        straps = {node: list(taps[node]) for node in string}
        taps["MID"].append(y_jog)
        taps["VSS"].append(y_vss)
        reach = {node: taps[node] + joins[node] for node in string}
        for track in tracks:
            used = sorted((min(reach[node]), max(reach[node]), node) for node in string if riser[node] == track)
            for (_, end, first), (start, _, second) in zip(used, used[1:]):
                if start < end + 1.0:
                    raise ValueError(f"bank risers of {first} and {second} overlap")
        for column in range(4):
            edge = place_x(column, x_res - pad_half + 0.5)
            for node in string:
                x = place_x(column, riser[node])
                c.vbar("m3", x, min(reach[node]) - 0.25, max(reach[node]) + 0.25, 0.5)
                for y_join in joins[node]:
                    c.hbar("m1", y_join, min(x, edge), max(x, edge), 0.5)
                    crowded = [y for y in straps[node] if abs(y - y_join) < 0.6]
                    if crowded:
                        # a second via2 this close to the strap's would break via2 and met2 spacing,
                        # so the join meets the switch strap on met2
                        c.via(x, y_join, "m1", "m2")
                        c.vbar("m2", x, min(y_join, crowded[0]), max(y_join, crowded[0]), STRAP)
                    else:
                        c.via(x, y_join, "m1", "m3")
        c.hbar("m1", y_vss, left, right, 0.5)
        for column in range(4):
            c.via(place_x(column, riser["VSS"]), y_vss, "m1", "m3")
        self.trim_nets["vss"] = y_vss
        self.trim_top = y_vss + 0.5

    def draw(self):
        c = self.canvas
        self.draw_gm()
        self.draw_quad(self.gm_top + 2.0)
        self.draw_load(self.quad_top + 4.0)
        self.draw_trim(self.load_top + 2.0)

        # pair drains up to the quad sources
        straps = self.quad_nets["straps"]
        for side in (1, 2):
            x, y = self.gm_nets[f"D{side}"]
            strap_y, = straps[f"D{side}"]
            c.vbar("m3", x, y, strap_y, 0.5)
            c.via(x, strap_y, "m2", "m3")

        # if nodes from the quad through the loads to the trim busses
        row_left, row_right, y_gp, y_gn = self.quad_nets["row"]
        if_x = self.load_nets["if_x"]
        # they leave the quad inside its row, so the gate jogs at both ends see the two if nodes alike
        y_turn = y_gp + 1.2
        for sign, net in ((-1, "IFIP"), (1, "IFIN")):
            inside = sign * (abs(row_right) - 0.6)
            for y in straps[net]:
                c.via(inside, y, "m2", "m3")
            c.vbar("m3", inside, y_gn - 0.6, y_turn, 0.5)
            x = sign * if_x
            c.hbar("m3", y_turn, min(x, inside) - 0.25, max(x, inside) + 0.25, 0.5)
            bus = self.trim_nets["bus"][net]
            landing = clear_of(x, self.trim_nets["tabs"], 1.6)
            y_jog = min(self.trim_nets["bus"].values()) - 1.2
            c.vbar("m3", x, y_turn, y_jog, 0.5)
            c.hbar("m3", y_jog, min(x, landing) - 0.25, max(x, landing) + 0.25, 0.5)
            c.vbar("m3", landing, y_jog, bus, 0.5)
            c.via(landing, bus, "m2", "m3")

        # power-down from the pair clamps to the header and pull-downs
        x, y = self.gm_nets["PD"]
        if abs(abs(x) - if_x) < 1.2:
            raise ValueError("the power-down riser runs into the IFIP riser; the floorplan needs a jog here")
        self.port("PD", "m2", (x - 0.25, y - 0.2, x + 0.25, y + 0.2))
        pd_x, pd_y = self.load_nets["PD"]
        c.vbar("m3", x, y, pd_y, 0.5)
        c.via(x, pd_y, "m2", "m3")
        c.hbar("m2", pd_y, x, pd_x, STRAP)

        x, y = self.gm_nets["VRF"]
        self.port("VRF", "m2", (x - 0.25, y - 0.2, x + 0.25, y + 0.2))
        y = self.quad_nets["VLO"]
        self.port("VLO", "m2", (-0.25, y - 0.2, 0.25, y + 0.2))

        # lo pins, their busses over the trim capacitors and down the sides to the quad capacitors
        lo_x = max(abs(self.quad_nets["LOP"][0]), abs(self.load_nets["cap1"].box[0]), abs(self.trim_nets["left"])) + LO_CLEARANCE
        y_lo = self.trim_nets["y_lo"]
        for sign, net in ((-1, "LOP"), (1, "LON")):
            strip = self.quad_nets[net]
            y_strip = (strip[1] + strip[3]) / 2
            c.hbar("m4", y_lo, min(sign * lo_x, sign * 2.0), max(sign * lo_x, sign * 2.0), 1.0)
            c.vbar("m4", sign * lo_x, y_strip, y_lo, 1.0)
            inner = centre(strip)[0]
            c.hbar("m4", y_strip, min(sign * lo_x, inner), max(sign * lo_x, inner), 1.0)
            edge = sign * lo_x
            self.port(net, "m4", (edge - 0.5, y_lo - 0.5, edge + 0.5, y_lo + 0.5))

        # VSS up both sides, outside the lo lines
        vss_x = max(self.half - 0.3, lo_x + 2.0)
        top = self.trim_nets["vss"]

        # a VSS screen between the quad's lo capacitors and the load capacitors; without it the
        # facing plates couple LOP to IFIP (and LON to IFIN) about 0.4 fF more than to the other if node
        y_shield = (self.quad_top + self.load_bottom) / 2
        c.hbar("m4", y_shield, -(lo_x - 1.5), lo_x - 1.5, 0.8)
        for sign in (-1, 1):
            x = sign * vss_x
            c.vbar("m3", x, -0.25, top + 0.25, 0.5)
            c.via(x, 0.0, "m2", "m3")
            c.hbar("m2", 0.0, min(x, sign * self.half), max(x, sign * self.half), 0.5)
            c.via(sign * (lo_x - 2.0), y_shield, "m3", "m4")
            c.hbar("m3", y_shield, min(x, sign * (lo_x - 2.0)), max(x, sign * (lo_x - 2.0)), 0.5)
            pull_x, pull_y = self.load_nets[f"vss{1 if sign < 0 else 2}"]
            c.hbar("m2", pull_y, min(pull_x, x), max(pull_x, x), STRAP)
            c.via(x, pull_y, "m2", "m3")
            cap = self.load_nets[f"cap{1 if sign < 0 else 2}"]
            metal = cap.at(cap.unit.bottom)
            y = (metal[1] + metal[3]) / 2
            inner = metal[0] + 0.5 if sign < 0 else metal[2] - 0.5
            c.hbar("m3", y, min(x, inner), max(x, inner), 2.0)
            c.hbar("m1", top, min(x, self.trim_nets["left" if sign < 0 else "right"]),
                   max(x, self.trim_nets["left" if sign < 0 else "right"]), 0.5)
            c.via(x, top, "m1", "m3")

        # outline
        (x0, y0), (x1, y1) = c.cell.bounding_box()
        c.rect("boundary", x0, y0, x1, y1)

    def write(self, path):
        library = gdstk.Library("fm_core")
        library.add(self.canvas.cell, *self.canvas.cell.dependencies(True))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


def main():
    core = Core()
    core.draw()
    core.write(OUTPUT)
    (x0, y0), (x1, y1) = core.canvas.cell.bounding_box()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
