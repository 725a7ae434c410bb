import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cputime


def test_a_bench_folder_is_charged_to_its_bench():
    root = "/x/main"
    assert cputime.bench_of("/x/main/build/signoff/fatmixer/spec/isolation/tt_sample_3", root) == \
        "fatmixer/spec/isolation"
    assert cputime.bench_of("/x/main/build/signoff/fatmixer/faults/low_vlo/spec/model", root) == \
        "fatmixer/faults/low_vlo"


def test_the_rest_of_a_signoff_folder_and_of_the_tree():
    root = "/x/main"
    assert cputime.bench_of("/x/main/build/signoff/core/cells/fm_core", root) == "core/other"
    assert cputime.bench_of("/x/main/build/signoff/core", root) == "core/other"
    assert cputime.bench_of("/x/main", root) == "rest of the run"
    assert cputime.bench_of("/x/main/build/extracted", root) == "rest of the run"


def test_own_times_of_this_process():
    start, cpu = cputime.own_times(os.getpid())
    assert start > 0 and cpu >= 0


def test_a_process_that_is_gone_has_no_times():
    assert cputime.own_times(2 ** 22 + 12345) is None


def test_a_folder_outside_the_root_is_not_watched(tmp_path):
    assert cputime.folder_of(os.getpid(), str(tmp_path / "elsewhere")) is None


def test_the_watch_does_not_watch_itself(tmp_path, monkeypatch):
    # started in the watched folder, the watch counts no process of its own
    monkeypatch.chdir(tmp_path)
    totals = cputime.watch(str(tmp_path), period=0.0, idle_limit=3, samples=50)
    assert totals == {}
