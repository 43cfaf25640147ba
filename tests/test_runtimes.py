# ---------------------------------------------------------------------------
# test_runtimes.py    run times from synthetic sign-off run folders
# ---------------------------------------------------------------------------

import os

import pytest

from fultap.runtimes import RuntimeFolderError, benches, main, run_minutes, table


def make_run(folder, start, seconds):
    """A run folder whose netlist is written at start and its last log seconds later."""
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", start + seconds / 2), ("post.log", start + seconds)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))


def test_run_spans_oldest_to_newest_file(tmp_path):
    make_run(tmp_path / "delay" / "tt", 1000.0, 600.0)
    assert run_minutes(tmp_path / "delay" / "tt") == pytest.approx(10.0)


@pytest.mark.parametrize("order", [(("tt", 300.0), ("ss_cold", 900.0)), (("tt", 900.0), ("ss_cold", 300.0))])
def test_sum_and_longest_in_either_order(tmp_path, order):
    for corner, seconds in order:
        make_run(tmp_path / "sfdr" / corner, 5000.0, seconds)
    make_run(tmp_path / "power" / "tt", 0.0, 60.0)
    found = benches(tmp_path)
    assert [entry.name for entry in found] == ["sfdr", "power"]
    sfdr = found[0]
    assert sfdr.runs == 2
    assert sfdr.minutes == pytest.approx(20.0)
    assert sfdr.longest == pytest.approx(15.0)
    assert sfdr.longest_run == [corner for corner, seconds in order if seconds == 900.0][0]
    assert "| all | 3 | 21.0 | 15.0 |" in table(found)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RuntimeFolderError):
        benches(tmp_path / "nothing")


def test_run_folder_with_one_file_fails(tmp_path):
    run = tmp_path / "delay" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("x")
    with pytest.raises(RuntimeFolderError):
        benches(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "delay").mkdir()
    with pytest.raises(RuntimeFolderError):
        benches(tmp_path)


def test_under_reads_every_spec_folder_and_totals(tmp_path, capsys):
    make_run(tmp_path / "fultap" / "spec" / "tap" / "tt", 0.0, 600.0)
    make_run(tmp_path / "fultap" / "faults" / "slip" / "spec" / "model" / "tt", 0.0, 120.0)
    main(["--under", str(tmp_path)])
    printed = capsys.readouterr().out
    assert printed.strip().endswith("all runs: 2, 12.0 core-minutes")
    assert "| tap | 1 | 10.0 |" in printed and "| model | 1 | 2.0 |" in printed


def test_under_without_spec_folders_fails(tmp_path):
    with pytest.raises(SystemExit):
        main(["--under", str(tmp_path)])
