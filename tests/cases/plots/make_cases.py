#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tests/cases/plots/make_cases.py  writes the plot test inputs
# ------------------------------------------------------------------------------
"""Types out the spectrum and trim-log cases in tests/cases/plots.

The garbled and incomplete variants are derived from the good files here too.
Run it from anywhere after changing a case.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# spectrum
# ------------------------------------------------------------------------------

POINTS       = 1000
RATE_HZ      = 100e3
TONE_BIN     = 11
AMPLITUDE_V  = 0.6
NOISE_V_RMS  = 100e-6
SEED         = 11


def spectrum_lines():
    """A 1.2 Vpp tone at bin 11 on white noise, in dB against the tone."""
    time = np.arange(POINTS) / RATE_HZ
    noise = np.random.default_rng(SEED).normal(0.0, NOISE_V_RMS, POINTS)
    signal = AMPLITUDE_V * np.sin(2 * np.pi * TONE_BIN * RATE_HZ / POINTS * time) + noise
    amplitude = 2 * np.abs(np.fft.rfft(signal - signal.mean())) / POINTS
    amplitude[0] /= 2
    power = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[TONE_BIN])
    lines = ["bin frequency_hz power_dbc"]
    lines += [f"{k} {k * RATE_HZ / POINTS:.1f} {value:.3f}" for k, value in enumerate(power)]
    return lines


# ------------------------------------------------------------------------------
# trim.log
# ------------------------------------------------------------------------------

UNTRIMMED_MV = -0.6
STEP_MV      = 0.466


def code_line(code, offset, vdd=1.8, temp=27, vin=0.9):
    return f"## code {code:2d} vdd {vdd} temp {temp} vin {vin:.3f}: {offset:+.4f} mV in 1.50 s"


def trim_lines():
    """Sweep with code 17 nearest zero, then checks at code 17 far from the sweep's value."""
    lines = ["ngspice 1510 -> echo @@batch1", "## unit current 1.9508 nA"]
    for code in range(32):
        lines += [f"ngspice {1520 + code} -> tran 1e-08 1.62e-05 9.5e-06 5e-08",
                  code_line(code, UNTRIMMED_MV + STEP_MV * (code - 15.5))]
    lines += [code_line(17, 5.0 + index, vdd, temp) for index, (vdd, temp) in
              enumerate([(1.62, -20), (1.62, 85), (1.98, -20), (1.98, 85)])]
    lines += [code_line(17, -4.0, vin=0.15), code_line(17, 4.5, vin=1.65)]
    return lines


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    spectrum = spectrum_lines()
    write("spectrum_tone11.txt", spectrum)
    write("spectrum_garbled.txt", spectrum[:42] + ["41 4100.0 -97.1x"] + spectrum[43:])
    write("spectrum_bin_missing.txt", spectrum[:21] + spectrum[22:])

    trim = trim_lines()
    write("trim_sweep.log", trim)
    write("trim_garbled.log", [line.replace("+0.0990 mV", "+0.09.90 mV") for line in trim])
    write("trim_code_missing.log", [line for line in trim if not line.startswith("## code  9 vdd 1.8 ")])


if __name__ == "__main__":
    main()
