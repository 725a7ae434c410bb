import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from sizes import bank_units, kit_devices, mos_unit, parse_number, parse_subckt, res_unit  # noqa: E402

TRIM = """* trim
.subckt fm_trim LO IF G3 G2 G1 G0 VSS
XC1 LO MID sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XR3 MID N1 sky130_fd_pr__res_generic_po w=22.5 l=6.4 r=19.62
XR2 N1 N2 sky130_fd_pr__res_generic_po w=22.5
+ l=3.2
XR1 N2 N3 sky130_fd_pr__res_generic_po w=22.5 l=1.6
XR0 N3 VSS sky130_fd_pr__res_generic_po w=45 l=1.6
XM0 N3 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=27.6 l=0.15 nf=8 ad=4 as=5
* wire estimates
CW1 MID VSS 2f
.ends fm_trim
"""


def test_numbers_with_suffixes():
    assert parse_number("0.15") == pytest.approx(0.15)
    assert parse_number("8f") == pytest.approx(8e-15)
    assert parse_number("2meg") == pytest.approx(2e6)
    assert parse_number("1.5u") == pytest.approx(1.5e-6)


@pytest.mark.parametrize("text", ["", "w", "1.2.3", "f8"])
def test_garbled_number_raises(text):
    with pytest.raises(ValueError):
        parse_number(text)


def test_known_lines_give_their_sizes():
    devices = parse_subckt(TRIM, "fm_trim")
    assert devices["XR3"].nodes == ["MID", "N1"]
    assert devices["XR3"].model == "sky130_fd_pr__res_generic_po"
    assert (devices["XR3"].size("w"), devices["XR3"].size("l")) == (22.5, 6.4)
    assert devices["XR2"].size("l") == 3.2
    assert devices["XM0"].size("nf") == 8
    assert devices["XM0"].size("w") == pytest.approx(27.6)
    assert devices["XM0"].nodes == ["N3", "G0", "VSS", "VSS"]


def test_wire_estimates_are_left_out():
    devices = kit_devices(parse_subckt(TRIM, "fm_trim"))
    assert "CW1" not in devices
    assert "XC1" in devices


def test_missing_size_raises():
    devices = parse_subckt(TRIM, "fm_trim")
    with pytest.raises(KeyError):
        devices["XC1"].size("area")


@pytest.mark.parametrize("text, name", [
    (TRIM, "fm_quad"),
    (TRIM.replace(".ends fm_trim", ""), "fm_trim"),
    (TRIM.replace("l=1.6\n", "l=\n", 1), "fm_trim"),
    (TRIM.replace("w=45 l=1.6", "w=4x5 l=1.6"), "fm_trim"),
    (TRIM.replace("XR0 N3 VSS sky130_fd_pr__res_generic_po", "XR0"), "fm_trim"),
])
def test_garbled_or_missing_cell_raises(text, name):
    with pytest.raises(ValueError):
        parse_subckt(text, name)


def test_bank_splits_into_common_units():
    segments = {bit: parse_subckt(TRIM, "fm_trim")[f"XR{bit}"] for bit in range(4)}
    counts, cells = bank_units(segments)
    assert counts == {3: (4, 1), 2: (2, 1), 1: (1, 1), 0: (1, 2)}
    assert set(cells.values()) == {(22.5, 1.6)}


def test_bank_that_is_no_multiple_keeps_its_own_sizes():
    text = TRIM.replace("w=22.5 l=6.4", "w=22.5 l=5.5")
    segments = {bit: parse_subckt(text, "fm_trim")[f"XR{bit}"] for bit in range(4)}
    counts, cells = bank_units(segments)
    assert counts[3] == (1, 1)
    assert cells[3] == (22.5, 5.5)
    assert counts[0] == (1, 2)


