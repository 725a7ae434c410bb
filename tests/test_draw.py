import json
import os
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fatmixer import draw, feedthrough, terms

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
needs_kit = pytest.mark.skipif(shutil.which("ngspice") is None or not MODELS.is_dir(),
                               reason="ngspice or the kit's combined models are missing")

LISTING = """
  2496 : m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8 xdut.xcore.tail xdut.xcore.xgm_g1 xdut.xcore.d1 0 xdut.xcore.x7:nshort_model l=    4.0e-01     w=    6.4e+01
  3985 : r.xdut.xcore.x74.rsky130_fd_pr__res_generic_po 0 xdut.xcore.xts1_n3 r=    8.748409900258041e+00
  4097 : c.xdut.xcore.x78.c1 xdut.ifip 0 c=    6.589257646138750e-13
  4118 : c.xdut.xbias.xr1.xc0.c0 xdut.xbias.ref 0 c=    3.805071400000000e-16     m=    5.0e-01
  4200 : vdd vdd 0 1.8
  4201 : m.xmeter.m1 a b c d model
"""

PRINTED = """@m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8[delvto] = -5.10057e-04
@r.xdut.xcore.x74.rsky130_fd_pr__res_generic_po[resistance] = 8.748410e+00
@c.xdut.xcore.x78.c1[capacitance] = 6.589258e-13
@c.xdut.xcore.x78.c1[m] = 1.000000e+00
@c.xdut.xbias.xr1.xc0.c0[capacitance] = 1.902536e-16
@c.xdut.xbias.xr1.xc0.c0[m] = 5.000000e-01
"""


def test_listed_devices_keep_the_macro_and_its_order():
    names = draw.listed_devices(LISTING)
    assert names == ["m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8", "r.xdut.xcore.x74.rsky130_fd_pr__res_generic_po",
                     "c.xdut.xcore.x78.c1", "c.xdut.xbias.xr1.xc0.c0"]


def test_a_listing_without_the_macro_fails():
    with pytest.raises(draw.DrawError, match="names no"):
        draw.listed_devices("  1 : vdd vdd 0 1.8\n  2 : m.xmeter.m1 a b c d model\n")


def test_print_commands_ask_the_multiplier_of_capacitors_only():
    commands = draw.print_commands(draw.listed_devices(LISTING))
    assert "print @m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8[delvto]" in commands
    assert "print @c.xdut.xcore.x78.c1[m]" in commands
    assert not any("x74" in command and "[m]" in command for command in commands)


def test_values_are_read_and_a_capacitor_loses_its_multiplier():
    values = draw.read_values(PRINTED, draw.listed_devices(LISTING))
    assert values["m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8"] == -5.10057e-04
    assert values["r.xdut.xcore.x74.rsky130_fd_pr__res_generic_po"] == 8.748410
    assert values["c.xdut.xbias.xr1.xc0.c0"] == pytest.approx(3.805072e-16)


def test_a_device_missing_from_the_printed_draw_fails():
    names = draw.listed_devices(LISTING) + ["m.xdut.xcore.x99.msky130_fd_pr__nfet_01v8"]
    with pytest.raises(draw.DrawError, match="1 device value.*x99"):
        draw.read_values(PRINTED, names)


def test_a_capacitor_without_its_multiplier_fails():
    text = PRINTED.replace("@c.xdut.xcore.x78.c1[m] = 1.000000e+00\n", "")
    with pytest.raises(draw.DrawError, match=r"x78\.c1\[m\]"):
        draw.read_values(text, draw.listed_devices(LISTING))


@pytest.mark.parametrize("number", ["nan", "inf", "1.0e-03x"])
def test_a_garbled_value_fails(number):
    text = PRINTED.replace("-5.10057e-04", number)
    with pytest.raises(draw.DrawError):
        draw.read_values(text, draw.listed_devices(LISTING))


