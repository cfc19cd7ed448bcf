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
from measure.loop import margin, read_gain
from measure.spectrum import read_samples, rms_difference, sndr, spectrum_dbc
from measure.table import MeasureError, read_table
from sim.fixture import (EDGE, PERIOD, TRACK, BenchError, corner_value, environment,
                         level_files, macro_deck, pwl)
from sim.session import Session, SimulationError, confirm_temperature
from trim.measure import printed_value
from trim.procedure import code_bits

MODEL_FILES = ("model/pippin_sh.sv", "model/pippin_sh_tb.sv")
PARAMETER_FILE = "params.txt"
FLAT_PARAMETER_FILE = "params_flat.txt"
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
EDGE_START    = 2e-6
EDGE_RAMP     = 100e-6
EDGE_STEP     = 100e-9
EDGE_MAX_STEP = 200e-9
RESISTOR_CHECK_F = 2e-12
RESISTOR_NOISE_SLACK = 0.05
HOLD_CELL   = "pippin_sampler"
HOLD_NET    = "hold"
LOAD        = "c.xcl.c1"


# ------------------------------------------------------------------ decks

TRIM_BITS = (4, 3, 2, 1, 0)


def trim_levels(code, high, low):
    """Level of each trim bit, TRIM4 to TRIM0, for a code."""
    return {bit: high if level else low for bit, level in zip(TRIM_BITS, code_bits(code))}


def staircase_points(vdd, range12=False, extra=()):
    """Source level and trim code of each period of the staircase run."""
    levels = blocks.levels(vdd, range12, extra)
    low, high, middle = levels[0], levels[-1], blocks.middle(vdd, range12)
    periods = [(low, TABLE_CODE)]
    periods += [(level, TABLE_CODE) for level in levels]
    periods += [(low, TABLE_CODE), (high, TABLE_CODE)]
    periods += [(middle, blocks.LOW_CODE), (middle, blocks.HIGH_CODE)]
    assert len(periods) == blocks.staircase_layout(vdd, range12, extra).aperture
    return periods


def aperture_points(vdd, range12=False, extra=()):
    """PWL points of the last period, a ramp through its falling edge at the middle level."""
    start = blocks.staircase_layout(vdd, range12, extra).aperture * PERIOD
    middle = blocks.middle(vdd, range12)
    low = middle - blocks.APERTURE_SLOPE * TRACK
    return [(start, middle), (start + EDGE, low), (start + PERIOD, low + blocks.APERTURE_SLOPE * PERIOD)]


def stepped(values):
    """PWL points holding each value for a period, with 1 ns edges."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        start = index * PERIOD
        points += [(start, values[index - 1]), (start + EDGE, values[index])]
    return points


def range_name(range12):
    return "1.2 V" if range12 else "1.8 V"


def range_level(range12):
    return "{vdd}" if range12 else "0"


def staircase_deck(paths, vdd, range12=False, extra=()):
    periods = staircase_points(vdd, range12, extra)
    source = pwl(stepped([round(level, 6) for level, _ in periods])
                 + [(time, round(value, 6)) for time, value in aperture_points(vdd, range12, extra)])
    periods.append((blocks.middle(vdd, range12), TABLE_CODE))
    levels = [trim_levels(code, vdd, 0) for _, code in periods]
    trims = {bit: pwl(stepped([level[bit] for level in levels])) for bit in TRIM_BITS}
    return macro_deck(paths, f"pippin_sh staircase, full-scale steps and trim codes, {range_name(range12)} range",
                      source, trims, saves=f"v(clk) v(src) v(xdut.{HOLD_NET}) v(vout)",
                      range_level=range_level(range12))


def ramp_deck(paths, vdd, range12=False):
    first = PERIOD + TRACK
    last = RAMP_SAMPLES * PERIOD + TRACK
    top = round(blocks.range_top(vdd, range12), 6)
    source = pwl([(0.0, RAMP_MARGIN), (first, RAMP_MARGIN), (last, top)])
    return macro_deck(paths, f"pippin_sh ramp against the model, {range_name(range12)} range", source,
                      trim_levels(TABLE_CODE, vdd, 0), saves="v(clk) v(src) v(vout)",
                      range_level=range_level(range12))


LOAD_CAP = "sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1"


def buffer_head(paths, title):
    """Title and includes of a deck of the buffer's leaves."""
    return f"""\
* {title}
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.include {level_files()[0]}
"""