def test_transistor_split_into_units():
    pair = parse_subckt(".subckt fm_gm D1 G1 TAIL VSS\n"
                        "XM1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8 w=64 l=0.4 nf=8\n.ends\n", "fm_gm")["XM1"]
    name, model, params = mos_unit(pair, 2, "top")
    assert model == "sky130_fd_pr__nfet_01v8"
    assert (params["w"], params["l"], params["nf"]) == (8.0, 0.4, 4)
    assert (params["topc"], params["botc"]) == (1, 0)
    assert name == "nfet_01v8_w8_l0p4_nf4_top"
    with pytest.raises(ValueError):
        mos_unit(pair, 3)


def test_high_po_needs_a_kit_width():
    good, bad = parse_subckt(".subckt x A B VSS\n"
                             "XR1 A B VSS sky130_fd_pr__res_high_po w=1.41 l=4\n"
                             "XR2 A B VSS sky130_fd_pr__res_high_po w=1 l=4\n.ends\n", "x").values()
    assert res_unit(good)[1] == "sky130_fd_pr__res_high_po_1p41"
    with pytest.raises(ValueError):
        res_unit(bad)


# contact heads

from annotate import annotate, merge_fingers  # noqa: E402
from heads import Head, Resistor, body_resistance, find_resistors, head_resistance, schematic_resistance  # noqa: E402
from heads import unit_resistance  # noqa: E402


def test_known_head_gives_known_resistance():
    head = Head(66, 62, 0.08)
    expected = 48.2 * 0.08 / (22.5 - 0.056) + 145.0 / 66 + 9.3 / 62
    assert head_resistance(head, 22.5) == pytest.approx(expected)
    assert head_resistance(head, 22.5) == pytest.approx(2.5188, abs=1e-4)
    assert body_resistance(22.5, 1.6) == pytest.approx(3.4361, abs=1e-4)
    unit = Resistor(0, 0, 22.5, 1.6, (head, head))
    assert unit_resistance(unit) == pytest.approx(3.4361 + 2 * 2.5188, abs=1e-3)


def test_schematic_value_is_body_and_r():
    devices = parse_subckt(TRIM, "fm_trim")
    assert schematic_resistance(devices["XR3"]) == pytest.approx(48.2 * 6.4 / 22.444 + 19.62)
    assert schematic_resistance(devices["XR1"]) == pytest.approx(48.2 * 1.6 / 22.444)


@pytest.mark.parametrize("head", [Head(0, 62, 0.08), Head(66, 0, 0.08), Head(66.5, 62, 0.08),
                                  Head(66, 62, -0.1), Head(66, 62, float("nan"))])
def test_open_or_garbled_head_raises(head):
    with pytest.raises(ValueError):
        head_resistance(head, 22.5)


@pytest.mark.parametrize("w, l", [(0.05, 1.0), (1.0, -1.0), (float("nan"), 1.0)])
def test_impossible_body_raises(w, l):
    with pytest.raises(ValueError):
        body_resistance(w, l)


def test_missing_size_of_a_resistor_raises():
    device = parse_subckt(".subckt x A B\nXR1 A B sky130_fd_pr__res_generic_po w=1\n.ends\n", "x")["XR1"]
    with pytest.raises(KeyError):
        schematic_resistance(device)


