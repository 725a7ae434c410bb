#!/usr/bin/env python3
"""Turn the gate-level netlist of fm_ctrl into circuits/fm_ctrl.spice."""

import argparse
import os
import re
import sys
import tempfile

REPO = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

TOP = "fm_ctrl"

# subcircuit pins in order
SUBCKT_PINS = ["VDD", "VSS", "PD", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
               "PDB", "PDX", "GC3", "GC2", "GC1", "GC0", "GS3", "GS2", "GS1", "GS0"]

# rtl ports as (direction, width)
RTL_PORTS = {
    "pd": ("input", 1),
    "trim": ("input", 5),
    "pdb": ("output", 1),
    "pdx": ("output", 1),
    "gc": ("output", 4),
    "gs": ("output", 4),
}

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# cell output pins
CELL_OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK", "Z"}


class GenError(Exception):
    pass


def rel(path):
    try:
        r = os.path.relpath(path, REPO)
    except ValueError:
        return path
    return path if r.startswith("..") else r


def read_kit_ports(path):
    """Return {cell name: [port, ...]} from the .subckt lines of a SPICE file."""
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise GenError(f"cannot read kit SPICE library {path}: {exc.strerror}")
    ports = {}
    i = 0
    while i < len(lines):
        line = lines[i]
        if re.match(r"\s*\.subckt\s", line, re.IGNORECASE):
            text = line
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                text += " " + lines[j][1:]
                j += 1
            words = text.split()
            if len(words) < 2:
                raise GenError(f"{path}:{i + 1}: .subckt line without a name")
            name = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            ports[name] = pins
            i = j
        else:
            i += 1
    if not ports:
        raise GenError(f"no .subckt found in kit SPICE library {path}")
    return ports


_TOKEN = re.compile(r"""
    (?P<ws>\s+)
  | (?P<lcomment>//[^\n]*)
  | (?P<bcomment>/\*.*?\*/)
  | (?P<attr>\(\*.*?\*\))
  | (?P<esc>\\\S+)
  | (?P<const>[0-9]*\s*'\s*[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<num>[0-9]+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]:;,.{}=#])
""", re.VERBOSE | re.DOTALL)


def tokenize(text, path):
    toks = []
    pos = 0
    line = 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            snippet = text[pos:pos + 20].split("\n")[0]
            raise GenError(f"{path}:{line}: cannot parse netlist near '{snippet}'")
        kind = m.lastgroup
        val = m.group()
        if kind not in ("ws", "lcomment", "bcomment", "attr"):
            if kind == "esc":
                val = val[1:]
                kind = "id"
            toks.append((kind, val, line))
        line += val.count("\n") if kind in ("ws", "bcomment", "attr") else 0
        pos = m.end()
    return toks