def table_code_pins():
    """TRIM4 to TRIM0 of a buffer instance at the table's code, as nets."""
    levels = trim_levels(TABLE_CODE, "VDD", "0")
    return " ".join(levels[bit] for bit in TRIM_BITS)


def buffer_deck(paths, vdd):
    """Buffer with its loop broken for ac, and one in unity gain for noise in each range."""
    code = table_code_pins()
    return buffer_head(paths, "pippin_buf loop gain and output noise") + f"""
VDD VDD 0 {{vdd}}
VREF REF 0 1.8

* loop broken at the inverting input and closed at BUF, as in the loop bench
IREF REF IBIAS 1u
XBIAS VDD 0 IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias
XINP  VDD 0 VIN INN PDP PDN NDP NDN INP_P INP_N pippin_inp
XSUM  VDD 0 PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N pippin_sum
XTRIM VDD 0 {code} PDP PDN TRIM_N pippin_trim
XOUT  VDD 0 GP GN BUF pippin_out
XRNG  VDD 0 BUF VOUT 0 pippin_range
XCL   VOUT 0 {LOAD_CAP}
LBRK  BUF INN 1e9
CINJ  INN ACIN 1
VAC   ACIN 0 dc 0 ac 1
VIN   VIN 0 {vdd / 2:.6f}

* unity gain for noise, 1.8 V range
IREF2  REF IBIAS2 1u
XBIAS2 VDD 0 IBIAS2 INP_P2 INP_N2 SUM_N2 CAS_P2 CAS_N2 AB_P2 AB_N2 TRIM_N2 pippin_bias
XBUF2  VDD 0 VNOISE BUF2 {code} INP_P2 INP_N2 SUM_N2 CAS_P2 CAS_N2 AB_P2 AB_N2 TRIM_N2 pippin_buf
XRNG2  VDD 0 BUF2 VOUT2 0 pippin_range
XCL2   VOUT2 0 {LOAD_CAP}

* unity gain for noise, 1.2 V range
IREF3  REF IBIAS3 1u
XBIAS3 VDD 0 IBIAS3 INP_P3 INP_N3 SUM_N3 CAS_P3 CAS_N3 AB_P3 AB_N3 TRIM_N3 pippin_bias
XBUF3  VDD 0 VNOISE BUF3 {code} INP_P3 INP_N3 SUM_N3 CAS_P3 CAS_N3 AB_P3 AB_N3 TRIM_N3 pippin_buf
XRNG3  VDD 0 BUF3 VOUT3 VDD pippin_range
XCL3   VOUT3 0 {LOAD_CAP}

VNOISE VNOISE 0 dc {vdd / 2:.6f} ac 1

* lone divider resistor with 2 pF, to learn whether .noise counts its noise
VRC   RCIN 0 dc 0 ac 1
XRC   RCIN RCOUT 0 sky130_fd_pr__res_high_po_0p69 L=424
CRC   RCOUT 0 {RESISTOR_CHECK_F}
.end
"""


def edge_deck(paths, vdd):
    """Buffer in unity gain in the 1.8 V range, its input ramping slowly
    through the range. It has a deck of its own, because beside the
    open-loop buffer of the loop deck the ramp took thousands of steps."""
    low, top = blocks.LEVEL_MARGIN_V, vdd - blocks.LEVEL_MARGIN_V
    return buffer_head(paths, "pippin_buf slow ramp for the pair edges") + f"""
VDD   VDD 0 {{vdd}}
VREF  REF 0 1.8
IREF  REF IBIAS 1u
XBIAS VDD 0 IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias
XBUF  VDD 0 VRAMP BUF {table_code_pins()} INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_buf
XRNG  VDD 0 BUF VOUT 0 pippin_range
XCL   VOUT 0 {LOAD_CAP}
VRAMP VRAMP 0 pwl(0 {low} {EDGE_START} {low} {EDGE_START + EDGE_RAMP} {top:.6f})
.end
"""


