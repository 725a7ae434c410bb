#!/usr/bin/env python3
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from sizes import bank_units, parse_subckt

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "fm_core.gds"
CIRCUITS = ROOT / "circuits"
MODEL = "sky130_fd_pr__res_generic_po"

# typical values of the kit's combined models, which every bench simulates: sw_rp1, sw_rcp1 (licon
# on poly) and sw_rcl1 (mcon) in $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice,
# and the electrical narrowing (poly_dw) in models_resistors.spice of the same folder. Magic's
# extraction rules (sky130A.tech) take 152 ohm for a licon on poly instead of 145.
POLY_SHEET = 48.2
POLY_NARROWING = 0.056
LICON = 145.0
MCON = 9.3
TOLERANCE = 0.02

LAYERS = {"marker": (66, 13), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "rpm": (86, 20), "urpm": (79, 20)}
EPSILON = 1e-4


@dataclass(frozen=True)
class Head:
    licons: int
    mcons: int
    gap: float


@dataclass(frozen=True)
class Resistor:
    x: float
    y: float
    w: float
    l: float
    heads: tuple


# arithmetic

def body_resistance(w, l):
    if not (w > POLY_NARROWING and l >= 0):
        raise ValueError(f"no poly body of w={w} l={l}")
    return POLY_SHEET * l / (w - POLY_NARROWING)


def head_resistance(head, w):
    """Poly from the end of the body to the licon row, the licon row, and the mcon above it."""
    for count in (head.licons, head.mcons):
        if not isinstance(count, (int, np.integer)) or count < 1:
            raise ValueError(f"head with {head.licons} licon and {head.mcons} mcon is open")
    if not head.gap >= 0:
        raise ValueError(f"head with a licon row {head.gap} um from the body")
    return body_resistance(w, head.gap) + LICON / head.licons + MCON / head.mcons


def unit_resistance(resistor):
    return body_resistance(resistor.w, resistor.l) + sum(head_resistance(head, resistor.w) for head in resistor.heads)


def schematic_resistance(device):
    return body_resistance(device.size("w"), device.size("l")) + device.size("r", 0.0)


# drawn shapes

