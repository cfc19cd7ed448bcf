# ------------------------------------------------------------------------------
# trim/bench.py  trim search and trimmed-offset checks
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import time

from measure.table import read_table
from sim.fixture import PERIOD, TRACK, BenchError, defines, environment, macro_deck
from sim.session import (FAILURE, Session, SimulationError, analysis_temperatures,
                         confirm_temperature)
from trim.measure import file_offset_mv
from trim.procedure import CODES, code_bits, pick_code, span_mv, worst_mv

# ------------------------------------------------------------------ conditions
TRIM_VDD    = 1.8
TRIM_TEMP   = 27
TRIM_VIN    = 0.9
CHECK_VDDS  = (1.62, 1.98)
CHECK_TEMPS = (-20, 85)
EDGE_MARGIN = 0.15
SHARE_VDD   = 1.62
SHARE_TEMP  = -20
SHARE_VCM   = 0.9
SHARE_STEP  = 1e-3
SHARE_SLACK = 0.01
P_DRAIN_V   = 0.30
N_HEADROOM  = 0.30

# ------------------------------------------------------------------ timing (s)
# Each run holds its second conversion. The first hold after the operating
# point is about 3 mV off, because the op does not set the bootstrap charge.
# The default reltol of 1e-3 moves the held value by about 0.5 mV. Without
# an explicit maximum step ngspice caps it at the 10 ns print step. 50 ns
# halves the run time and moves a held value by at most 14 uV.
HOLD_DELAY  = 3e-6
TRAN_STEP   = 10e-9
MAX_STEP    = 50e-9
RECORD_FROM = PERIOD - 0.5e-6
TRAN_STOP   = PERIOD + TRACK + HOLD_DELAY + 0.2e-6


# ------------------------------------------------------------------ decks

def conversion_deck(paths):
    bits = " ".join(f"trim_b{bit}=0" for bit in (4, 3, 2, 1, 0))
    trims = {bit: f"{{vdd*trim_b{bit}}}" for bit in (4, 3, 2, 1, 0)}
    return macro_deck(paths, "pippin_sh held offset against trim code", "{vin_dc}", trims,
                      params=f"vin_dc={TRIM_VIN} {bits}")


def share_deck(paths):
    return f"""\
* pippin_inp share of gm between the pairs
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}

XBIAS VDD VSS IBIAS INP_P INP_N VSS VDD VSS VDD VSS VSS pippin_bias
XINP VDD VSS INP INN PDP PDN NDP NDN INP_P INP_N pippin_inp

* supplies and reference
VDD VDD 0 {SHARE_VDD}
VSS VSS 0 0
VREF REF 0 1.8
IREF REF IBIAS 1u

* input, common mode with a differential step
VCM CM 0 {SHARE_VCM}
VDIF DIF 0 0
EINP INP CM DIF 0 0.5
EINN INN CM DIF 0 -0.5

* drains at the summing stage levels. Drain currents count out of the P
* drains and into the N drains, so i(vndn) - i(vndp) enters with its sign flipped.
VPDP PDP 0 {P_DRAIN_V}
VPDN PDN 0 {P_DRAIN_V}
VNDP NDP 0 {SHARE_VDD - N_HEADROOM:.4f}
VNDN NDN 0 {SHARE_VDD - N_HEADROOM:.4f}

.control
option temp={SHARE_TEMP}
dc VDIF -{SHARE_STEP} {SHARE_STEP} {SHARE_STEP}
let width = {2 * SHARE_STEP}
let gmp = ((i(vpdp)[2] - i(vpdn)[2]) - (i(vpdp)[0] - i(vpdn)[0])) / width
let gmn = ((i(vndp)[2] - i(vndn)[2]) - (i(vndp)[0] - i(vndn)[0])) / width
echo "share_gmp = $&gmp"
echo "share_gmn = $&gmn"
.endc
.end
"""


# ------------------------------------------------------------------ runs