def noise_levels(vdd, range12=False):
    """Input levels of the noise runs, the ends of the input range and VDD / 2."""
    return {"low": blocks.LEVEL_MARGIN_V, "mid": vdd / 2, "high": blocks.range_top(vdd, range12)}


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

def staircase_run(session, paths, vdd, temp, range12, extra, prints=()):
    """Staircase parameters of one range, and the reply to the extra prints."""
    folder = paths["SIGNOFF_DIR"]
    name = "staircase12" if range12 else "staircase"
    (folder / f"{name}.sp").write_text(staircase_deck(paths, vdd, range12, extra))
    periods = blocks.staircase_layout(vdd, range12, extra).periods
    stop = (periods - 1) * PERIOD + TRACK + blocks.DROOP_END_S + RECORD_TAIL
    reply = session.run([
        f"source {name}.sp",
        f"tran {TRAN_STEP} {stop} 0 {MAX_STEP}",
        "let clk = v(clk)",
        "let vsrc = v(src)",
        f"let vhold = v(xdut.{HOLD_NET})",
        "let vout = v(vout)",
        f"wrdata {name}.txt clk vsrc vhold vout",
        *prints,
        "destroy all",
    ])
    confirm_temperature(reply, temp, f"{range_name(range12)} staircase")
    return blocks.read_staircase(folder / f"{name}.txt", vdd, range12, extra), reply


def noise_runs(session, folder, vdd, temp):
    """Integrated output noise in uV of the buffer in each range at each noise level.

    ngspice has no periodic noise analysis, so the noise of the held sample is
    estimated from .noise of the buffer in unity gain at a fixed input. The
    density at VDD / 2 goes to noise_density.txt and range12_noise_density.txt.
    """
    figures = {}
    for range12, output in ((False, "vout2"), (True, "vout3")):
        prefix = "range12_" if range12 else ""
        for level, value in noise_levels(vdd, range12).items():
            commands = [
                f"alter vnoise dc = {value:.6f}",
                f"noise v({output}) vnoise dec 20 {NOISE_START} {NOISE_STOP}",
                "print onoise_total",
            ]
            if level == "mid":
                commands += ["setplot previous", f"wrdata {prefix}noise_density.txt onoise_spectrum"]
            reply = session.run(commands + ["destroy all"])
            confirm_temperature(reply, temp, f"{range_name(range12)} noise at {value:.4f} V")
            figures[f"{prefix}noise_{level}_uv"] = printed_value(reply, "onoise_total") * 1e6
        read_table(folder / f"{prefix}noise_density.txt", ("frequency", "onoise_spectrum"))
    return figures


def buffer_runs(session, folder, temp):
    """Unity-gain frequency and filter time constant from the buffer deck."""
    reply = session.run([
        "op",
        "ac dec 40 10 100meg",
        "let t = -v(buf) / v(inn)",
        "let t_re = real(t)",
        "let t_im = imag(t)",
        "wrdata loop.txt t_re t_im",
        "let passed = abs(v(vout) / v(buf))",
        "wrdata filter.txt passed",
        "destroy all",
    ])
    confirm_temperature(reply, temp, "buffer", analyses=2)
    ugf, _, _ = margin(*read_gain(folder / "loop.txt"))
    response = read_table(folder / "filter.txt", ("frequency", "passed"))
    return ugf, blocks.filter_tau_ns(response["frequency"], response["passed"])


def edge_run(session, paths, vdd, temp):
    """Input levels of the pairs' crossover and of the P pair's edge, from a
    slow ramp of the buffer alone in unity gain."""
    folder = paths["SIGNOFF_DIR"]
    (folder / "edge.sp").write_text(edge_deck(paths, vdd))
    reply = session.run([
        "source edge.sp",
        f"tran {EDGE_STEP} {EDGE_START + EDGE_RAMP} 0 {EDGE_MAX_STEP}",
        "let vin = v(vramp)",
        "let tail_p = v(xbuf.xinp.sp)",
        "wrdata edge.txt vin tail_p",
        "destroy all",
    ])
    confirm_temperature(reply, temp, "edge ramp")
    ramp = read_table(folder / "edge.txt", ("time", "vin", "tail_p"))
    rising = ramp["time"] > EDGE_START
    return blocks.pair_edges(ramp["vin"][rising], ramp["tail_p"][rising], blocks.middle(vdd))


