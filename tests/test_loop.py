# ------------------------------------------------------------------------------
# tests/test_loop.py  stack and sink headroom figures of the loop bench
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


CROSS_VIN = ("0.4", "0.42", "0.44", "0.46", "0.48", "0.5", "0.52", "0.54", "0.56", "0.58", "0.6", "0.62", "0.64")


def write_crossover(tmp_path, stem, low_margin_at, levels=CROSS_VIN):
    """Crossover records with the two-pole case of the lower margin at one level."""
    for level in levels:
        name = "two_pole_2meg" if level == low_margin_at else "two_pole_5meg"
        shutil.copy(CASES / f"{name}.txt", tmp_path / f"{stem}_{level}.txt")


def run(tmp_path, headroom_case, cross=("0.52", "0.46")):
    for stem in ("loop", "loop12"):
        for index, name in enumerate(("two_pole_2meg", "two_pole_5meg", "two_pole_5meg")):
            shutil.copy(CASES / f"{name}.txt", tmp_path / f"{stem}_{index}.txt")
    if cross:
        write_crossover(tmp_path, "cross", cross[0])
        write_crossover(tmp_path, "cross12", cross[1])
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


# name, then margin, vds, vdsat, common mode and code of the worst sink
WORST_SINKS = [
    ("headroom_rising",   0.05, 0.16, 0.11, 1.65, 31),
    ("headroom_falling",  0.05, 0.16, 0.11, 1.65, 31),
    ("headroom_swapped",  0.05, 0.16, 0.11, 1.65, 0),
    ("headroom_low_end",  0.04, 0.14, 0.10, 0.15, 0),
    ("headroom_below",   -0.03, 0.08, 0.11, 1.65, 31),
]


@pytest.mark.parametrize("name, margin, vds, vdsat, vcm, code", WORST_SINKS)
def test_worst_sink(name, margin, vds, vdsat, vcm, code):
    figures = loop.sink_headroom(loop.read_headroom(CASES / f"{name}.txt"))
    assert figures["sink_margin_v"] == pytest.approx(margin)
    assert figures["sink_vds_v"] == pytest.approx(vds)
    assert figures["sink_vdsat_v"] == pytest.approx(vdsat)
    assert figures["sink_vcm_v"] == pytest.approx(vcm)
    assert figures["sink_code"] == code


def test_command_prints_headroom(tmp_path):
    code, figures = run(tmp_path, "headroom_falling")
    assert code == 0
    assert figures["top_margin_v"] == pytest.approx(0.08, abs=1e-4)
    assert figures["cas_margin_v"] == pytest.approx(0.15, abs=1e-4)
    assert figures["sink_margin_v"] == pytest.approx(0.05, abs=1e-4)
    assert figures["sink_vds_v"] == pytest.approx(0.16, abs=1e-4)
    assert figures["sink_vdsat_v"] == pytest.approx(0.11, abs=1e-4)
    assert figures["sink_code"] == 31
    assert "pm_deg" in figures


def case_margin(name):
    return loop.margin(*loop.read_loop(CASES / f"{name}.txt"))[1]


# The level of the lower margin is read from the file name, in each range.
@pytest.mark.parametrize("cross", [("0.52", "0.46"), ("0.4", "0.64")])
def test_command_prints_crossover(tmp_path, cross):
    code, figures = run(tmp_path, "headroom_falling", cross)
    assert code == 0
    assert case_margin("two_pole_2meg") < case_margin("two_pole_5meg") - 5
    assert figures["pm_cross_deg"] == pytest.approx(case_margin("two_pole_2meg"), abs=0.01)
    assert figures["pm_cross_vin"] == pytest.approx(float(cross[0]))
    assert figures["range12_pm_cross_deg"] == pytest.approx(case_margin("two_pole_2meg"), abs=0.01)
    assert figures["range12_pm_cross_vin"] == pytest.approx(float(cross[1]))


# The slow one-pole case has the lowest unity-gain frequency and the two-pole
# case the lowest margin, each at its own level, in either order of levels.
@pytest.mark.parametrize("slow, low_margin", [("0.46", "0.58"), ("0.58", "0.46")])
def test_crossover_unity_gain_frequency(tmp_path, slow, low_margin):
    write_crossover(tmp_path, "cross", low_margin)
    shutil.copy(CASES / "one_pole_100k.txt", tmp_path / f"cross_{slow}.txt")
    figures = loop.crossover_figures(str(tmp_path), "cross", "")
    assert figures["ugf_cross_mhz"] == pytest.approx(0.1, rel=0.01)
    assert figures["ugf_cross_vin"] == pytest.approx(float(slow))
    assert figures["pm_cross_deg"] == pytest.approx(case_margin("two_pole_2meg"), abs=0.01)
    assert figures["pm_cross_vin"] == pytest.approx(float(low_margin))


# A record of the gain alone is read by read_gain and refused by read_loop.
def test_loop_without_current_injection_fails():
    ugf, pm, gain = loop.margin(*loop.read_gain(CASES / "choke_break.txt"))
    assert ugf == pytest.approx(1e5, rel=0.01)
    assert gain == pytest.approx(60, abs=0.1)
    with pytest.raises(loop.MeasureError):
        loop.read_loop(CASES / "choke_break.txt")
    with pytest.raises(loop.MeasureError):
        loop.read_gain(CASES / "two_pole_2meg.txt")


def test_crossover_level_missing_fails(tmp_path):
    write_crossover(tmp_path, "cross", "0.5", CROSS_VIN[:-1])
    with pytest.raises(loop.MeasureError, match="12 cross"):
        loop.crossover_figures(str(tmp_path), "cross", "")


def test_crossover_without_level_in_name_fails(tmp_path):
    write_crossover(tmp_path, "cross", "0.5", CROSS_VIN[:-1])
    shutil.copy(CASES / "two_pole_5meg.txt", tmp_path / "cross_top.txt")
    with pytest.raises(loop.MeasureError, match="no input level"):
        loop.crossover_figures(str(tmp_path), "cross", "")


def test_command_fails_without_crossover(tmp_path):
    code, figures = run(tmp_path, "headroom_falling", cross=None)
    assert code != 0
    assert not figures


BAD_HEADROOM = ["headroom_garbled", "headroom_garbled_token", "headroom_negative",
                "headroom_negative_sink", "headroom_no_code31", "absent"]


@pytest.mark.parametrize("name", BAD_HEADROOM)
def test_bad_headroom_fails(name):
    with pytest.raises(loop.MeasureError):
        loop.read_headroom(CASES / f"{name}.txt")


@pytest.mark.parametrize("name", [None] + BAD_HEADROOM[:-1])
def test_command_fails_without_figure(tmp_path, name):
    code, figures = run(tmp_path, name)
    assert code != 0
    assert not figures
