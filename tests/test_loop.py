# ------------------------------------------------------------------------------
# tests/test_loop.py  stack headroom figures of the loop bench
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import loop

CASES = Path(__file__).resolve().parent / "cases" / "loop"
ROOT = CASES.parent.parent.parent


def run(tmp_path, headroom_case):
    for stem in ("loop", "loop12"):
        for index, name in enumerate(("two_pole_2meg", "two_pole_5meg", "two_pole_5meg")):
            shutil.copy(CASES / f"{name}.txt", tmp_path / f"{stem}_{index}.txt")
    if headroom_case:
        shutil.copy(CASES / f"{headroom_case}.txt", tmp_path / loop.HEADROOM_FILE)
    result = subprocess.run([sys.executable, "-m", "measure.loop"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


# The row at 1.65 V is read whichever way the rows run.
@pytest.mark.parametrize("name", ["headroom_rising", "headroom_falling"])
def test_headroom_at_highest_common_mode(name):
    figures = loop.headroom(loop.read_headroom(CASES / f"{name}.txt"))
    assert figures["top_vsd_v"] == pytest.approx(0.30)
    assert figures["top_vdsat_v"] == pytest.approx(0.22)
    assert figures["top_margin_v"] == pytest.approx(0.08)
    assert figures["cas_vsd_v"] == pytest.approx(0.25)
    assert figures["cas_vdsat_v"] == pytest.approx(0.10)
    assert figures["cas_margin_v"] == pytest.approx(0.15)


def test_command_prints_headroom(tmp_path):
    code, figures = run(tmp_path, "headroom_falling")
    assert code == 0
    assert figures["top_margin_v"] == pytest.approx(0.08, abs=1e-4)
    assert figures["cas_margin_v"] == pytest.approx(0.15, abs=1e-4)
    assert "pm_deg" in figures


@pytest.mark.parametrize("name", ["headroom_garbled", "headroom_negative", "absent"])
def test_bad_headroom_fails(name):
    with pytest.raises(loop.MeasureError):
        loop.read_headroom(CASES / f"{name}.txt")


@pytest.mark.parametrize("name", [None, "headroom_garbled", "headroom_negative"])
def test_command_fails_without_figure(tmp_path, name):
    code, figures = run(tmp_path, name)
    assert code != 0
    assert not figures