def resistor_noise_left_out(session, temp):
    """Whether .noise leaves out the thermal noise of res_high_po.

    The buffer deck holds a lone resistor of the divider's kind with a plain
    capacitor, whose output noise is kT/C when the kit's model makes noise
    and nothing when it does not. Anything between fails.
    """
    reply = session.run([
        f"noise v(rcout) vrc dec 20 {NOISE_START} {NOISE_STOP}",
        "print onoise_total",
        "destroy all",
    ])
    confirm_temperature(reply, temp, "resistor noise check")
    share = printed_value(reply, "onoise_total") * 1e6 / blocks.ktc_noise_uv(RESISTOR_CHECK_F, temp)
    if share >= 1 - RESISTOR_NOISE_SLACK:
        return False, share
    if share <= RESISTOR_NOISE_SLACK:
        return True, share
    raise BenchError(f"the lone res_high_po makes {share:.3f} of kT/C, neither all nor none")


def block_parameters(session, paths, vdd, temp, noise=True):
    """Model parameters at the corner, from the buffer's loop, filter, edge ramp
    and .noise, then from both staircases with levels around the pair edges.

    The session starts on the buffer deck, and the edge ramp and staircases
    each load their own deck. Without noise the runs of .noise are left out
    and every noise figure is zero.
    """
    folder = paths["SIGNOFF_DIR"]
    ugf, filter_tau = buffer_runs(session, folder, temp)
    figures = noise_runs(session, folder, vdd, temp) if noise else {}
    left_out, share = resistor_noise_left_out(session, temp) if noise else (False, 0.0)
    edges = edge_run(session, paths, vdd, temp)
    extra = blocks.edge_levels(edges)

    capacitors = hold_capacitors(paths["SIGNOFF_NETLIST"])
    prints = [f"print @{path}[capacitance]" for path in capacitors + [LOAD]]
    wide, reply = staircase_run(session, paths, vdd, temp, False, extra, prints)
    capacitance = sum(printed_value(reply, f"@{path}[capacitance]") for path in capacitors)
    load = printed_value(reply, f"@{LOAD}[capacitance]")
    narrow, _ = staircase_run(session, paths, vdd, temp, True, extra)

    parameters = dict(wide)
    parameters.update({
        "settle_tau_ns":         blocks.settle_tau_ns(ugf),
        "filter_tau_ns":         filter_tau,
        "range12_settle_tau_ns": narrow["settle_tail_ns"],
        "range12_table":         narrow["table"],
        "pair_edges_v":          edges,
    })
    for name in ("gain", "offset_mv", "trim_step_mv", "slew_rise_v_per_us", "slew_fall_v_per_us"):
        parameters[f"range12_{name}"] = narrow[name]

    # The resistors' kT/C at the load is added by hand only where .noise
    # leaves it out.
    resistor_noise = blocks.ktc_noise_uv(load, temp) if left_out else 0.0
    if noise:
        parameters.update(figures)
        parameters.update({
            "noise_buffer_uv":          blocks.largest_noise_uv(
                figures[f"noise_{level}_uv"] for level in ("low", "mid", "high")),
            "range12_noise_buffer_uv":  blocks.largest_noise_uv(
                figures[f"range12_noise_{level}_uv"] for level in ("low", "mid", "high")),
            "noise_ktc_uv":             blocks.ktc_noise_uv(capacitance, temp),
            "noise_filter_uv":          resistor_noise,
            "range12_noise_divider_uv": resistor_noise,
            "resistor_noise_share":     share,
        })
    else:
        parameters.update({name: 0.0 for name in
                           ("noise_buffer_uv", "range12_noise_buffer_uv", "noise_ktc_uv",
                            "noise_filter_uv", "range12_noise_divider_uv")})

    session.log.write(f"## hold capacitance {capacitance * 1e12:.4f} pF, load {load * 1e12:.4f} pF, "
                      f"unity-gain frequency {ugf / 1e6:.4f} MHz, filter {filter_tau:.1f} ns, "
                      f"pair edges {', '.join(f'{edge:.4f}' for edge in edges)} V, settling tail "
                      f"{wide['settle_tail_ns']:.1f} ns (1.8 V range, not used) and "
                      f"{narrow['settle_tail_ns']:.1f} ns (1.2 V range)\n")
    return parameters


