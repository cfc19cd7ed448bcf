# ------------------------------------------------------------------------------
# model/bench.py  sndr and model_match command benches
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import blocks
from measure.held import falling_edges, held_samples, read_record
from measure.loop import margin, read_loop
from measure.spectrum import read_samples, rms_difference, sndr, spectrum_dbc
from measure.table import MeasureError
from sim.fixture import (EDGE, PERIOD, TRACK, BenchError, corner_value, environment,
                         level_files, macro_deck, pwl)
from sim.session import Session, SimulationError, confirm_temperature
from trim.measure import printed_value
from trim.procedure import code_bits

MODEL_FILES = ("model/pippin_sh.sv", "model/pippin_sh_tb.sv")
SIMULATION_LIMIT_S = 600

# ------------------------------------------------------------------ test signals
SINE_HZ      = 1100
SINE_VPP     = 1.2
SINE_SAMPLES = 1000
SINE_CYCLES  = 11
RAMP_SAMPLES = 50
RAMP_MARGIN  = 0.15
TABLE_CODE   = blocks.TABLE_CODE

# ------------------------------------------------------------------ block simulations
TRAN_STEP   = 10e-9
MAX_STEP    = 50e-9
RECORD_TAIL = 0.2e-6
NOISE_START = 100
NOISE_STOP  = 100e6
HOLD_CELL   = "pippin_sampler"
HOLD_NET    = "hold"


# ------------------------------------------------------------------ decks

TRIM_BITS = (4, 3, 2, 1, 0)


def trim_levels(code, high, low):
    """Level of each trim bit, TRIM4 to TRIM0, for a code."""
    return {bit: high if level else low for bit, level in zip(TRIM_BITS, code_bits(code))}


def staircase_points(vdd):
    """Source level and trim code of each period of the staircase run."""
    levels = blocks.levels(vdd)
    low, high, middle = levels[0], levels[-1], vdd / 2
    periods = [(low, TABLE_CODE)]
    periods += [(level, TABLE_CODE) for level in levels]
    periods += [(low, TABLE_CODE), (high, TABLE_CODE)]
    periods += [(middle, blocks.LOW_CODE), (middle, blocks.HIGH_CODE)]
    assert len(periods) == blocks.APERTURE_PERIOD
    return periods


def aperture_points(vdd):
    """PWL points of the last period, a ramp through its falling edge at VDD / 2."""
    start = blocks.APERTURE_PERIOD * PERIOD
    low = vdd / 2 - blocks.APERTURE_SLOPE * TRACK
    return [(start, vdd / 2), (start + EDGE, low), (start + PERIOD, low + blocks.APERTURE_SLOPE * PERIOD)]


def stepped(values):
    """PWL points holding each value for a period, with 1 ns edges."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        start = index * PERIOD
        points += [(start, values[index - 1]), (start + EDGE, values[index])]
    return points


def staircase_deck(paths, vdd):
    periods = staircase_points(vdd)
    source = pwl(stepped([round(level, 6) for level, _ in periods])
                 + [(time, round(value, 6)) for time, value in aperture_points(vdd)])
    periods.append((vdd / 2, TABLE_CODE))
    levels = [trim_levels(code, vdd, 0) for _, code in periods]
    trims = {bit: pwl(stepped([level[bit] for level in levels])) for bit in TRIM_BITS}
    return macro_deck(paths, "pippin_sh staircase, full-scale steps and trim codes", source, trims,
                      saves=f"v(clk) v(src) v(xdut.{HOLD_NET}) v(vout)")


def ramp_deck(paths, vdd):
    first = PERIOD + TRACK
    last = RAMP_SAMPLES * PERIOD + TRACK
    source = pwl([(0.0, RAMP_MARGIN), (first, RAMP_MARGIN), (last, round(vdd - RAMP_MARGIN, 6))])
    return macro_deck(paths, "pippin_sh ramp against the model", source, trim_levels(TABLE_CODE, vdd, 0),
                      saves="v(clk) v(src) v(vout)")


def buffer_deck(paths, vdd):
    """Buffer with its loop broken for ac, and a second one in unity gain for noise."""
    levels = trim_levels(TABLE_CODE, "VDD", "0")
    code = " ".join(levels[bit] for bit in TRIM_BITS)
    return f"""\
* pippin_buf loop gain and output noise
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.include {level_files()[0]}

VDD VDD 0 {{vdd}}
VREF REF 0 1.8

* loop broken at the inverting input, as in the loop bench
IREF REF IBIAS 1u
XBIAS VDD 0 IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias
XINP  VDD 0 VIN INN PDP PDN NDP NDN INP_P INP_N pippin_inp
XSUM  VDD 0 PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N pippin_sum
XTRIM VDD 0 {code} PDP PDN TRIM_N pippin_trim
XOUT  VDD 0 GP GN VOUT pippin_out
XCL   VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1
LBRK  VOUT INN 1e9
CINJ  INN ACIN 1
VAC   ACIN 0 dc 0 ac 1
VIN   VIN 0 {vdd / 2:.6f}