class Parser:
    def __init__(self, toks, path):
        self.toks = toks
        self.i = 0
        self.path = path

    def where(self):
        if self.i < len(self.toks):
            return f"{self.path}:{self.toks[self.i][2]}"
        return f"{self.path}:end of file"

    def peek(self):
        return self.toks[self.i][1] if self.i < len(self.toks) else None

    def peek_kind(self):
        return self.toks[self.i][0] if self.i < len(self.toks) else None

    def take(self, expect=None, kind=None):
        if self.i >= len(self.toks):
            raise GenError(f"{self.where()}: netlist ends early"
                           + (f", expected '{expect}'" if expect else ""))
        k, v, _ = self.toks[self.i]
        if expect is not None and v != expect:
            raise GenError(f"{self.where()}: expected '{expect}', found '{v}'")
        if kind is not None and k != kind:
            raise GenError(f"{self.where()}: expected {kind}, found '{v}'")
        self.i += 1
        return v

    def parse_range(self):
        self.take("[")
        msb = int(self.take(kind="num"))
        self.take(":")
        lsb = int(self.take(kind="num"))
        self.take("]")
        return msb, lsb

    def parse_expr(self):
        """Return (name, index or None) for a net bit."""
        kind = self.peek_kind()
        if kind == "const" or kind == "num":
            raise GenError(f"{self.where()}: constant '{self.peek()}' on a cell pin; "
                           "constants must come from a kit tie cell")
        if self.peek() == "{":
            raise GenError(f"{self.where()}: concatenation on a cell pin is not supported")
        name = self.take(kind="id")
        idx = None
        if self.peek() == "[":
            self.take("[")
            idx = int(self.take(kind="num"))
            if self.peek() == ":":
                raise GenError(f"{self.where()}: part-select on a cell pin is not supported")
            self.take("]")
        return name, idx

    def parse(self):
        modules = []
        while self.i < len(self.toks):
            self.take("module")
            modules.append(self.parse_module())
        if not modules:
            raise GenError(f"{self.path}: no module in netlist")
        return modules

    def parse_module(self):
        mod = {"name": self.take(kind="id"), "ports": [], "decl": {}, "cells": [],
               "assigns": []}
        if self.peek() == "#":
            raise GenError(f"{self.where()}: parameterised module is not expected")
        self.take("(")
        while self.peek() != ")":
            mod["ports"].append(self.take(kind="id"))
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        while True:
            word = self.peek()
            if word is None:
                raise GenError(f"{self.path}: module {mod['name']} has no endmodule")
            if word == "endmodule":
                self.take()
                return mod
            if word in ("input", "output", "inout", "wire"):
                self.parse_decl(mod)
            elif word == "assign":
                self.take()
                lhs = self.parse_expr()
                self.take("=")
                rhs = self.parse_expr()
                self.take(";")
                mod["assigns"].append((lhs, rhs, self.where()))
            elif self.peek_kind() == "id" and word not in ("reg", "always", "initial"):
                self.parse_cell(mod)
            else:
                raise GenError(f"{self.where()}: unexpected '{word}' in a gate-level netlist")

    def parse_decl(self, mod):
        kind = self.take()
        rng = None
        if self.peek() == "[":
            rng = self.parse_range()
        while True:
            name = self.take(kind="id")
            entry = mod["decl"].setdefault(name, {"dir": None, "range": None})
            if kind != "wire":
                entry["dir"] = kind
            if rng is not None:
                if entry["range"] not in (None, rng):
                    raise GenError(f"{self.where()}: {name} declared with two ranges")
                entry["range"] = rng
            if self.peek() == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def parse_cell(self, mod):
        ctype = self.take(kind="id")
        if self.peek() == "#":
            raise GenError(f"{self.where()}: parameters on cell {ctype} are not expected")
        inst = self.take(kind="id")
        where = self.where()
        self.take("(")
        pins = {}
        while self.peek() != ")":
            if self.peek() != ".":
                raise GenError(f"{self.where()}: cell {inst} ({ctype}) must use named pin "
                               "connections")
            self.take(".")
            pin = self.take(kind="id")
            self.take("(")
            net = None
            if self.peek() != ")":
                net = self.parse_expr()
            self.take(")")
            if pin in pins:
                raise GenError(f"{where}: pin {pin} of cell {inst} connected twice")
            pins[pin] = net
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        mod["cells"].append({"type": ctype, "name": inst, "pins": pins, "where": where})


def read_netlist(path):
    try:
        with open(path, encoding="utf-8") as fh:
            text = fh.read()
    except OSError as exc:
        raise GenError(f"cannot read gate-level netlist {path}: {exc.strerror}"
                       " (run scripts/synth_ctrl.tcl first)")
    except UnicodeDecodeError:
        raise GenError(f"gate-level netlist {path} is not text")
    if not text.strip():
        raise GenError(f"gate-level netlist {path} is empty")
    modules = Parser(tokenize(text, path), path).parse()
    names = [m["name"] for m in modules]
    if names != [TOP]:
        raise GenError(f"{path}: expected one flat module {TOP}, found {', '.join(names)}")
    return modules[0]