def boxes(cell, name):
    layer, datatype = LAYERS[name]
    found = [(*polygon.bounding_box()[0], *polygon.bounding_box()[1])
             for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
    return np.array(found, dtype=float).reshape(-1, 4)


def inside(found, region):
    x0, y0, x1, y1 = region
    return ((found[:, 0] >= x0 - EPSILON) & (found[:, 1] >= y0 - EPSILON)
            & (found[:, 2] <= x1 + EPSILON) & (found[:, 3] <= y1 + EPSILON))


def containing(found, region):
    x0, y0, x1, y1 = region
    return ((found[:, 0] <= x0 + EPSILON) & (found[:, 1] <= y0 + EPSILON)
            & (found[:, 2] >= x1 - EPSILON) & (found[:, 3] >= y1 - EPSILON))


def overlapping(found, region):
    x0, y0, x1, y1 = region
    return (found[:, 0] < x1) & (found[:, 2] > x0) & (found[:, 1] < y1) & (found[:, 3] > y0)


def centres(found):
    return [tuple(point) for point in (found[:, :2] + found[:, 2:]) / 2]


def measure_head(region, edge, axis, outward, shapes):
    """Count the licon on one head, and the mcon on the li that those licon land on."""
    licons = shapes["licon"][inside(shapes["licon"], region)]
    if not len(licons):
        raise ValueError(f"no licon on the head at {region}")
    gap = licons[:, axis].min() - edge if outward > 0 else edge - licons[:, axis + 2].max()

    near = [polygon for polygon, hit in zip(shapes["li_polygons"], overlapping(shapes["li"], region)) if hit]
    pads = [pad for pad in gdstk.boolean(near, [], "or") if any(gdstk.inside(centres(licons), [pad]))]
    if not pads:
        raise ValueError(f"the licon on the head at {region} have no li above them")
    corners = np.array([pad.bounding_box() for pad in pads])
    reach = (corners[:, 0, 0].min(), corners[:, 0, 1].min(), corners[:, 1, 0].max(), corners[:, 1, 1].max())
    mcons = shapes["mcon"][overlapping(shapes["mcon"], reach)]
    count = sum(gdstk.inside(centres(mcons), pads)) if len(mcons) else 0
    return Head(int(len(licons)), int(count), round(float(gap), 4))


def find_resistors(path, name="fm_core"):
    """Every res_generic_po in the cell: poly under the resistor marker, with no high-sheet implant."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no {path}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        raise ValueError(f"{path} holds no cell {name}")
    cell = cells[name]
    shapes = {key: boxes(cell, key) for key in LAYERS}
    layer, datatype = LAYERS["li"]
    shapes["li_polygons"] = cell.get_polygons(layer=layer, datatype=datatype)
    implants = np.vstack([shapes["rpm"], shapes["urpm"]])

    resistors = []
    for marker in shapes["marker"]:
        if overlapping(implants, marker).any():
            continue
        hosts = shapes["poly"][containing(shapes["poly"], marker)]
        if len(hosts) != 1:
            raise ValueError(f"resistor body at {marker[:2]} lies in {len(hosts)} poly shapes")
        host = hosts[0]
        vertical = host[1] < marker[1] - EPSILON and host[3] > marker[3] + EPSILON
        horizontal = host[0] < marker[0] - EPSILON and host[2] > marker[2] + EPSILON
        if vertical == horizontal:
            raise ValueError(f"resistor body at {marker[:2]} has no poly head at each end")
        if vertical:
            w, l = marker[2] - marker[0], marker[3] - marker[1]
            ends = [((host[0], marker[3], host[2], host[3]), marker[3], 1, 1),
                    ((host[0], host[1], host[2], marker[1]), marker[1], 1, -1)]
        else:
            w, l = marker[3] - marker[1], marker[2] - marker[0]
            ends = [((marker[2], host[1], host[2], host[3]), marker[2], 0, 1),
                    ((host[0], host[1], marker[0], host[3]), marker[0], 0, -1)]
        heads = tuple(measure_head(region, edge, axis, outward, shapes) for region, edge, axis, outward in ends)
        x, y = (marker[0] + marker[2]) / 2, (marker[1] + marker[3]) / 2
        resistors.append(Resistor(round(float(x), 3), round(float(y), 3), round(float(w), 3), round(float(l), 3), heads))
    return resistors


def drawn_units(resistors):
    """The drawn resistors grouped by body size; every one of a size must have the same heads."""
    units = {}
    for resistor in resistors:
        key = (resistor.w, resistor.l)
        if key in units and units[key][0].heads != resistor.heads:
            raise ValueError(f"two res_generic_po of w={key[0]} l={key[1]} have different heads, "
                             f"{units[key][0].heads} and {resistor.heads}")
        units.setdefault(key, []).append(resistor)
    return units


# schematic

def schematic_units(circuits=CIRCUITS, top="fm_core"):
    """Each res_generic_po of the core's blocks, with its unit size, its units in series and side by
    side, and how many times its block is placed."""
    placed = Counter(device.model for device in parse_subckt((Path(circuits) / f"{top}.spice").read_text(), top).values())
    rows = []
    for block, count in sorted(placed.items()):
        path = Path(circuits) / f"{block}.spice"
        if not path.exists():
            continue
        devices = {key: device for key, device in parse_subckt(path.read_text(), block).items() if device.model == MODEL}
        if not devices:
            continue
        counts, cells = bank_units(devices)
        for key in sorted(devices):
            rows.append((block, count, devices[key], counts[key], cells[key]))
    return rows


def compare(resistors, rows):
    """One line a schematic device, and whether each is within tolerance."""
    units = drawn_units(resistors)
    needed = Counter()
    for _, count, _, (series, parallel), size in rows:
        needed[size] += count * series * parallel
    drawn = Counter({key: len(found) for key, found in units.items()})
    if needed != drawn:
        raise ValueError(f"the schematic needs res_generic_po units {dict(needed)}, the layout has {dict(drawn)}")

    lines = []
    for block, _, device, (series, parallel), size in rows:
        unit = units[size][0]
        heads = [head_resistance(head, unit.w) for head in unit.heads]
        total = unit_resistance(unit) * series / parallel
        wanted = schematic_resistance(device)
        lines.append({"device": f"{block} {device.name}", "units": f"{series}x{parallel}",
                      "w": device.size("w"), "l": device.size("l"),
                      "licon": "/".join(str(head.licons) for head in unit.heads),
                      "mcon": "/".join(str(head.mcons) for head in unit.heads),
                      "gap": "/".join(f"{head.gap:g}" for head in unit.heads),
                      "head": "/".join(f"{value:.2f}" for value in heads),
                      "body": body_resistance(device.size("w"), device.size("l")),
                      "total": total, "schematic": wanted, "r": device.size("r", 0.0),
                      "drawn_r": total - body_resistance(device.size("w"), device.size("l")),
                      "error": total / wanted - 1})
    return lines


def table(lines):
    header = ("device", "units", "w", "l", "licon", "mcon", "gap um", "head ohm", "body ohm", "total ohm",
              "schematic ohm", "error", "r drawn")
    rows = [header]
    for line in lines:
        rows.append((line["device"], line["units"], f"{line['w']:g}", f"{line['l']:g}", line["licon"], line["mcon"],
                     line["gap"], line["head"], f"{line['body']:.2f}", f"{line['total']:.2f}",
                     f"{line['schematic']:.2f}", f"{100 * line['error']:+.1f} %", f"{line['drawn_r']:.4g}"))
    widths = [max(len(row[index]) for row in rows) for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main():
    lines = compare(find_resistors(GDS), schematic_units())
    print(table(lines))
    failed = [line for line in lines if abs(line["error"]) > TOLERANCE]
    for line in failed:
        print(f"{line['device']}: drawn {line['total']:.2f} ohm, schematic {line['schematic']:.2f} ohm; "
              f"the drawn heads give r={line['drawn_r']:.4g} in place of r={line['r']:g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