def transistor_ramp(session, paths, vdd, temp, range12=False):
    """Held samples of the ramp on the transistors in one range, input and held voltage."""
    folder = paths["SIGNOFF_DIR"]
    name = "ramp12" if range12 else "ramp"
    (folder / f"{name}.sp").write_text(ramp_deck(paths, vdd, range12))
    # held_samples also reads each hold's end, so the run covers the last hold
    stop = (RAMP_SAMPLES + 1) * PERIOD + RECORD_TAIL
    reply = session.run([
        f"source {name}.sp",
        f"tran {TRAN_STEP} {stop} 0 {MAX_STEP}",
        "let clk = v(clk)",
        "let vsrc = v(src)",
        "let vout = v(vout)",
        f"wrdata {name}.txt clk vsrc vout",
        "destroy all",
    ])
    confirm_temperature(reply, temp, f"{range_name(range12)} ramp")
    record = read_record(folder / f"{name}.txt", ("time", "clk", "vsrc", "vout"))
    edges = falling_edges(record["time"], record["clk"])
    if edges.size != RAMP_SAMPLES + 1:
        raise BenchError(f"{edges.size} falling clock edges in the ramp, {RAMP_SAMPLES + 1} expected")
    samples = np.array(held_samples(record, edges[1:]))
    return samples[:, 0], samples[:, 1]


# ------------------------------------------------------------------ model

def build_model(folder, parameters):
    """Write the parameter file and compile the model, and return the image."""
    sources = [Path.cwd() / name for name in MODEL_FILES]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"model source missing: {', '.join(missing)}")
    (folder / PARAMETER_FILE).write_text(blocks.parameter_text(parameters))
    image = folder / "pippin_sh.vvp"
    image.unlink(missing_ok=True)
    _call(folder, ["iverilog", "-g2012", "-o", str(image), *map(str, sources)])
    return image


def run_model(folder, image, vdd, stimulus, samples, range12, extra, parameter_file=None):
    """Run the model's testbench in one range, and return its held samples."""
    parameter_file = parameter_file or PARAMETER_FILE
    output = folder / f"model_{stimulus}{'12' if range12 else ''}_{Path(parameter_file).stem}.txt"
    output.unlink(missing_ok=True)
    _call(folder, ["vvp", "-n", str(image), f"+pippin_params={folder / parameter_file}",
                   f"+stimulus={stimulus}", f"+vdd={vdd}", f"+samples={samples}", f"+out={output}",
                   f"+range={'1.2' if range12 else '1.8'}", *extra])
    return read_samples(output, samples)


