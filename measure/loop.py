# ------------------------------------------------------------------------------
# measure/loop.py  phase margin and stack headroom of the buffer loop
# ------------------------------------------------------------------------------
"""Phase margin and output-stack headroom from the loop bench.

The bench writes loop_K.txt in $SIGNOFF_DIR for each of three common-mode
points K in the 1.8 V range, and loop12_K.txt in the 1.2 V range, with wrdata
columns frequency, tv_re, tv_im, ti_re and ti_im. Tv and Ti are the loop
gains read by voltage and by current injection where the loop is broken at
the inverting pair's gates, and the loop gain is
T = (Tv Ti - 1) / (Tv + Ti + 2), positive at low frequency for negative
feedback. The phase is unwrapped from the lowest frequency, the unity-gain
frequency is interpolated in log frequency, and the margin is 180 degrees
plus the phase there.

It also writes headroom.txt, one row for each common-mode point (columns vcm,
top_vsd, top_vdsat, cas_vsd, cas_vdsat), from the operating point of the top
mirror and the PMOS cascode on the output side of the summing stage. The row
with the highest common mode, VDD - 0.15 V, is the one printed, because the
stack from VDD to GP is shortest there. The same rows hold the drain-source
and saturation voltages of one NMOS sink unit on each folding node with the
trim code at 0 and at 31 (pdn_vds_c0, pdn_vdsat_c0, pdp_vds_c0, pdp_vdsat_c0
and the same with _c31). The sinks' smallest margin over every row, node and
code is printed with its voltages, common mode and code.

    python3 -m measure.loop

It also writes cross_V.txt and cross12_V.txt, loop records at 13 input
levels V through the pairs' crossover, where the electronic Zener hands the
tail current from one pair to the other.

prints pm_deg (the lowest margin), ugf_mhz (the lowest unity-gain frequency),
gain_db (the lowest gain at the first frequency), the same with the prefix
range12_ for the 1.2 V range, the lowest margin through the crossover with
its input level (pm_cross_deg, pm_cross_vin), the lowest unity-gain
frequency there with its level (ugf_cross_mhz, ugf_cross_vin), the same with
range12_, the source-drain and saturation voltages of both devices with
their margins in volts, and the sinks' worst margin as sink_margin_v. A
missing or garbled file, a gain that never crosses unity, a loop that is
positive at low frequency or a voltage that is not positive exits non-zero
without a figure.
"""

import glob
import os
import re
import sys

import numpy as np

from measure.table import MeasureError, read_table


def read_frequency(path, names):
    table = read_table(path, ("frequency",) + names)
    if np.any(np.diff(table["frequency"]) <= 0) or table["frequency"][0] <= 0:
        raise MeasureError(f"{path}: frequency does not rise")
    return table


def read_gain(path):
    """Frequency and loop gain of a record with the gain alone (t_re, t_im)."""
    table = read_frequency(path, ("t_re", "t_im"))
    return table["frequency"], table["t_re"] + 1j * table["t_im"]


def read_loop(path):
    """Frequency and loop gain from the two injections of one record."""
    table = read_frequency(path, ("tv_re", "tv_im", "ti_re", "ti_im"))
    frequency = table["frequency"]
    voltage = table["tv_re"] + 1j * table["tv_im"]
    current = table["ti_re"] + 1j * table["ti_im"]
    return frequency, (voltage * current - 1) / (voltage + current + 2)


def margin(frequency, gain):
    """Unity-gain frequency in Hz, phase margin in degrees, first gain in dB."""
    magnitude = np.abs(gain)
    if gain[0].real <= 0:
        raise MeasureError("the loop is not negative feedback at the first frequency")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain starts below unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to unity")
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    ugf = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return ugf, 180.0 + phase_at, 20 * np.log10(magnitude[0])


HEADROOM_FILE = "headroom.txt"
SINK_NODES = ("pdn", "pdp")
SINK_CODES = (0, 31)
SINK_COLUMNS = tuple(f"{node}_{value}_c{code}" for code in SINK_CODES for node in SINK_NODES
                     for value in ("vds", "vdsat"))
