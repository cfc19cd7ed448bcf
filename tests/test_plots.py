# ------------------------------------------------------------------------------
# tests/test_plots.py  record parsing of the datasheet plots
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import plots
from tools.plots import PlotError, Values, chosen_code, read_spectrum, read_trim_log

CASES = Path(__file__).parent / "cases" / "plots"


# ------------------------------------------------------------------ trim.log

# The checks at other supplies, temperatures and inputs repeat code 17 with
# offsets far from the sweep's, so reading one of them moves code 17.
def test_trim_sweep_read_from_log():
    offsets = read_trim_log(CASES / "trim_sweep.log")
    assert len(offsets) == 32
    assert offsets[0] == pytest.approx(-0.6 - 0.466 * 15.5, abs=1e-4)
    assert offsets[31] == pytest.approx(-0.6 + 0.466 * 15.5, abs=1e-4)
    assert offsets[17] == pytest.approx(0.099, abs=1e-4)
    assert np.all(np.diff(offsets) > 0)


def test_chosen_code_is_nearest_zero():
    assert chosen_code(read_trim_log(CASES / "trim_sweep.log")) == 17


def test_chosen_code_follows_the_sign_of_the_step():
    falling = [-value for value in read_trim_log(CASES / "trim_sweep.log")]
    assert chosen_code(falling) == 17
    assert chosen_code(falling[::-1]) == 14


@pytest.mark.parametrize("name, words", [
    ("trim_garbled.log", "line 38"),
    ("trim_code_missing.log", "code 9"),
    ("no_such.log", "no_such.log"),
])
def test_bad_trim_log_fails(name, words):
    with pytest.raises(PlotError, match=words):
        read_trim_log(CASES / name)


# ------------------------------------------------------------------ values.csv

@pytest.mark.parametrize("name", ["values_worst_last.csv", "values_worst_first.csv"])
def test_worst_corner_is_lowest_margin(name):
    worst = Values(CASES / name).worst_corner("phase_margin")
    assert worst["where"] == "fs_hot"
    assert worst["value"] == pytest.approx(60.33)


@pytest.mark.parametrize("name", ["values_worst_last.csv", "values_worst_first.csv"])
def test_worst_corner_is_longest_acquisition(name):
    worst = Values(CASES / name).worst_corner("acquisition_time", highest=True)
    assert worst["where"] == "fs_hot"
    assert worst["value"] == pytest.approx(2.0)
    assert Values(CASES / name).worst_corner("acquisition_time")["where"] == "tt"


def test_worst_corner_leaves_samples_out():
    assert Values(CASES / "values_sample_lowest.csv").worst_corner("gm_flatness_mismatch")["where"] == "ss_cold"


def test_figure_and_source():
    values = Values(CASES / "values_worst_last.csv")
    assert values.entry("sndr", "tt")["value"] == pytest.approx(72.55)
    assert values.source("phase_margin", "tt") == "schematic with extracted input stage"
    assert Values(CASES / "values_worst_first.csv").source("phase_margin", "tt") == "schematic"


def test_extracted_stage_found_in_the_run(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "values_worst_first.csv", tmp_path / "spec" / "values.csv")
    values = Values(tmp_path / "spec" / "values.csv")
    assert values.source("phase_margin", "tt") == "schematic"
    (tmp_path / "netlists" / "pippin_inp.spice").write_text("* extracted\n")
    assert values.source("phase_margin", "tt") == "schematic with extracted input stage"
    (tmp_path / "netlists" / "pippin_out.spice").write_text("* extracted\n")
    assert values.source("phase_margin", "tt") == "schematic with pippin_inp, pippin_out extracted"


def test_drawn_buffer_found_in_the_run(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "values_worst_first.csv", tmp_path / "spec" / "values.csv")
    for block in ("pippin_inp", "pippin_bias", "pippin_sum", "pippin_trim", "pippin_out", "pippin_range"):
        (tmp_path / "netlists" / f"{block}.spice").write_text("* extracted\n")
    (tmp_path / "netlists" / "pippin_sampler.schematic.spice").write_text("* schematic\n")
    values = Values(tmp_path / "spec" / "values.csv")
    assert values.source("phase_margin", "tt") == "drawn buffer, sampler on its schematic"


def test_drawn_macro_found_in_the_run(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "values_worst_first.csv", tmp_path / "spec" / "values.csv")
    for block in ("pippin_inp", "pippin_bias", "pippin_sum", "pippin_trim", "pippin_out", "pippin_range",
                  "pippin_sampler"):
        (tmp_path / "netlists" / f"{block}.spice").write_text("* extracted\n")
    values = Values(tmp_path / "spec" / "values.csv")
    assert values.source("phase_margin", "tt") == "drawn macro"