def convert(session, folder, code, vdd=TRIM_VDD, temp=TRIM_TEMP, vin=TRIM_VIN):
    """Held offset in mV of one conversion."""
    start = time.monotonic()
    record = folder / "conversion.txt"
    record.unlink(missing_ok=True)
    levels = [f"alterparam trim_b{bit}={level}" for bit, level in zip((4, 3, 2, 1, 0), code_bits(code))]
    reply = session.run([
        f"alterparam vdd={vdd}",
        f"alterparam vin_dc={vin}",
        *levels,
        "reset",
        f"option temp={temp}",
        f"tran {TRAN_STEP} {TRAN_STOP} {RECORD_FROM} {MAX_STEP}",
        f"wrdata {record.name} v(clk) v(vout) v(src) v(vdd)",
        "destroy all",
    ])

    confirm_temperature(reply, temp, f"code {code}")
    supply = read_table(record, ["v(vdd)"])["v(vdd)"]
    if abs(supply.mean() - vdd) > 1e-6:
        raise BenchError(f"code {code}: supply {supply.mean():.4f} V, not {vdd} V")

    offset = file_offset_mv(record, delay=HOLD_DELAY)
    session.log.write(f"## code {code:2d} vdd {vdd} temp {temp} vin {vin:.3f}: {offset:+.4f} mV"
                      f" in {time.monotonic() - start:.2f} s\n")
    return offset


def trim_sample(paths):
    folder = paths["SIGNOFF_DIR"]
    deck = folder / "trim.sp"
    deck.write_text(conversion_deck(paths))

    with open(folder / "trim.log", "w") as log, Session(deck, folder, log) as session:
        sweep = {code: [convert(session, folder, code)] for code in range(CODES)}
        result = pick_code(sweep, count=1)

        checks = [convert(session, folder, result.code, vdd=vdd, temp=temp)
                  for vdd in CHECK_VDDS for temp in CHECK_TEMPS]
        edges = [convert(session, folder, result.code, vin=vin)
                 for vin in (EDGE_MARGIN, round(TRIM_VDD - EDGE_MARGIN, 6))]
    return result, checks, [edges[0], result.trimmed_mv, edges[1]]


def p_share(paths):
    folder = paths["SIGNOFF_DIR"]
    if not defines(paths["SIGNOFF_NETLIST"], "pippin_inp"):
        raise BenchError("the cell netlist has no pippin_inp")
    deck = folder / "share.sp"
    deck.write_text(share_deck(paths))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "share.log").write_text(run.stdout + run.stderr)

    values = dict(re.findall(r"^share_(gmp|gmn) = (\S+)$", run.stdout, re.MULTILINE))
    failures = [line for line in run.stdout.splitlines() if FAILURE.search(line)]
    if run.returncode != 0 or failures or len(values) != 2:
        raise SimulationError(f"share run failed, see {folder / 'share.log'}")
    if analysis_temperatures(run.stdout.splitlines()) != [SHARE_TEMP]:
        raise BenchError(f"share run not at {SHARE_TEMP} C, see {folder / 'share.log'}")
    gm_p, gm_n = float(values["gmp"]), float(values["gmn"])
    share = gm_p / (gm_p + gm_n) if gm_p + gm_n != 0 else float("nan")
    if not -SHARE_SLACK <= share <= 1 + SHARE_SLACK:
        raise BenchError(f"pair transconductances {gm_p:.3e} and {gm_n:.3e} S differ in sign")
    return share


def main():
    start = time.monotonic()
    try:
        paths = environment()
        result, checks, edges = trim_sample(paths)
        share = p_share(paths)
    except (BenchError, SimulationError, ValueError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    figures = {
        "offset_trimmed_mv":   worst_mv(checks),
        "offset_untrimmed_mv": result.untrimmed_mv,
        "offset_span_mv":      span_mv(edges),
        "trim_code":           result.code,
        "trim_step_mv":        abs(result.step_mv),
        "trim_dnl_step":       result.dnl_step,
        "p_share_low_supply":  share,
        "trim_range_mv":       result.range_mv,
        "trim_max_step":       result.largest_step,
        "trim_min_step":       result.smallest_step,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"trim bench: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
