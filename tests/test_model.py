# ------------------------------------------------------------------------------
# tests/test_model.py  real-number model against known answers
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.blocks import filter_tau_ns
from measure.spectrum import read_samples
from measure.table import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SOURCES = [ROOT / "model" / "pippin_sh.sv", ROOT / "model" / "pippin_sh_tb.sv"]

# quiet.txt, code 16: offset 0.5 mV, step 0.4 mV, so +0.2 mV of trim; in
# the 1.2 V range gain 2/3, offset 0.3 mV and step 0.25 mV
OFFSET_MV = 0.5
STEP_MV = 0.4
RANGE12_GAIN = 2 / 3
RANGE12_OFFSET_MV = 0.3
RANGE12_STEP_MV = 0.25


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("Icarus Verilog is not on PATH")
    path = tmp_path_factory.mktemp("model") / "pippin_sh.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def run(image, folder, case, stimulus="ramp", samples=2, start=0.525, stop=0.525, extra=()):
    output = folder / "held.txt"
    trace = folder / "trace.txt"
    command = ["vvp", "-n", str(image), f"+pippin_params={CASES / case}", f"+stimulus={stimulus}",
               "+vdd=1.8", f"+samples={samples}", f"+out={output}", f"+trace={trace}",
               f"+start_v={start}", f"+stop_v={stop}", *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, output, trace


def held_mv(image, folder, case, level, extra=(), gain=1.0):
    result, output, _ = run(image, folder, case, start=level, stop=level, extra=extra)
    assert result.returncode == 0, result.stdout
    table = read_samples(output, 2)
    return 1e3 * (table["held_v"] - gain * table["vin_v"])


def held_v(image, folder, case, level, extra=()):
    result, output, _ = run(image, folder, case, start=level, stop=level, extra=extra)
    assert result.returncode == 0, result.stdout
    return read_samples(output, 2)["held_v"]


# ------------------------------------------------------------------ held error

def test_held_error_between_levels(image, tmp_path):
    # pedestal -0.75 mV and nonlinearity +0.15 mV halfway from 0.15 V to 0.9 V
    error = held_mv(image, tmp_path, "quiet.txt", 0.525)
    assert error == pytest.approx([-0.75 + OFFSET_MV + STEP_MV / 2 + 0.15] * 2, abs=2e-3)


def test_held_error_clamps_above_the_table(image, tmp_path):
    error = held_mv(image, tmp_path, "quiet.txt", 1.70)
    assert error == pytest.approx([-2.0 + OFFSET_MV + STEP_MV / 2 - 0.6] * 2, abs=2e-3)


def test_trim_code_moves_the_held_error(image, tmp_path):
    error = held_mv(image, tmp_path, "quiet.txt", 0.9, extra=["+trim=0"])
    assert error == pytest.approx([-0.5 + OFFSET_MV - 15.5 * STEP_MV] * 2, abs=2e-3)
    error = held_mv(image, tmp_path, "quiet.txt", 0.9, extra=["+trim=31"])
    assert error == pytest.approx([-0.5 + OFFSET_MV + 15.5 * STEP_MV] * 2, abs=2e-3)


def test_droop_lowers_the_sample_over_3_us(image, tmp_path):
    quiet = held_mv(image, tmp_path, "quiet.txt", 0.9)
    drooped = held_mv(image, tmp_path, "droop.txt", 0.9)
    # VOUT follows the sloping hold node 100 ns + 50 ns late
    assert drooped - quiet == pytest.approx([-0.01 * (3 - 0.15)] * 2, abs=2e-4)


def test_ramp_samples_follow_the_input(image, tmp_path):
    result, output, _ = run(image, tmp_path, "quiet.txt", samples=4, start=0.15, stop=1.65)
    assert result.returncode == 0, result.stdout
    table = read_samples(output, 4)
    # held from the last step of track, 5 ns before the edge at 50 mV/us
    assert table["vin_v"][0] == pytest.approx(0.15, abs=1e-6)
    assert table["vin_v"][-1] == pytest.approx(1.65 - 0.25e-3, abs=1e-6)
    assert np.all(np.diff(table["held_v"]) > 0.4)


def test_aperture_delay_samples_a_ramp_later(image, tmp_path):
    held = []
    for case in ("quiet.txt", "late.txt"):
        folder = tmp_path / case
        folder.mkdir()
        result, output, _ = run(image, folder, case, samples=4, start=0.15, stop=1.65)
        assert result.returncode == 0, result.stdout
        held.append(read_samples(output, 4)["held_v"])
    # 100 ns at 50 mV/us, once the ramp has started before the edge
    assert (held[1] - held[0])[1:3] * 1e3 == pytest.approx([5.0] * 2, abs=0.05)


@pytest.mark.parametrize("level, pedestal_mv, nonlinear_mv", [
    (0.575, -0.75, 0.15),
    (1.325, -1.25, -0.30),
])
def test_uneven_levels_interpolate_within_their_own_span(image, tmp_path, level, pedestal_mv,
                                                         nonlinear_mv):
    # levels at 0.15, 1.0 and 1.65 V, each point halfway along a span
    error = held_mv(image, tmp_path, "uneven_levels.txt", level)
    expected = pedestal_mv + OFFSET_MV + STEP_MV / 2 + nonlinear_mv
    assert error == pytest.approx([expected] * 2, abs=2e-3)


# ------------------------------------------------------------------ 1.2 V range

def test_range12_held_error_on_its_own_table(image, tmp_path):
    # gain times the pedestal -0.6 mV halfway, then offset, trim and nonlinearity +0.1 mV
    error = held_mv(image, tmp_path, "quiet.txt", 0.525, extra=["+range=1.2"], gain=RANGE12_GAIN)
    expected = RANGE12_GAIN * -0.6 + RANGE12_OFFSET_MV + RANGE12_STEP_MV / 2 + 0.1
    assert error == pytest.approx([expected] * 2, abs=2e-3)


@pytest.mark.parametrize("case, gain", [("quiet.txt", 2 / 3), ("wrong_gain.txt", 1 / 3)])
def test_range12_gain(image, tmp_path, case, gain):
    # from 0.15 V to 0.9 V the 1.2 V range's pedestal rises by 0.4 mV and its
    # nonlinearity falls by 0.2 mV, and in the 1.8 V range the held error
    # rises by 0.2 mV
    low = held_v(image, tmp_path, case, 0.15, extra=["+range=1.2"])
    high = held_v(image, tmp_path, case, 0.9, extra=["+range=1.2"])
    slope = (high - low - gain * 0.4e-3 + 0.2e-3) / 0.75
    assert slope == pytest.approx([gain] * 2, abs=1e-6)
    wide = held_v(image, tmp_path, case, 0.9) - held_v(image, tmp_path, case, 0.15)
    assert wide == pytest.approx([0.75 + 0.5e-3 - 0.3e-3] * 2, abs=1e-6)


def test_range12_trim_step(image, tmp_path):
    low = held_v(image, tmp_path, "quiet.txt", 0.9, extra=["+range=1.2", "+trim=0"])
    high = held_v(image, tmp_path, "quiet.txt", 0.9, extra=["+range=1.2", "+trim=31"])
    assert 1e3 * (high - low) == pytest.approx([31 * RANGE12_STEP_MV] * 2, abs=2e-3)


@pytest.mark.parametrize("start, stop, rate", [(0.15, 1.65, 0.6), (1.65, 0.15, 0.4)])
def test_range12_step_slews_at_its_own_rate(image, tmp_path, start, stop, rate):
    result, _, trace = run(image, tmp_path, "quiet.txt", stimulus="step", start=start, stop=stop,
                           extra=["+range=1.2"])
    assert result.returncode == 0, result.stdout
    assert slew_v_per_us(trace, stop > start) == pytest.approx(rate, rel=0.02)


def test_range12_settles_with_its_own_time_constant(image, tmp_path):
    # A 10 mV step settles without slewing. In the 1.8 V range the buffer's
    # 100 ns and the filter's 50 ns leave 1/e of the step at 158.5 ns, where
    # 2 exp(-t / 100 ns) - exp(-t / 50 ns) = 1/e. The 1.2 V range has one
    # pole of 300 ns.
    remains = []
    for name in ("1.8", "1.2"):
        folder = tmp_path / name
        folder.mkdir()
        result, _, trace = run(image, folder, "quiet.txt", stimulus="step", start=0.9, stop=0.91,
                               extra=[f"+range={name}"])
        assert result.returncode == 0, result.stdout
        table = read_table(trace, ("time_s", "vout_v"))
        time, vout = table["time_s"], table["vout_v"]
        start = np.argmax(time > 20e-6)
        final = vout[np.argmax(time > 29.9e-6)]
        moved = np.abs(final - vout[start:start + 200]) / abs(final - vout[start])
        remains.append(time[start + np.argmax(moved < np.exp(-1))] - time[start])
    assert remains[0] == pytest.approx(158.5e-9, abs=15e-9)
    assert remains[1] == pytest.approx(300e-9, abs=15e-9)


@pytest.mark.parametrize("range_name, rms_uv", [("1.8", 200.0), ("1.2", 300.0)])
def test_each_range_draws_its_own_resistor_noise(image, tmp_path, range_name, rms_uv):
    result, output, _ = run(image, tmp_path, "divider_noise.txt", samples=200, start=0.9, stop=0.9,
                            extra=[f"+range={range_name}"])
    assert result.returncode == 0, result.stdout
    held = read_samples(output, 200)["held_v"]
    assert np.std(held) * 1e6 == pytest.approx(rms_uv, rel=0.15, abs=1e-3)


def test_range12_noise_adds_buffer_and_divider(image, tmp_path):
    # hold 400 uV times 2/3, buffer 200 uV and divider 150 uV at VOUT
    result, output, _ = run(image, tmp_path, "noisy.txt", samples=200, start=0.9, stop=0.9,
                            extra=["+range=1.2"])
    assert result.returncode == 0, result.stdout
    held = read_samples(output, 200)["held_v"]
    expected = np.sqrt((400 * 2 / 3) ** 2 + 200 ** 2 + 150 ** 2)
    assert np.std(held) * 1e6 == pytest.approx(expected, rel=0.15)


# ------------------------------------------------------------------ dynamics

def slew_v_per_us(trace, rising):
    table = read_table(trace, ("time_s", "vout_v"))
    time, vout = table["time_s"], table["vout_v"]
    late = time > 20e-6
    time, vout = time[late], vout[late]
    start, end = vout[0], vout[-1]
    marks = [start + share * (end - start) for share in (0.2, 0.8)]
    crossed = [time[np.argmax(vout >= mark if rising else vout <= mark)] for mark in marks]
    return 0.6 * abs(end - start) / (crossed[1] - crossed[0]) * 1e-6


@pytest.mark.parametrize("start, stop, rate", [(0.15, 1.65, 2.0), (1.65, 0.15, 1.0)])
def test_full_scale_step_slews_at_its_own_rate(image, tmp_path, start, stop, rate):
    result, _, trace = run(image, tmp_path, "quiet.txt", stimulus="step", start=start, stop=stop)
    assert result.returncode == 0, result.stdout
    assert slew_v_per_us(trace, stop > start) == pytest.approx(rate, rel=0.02)


def test_noise_draws_have_their_rms(image, tmp_path):
    result, output, _ = run(image, tmp_path, "noisy.txt", samples=200, start=0.9, stop=0.9)
    assert result.returncode == 0, result.stdout
    held = read_samples(output, 200)["held_v"]
    assert np.std(held) * 1e6 == pytest.approx(500, rel=0.15)


def test_fixed_seed_repeats(image, tmp_path):
    runs = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        result, output, _ = run(image, folder, "noisy.txt", samples=5, start=0.9, stop=0.9)
        assert result.returncode == 0
        runs.append(read_samples(output, 5)["held_v"])
    assert np.array_equal(runs[0], runs[1])


# ------------------------------------------------------------------ bad parameter files

@pytest.mark.parametrize("case, words", [
    ("missing_step.txt", "18 of 19 parameters"),
    ("garbled.txt", "no value for offset_mv"),
    ("falling_levels.txt", "levels do not rise"),
    ("repeated_level.txt", "levels do not rise"),
    ("no_range12_table.txt", "fewer than two table levels"),
    ("repeated.txt", "repeated parameter range12_offset_mv"),
    ("no_such_file.txt", "cannot open"),
])
def test_bad_parameters_stop_the_run(image, tmp_path, case, words):
    result, output, _ = run(image, tmp_path, case)
    assert result.returncode != 0
    assert "pippin_sh: " in result.stdout
    assert words in result.stdout


def test_unknown_range_stops_the_run(image, tmp_path):
    result, output, _ = run(image, tmp_path, "quiet.txt", extra=["+range=1.5"])
    assert result.returncode != 0
    assert "unknown range 1.5" in result.stdout


# ------------------------------------------------------------------ filter time constant

def one_pole(pole_hz, frequency):
    return 1 / np.sqrt(1 + (frequency / pole_hz) ** 2)


@pytest.mark.parametrize("pole_hz", [0.3e6, 0.6e6])
def test_filter_time_constant_of_one_pole(pole_hz):
    frequency = np.logspace(1, 8, 281)
    assert filter_tau_ns(frequency, one_pole(pole_hz, frequency)) == \
        pytest.approx(1e9 / (2 * np.pi * pole_hz), rel=2e-3)


def test_filter_time_constant_reads_the_first_fall():
    # a response that falls through the pole at 0.6 MHz and rises again later
    frequency = np.logspace(1, 8, 281)
    gain = one_pole(0.6e6, frequency)
    gain[frequency > 20e6] = 1.0
    assert filter_tau_ns(frequency, gain) == pytest.approx(1e9 / (2 * np.pi * 0.6e6), rel=2e-3)


@pytest.mark.parametrize("frequency, gain, words", [
    ([1e3, 1e6, 1e7], [1.0, 0.9, 0.8], "never falls"),
    ([1e3, 1e6, 1e7], [0.5, 0.4, 0.3], "not 1"),
    ([1e3, 1e7, 1e6], [1.0, 0.5, 0.6], "does not rise"),
    ([1e3, 1e6, 1e7], [1.0, np.nan, 0.3], "not finite"),
    ([1e3, 1e6], [1.0, 0.6, 0.3], "one gain a frequency"),
    ([1e3], [1.0], "two or more points"),
])
def test_filter_time_constant_rejects_bad_responses(frequency, gain, words):
    with pytest.raises(MeasureError, match=words):
        filter_tau_ns(np.array(frequency), np.array(gain))
