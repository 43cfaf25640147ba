# ===========================================================================
# test_model_run.py    Icarus build and run helpers
# ===========================================================================

import pytest

from fultap import model_run

SOURCE = """\
module helper #(parameter integer SCALE = 1);
    initial $display("answer = %0d", -21 * SCALE);
endmodule

module other;
    initial $display("other ran");
endmodule
"""


def test_build_and_run_known_answer(tmp_path):
    source = tmp_path / "helper.sv"
    source.write_text(SOURCE)
    log = tmp_path / "build.log"
    program = model_run.compile_vvp([source], tmp_path / "out" / "helper.vvp", ["helper.SCALE=2"], top="helper",
                                    log=log)
    assert program.exists() and log.exists()

    done = model_run.run_vvp(program, tmp_path, plusargs=["+unused"], minutes=1)
    assert done.returncode == 0
    assert "answer = -42" in done.stdout
    assert "other ran" not in done.stdout


def test_broken_source_fails_and_keeps_its_log(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial $display(\"x\") endmodule\n")
    log = tmp_path / "broken.log"
    with pytest.raises(model_run.ModelError):
        model_run.compile_vvp([source], tmp_path / "broken.vvp", top="broken", log=log)
    assert "error" in log.read_text().lower()


def test_missing_program_gives_a_failed_run(tmp_path):
    done = model_run.run_vvp(tmp_path / "none.vvp", tmp_path, minutes=1, dump=False)
    assert done.returncode != 0
