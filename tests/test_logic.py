# ===========================================================================
# test_logic.py    Logic bench counts and a run on the clean RTL
# ===========================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from fultap import logic

CASES = Path(__file__).parent / "cases"


def test_counts_from_output():
    text = (CASES / "logic_output.txt").read_text()
    assert logic.count(text, "failures") == 3
    assert logic.count(text, "unknown_outputs") == 12


def test_missing_count_fails():
    text = (CASES / "logic_output.txt").read_text().replace("unknown_outputs = 12\n", "")
    with pytest.raises(logic.LogicError):
        logic.count(text, "unknown_outputs")
    with pytest.raises(logic.LogicError):
        logic.count("", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures =",
                                  "failures = 3 4", "failures = 3\nfailures = 0"])
def test_garbled_count_fails(line):
    with pytest.raises(logic.LogicError):
        logic.count(f"checked 10 release halves\n{line}\n", "failures")


def test_broken_testbench_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb; initial $display(\"failures = 0\") endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run("broken_tb", source, tmp_path)


def test_bench_without_its_count_fails(tmp_path, monkeypatch):
    source = tmp_path / "quiet_tb.sv"
    source.write_text("module quiet_tb;\n    initial $display(\"checked 0 release halves\");\nendmodule\n")
    monkeypatch.setattr(logic, "BENCHES", (("quiet_tb", source, "failures"),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.main()


def test_clean_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "fultap.logic"], cwd=logic.ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "fultap_phase_tb.vvp").exists()