@pytest.mark.parametrize("row, where", [("sndr", "ff_hot"), ("settling", "tt")])
def test_missing_figure_fails(row, where):
    with pytest.raises(PlotError, match=f"values_worst_last.csv: no figure of row {row}"):
        Values(CASES / "values_worst_last.csv").entry(row, where)


@pytest.mark.parametrize("name, words", [
    ("values_garbled.csv", "line 3"),
    ("spectrum_tone11.txt", "header"),
    ("no_such.csv", "no_such.csv"),
])
def test_bad_values_fail(name, words):
    with pytest.raises(PlotError, match=words):
        Values(CASES / name)


# ------------------------------------------------------------------ spectrum.txt

def test_spectrum_tone_at_bin_11():
    bins, frequency, power = read_spectrum(CASES / "spectrum_tone11.txt")
    assert len(bins) == 501
    assert frequency[11] == pytest.approx(1100.0)
    assert frequency[-1] == pytest.approx(50e3)
    assert int(np.argmax(power)) == 11
    assert power[11] == pytest.approx(0.0, abs=0.01)
    assert np.max(np.delete(power, 11)) < -90


def test_spectrum_empty_bin_is_read(tmp_path):
    lines = (CASES / "spectrum_tone11.txt").read_text().splitlines()
    lines[1] = "0 0.0 -inf"
    (tmp_path / "spectrum.txt").write_text("\n".join(lines) + "\n")
    assert read_spectrum(tmp_path / "spectrum.txt")[2][0] == -np.inf


@pytest.mark.parametrize("name, words", [
    ("spectrum_garbled.txt", "line 43"),
    ("spectrum_bin_missing.txt", "bins"),
    ("trim_sweep.log", "header"),
    ("no_such.txt", "no_such.txt"),
])
def test_bad_spectrum_fails(name, words):
    with pytest.raises(PlotError, match=words):
        read_spectrum(CASES / name)


# ------------------------------------------------------------------ run folder

def test_missing_run_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "pippin"), str(tmp_path / "img")]) == 1
    assert str(tmp_path / "pippin") in capsys.readouterr().err


# A run with values.csv and no records fails on the first record it reads,
# and leaves no PNG behind.
def test_missing_record_fails(tmp_path, capsys):
    spec = tmp_path / "pippin" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values_worst_last.csv", spec / "values.csv")
    (tmp_path / "img").mkdir()
    (tmp_path / "img" / "trim_sweep.png").write_bytes(b"old")

    assert plots.main([str(tmp_path / "pippin"), str(tmp_path / "img"), "--only", "trim_sweep"]) == 1
    assert str(spec / "trim" / "tt" / "trim.log") in capsys.readouterr().err
    assert not (tmp_path / "img" / "trim_sweep.png").exists()


# ------------------------------------------------------------------ range error

def write_ramp(path, gain, error_mv):
    """A ramp whose transistors hold gain * vin plus error_mv, the model 0.1 mV above."""
    vin = np.linspace(0.15, 1.65, 50)
    held = gain * vin + error_mv * 1e-3
    lines = ["sample vin_v transistor_v model_v"]
    lines += [f"{index + 1} {a:.9f} {b:.9f} {b + 1e-4:.9f}" for index, (a, b) in enumerate(zip(vin, held))]
    path.write_text("\n".join(lines) + "\n")


def range_run(tmp_path, corners):
    spec = tmp_path / "pippin" / "spec"
    spec.mkdir(parents=True)
    values = (CASES / "values_worst_last.csv").read_text()
    (spec / "values.csv").write_text(values + "model_match,tt,0.066,mV,configured\n")
    for corner in corners:
        folder = spec / "model_match" / corner
        folder.mkdir(parents=True)
        write_ramp(folder / "match.txt", 1.0, 0.5)
        write_ramp(folder / "range12_match.txt", 2.0 / 3.0, -0.3)
    (tmp_path / "img").mkdir()
    return [str(tmp_path / "pippin"), str(tmp_path / "img"), "--only", "range_error"]


def test_range_error_plot_drawn(tmp_path):
    assert plots.main(range_run(tmp_path, plots.MATCH_CORNERS)) == 0
    assert (tmp_path / "img" / "range_error.png").stat().st_size > 0


def test_range_error_plot_fails_without_hot_ramp(tmp_path, capsys):
    assert plots.main(range_run(tmp_path, ["tt"])) == 1
    assert "fs_hot" in capsys.readouterr().err
    assert not (tmp_path / "img" / "range_error.png").exists()
