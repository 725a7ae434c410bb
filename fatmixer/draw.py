"""A mismatch sample's draw, read device by device at an operating point of its own deck.

The kit draws a threshold (delvto) for every transistor and a value for every resistor and
capacitor. A draw is read from ngspice's expanded listing (the names) and from the devices'
parameters printed after an operating point (the values), and carried into another deck by
alter, for the devices whose values differ from that deck's.
"""

import math
import re

# the parameter that holds each kind of device's draw
PARAMETER = {"m": "delvto", "r": "resistance", "c": "capacitance"}

# a capacitor's capacitance reads c times m, and alter writes c, so m is read as well
MULTIPLIER = "m"

LISTED = re.compile(r"^\s*\d+\s*:\s*([mrc]\.\S+)\s", re.I)
PRINTED = re.compile(r"^@([mrc]\.\S+)\[(\w+)\]\s*=\s*(\S+)$", re.I)


class DrawError(ValueError):
    pass


def listed_devices(listing, scope="xdut."):
    """Transistors, resistors and capacitors of an expanded listing ('listing e') whose names lie within scope."""
    names = []
    seen = set()
    for line in listing.splitlines():
        match = LISTED.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name.split(".", 1)[1].startswith(scope) and name not in seen:
            seen.add(name)
            names.append(name)
    if not names:
        raise DrawError(f"the listing names no transistor, resistor or capacitor within {scope!r}")
    return names


def kind(name):
    letter = name[:1].lower()
    if letter not in PARAMETER:
        raise DrawError(f"{name} is not a transistor, resistor or capacitor")
    return letter


def print_commands(names):
    """The ngspice commands that print every device's draw, and the multiplier of every capacitor."""
    commands = ["set numdgt=15"]
    for name in names:
        commands.append(f"print @{name}[{PARAMETER[kind(name)]}]")
        if kind(name) == "c":
            commands.append(f"print @{name}[{MULTIPLIER}]")
    return commands


def read_values(text, names):
    """Every device's draw from the printed lines, as {name: value}, capacitors as c without m.

    A device that was not printed, printed twice with different values, or printed as something
    other than a finite number stops the read.
    """
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, parameter, number = match.group(1).lower(), match.group(2).lower(), match.group(3)
        try:
            value = float(number)
        except ValueError:
            raise DrawError(f"cannot read {number!r} as the {parameter} of {name}") from None
        if not math.isfinite(value):
            raise DrawError(f"the {parameter} of {name} is not a finite number: {number}")
        key = (name, parameter)
        if key in printed and printed[key] != value:
            raise DrawError(f"the {parameter} of {name} was printed twice with different values")
        printed[key] = value
    values = {}
    missing = []
    for name in names:
        parameter = PARAMETER[kind(name)]
        if (name, parameter) not in printed:
            missing.append(f"{name}[{parameter}]")
            continue
        value = printed[name, parameter]
        if kind(name) == "c":
            if (name, MULTIPLIER) not in printed:
                missing.append(f"{name}[{MULTIPLIER}]")
                continue
            multiplier = printed[name, MULTIPLIER]
            if multiplier <= 0:
                raise DrawError(f"{name} has a multiplier of {multiplier}")
            value /= multiplier
        values[name] = value
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise DrawError(f"{len(missing)} device value(s) missing from the printed draw: {shown}")
    return values


def differences(sample, nominal, relative=1e-9):
    """The devices whose draw differs from the mismatch-free deck's, as {name: (nominal, sample)}.

    Both draws must name the same devices. Thresholds differ where they are apart by more than
    1e-12 V, resistors and capacitors where they are apart by more than relative of their value.
    """
    if set(sample) != set(nominal):
        only = sorted(set(sample) ^ set(nominal))
        raise DrawError(f"the two draws do not name the same devices, for example {only[0]}")
    changed = {}
    for name, value in sample.items():
        reference = nominal[name]
        if kind(name) == "m":
            moved = abs(value - reference) > 1e-12
        else:
            moved = abs(value - reference) > relative * abs(reference)
        if moved:
            changed[name] = (reference, value)
    return changed


def alter_command(name, value):
    """The alter line that sets a device's draw (a capacitor's value without its m)."""
    return f"alter @{name} {PARAMETER[kind(name)]}={value:.15g}"


def renamed(name, scope_from, scope_to):
    """A device's name with its instance path moved, for a deck that places the block elsewhere."""
    letter, path = name.split(".", 1)
    if not path.startswith(scope_from):
        raise DrawError(f"{name} does not lie within {scope_from!r}")
    return f"{letter}.{scope_to}{path[len(scope_from):]}"
