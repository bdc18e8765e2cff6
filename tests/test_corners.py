import subprocess
import sys
import tomllib

import pytest

from conftest import REPO


@pytest.mark.parametrize("sample, config", [("ci", "pavtfit.toml"), ("library", "pavtfit-library.toml")])
def test_written_corners_are_the_signed_off_ones(sample, config):
    proc = subprocess.run([sys.executable, "-m", "pavtfit", "--sample", sample, "corners"], cwd=REPO,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    written = sorted(tuple(float(x) for x in pair.split(":")) for pair in proc.stdout.split())
    with open(REPO / "signoff" / config, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    assert written == sorted((float(c["vdd"]), float(c["temp"])) for c in corners)
