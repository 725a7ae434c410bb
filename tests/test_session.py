import cmath
import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fatmixer import feedthrough, spice, trim

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
STOP = 12e-9
SEED = 2

needs_kit = pytest.mark.skipif(shutil.which("ngspice") is None or not MODELS.is_dir(),
                               reason="ngspice or the kit's combined models are missing")


def sample_header(seed):
    """tt, 1.8 V and 27 C with mismatch sample seed, as the plain decks are headed."""
    continuous = MODELS / "continuous"
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    for path in ("corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
                 "rescap/res_typical__cap_typical__lin.spice"):
        lines.append(f".include {MODELS / path}")
    lines += [f".option seed={seed} reltol=1e-4", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def netlist():
    cells = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    names = ["fm_bias", "fm_core", "fm_buffer", "fm_ctrl"]
    return f".include {cells}\n" + "".join(f".include {ROOT / 'circuits' / name}.spice\n" for name in names)


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    folder = tmp_path_factory.mktemp("session")
    (folder / "header.spice").write_text(sample_header(SEED))
    (folder / "netlist.spice").write_text(netlist())
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("\n".join(spice.KIT_MODE) + "\nset num_threads=1\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "netlist.spice"), SPICE_USERINIT_DIR=str(init))
    return folder, environment


def run_script(folder, environment, lines):
    """Python lines in a process of their own, because libngspice holds one session a process."""
    head = ["import pathlib, sys", f"sys.path[:0] = [{str(ROOT)!r}, {str(ROOT / 'benches')!r}]",
            "from fatmixer import feedthrough, spice"]
    return subprocess.run([sys.executable, "-c", "\n".join(head + lines)], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)


@needs_kit
def test_session_and_plain_deck_give_the_same_mismatch_sample(sample):
    folder, environment = sample

    run = folder / "through_session"
    run.mkdir()
    done = run_script(run, environment, [
        "bench = feedthrough.Bench(pathlib.Path('.'))",
        f"settings = feedthrough.dataclasses.replace(feedthrough.TESTBENCH, stop={STOP!r})",
        "print(repr(bench.measure(0, 1.8, 27.0, settings)))",
    ])
    assert done.returncode == 0, done.stderr
    through_session = complex(done.stdout.strip().splitlines()[-1])

    run = folder / "plain"
    run.mkdir()
    environment = dict(environment, SIGNOFF_DIR=str(run))
    settings = feedthrough.dataclasses.replace(feedthrough.TESTBENCH, stop=STOP)
    saved = dict(feedthrough.os.environ)
    feedthrough.os.environ.update(environment)
    try:
        deck_text = feedthrough.write_deck(run, settings).read_text().replace(".end\n", "")
    finally:
        feedthrough.os.environ.clear()
        feedthrough.os.environ.update(saved)
    record = run / "record.txt"
    control = ["set num_threads=1"] + feedthrough.measure_commands(0, 1.8, 27.0, record, settings, settings)
    deck = run / "plain.sp"
    deck.write_text(deck_text + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "Compatibility modes selected: hs a" in done.stdout + done.stderr
    time, columns = trim.read_record(record)
    plain = trim.feedthrough(time, columns[0], columns[1], feedthrough.F_LO, feedthrough.PERIODS)

    assert trim.iso_db(through_session) == pytest.approx(trim.iso_db(plain), abs=0.01)
    angle = math.degrees(cmath.phase(through_session / plain))
    assert abs(angle) < 0.1


@needs_kit
def test_session_refuses_a_deck_read_without_the_kit_mode(sample):
    folder, environment = sample
    run = folder / "no_mode"
    run.mkdir()
    environment = {key: value for key, value in environment.items() if key != "SPICE_USERINIT_DIR"}
    done = run_script(run, environment, [
        "spice.KIT_MODE = ()",
        "try:",
        "    feedthrough.Bench(pathlib.Path('.'))",
        "except spice.SpiceError as error:",
        "    print('refused:', error)",
    ])
    assert done.returncode == 0, done.stderr
    assert "refused:" in done.stdout and "compatibility mode" in done.stdout


def test_start_lines_hold_the_kit_mode_without_signoff():
    assert spice.start_lines({}) == ["set ngbehavior=hsa", "set ng_nomodcheck"]


def test_start_lines_add_the_exported_spiceinit_once(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n* note\nset numdgt=10\n")
    lines = spice.start_lines({"SPICE_USERINIT_DIR": str(tmp_path)})
    assert lines == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=10"]


def test_start_lines_fail_when_the_exported_spiceinit_is_missing(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.start_lines({"SPICE_USERINIT_DIR": str(tmp_path / "absent")})