def _call(folder, command):
    with open(folder / "model.log", "a") as log:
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

    image = build_model(folder, parameters)
    rate = 1 / PERIOD
    figures = {}
    for range12, prefix in ((False, ""), (True, "range12_")):
        table = run_model(folder, image, vdd, "sine", SINE_SAMPLES, range12,
                          [f"+frequency_hz={SINE_HZ}", f"+amplitude_v={SINE_VPP / 2}"])
        result, spur, spur_bin = sndr(table["held_v"], SINE_CYCLES)
        write_spectrum(folder / f"{prefix}spectrum.txt", table["held_v"], rate)
        figures.update({
            f"{prefix}sndr_db":  result,
            f"{prefix}spur_dbc": spur,
            f"{prefix}spur_khz": spur_bin * rate / SINE_SAMPLES / 1e3,
        })

    # noise at VOUT, the hold capacitor's share through the range's gain
    ktc = parameters["noise_ktc_uv"]
    for prefix in ("", "range12_"):
        for level in ("low", "mid", "high"):
            figures[f"{prefix}noise_{level}_uv"] = parameters[f"{prefix}noise_{level}_uv"]
    figures.update({
        "noise_buffer_uv":          parameters["noise_buffer_uv"],
        "noise_ktc_uv":             ktc,
        "noise_filter_uv":          parameters["noise_filter_uv"],
        "noise_uv_rms":             math.sqrt(parameters["noise_buffer_uv"] ** 2 + ktc ** 2
                                              + parameters["noise_filter_uv"] ** 2),
        "filter_tau_ns":            parameters["filter_tau_ns"],
        "range12_noise_buffer_uv":  parameters["range12_noise_buffer_uv"],
        "range12_noise_divider_uv": parameters["range12_noise_divider_uv"],
        "range12_noise_uv_rms":     math.sqrt((parameters["range12_gain"] * ktc) ** 2
                                              + parameters["range12_noise_buffer_uv"] ** 2
                                              + parameters["range12_noise_divider_uv"] ** 2),
        "range12_gain":             parameters["range12_gain"],
        "aperture_ns":              parameters["aperture_measured_ns"],
        "resistor_noise_share":     parameters["resistor_noise_share"],
        "crossover_v":              parameters["pair_edges_v"][0],
        "table_levels":             len(parameters["table"]),
    })
    return figures


def match_bench(paths, vdd, temp):
    folder = paths["SIGNOFF_DIR"]

    # The transient carries no noise, so the model is compared without its draws.
    with open(folder / "blocks.log", "w") as log, \
            Session(_first_deck(paths, vdd), folder, log) as session:
        parameters = block_parameters(session, paths, vdd, temp, noise=False)
        ramps = {range12: transistor_ramp(session, paths, vdd, temp, range12) for range12 in (False, True)}

    image = build_model(folder, parameters)
    (folder / FLAT_PARAMETER_FILE).write_text(blocks.parameter_text(blocks.flat_tables(parameters)))
    figures = {}
    for range12, prefix in ((False, ""), (True, "range12_")):
        vin, held = ramps[range12]
        top = round(blocks.range_top(vdd, range12), 6)
        ramp = [f"+start_v={RAMP_MARGIN}", f"+stop_v={top}"]
        table = run_model(folder, image, vdd, "ramp", RAMP_SAMPLES, range12, ramp)
        flat = run_model(folder, image, vdd, "ramp", RAMP_SAMPLES, range12, ramp, FLAT_PARAMETER_FILE)
        if np.max(np.abs(table["vin_v"] - vin)) > 1e-3:
            raise BenchError(f"the model's ramp and the transistors' ramp differ by more than 1 mV "
                             f"in the {range_name(range12)} range")

        lines = ["sample vin_v transistor_v model_v"]
        lines += [f"{index + 1} {a:.9f} {b:.9f} {c:.9f}"
                  for index, (a, b, c) in enumerate(zip(vin, held, table["held_v"]))]
        (folder / f"{prefix}match.txt").write_text("\n".join(lines) + "\n")
        ideal = blocks.RANGE12_GAIN if range12 else 1.0
        error = rms_difference(table["held_v"], held)
        if not error > 0:
            raise BenchError(f"the model matches the transistors exactly in the {range_name(range12)} range")
        figures.update({
            f"{prefix}model_err_mv_rms": error * 1e3,
            f"{prefix}model_flat_err_mv_rms": rms_difference(flat["held_v"], held) * 1e3,
            f"{prefix}model_table_ratio": rms_difference(flat["held_v"], held) / error,
            f"{prefix}model_err_mv_max": float(np.max(np.abs(table["held_v"] - held)) * 1e3),
            f"{prefix}held_err_mv_max":  float(np.max(np.abs(held - ideal * vin)) * 1e3),
        })
    return figures


def _first_deck(paths, vdd):
    deck = paths["SIGNOFF_DIR"] / "buffer.sp"
    deck.write_text(buffer_deck(paths, vdd))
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
