import pathlib
import shutil
import struct
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import plots

CASES = ROOT / "tests" / "cases" / "plots"


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / pathlib.Path(name).name
    path.write_text(text.replace(old, new))
    return path


def copied_isolation(tmp_path):
    """The hand-written isolation records laid out as a sign-off run's folders."""
    folder = tmp_path / "isolation"
    for record in sorted((CASES / "isolation").glob("*.txt")):
        (folder / record.stem).mkdir(parents=True)
        shutil.copy(record, folder / record.stem / "command.log")
    return folder


# conversion gain

def test_gain_reads_every_point():
    gain = plots.read_gain(CASES / "values.csv")
    assert sorted(gain) == sorted((corner, supply) for corner in plots.CORNERS for supply in plots.SUPPLIES)
    assert gain[("ff", 1.62)][85.0] == pytest.approx(6.68)
    assert gain[("ss", 1.98)] == {-40.0: pytest.approx(11.6), 85.0: pytest.approx(9.4)}


def test_gain_garbled_value_fails(tmp_path):
    path = edited(tmp_path, "values.csv", "ss temp=85 vdd=1.62,8.6", "ss temp=85 vdd=1.62,n/a")
    with pytest.raises(plots.PlotError, match=r"line 9: cannot read 'n/a' as a number"):
        plots.read_gain(path)


def test_gain_garbled_where_fails(tmp_path):
    path = edited(tmp_path, "values.csv", "tt temp=85 vdd=1.98", "tt temp 85 vdd=1.98")
    with pytest.raises(plots.PlotError, match="line 6: cannot read where"):
        plots.read_gain(path)


def test_gain_missing_point_fails(tmp_path):
    path = edited(tmp_path, "values.csv", "cg,ss temp=85 vdd=1.98,9.4,dB,schematic\n", "")
    with pytest.raises(plots.PlotError, match="no cg value at ss vdd=1.98 temp=85"):
        plots.read_gain(path)


def test_gain_without_rows_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,2.69,mW,schematic\n")
    with pytest.raises(plots.PlotError, match="no cg rows"):
        plots.read_gain(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="values file .* not found"):
        plots.read_gain(tmp_path / "values.csv")


# isolation samples

def test_isolation_reads_samples_without_the_mismatch_free_circuit(tmp_path):
    isolation = plots.read_isolation(copied_isolation(tmp_path))
    assert sorted(isolation) == ["ff", "ss", "tt"]
    assert isolation["tt"].zero == [-83.3, -79.8]
    assert len(isolation["tt"].held) == 10
    assert isolation["ff"].held[1] == -78.0
    assert isolation["ss"].bounds == {2.3e-5}


def test_isolation_garbled_line_fails(tmp_path):
    folder = copied_isolation(tmp_path)
    log = folder / "ss_sample_1" / "command.log"
    log.write_text(log.read_text().replace("iso_db = -87.100", "iso_db -87.100"))
    with pytest.raises(plots.PlotError, match=r"ss_sample_1/command.log line 9: cannot read 'iso_db -87.100'"):
        plots.read_isolation(folder)


def test_isolation_sample_that_the_bound_leaves_no_gain_is_read(tmp_path):
    # the isolation testbench prints this line in place of trim_gain_db where its bound takes the whole
    # zero-code value (run AM, ff sample 5)
    folder = copied_isolation(tmp_path)
    log = folder / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace(
        "trim_gain_db = 2.700", "trim gain with the bound: none (the bound takes the whole zero-code value)"))
    isolation = plots.read_isolation(folder)
    assert isolation["tt"].zero == [-83.3, -79.8]
    assert len(isolation["tt"].held) == 10


def test_isolation_other_prose_line_fails(tmp_path):
    folder = copied_isolation(tmp_path)
    log = folder / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("trim_gain_db = 2.700", "trim gain with the bound: 2.70 dB"))
    with pytest.raises(plots.PlotError, match="line 6: cannot read 'trim gain with the bound: 2.70 dB'"):
        plots.read_isolation(folder)


def test_isolation_nan_value_fails(tmp_path):
    folder = copied_isolation(tmp_path)
    log = folder / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("iso_zero_db = -83.300", "iso_zero_db = nan"))
    with pytest.raises(plots.PlotError, match="line 4: cannot read 'iso_zero_db = nan'"):
        plots.read_isolation(folder)


def test_isolation_sample_without_held_values_fails(tmp_path):
    folder = copied_isolation(tmp_path)
    log = folder / "ff_sample_1" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("iso_db")))
    with pytest.raises(plots.PlotError, match="no iso_db line"):
        plots.read_isolation(folder)


