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
    return "\n".join(out) + "\n"


def main():
    resistors = find_resistors(GDS)
    drawn = Counter((resistor.w, resistor.l) for resistor in resistors)
    values = head_values(resistors)
    if not SOURCE.exists():
        raise FileNotFoundError(f"no {SOURCE}; run 'signoff extract signoff/core.toml' first")
    text = annotate(SOURCE.read_text(), values, drawn)
    lines = text.splitlines()
    lines.insert(1, "* every res_generic_po carries its drawn heads (poly to the licon row, licon and mcon) in r")
    TARGET.write_text("\n".join(lines) + "\n")
    for (w, l), value in sorted(values.items()):
        print(f"res_generic_po w={w:g} l={l:g}: {drawn[(w, l)]} drawn, r={value:.4g}")
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
