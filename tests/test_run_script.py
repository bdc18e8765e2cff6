import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import REPO

# each stand-in writes its name, the run store it was given and its arguments to the record
RECORD = '#!/bin/sh\necho "$(basename "$0") PAVTFIT_RUNS=${PAVTFIT_RUNS-unset} $*" >> "$STANDIN_RECORD"\n'
PYTHON = RECORD + """\
if [ -n "${STANDIN_MATCH:-}" ]; then
  case "$*" in *"$STANDIN_MATCH"*) echo "characterize: 7 decks left"; exit "$STANDIN_STATUS" ;; esac
fi
"""
SIGNOFF = RECORD + '[ "$1" = run ] && echo "${STANDIN_VERDICT-SIGNOFF PASS standin: 1 passed}"\nexit 0\n'


def stand_in(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(0o755)


@pytest.fixture
def checkout(tmp_path):
    """A copy of ./run beside stand-ins for every program it starts; none of them simulates."""
    root = tmp_path / "checkout"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "pending").write_text("")
    shutil.copy(REPO / "run", root / "run")
    for name in ("python3", "ngspice", "sta", "yosys"):
        stand_in(tmp_path / "bin" / name, RECORD)
    stand_in(tmp_path / "bin" / "signoff", SIGNOFF)
    stand_in(root / ".venv" / "bin" / "python", PYTHON)
    stand_in(root / ".venv" / "bin" / "pip", RECORD)
    stand_in(root / ".venv-charlib" / "bin" / "python", RECORD)
    return root


def run(checkout, *args, **extra):
    record = checkout.parent / "record"
    environment = {"PATH": f"{checkout.parent / 'bin'}:/usr/bin:/bin", "PAVTFIT_RUNS": "/elsewhere",
                   "STANDIN_RECORD": str(record), **extra}
    proc = subprocess.run(["bash", "run", *args], cwd=checkout, env=environment,
                          capture_output=True, text=True)
    lines = record.read_text().splitlines() if record.exists() else []
    return proc, lines


def stores(lines):
    return {Path(line.split()[1].split("=", 1)[1]) for line in lines}


def test_tests_command_uses_its_own_store(checkout):
    proc, lines = run(checkout, "tests")
    assert proc.returncode == 0, proc.stderr
    assert any(line.startswith("python ") and "-m pavtfit --sample ci characterize" in line for line in lines)
    assert any(line.startswith("signoff PAVTFIT_RUNS") for line in lines)
    assert {path.resolve() for path in stores(lines)} == {(checkout / "build" / "runs").resolve()}


def test_tests_command_runs_pocv_inside_the_ci_sigma_span(checkout):
    proc, lines = run(checkout, "tests")
    assert proc.returncode == 0, proc.stderr
    pocv = [line.split(" ", 2)[2] for line in lines if " pocv " in line]
    assert pocv == ["-m pavtfit --sample ci pocv --vdd 1.45 --temp -22"]
    assert not any(" sampling" in line for line in lines)


@pytest.mark.parametrize("limit", [["--limit", "-1"], ["--limit", "x"], ["--limit", "1.5"],
                                   ["--limit", ""], ["--limit"], ["--lim", "3"]])
def test_bad_limit_is_refused_before_anything_runs(checkout, limit):
    proc, lines = run(checkout, "library", *limit)
    assert proc.returncode == 2
    assert len(proc.stderr.splitlines()) == 1, proc.stderr
    assert lines == []


def test_library_runs_nominal_first_on_the_callers_store(checkout):
    proc, lines = run(checkout, "library", "--limit", "0")
    assert proc.returncode == 0, proc.stderr
    assert stores(lines) == {Path("/elsewhere")}
    steps = [line.split(" ", 2)[2] for line in lines if line.startswith("python ") and "pip" not in line]
    nominal = steps.index("-m pavtfit --sample library characterize --points nominal")
    sampled = steps.index("-m pavtfit --sample library characterize --points sigma --between --limit 0")
    assert nominal < sampled
    assert [line.split()[-1] for line in lines if " run " in line and line.startswith("signoff ")] == [
        "signoff/pavtfit-nominal.toml", "signoff/pavtfit-library.toml"]
    assert "-m pavtfit --sample library pocv --vdd 1.8 --temp 100" in steps[sampled:]
    assert "-m pavtfit --sample library sampling" in steps[sampled:]


def test_decks_left_still_sign_off_and_fail(checkout):
    proc, lines = run(checkout, "library", "--limit", "5",
                      STANDIN_MATCH="--points sigma", STANDIN_STATUS="3")
    assert proc.returncode == 1
    assert "run: 7 decks left" in proc.stderr
    assert "failed:" not in proc.stderr
    assert lines[-1].endswith("run signoff/pavtfit-library.toml")


@pytest.mark.parametrize("match", ["--points nominal", "--points sigma", "validate", "between"])
def test_failed_step_fails_the_command_after_sign_off(checkout, match):
    proc, lines = run(checkout, "library", STANDIN_MATCH=match, STANDIN_STATUS="1")
    assert proc.returncode == 1
    assert "run: failed:" in proc.stderr
    assert lines[-1].endswith("run signoff/pavtfit-library.toml")


@pytest.mark.parametrize("verdict", ["SIGNOFF OPEN standin (not signed off): 1 passed", ""])
def test_signoff_short_of_pass_fails_the_command(checkout, verdict):
    proc, lines = run(checkout, "library", STANDIN_VERDICT=verdict)
    assert proc.returncode == 1
    assert proc.stderr.count("run: not signed off") == 2
    assert "signoff/pavtfit-nominal.toml" in proc.stderr