def test_isolation_sample_without_log_fails(tmp_path):
    folder = copied_isolation(tmp_path)
    (folder / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(plots.PlotError, match="tt_sample_2/command.log not found"):
        plots.read_isolation(folder)


def test_isolation_without_samples_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no CORNER_sample_N folder at tt, ss, ff"):
        plots.read_isolation(tmp_path)


def test_isolation_missing_corner_fails(tmp_path):
    folder = copied_isolation(tmp_path)
    shutil.rmtree(folder / "ss_sample_1")
    with pytest.raises(plots.PlotError, match="no CORNER_sample_N folder at ss"):
        plots.read_isolation(folder)


# converged trim rows

def test_converged_reads_samples_without_the_mismatch_free_circuit():
    converged = plots.read_converged(CASES / "converged.txt")
    assert converged.zero == [-84.44, -90.46, -93.68]
    assert converged.trimmed == [-107.96, -110.46, -113.56]
    assert len(converged.held) == 15
    assert converged.held[:5] == [-107.96, -95.10, -97.00, -96.50, -99.20]
    assert converged.bound == pytest.approx(1.9e-6)


def test_converged_garbled_sample_fails(tmp_path):
    path = edited(tmp_path, "converged.txt", "held -101.00, -102.00, -100.50, -103.00 dB",
                  "held -101.00, -102.00, n/a, -103.00 dB")
    with pytest.raises(plots.PlotError, match="line 7: cannot read"):
        plots.read_converged(path)


def test_converged_sample_short_of_held_values_fails(tmp_path):
    path = edited(tmp_path, "converged.txt", "held -104.00, -103.20, -105.10, -102.70 dB",
                  "held -104.00, -103.20, -105.10 dB")
    with pytest.raises(plots.PlotError, match="line 8: a sample needs"):
        plots.read_converged(path)


def test_converged_without_its_bound_fails(tmp_path):
    path = edited(tmp_path, "converged.txt", "trim_bound = 1.900e-06\n", "")
    with pytest.raises(plots.PlotError, match="trim_bound"):
        plots.read_converged(path)
    path = edited(tmp_path, "converged.txt", "trim_bound = 1.900e-06", "trim_bound = nan")
    with pytest.raises(plots.PlotError, match="trim_bound"):
        plots.read_converged(path)


def test_converged_without_samples_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("converged: timestep too small\n")
    with pytest.raises(plots.PlotError, match="no sample lines"):
        plots.read_converged(path)


def test_isolation_plot_is_written_and_names_runs_not_folders(tmp_path, capsys, monkeypatch):
    signoff = tmp_path / "signoff"
    shutil.copytree(copied_isolation(tmp_path), signoff / "spec" / "isolation")
    converged = tmp_path / "converged" / "spec" / "converged" / "tt"
    converged.mkdir(parents=True)
    shutil.copy(CASES / "converged.txt", converged / "command.log")
    notes = []
    original = plots.footnote
    monkeypatch.setattr(plots, "footnote", lambda figure, sources: notes.append(sources) or original(figure, sources))
    sources = [("AL", converged / "command.log"), ("AB", signoff / "spec" / "isolation")]
    path = plots.plot_isolation((plots.read_converged(CASES / "converged.txt"),
                                 plots.read_isolation(signoff / "spec" / "isolation")), sources, tmp_path / "plots")
    assert png_size(path) == (640, 400)
    assert notes == [sources]


def test_footnote_names_each_run_once_and_no_folder():
    plt = plots.pyplot()
    figure = plt.figure()
    plots.footnote(figure, [("AL", ROOT / "build" / "converged"), ("AB", pathlib.Path("/tmp/x")), ("AB", "y")])
    text = figure.texts[0].get_text()
    plt.close(figure)
    assert text == "generated by scripts/plots.py from run AL and run AB"


# trim injection

def test_trimpath_table():
    table = plots.read_trimpath(CASES / "trimpath_table.txt")
    assert len(table) == 10
    assert table[15] == (pytest.approx(2.52e-4), pytest.approx(-175.2))
    assert table[-1][1] == pytest.approx(3.5)


def test_trimpath_missing_code_fails(tmp_path):
    path = edited(tmp_path, "trimpath_table.txt", "  -15  2.5200e-04       4.80            nan\n", "")
    with pytest.raises(plots.PlotError, match="no row for code -15"):
        plots.read_trimpath(path)


def test_held_table_is_the_code_table():
    table = plots.read_held(CASES / "held_table.txt")
    assert sorted(table) == list(range(-15, 16))
    assert table[-15] == (pytest.approx(2.52e-4), pytest.approx(11.1))
    assert table[0] == (0.0, 0.0)


def test_held_garbled_row_fails(tmp_path):
    path = edited(tmp_path, "held_table.txt", "    7  1.1760e-04    -170.00", "    7  1.1760e-04")
    with pytest.raises(plots.PlotError, match="line 32: cannot read .* as 3 numbers"):
        plots.read_held(path)


def test_held_nan_injection_fails(tmp_path):
    path = edited(tmp_path, "held_table.txt", "    3  5.0400e-05    -170.00", "    3         nan    -170.00")
    with pytest.raises(plots.PlotError, match="code 3 has no finite, nonzero injection"):
        plots.read_held(path)


def test_held_without_code_table_fails(tmp_path):
    path = edited(tmp_path, "held_table.txt", " code   injection  angle_deg", "held: timestep too small")
    with pytest.raises(plots.PlotError, match="no table headed code injection angle_deg"):
        plots.read_held(path)


def test_cross_pair_angle_is_turned():
    assert plots.folded_angle(1, -176.5) == pytest.approx(3.5)
    assert plots.folded_angle(-1, 3.5) == pytest.approx(3.5)
    assert plots.folded_angle(15, 10.0) == pytest.approx(-170.0)


# wake-up

def write_wakeup(folder, amplitude=0.05, settling=50e-9):
    time = numpy.arange(0, 1.4e-6 + 1e-13, 0.5e-9)
    awake = numpy.clip(time - 100e-9, 0, None)
    envelope = amplitude * (1 - numpy.exp(-awake / settling))
    values = envelope * numpy.sin(2 * numpy.pi * 10e6 * time)
    folder.mkdir(parents=True)
    numpy.savetxt(folder / "wakeup.txt", numpy.column_stack([time, values]), fmt="%.10e")


def test_wakeup_final_amplitude_and_time(tmp_path):
    write_wakeup(tmp_path / "tt")
    record = plots.read_wakeup(tmp_path, corners=("tt",))["tt"]
    assert record.final == pytest.approx(0.05, rel=1e-3)
    assert record.amplitudes[-1] == pytest.approx(0.05, rel=1e-3)
    assert 0.1e-6 < record.wake < 0.25e-6


def test_wakeup_missing_record_fails(tmp_path):
    write_wakeup(tmp_path / "tt")
    with pytest.raises(plots.PlotError, match="ss/wakeup.txt not found"):
        plots.read_wakeup(tmp_path)


def test_wakeup_garbled_record_fails(tmp_path):
    write_wakeup(tmp_path / "tt")
    record = tmp_path / "tt" / "wakeup.txt"
    record.write_text(record.read_text().replace("\n", "\nx 0.1\n", 1))
    with pytest.raises(plots.PlotError, match="wakeup.txt line 2: cannot read 'x' as a number"):
        plots.read_wakeup(tmp_path, corners=("tt",))


# command line

def png_size(path):
    return struct.unpack(">II", path.read_bytes()[16:24])


def test_injection_plot_is_written(tmp_path, capsys):
    for name, bench, log in (("trimpath", "trimpath", "trimpath_table.txt"), ("held", "held", "held_table.txt")):
        folder = tmp_path / name / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "command.log")
    out = tmp_path / "plots"
    status = plots.main(["--trimpath", str(tmp_path / "trimpath"), "--trimpath-run", "C",
                         "--held", str(tmp_path / "held"), "--held-run", "M", "--out", str(out)])
    assert status == 0
    assert png_size(out / "isolation_code.png") == (640, 400)
    assert "isolation_code.png" in capsys.readouterr().out


def test_missing_signoff_folder_fails(tmp_path, capsys):
    status = plots.main(["--signoff", str(tmp_path), "--run", "AB", "--converged", str(tmp_path),
                         "--converged-run", "AL", "--out", str(tmp_path / "plots")])
    assert status == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("options", [
    ["--trimpath", "build/trimpath_tt", "--trimpath-run", "R"],
    ["--signoff", "build/signoff/fatmixer"],
    ["--signoff", "build/signoff/fatmixer", "--run", "AB"],
    ["--signoff", "build/signoff/fatmixer", "--run", "AB", "--converged", "build/converged/trim"],
    [],
])
def test_incomplete_command_line_fails(options):
    with pytest.raises(SystemExit) as stop:
        plots.main(options)
    assert stop.value.code == 2