HEADROOM_COLUMNS = ("vcm", "top_vsd", "top_vdsat", "cas_vsd", "cas_vdsat") + SINK_COLUMNS


def read_headroom(path):
    table = read_table(path, HEADROOM_COLUMNS)
    for name in HEADROOM_COLUMNS[1:]:
        if np.any(table[name] <= 0):
            raise MeasureError(f"{path}: {name} is not positive")
    return table


def headroom(table):
    """Source-drain and saturation voltages at the highest common mode, in V."""
    top = int(np.argmax(table["vcm"]))
    figures = {}
    for device in ("top", "cas"):
        vsd = float(table[f"{device}_vsd"][top])
        vdsat = float(table[f"{device}_vdsat"][top])
        figures[f"{device}_vsd_v"] = vsd
        figures[f"{device}_vdsat_v"] = vdsat
        figures[f"{device}_margin_v"] = vsd - vdsat
    return figures


def sink_headroom(table):
    """Smallest drain-source minus saturation voltage of the sinks, in V."""
    worst = None
    for code in SINK_CODES:
        for node in SINK_NODES:
            vds = table[f"{node}_vds_c{code}"]
            vdsat = table[f"{node}_vdsat_c{code}"]
            row = int(np.argmin(vds - vdsat))
            if worst is None or vds[row] - vdsat[row] < worst[0]:
                worst = (vds[row] - vdsat[row], vds[row], vdsat[row], table["vcm"][row], code)
    margin, vds, vdsat, vcm, code = worst
    return {
        "sink_margin_v": float(margin),
        "sink_vds_v":    float(vds),
        "sink_vdsat_v":  float(vdsat),
        "sink_vcm_v":    float(vcm),
        "sink_code":     code,
    }


# file prefix and figure prefix of each range
RANGES = (("loop", ""), ("loop12", "range12_"))
LEVELS = 3


def range_figures(folder, stem, prefix):
    """Lowest margin, unity-gain frequency and gain over one range's levels."""
    paths = sorted(glob.glob(os.path.join(folder, f"{stem}_*.txt")))
    if len(paths) != LEVELS:
        raise MeasureError(f"{len(paths)} {stem}_*.txt in {folder}, {LEVELS} expected")
    results = [margin(*read_loop(path)) for path in paths]
    return {
        f"{prefix}pm_deg": min(pm for _, pm, _ in results),
        f"{prefix}ugf_mhz": min(ugf for ugf, _, _ in results) / 1e6,
        f"{prefix}gain_db": min(gain for _, _, gain in results),
    }


# crossover records, one a level, the input level in the file name
CROSSOVER = (("cross", ""), ("cross12", "range12_"))
CROSS_LEVELS = 13


def crossover_figures(folder, stem, prefix):
    """Lowest margin and unity-gain frequency through the pairs' crossover, with their levels."""
    results = []
    for path in glob.glob(os.path.join(folder, f"{stem}_*.txt")):
        match = re.fullmatch(rf"{stem}_(\d+\.\d+)\.txt", os.path.basename(path))
        if not match:
            raise MeasureError(f"{path}: no input level in the file name")
        ugf, pm, _ = margin(*read_loop(path))
        results.append((pm, ugf, float(match[1])))
    if len(results) != CROSS_LEVELS:
        raise MeasureError(f"{len(results)} {stem}_*.txt in {folder}, {CROSS_LEVELS} expected")
    pm, _, pm_level = min(results)
    _, ugf, ugf_level = min(results, key=lambda result: result[1])
    return {f"{prefix}pm_cross_deg": pm, f"{prefix}pm_cross_vin": pm_level,
            f"{prefix}ugf_cross_mhz": ugf / 1e6, f"{prefix}ugf_cross_vin": ugf_level}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = {}
        for stem, prefix in RANGES:
            figures.update(range_figures(folder, stem, prefix))
        for stem, prefix in CROSSOVER:
            figures.update(crossover_figures(folder, stem, prefix))
        table = read_headroom(os.path.join(folder, HEADROOM_FILE))
        figures.update(headroom(table))
        figures.update(sink_headroom(table))
    except MeasureError as error:
        print(f"measure.loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