def port_node(name, idx):
    return name.upper() + ("" if idx is None else str(idx))


def check_ports(mod, path):
    if sorted(mod["ports"]) != sorted(RTL_PORTS):
        raise GenError(f"{path}: ports of {TOP} are {', '.join(mod['ports'])}; "
                       f"expected {', '.join(RTL_PORTS)}")
    for name, (direction, width) in RTL_PORTS.items():
        decl = mod["decl"].get(name)
        if decl is None or decl["dir"] != direction:
            raise GenError(f"{path}: port {name} must be declared {direction}")
        want = None if width == 1 else (width - 1, 0)
        if decl["range"] != want:
            raise GenError(f"{path}: port {name} must be "
                           + ("a scalar" if want is None else f"[{width - 1}:0]"))


def node_namer(mod, path):
    """Return a function mapping (name, index) to a SPICE node name."""
    used = set(SUBCKT_PINS)
    internal = {}

    def node(name, idx, where):
        decl = mod["decl"].get(name)
        if decl is None:
            raise GenError(f"{where}: net {name} is not declared")
        rng = decl["range"]
        if rng is None and idx is not None:
            raise GenError(f"{where}: bit select on scalar net {name}")
        if rng is not None:
            if idx is None:
                if rng[0] != rng[1]:
                    raise GenError(f"{where}: whole vector {name} on a one-bit cell pin")
                idx = rng[0]
            if not min(rng) <= idx <= max(rng):
                raise GenError(f"{where}: {name}[{idx}] is outside [{rng[0]}:{rng[1]}]")
        if name in RTL_PORTS:
            return port_node(name, idx)
        key = (name, idx)
        if key not in internal:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name) + ("" if idx is None else f"_{idx}")
            cand, k = base, 1
            while cand.upper() in used:
                k += 1
                cand = f"{base}_{k}"
            used.add(cand.upper())
            internal[key] = cand
        return internal[key]

    return node


def convert(mod, kit, netlist_path):
    check_ports(mod, netlist_path)
    node = node_namer(mod, netlist_path)

    # assigns as net aliases
    alias = {}

    def find(n):
        while alias.get(n, n) != n:
            n = alias[n]
        return n

    for lhs, rhs, where in mod["assigns"]:
        a, b = find(node(*lhs, where)), find(node(*rhs, where))
        if a == b:
            continue
        if a in SUBCKT_PINS and b in SUBCKT_PINS:
            raise GenError(f"{where}: assign joins pins {a} and {b} directly; "
                           "the netlist needs a buffer cell there")
        if a in SUBCKT_PINS:
            alias[b] = a
        else:
            alias[a] = b

    if not mod["cells"]:
        raise GenError(f"{netlist_path}: netlist has no cells")

    drivers, loads = {}, {}
    xlines = []
    names_seen = set()
    for cell in mod["cells"]:
        ctype, inst, where = cell["type"], cell["name"], cell["where"]
        if ctype not in kit:
            raise GenError(f"{where}: unknown cell {ctype} (instance {inst}): no subcircuit "
                           "of that name in the kit SPICE library")
        kit_pins = kit[ctype]
        extra = [p for p in cell["pins"] if p not in kit_pins]
        if extra:
            raise GenError(f"{where}: cell {inst} ({ctype}) has pins {', '.join(extra)} "
                           f"that the kit subcircuit lacks ({' '.join(kit_pins)})")
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        while xname.upper() in names_seen:
            xname += "_"
        names_seen.add(xname.upper())
        conn = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                if cell["pins"].get(pin) is not None:
                    raise GenError(f"{where}: supply pin {pin} of {inst} is wired in the "
                                   "netlist; supplies are tied by this script")
                conn.append(SUPPLY_PINS[pin])
                continue
            net = cell["pins"].get(pin)
            if net is None:
                if pin in CELL_OUTPUT_PINS:
                    conn.append(f"nc_{xname}_{pin}")
                    continue
                raise GenError(f"{where}: input {pin} of cell {inst} ({ctype}) is unconnected")
            n = find(node(net[0], net[1], where))
            conn.append(n)
            if pin in CELL_OUTPUT_PINS:
                drivers.setdefault(n, []).append(f"{inst}.{pin}")
            else:
                loads.setdefault(n, []).append(f"{inst}.{pin}")
        xlines.append(f"{xname} {' '.join(conn)} {ctype}")

    # connectivity checks
    for n in SUBCKT_PINS[2:]:
        is_input = n == "PD" or n.startswith("TRIM")
        d = drivers.get(n, [])
        if is_input and d:
            raise GenError(f"input {n} is driven by {', '.join(d)}")
        if not is_input and len(d) != 1:
            raise GenError(f"output {n} has {len(d)} drivers"
                           + (f" ({', '.join(d)})" if d else "") + "; expected one")
    for n in set(drivers) | set(loads):
        if n in SUBCKT_PINS:
            continue
        d = drivers.get(n, [])
        if len(d) != 1:
            raise GenError(f"internal net {n} has {len(d)} drivers; expected one")
        if not loads.get(n):
            raise GenError(f"internal net {n} (driven by {d[0]}) has no load")
    return xlines