* unity gain for noise
IREF2 REF IBIAS2 1u
XBIAS2 VDD 0 IBIAS2 INP_P2 INP_N2 SUM_N2 CAS_P2 CAS_N2 AB_P2 AB_N2 TRIM_N2 pippin_bias
XBUF2  VDD 0 VIN2 VOUT2 {code} INP_P2 INP_N2 SUM_N2 CAS_P2 CAS_N2 AB_P2 AB_N2 TRIM_N2 pippin_buf
XCL2   VOUT2 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1
VIN2   VIN2 0 dc {vdd / 2:.6f} ac 1
.end
"""


def hold_capacitors(netlist):
    """Paths of the capacitors from the hold node to VSS in the sampler."""
    text = Path(netlist).read_text(errors="replace")
    match = re.search(rf"^\s*\.subckt\s+{HOLD_CELL}\s+(.*?)^\s*\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist} has no {HOLD_CELL}")
    paths = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or {fields[1].lower(), fields[2].lower()} != {HOLD_NET, "vss"}:
            continue
        name = fields[0].lower()
        if name.startswith("x") and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            paths.append(f"c.xdut.xsamp.{name}.c1")
        elif name.startswith("c"):
            paths.append(f"c.xdut.xsamp.{name}")
    if not paths:
        raise BenchError(f"no capacitor from {HOLD_NET} to VSS in {HOLD_CELL}")
    return paths


# ------------------------------------------------------------------ block simulations

def block_parameters(session, paths, vdd, temp):
    """Model parameters at the corner, from the staircase, the loop and .noise."""
    folder = paths["SIGNOFF_DIR"]
    stop = (blocks.PERIODS - 1) * PERIOD + TRACK + blocks.DROOP_END_S + RECORD_TAIL
    capacitors = hold_capacitors(paths["SIGNOFF_NETLIST"])
    reply = session.run([
        f"tran {TRAN_STEP} {stop} 0 {MAX_STEP}",
        "let clk = v(clk)",
        "let vsrc = v(src)",
        f"let vhold = v(xdut.{HOLD_NET})",
        "let vout = v(vout)",
        "wrdata staircase.txt clk vsrc vhold vout",
        *[f"print @{path}[capacitance]" for path in capacitors],
        "destroy all",
    ])
    confirm_temperature(reply, temp, "staircase")
    capacitance = sum(printed_value(reply, f"@{path}[capacitance]") for path in capacitors)
    parameters = blocks.read_staircase(folder / "staircase.txt", vdd)

    (folder / "buffer.sp").write_text(buffer_deck(paths, vdd))
    reply = session.run([
        "source buffer.sp",
        "op",
        "ac dec 40 10 100meg",
        "let t = -v(vout) / v(inn)",
        "let t_re = real(t)",
        "let t_im = imag(t)",
        "wrdata loop.txt t_re t_im",
        f"noise v(vout2) vin2 dec 20 {NOISE_START} {NOISE_STOP}",
        "print onoise_total",
    ])
    confirm_temperature(reply, temp, "buffer", analyses=3)
    ugf, _, _ = margin(*read_loop(folder / "loop.txt"))
    noise = printed_value(reply, "onoise_total")
    if not noise > 0:
        raise BenchError(f"integrated output noise {noise} V is not positive")

    parameters.update({
        "settle_tau_ns":   blocks.settle_tau_ns(ugf),
        "noise_buffer_uv": noise * 1e6,
        "noise_ktc_uv":    blocks.ktc_noise_uv(capacitance, temp),
    })
    session.log.write(f"## hold capacitance {capacitance * 1e12:.4f} pF, "
                      f"unity-gain frequency {ugf / 1e6:.4f} MHz\n")
    return parameters


def transistor_ramp(session, paths, vdd, temp):
    """Held samples of the ramp on the transistors, input and held voltage."""
    folder = paths["SIGNOFF_DIR"]
    (folder / "ramp.sp").write_text(ramp_deck(paths, vdd))
    # held_samples also reads each hold's end, so the run covers the last hold
    stop = (RAMP_SAMPLES + 1) * PERIOD + RECORD_TAIL
    reply = session.run([
        "source ramp.sp",
        f"tran {TRAN_STEP} {stop} 0 {MAX_STEP}",
        "let clk = v(clk)",
        "let vsrc = v(src)",
        "let vout = v(vout)",
        "wrdata ramp.txt clk vsrc vout",
    ])
    confirm_temperature(reply, temp, "ramp")
    record = read_record(folder / "ramp.txt", ("time", "clk", "vsrc", "vout"))
    edges = falling_edges(record["time"], record["clk"])
    if edges.size != RAMP_SAMPLES + 1:
        raise BenchError(f"{edges.size} falling clock edges in the ramp, {RAMP_SAMPLES + 1} expected")
    samples = np.array(held_samples(record, edges[1:]))
    return samples[:, 0], samples[:, 1]


# ------------------------------------------------------------------ model

def run_model(folder, parameters, vdd, stimulus, samples, extra):
    """Compile and run the model's testbench with these parameters, and return its held samples."""
    sources = [Path.cwd() / name for name in MODEL_FILES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"model source missing: {', '.join(missing)}")
    (folder / "params.txt").write_text(blocks.parameter_text(parameters))
    image = folder / "pippin_sh.vvp"
    output = folder / f"model_{stimulus}.txt"
    output.unlink(missing_ok=True)
    commands = [
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
        ["vvp", "-n", str(image), f"+pippin_params={folder / 'params.txt'}", f"+stimulus={stimulus}",
         f"+vdd={vdd}", f"+samples={samples}", f"+out={output}", *extra],
    ]
    with open(folder / "model.log", "a") as log:
        for command in commands:
            log.write("$ " + " ".join(command) + "\n")
            log.flush()
            try:
                run = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                     timeout=SIMULATION_LIMIT_S)
            except FileNotFoundError:
                raise BenchError(f"{command[0]} is not on PATH") from None
            except subprocess.TimeoutExpired:
                raise BenchError(f"{command[0]} ran over {SIMULATION_LIMIT_S} s") from None
            if run.returncode != 0:
                raise BenchError(f"{command[0]} exited {run.returncode}, see {folder / 'model.log'}")
    return read_samples(output, samples)