def test_a_device_printed_twice_with_different_values_fails():
    text = PRINTED + "@m.xdut.xcore.x7.msky130_fd_pr__nfet_01v8[delvto] = 1.0e-03\n"
    with pytest.raises(draw.DrawError, match="twice"):
        draw.read_values(text, draw.listed_devices(LISTING))


def test_differences_keep_only_moved_devices():
    nominal = {"m.a": 0.0, "r.b": 100.0, "c.c": 1e-13}
    sample = {"m.a": 1e-3, "r.b": 100.0 * (1 + 1e-12), "c.c": 1.01e-13}
    assert draw.differences(sample, nominal) == {"m.a": (0.0, 1e-3), "c.c": (1e-13, 1.01e-13)}


def test_differences_of_draws_of_other_devices_fail():
    with pytest.raises(draw.DrawError, match="same devices"):
        draw.differences({"m.a": 0.0}, {"m.b": 0.0})


def test_alter_and_rename():
    assert draw.alter_command("r.xdut.xcore.x0.r", 8.5) == "alter @r.xdut.xcore.x0.r resistance=8.5"
    assert draw.renamed("m.xdut.xcore.x7.m", "xdut.xcore.", "xcore.") == "m.xcore.x7.m"
    with pytest.raises(draw.DrawError):
        draw.renamed("m.xdut.xbuf.xm1.m", "xdut.xcore.", "xcore.")


# on the kit: a sample's draw carried into the mismatch-free deck reads back as the sample's

def kit_header(mismatch, seed):
    continuous = MODELS / "continuous"
    lines = [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    for path in ("corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"):
        lines.append(f".include {MODELS / path}")
    lines += [f".option seed={seed} reltol=1e-4", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("draw")
    cells = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    netlist = folder / "netlist.spice"
    netlist.write_text(f".include {cells}\n" + "".join(
        f".include {ROOT / 'circuits' / name}.spice\n" for name in ("fm_bias", "fm_core", "fm_buffer", "fm_ctrl")))
    return folder, netlist


@needs_kit
def test_a_known_draw_reads_back_on_the_kit(kit):
    folder, netlist = kit
    _, nominal = terms.run_draw(folder / "nominal", kit_header(0, 1), netlist)
    _, sample = terms.run_draw(folder / "sample", kit_header(1, 3), netlist)
    moved = draw.differences(sample, nominal)
    assert len(moved) > 100
    alters = [draw.alter_command(name, value) for name, (_, value) in sorted(moved.items())]
    _, carried = terms.run_draw(folder / "carried", kit_header(0, 1), netlist, alters)
    assert set(carried) == set(sample)
    for name, value in sample.items():
        assert carried[name] == pytest.approx(value, rel=1e-12, abs=1e-18), name


@needs_kit
def test_a_draw_job_that_cannot_alter_a_device_fails(kit):
    folder, netlist = kit
    with pytest.raises(terms.TermError):
        terms.run_draw(folder / "missing", kit_header(0, 1), netlist,
                       ["alter @m.xdut.xcore.xnone.msky130_fd_pr__nfet_01v8 delvto=0.01"])


def test_the_draw_job_names_its_deck_and_alters(tmp_path, monkeypatch):
    seen = {}

    def fake_submit(folder, header, netlist, spec):
        seen.update(spec)
        (folder / "draw.json").write_text(json.dumps({"m.a": 0.0}))
        (folder / "listing.txt").write_text("listing")
        return "devices 1"

    monkeypatch.setattr(terms, "submit", fake_submit)
    (tmp_path / "job").mkdir()
    listing, values = terms.run_draw(tmp_path / "job", "* header", "netlist", ["alter @m.a delvto=0.1"])
    assert seen == {"kind": "draw", "alters": ["alter @m.a delvto=0.1"]}
    assert listing == "listing" and values == {"m.a": 0.0}
    assert feedthrough.TRIM_POINT == (1.8, 27.0)