def drawn_resistor(tmp_path, licons=(3, 3), mcons=(2, 2), name="fm_core"):
    """A 1 um wide, 2 um long poly resistor with its licon rows 0.08 um past the body."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, -0.5), (1, 2.5), layer=66, datatype=20))
    cell.add(gdstk.rectangle((0, 0), (1, 2), layer=66, datatype=13))
    for bottom, count, mcon in ((2.08, licons[0], mcons[0]), (-0.25, licons[1], mcons[1])):
        cell.add(gdstk.rectangle((0, bottom), (1, bottom + 0.17), layer=67, datatype=20))
        for index in range(count):
            x = 0.08 + 0.3 * index
            cell.add(gdstk.rectangle((x, bottom), (x + 0.17, bottom + 0.17), layer=66, datatype=44))
        for index in range(mcon):
            x = 0.1 + 0.4 * index
            cell.add(gdstk.rectangle((x, bottom), (x + 0.17, bottom + 0.17), layer=67, datatype=44))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "drawn.gds"
    library.write_gds(str(path))
    return path


def test_drawn_heads_are_counted(tmp_path):
    resistor, = find_resistors(drawn_resistor(tmp_path, mcons=(2, 1)))
    assert (resistor.w, resistor.l) == (1.0, 2.0)
    assert resistor.heads == (Head(3, 2, 0.08), Head(3, 1, 0.08))


def test_head_without_licon_raises(tmp_path):
    with pytest.raises(ValueError):
        find_resistors(drawn_resistor(tmp_path, licons=(3, 0)))


def test_missing_layout_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        find_resistors(tmp_path / "none.gds")
    with pytest.raises(ValueError):
        find_resistors(drawn_resistor(tmp_path, name="other"))


EXTRACTED = """* fm_core, extracted by Magic
.subckt fm_core A B VSS
X0 A n1 sky130_fd_pr__res_generic_po w=22.5 l=1.6
X1 n1 B sky130_fd_pr__res_generic_po w=22.5
+ l=1.6
X2 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 A VSS 1e-15
.ends fm_core
"""


def test_extraction_gets_the_drawn_heads():
    text = annotate(EXTRACTED, {(22.5, 1.6): 5.0381}, Counter({(22.5, 1.6): 2}))
    lines = text.splitlines()
    assert lines[2] == "X0 A n1 sky130_fd_pr__res_generic_po w=22.5 l=1.6 r=5.038"
    assert lines[3] == "X1 n1 B sky130_fd_pr__res_generic_po w=22.5 l=1.6 r=5.038"
    assert "nfet_01v8 w=1 l=0.15 nf=1" in lines[4] and "r=" not in lines[4]
    assert lines[5] == "C0 A VSS 1e-15"


@pytest.mark.parametrize("text, values, drawn", [
    (EXTRACTED, {(22.5, 3.2): 5.0}, Counter({(22.5, 3.2): 2})),
    (EXTRACTED, {(22.5, 1.6): 5.0}, Counter({(22.5, 1.6): 3})),
    (EXTRACTED.replace("w=22.5 l=1.6", "w=22.5 l="), {(22.5, 1.6): 5.0}, Counter({(22.5, 1.6): 2})),
    (EXTRACTED.replace("w=22.5\n", "\n"), {(22.5, 1.6): 5.0}, Counter({(22.5, 1.6): 2})),
])
def test_extraction_that_disagrees_with_the_layout_raises(text, values, drawn):
    with pytest.raises(ValueError):
        annotate(text, values, drawn)


def test_parallel_fingers_merge_with_junctions_on_their_own_nets():
    fingers = [
        "X5 d2 gn IFIP VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15",
        "C1 d2 VSS 1e-15",
        "X7 IFIP gn d2 VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=5 w=4 l=0.15",
        "X8 IFIN gn d2 VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.7 ps=5 w=4 l=0.15",
    ]
    merged = merge_fingers(fingers)
    assert merged[0] == ("X5 d2 gn IFIP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 "
                         "ad=1.36 as=1.74 pd=9.33 ps=11.62")
    assert merged[1] == "C1 d2 VSS 1e-15"
    assert merged[2].startswith("X8 IFIN gn d2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1")
    assert len(merged) == 3


def test_fingers_of_another_length_stay_apart():
    fingers = [
        "X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15",
        "X2 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5",
    ]
    assert [line.split()[0] for line in merge_fingers(fingers)] == ["X1", "X2"]


@pytest.mark.parametrize("line", [
    "X1 a g b VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15",
    "X1 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w= l=0.15",
])
def test_finger_without_its_sizes_raises(line):
    with pytest.raises(ValueError):
        merge_fingers([line])