def write_spectrum(path, samples, sample_rate):
    levels = spectrum_dbc(samples, SINE_CYCLES)
    lines = ["bin frequency_hz power_dbc"]
    lines += [f"{index} {index * sample_rate / len(samples):.6g} {level:.6g}"
              for index, level in enumerate(levels)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ benches

def sndr_bench(paths, vdd, temp):
    folder = paths["SIGNOFF_DIR"]
    with open(folder / "blocks.log", "w") as log, \
            Session(_first_deck(paths, vdd), folder, log) as session:
        parameters = block_parameters(session, paths, vdd, temp)

    table = run_model(folder, parameters, vdd, "sine", SINE_SAMPLES,
                      [f"+frequency_hz={SINE_HZ}", f"+amplitude_v={SINE_VPP / 2}"])
    result, spur, spur_bin = sndr(table["held_v"], SINE_CYCLES)
    rate = 1 / PERIOD
    write_spectrum(folder / "spectrum.txt", table["held_v"], rate)
    return {
        "sndr_db":           result,
        "noise_uv_rms":      math.hypot(parameters["noise_buffer_uv"], parameters["noise_ktc_uv"]),
        "noise_buffer_uv":   parameters["noise_buffer_uv"],
        "noise_ktc_uv":      parameters["noise_ktc_uv"],
        "spur_dbc":          spur,
        "spur_khz":          spur_bin * rate / SINE_SAMPLES / 1e3,
        "aperture_ns":       parameters["aperture_measured_ns"],
    }


def match_bench(paths, vdd, temp):
    folder = paths["SIGNOFF_DIR"]
    with open(folder / "blocks.log", "w") as log, \
            Session(_first_deck(paths, vdd), folder, log) as session:
        parameters = block_parameters(session, paths, vdd, temp)
        vin, held = transistor_ramp(session, paths, vdd, temp)

    # The transient carries no noise, so the model is compared without its draws.
    quiet = dict(parameters, noise_buffer_uv=0.0, noise_ktc_uv=0.0)
    table = run_model(folder, quiet, vdd, "ramp", RAMP_SAMPLES,
                      [f"+start_v={RAMP_MARGIN}", f"+stop_v={round(vdd - RAMP_MARGIN, 6)}"])
    if np.max(np.abs(table["vin_v"] - vin)) > 1e-3:
        raise BenchError("the model's ramp and the transistors' ramp differ by more than 1 mV")

    lines = ["sample vin_v transistor_v model_v"]
    lines += [f"{index + 1} {a:.9f} {b:.9f} {c:.9f}"
              for index, (a, b, c) in enumerate(zip(vin, held, table["held_v"]))]
    (folder / "match.txt").write_text("\n".join(lines) + "\n")
    difference = 1e3 * (table["held_v"] - held)
    return {
        "model_err_mv_rms":  rms_difference(table["held_v"], held) * 1e3,
        "model_err_mv_max":  float(np.max(np.abs(difference))),
        "held_err_mv_max":   float(np.max(np.abs(held - vin)) * 1e3),
    }


def _first_deck(paths, vdd):
    deck = paths["SIGNOFF_DIR"] / "staircase.sp"
    deck.write_text(staircase_deck(paths, vdd))
    return deck


BENCHES = {"sndr": sndr_bench, "model_match": match_bench}


def main(arguments):
    start = time.monotonic()
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m model.bench {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        paths = environment()
        vdd, temp = corner_value("VDD"), corner_value("TEMP")
        figures = BENCHES[arguments[0]](paths, vdd, temp)
    except (BenchError, SimulationError, MeasureError, ValueError, OSError) as error:
        print(f"{arguments[0]} bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"{arguments[0]} bench: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
