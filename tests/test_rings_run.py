import pytest

from test_run_script import RECORD, checkout, run, stand_in  # checkout is the fixture of ./run's stand-ins

# the stand-in python also names one corner, so that predict_corners runs predict, and fails
# whatever matches STANDIN_MATCH
PYTHON = RECORD + """\
case "$*" in *" corners"*) echo "1.8:25" ;; esac
if [ -n "${STANDIN_MATCH:-}" ]; then
  case "$*" in *"$STANDIN_MATCH"*) exit 1 ;; esac
fi
"""


def steps(lines):
    return [line.split(" ", 2)[2] for line in lines if line.startswith("python ") and "pip" not in line]


@pytest.mark.parametrize("command, sample", [("tests", "ci"), ("library", "library")])
def test_rings_run_after_the_libraries(checkout, command, sample):
    stand_in(checkout / ".venv" / "bin" / "python", PYTHON)
    proc, lines = run(checkout, command)
    assert proc.returncode == 0, proc.stderr
    order = steps(lines)
    gate = [k for k, step in enumerate(order) if step == f"-m pavtfit --sample {sample} rings"]
    predicted = [k for k, step in enumerate(order) if " predict " in f" {step} "]
    assert gate and predicted and min(gate) > min(predicted)
    # every gate follows the predict of the libraries it times
    assert all(any(p < k for p in predicted) for k in gate)


@pytest.mark.parametrize("command, sample", [("tests", "ci"), ("library", "library")])
def test_ring_miss_writes_the_libraries_again_and_fails(checkout, command, sample):
    stand_in(checkout / ".venv" / "bin" / "python", PYTHON)
    proc, lines = run(checkout, command, STANDIN_MATCH=" rings")
    assert proc.returncode == 1
    assert "run: failed:" in proc.stderr and "rings" in proc.stderr
    order = steps(lines)
    gate = order.index(f"-m pavtfit --sample {sample} rings")
    after = [step for step in order[gate + 1:] if not step.endswith(" corners")]
    assert after[0].startswith(f"-m pavtfit --sample {sample} predict --vdd 1.8 --temp 25")
