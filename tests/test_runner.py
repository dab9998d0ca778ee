"""amstick.tools.runner: the one rule for every external program (exit status, end marker, error lines, log)."""
import pytest

from amstick.tools import runner
from amstick.util import CheckError


def sh(text):
    return ["sh", "-c", text]


def test_clean_run_passes_and_writes_its_log(tmp_path):
    r = runner.run(sh("echo hello; echo AMSTICK_DONE"), tmp_path / "w", tmp_path / "w" / "x.log")
    assert r.done and r.returncode == 0 and (tmp_path / "w" / "x.log").read_text().startswith("hello")


@pytest.mark.parametrize("script, why", [
    ("echo AMSTICK_DONE; exit 1", "exited with status 1"),
    ("echo no marker here", "did not finish"),
    ("echo AMSTICK_DONE_NOT; echo x AMSTICK_DONE", "did not finish"),      # the marker stands alone on its line
    ("echo 'Error: bad thing'; echo AMSTICK_DONE", "reported errors"),
    ("", "did not finish"),                                                   # nothing printed at all
])
def test_each_term_of_the_rule_fails_alone(tmp_path, script, why):
    with pytest.raises(CheckError, match=why):
        runner.run(sh(script), tmp_path, tmp_path / "x.log", errors=(r"^Error:",))


def test_accepted_status_and_no_marker_when_asked(tmp_path):
    r = runner.run(sh("exit 3"), tmp_path, marker=False, ok_codes=(3,))
    assert r.returncode == 3
    with pytest.raises(CheckError, match="status 3"):
        runner.run(sh("exit 3"), tmp_path, marker=False)


def test_missing_program_fails(tmp_path):
    with pytest.raises(CheckError, match="not found on PATH"):
        runner.run(["amstick-no-such-program"], tmp_path)


def test_unchecked_run_returns_the_failure_for_the_caller(tmp_path):
    r = runner.run(sh("echo oops; exit 2"), tmp_path, check=False)
    assert r.returncode == 2 and not r.done
    with pytest.raises(CheckError):
        runner.verdict(r)


def test_script_template_fills_every_placeholder(tmp_path, monkeypatch):
    (tmp_path / "t.tcl").write_text("load @CELL@\nputs @MARK@\n")
    monkeypatch.setattr(runner, "TCL_DIR", tmp_path)
    assert runner.script("t.tcl", CELL="{a b}", MARK="AMSTICK_DONE") == "load {a b}\nputs AMSTICK_DONE\n"
    with pytest.raises(CheckError, match="without values"):
        runner.script("t.tcl", CELL="x")
    with pytest.raises(CheckError, match="without placeholders"):
        runner.script("t.tcl", CELL="x", MARK="y", EXTRA="z")
    with pytest.raises(CheckError, match="missing"):
        runner.script("nothere.tcl")


def test_heartbeat_while_a_program_runs(tmp_path, monkeypatch, capfd):
    monkeypatch.setenv("AMSTICK_HEARTBEAT", "0.2")
    runner.run(sh("sleep 1; echo AMSTICK_DONE"), tmp_path, what="the sleeper")
    assert "the sleeper still running" in capfd.readouterr().err


def test_magic_refusing_a_bracket_in_a_path_is_a_failure(cells, tmp_path):
    """Magic will not load a cell through a path holding ']' ("Cell name contains illegal character"); the run
    must fail on that line, never write an empty (UNNAMED) view and pass. The grader refuses such folders first
    (tests/test_grade.py); UNMET.md lists the limit (find:bracket-paths)."""
    import shutil

    from amstick.signoff import extract
    src = cells["am_inv_1"].dir
    odd = tmp_path / "q]r"
    shutil.copytree(src, odd)
    with pytest.raises(CheckError, match="illegal character"):
        extract.extract_lvs(odd, "am_inv_1", tmp_path / "work")
