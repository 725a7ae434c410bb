#!/usr/bin/env python3
import sys
from collections import Counter
from pathlib import Path

from heads import GDS, MODEL, drawn_units, find_resistors, head_resistance
from sizes import parse_number

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build" / "extracted" / "fm_core.spice"
TARGET = ROOT / "build" / "extracted" / "fm_core_heads.spice"


def head_values(resistors):
    """Series resistance of both heads for each drawn body size."""
    return {key: sum(head_resistance(head, key[0]) for head in found[0].heads)
            for key, found in drawn_units(resistors).items()}


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
JUNCTIONS = ("ad", "as", "pd", "ps")


def merge_fingers(lines):
    """Parallel fingers of one transistor as one device with nf, each junction summed on its own net.

    Magic gives every drawn finger its own device, which costs ngspice a model evaluation each;
    merged, a device draws one mismatch sample over its whole area, as the fingers' sum does.
    """
    out, groups, order = [], {}, []
    for line in lines:
        words = line.split()
        model = next((word for word in words if word in MOS), None)
        if model is None or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        drain, gate, source, body = words[1:5]
        params = {}
        for word in words[words.index(model) + 1:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise ValueError(f"garbled parameter {word!r} in {line!r}")
            params[key.lower()] = parse_number(value)
        if any(name not in params for name in ("w", "l", *JUNCTIONS)):
            raise ValueError(f"transistor without w, l and junctions: {line!r}")
        key = (model, gate, body, frozenset((drain, source)), round(params["l"], 4))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "w": 0.0, "nf": 0,
                           "area": Counter(), "perimeter": Counter()}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += params["w"]
        group["nf"] += int(params.get("nf", 1))
        group["area"][drain] += params["ad"]
        group["area"][source] += params["as"]
        group["perimeter"][drain] += params["pd"]
        group["perimeter"][source] += params["ps"]
    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, body, _, length = item
        group = groups[item]
        drain, source = group["drain"], group["source"]
        if drain == source:
            raise ValueError(f"{group['name']} has its drain on its source")
        merged.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={group['w']:.6g} l={length:g} "
                      f"nf={group['nf']} ad={group['area'][drain]:.6g} as={group['area'][source]:.6g} "
                      f"pd={group['perimeter'][drain]:.6g} ps={group['perimeter'][source]:.6g}")
    return merged


def annotate(text, values, drawn):
    """The netlist with r= on every res_generic_po; the extraction must hold exactly the drawn ones."""
    out, found = [], Counter()
    for line in joined(text):
        words = line.split()
        if len(words) < 2 or not words[0].upper().startswith("X") or MODEL not in words:
            out.append(line)
            continue
        params = {}
        for word in words[words.index(MODEL) + 1:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise ValueError(f"garbled parameter {word!r} in {line!r}")
            params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise ValueError(f"res_generic_po without w and l: {line!r}")
        key = (round(parse_number(params["w"]), 3), round(parse_number(params["l"]), 3))
        if key not in values:
            raise ValueError(f"{words[0]} has w={key[0]} l={key[1]}, which the layout does not draw")
        found[key] += 1
        kept = [word for word in words if not word.lower().startswith("r=")]
        out.append(" ".join(kept + [f"r={values[key]:.4g}"]))
    if found != drawn:
        raise ValueError(f"the extraction holds res_generic_po {dict(found)}, the layout {dict(drawn)}")
    return "\n".join(merge_fingers(out)) + "\n"


def main():
    resistors = find_resistors(GDS)
    drawn = Counter((resistor.w, resistor.l) for resistor in resistors)
    values = head_values(resistors)
    if not SOURCE.exists():
        raise FileNotFoundError(f"no {SOURCE}; run 'signoff extract signoff/core.toml' first")
    text = annotate(SOURCE.read_text(), values, drawn)
    lines = text.splitlines()
    lines.insert(1, "* every res_generic_po carries its drawn heads (poly to the licon row, licon and mcon) in r")
    lines.insert(2, "* parallel fingers of a transistor are merged into one device with nf")
    TARGET.write_text("\n".join(lines) + "\n")
    for (w, l), value in sorted(values.items()):
        print(f"res_generic_po w={w:g} l={l:g}: {drawn[(w, l)]} drawn, r={value:.4g}")
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
