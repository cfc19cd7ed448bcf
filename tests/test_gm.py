# ------------------------------------------------------------------------------
# tests/test_gm.py  gm bench figures on sweeps of known answer
# ------------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gm"
G = 10.0
POINTS = 151


def run(tmp_path, case=None, vdd="1.8"):
    if case:
        shutil.copy(CASES / case, tmp_path / "gm_sweep.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd)
    result = subprocess.run([sys.executable, "-m", "measure.gm"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result.returncode, values


# flat sum, P share falling linearly from 0.50 V to 1.20 V
@pytest.mark.parametrize("case", ["flat.txt", "flat_columns_swapped.txt"])
def test_flat(tmp_path, case):
    code, values = run(tmp_path, case)
    assert code == 0
    assert values["gm_dev_pct"] == pytest.approx(0.0, abs=2e-4)
    assert values["gm_mean_us"] == pytest.approx(G, abs=2e-4)
    assert values["p_edge_v"] == pytest.approx(1.025, abs=2e-4)
    assert values["n_edge_v"] == pytest.approx(0.675, abs=2e-4)


# one or two steps moved off the flat sum, in uS
@pytest.mark.parametrize("case, bump, dip", [
    ("bump.txt", 1.5, 0.0),
    ("up_first.txt", 2.0, -1.0),
    ("down_last.txt", 1.0, -2.0),
])
def test_deviation(tmp_path, case, bump, dip):
    mean = G + (bump + dip) / POINTS
    worst = max(abs(G + bump - mean), abs(G + dip - mean))
    code, values = run(tmp_path, case)
    assert code == 0
    assert values["gm_mean_us"] == pytest.approx(mean, abs=2e-4)
    assert values["gm_dev_pct"] == pytest.approx(100 * worst / mean, abs=2e-4)
    assert values["p_edge_v"] == pytest.approx(1.025, abs=2e-4)


@pytest.mark.parametrize("case", [None, "short.txt", "garbled.txt", "pairs_swapped.txt"])
def test_bad_input(tmp_path, case):
    code, values = run(tmp_path, case)
    assert code != 0
    assert values == {}


def test_wrong_supply(tmp_path):
    code, values = run(tmp_path, "flat.txt", vdd="1.98")
    assert code != 0
    assert values == {}