def render(xlines, args):
    counts = {}
    for line in xlines:
        ctype = line.split()[-1]
        counts[ctype] = counts.get(ctype, 0) + 1
    head = [
        "* fm_ctrl.spice: GENERATED FILE. DO NOT EDIT BY HAND; edit the RTL and regenerate.",
        f"* Generated by scripts/ctrl_to_spice.py from the RTL {rel(args.rtl)},",
        f"* synthesised by scripts/synth_ctrl.tcl to {rel(args.netlist)}.",
        "* Rebuild: TMPDIR=/tmp yosys -c scripts/synth_ctrl.tcl && python3 scripts/ctrl_to_spice.py",
        "* Cells are sky130_fd_sc_hd subcircuits, port order taken from the kit's",
        "* sky130_fd_sc_hd.spice; the deck that uses fm_ctrl includes that library.",
        f"* {len(xlines)} cells: " + ", ".join(f"{v} x {k}" for k, v in sorted(counts.items())),
        "",
        f".subckt {TOP} {' '.join(SUBCKT_PINS)}",
    ]
    return "\n".join(head + xlines + [".ends", ""])


def default_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", default=os.path.join(REPO, "build", "ctrl", "fm_ctrl.v"),
                    help="gate-level Verilog from scripts/synth_ctrl.tcl")
    ap.add_argument("--kit", default=default_kit(),
                    help="kit sky130_fd_sc_hd.spice (default from $PDK_ROOT)")
    ap.add_argument("--rtl", default=os.path.join(REPO, "rtl", "fm_ctrl.sv"),
                    help="RTL source named in the header")
    ap.add_argument("-o", "--output", default=os.path.join(REPO, "circuits", "fm_ctrl.spice"))
    args = ap.parse_args(argv)
    try:
        if not args.kit:
            raise GenError("PDK_ROOT is not set and --kit was not given")
        kit = read_kit_ports(args.kit)
        mod = read_netlist(args.netlist)
        xlines = convert(mod, kit, args.netlist)
        text = render(xlines, args)
        outdir = os.path.dirname(os.path.abspath(args.output))
        os.makedirs(outdir, exist_ok=True)
        # write to a temporary file and rename it, to avoid leaving a partial
        # deck behind if the run is interrupted.
        fd, tmp = tempfile.mkstemp(dir=outdir, prefix=".fm_ctrl.", suffix=".tmp")
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, args.output)
    except GenError as exc:
        print(f"ctrl_to_spice.py: ERROR: {exc}", file=sys.stderr)
        return 1
    except (ValueError, OSError) as exc:
        print(f"ctrl_to_spice.py: ERROR: {exc}", file=sys.stderr)
        return 1
    print(f"ctrl_to_spice.py: wrote {rel(args.output)} ({len(xlines)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
