# ------------------------------------------------------------------------------
# sim/fixture.py  inputs and macro fixture of the command benches
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

LEVEL_FILES = ("pippin_buf.spice", "pippin_sh.spice")
INVERTER = "sky130_fd_sc_hd__inv_1"
INVERTER_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ------------------------------------------------------------------ timing (s)
PERIOD = 10e-6
TRACK  = 3e-6
EDGE   = 1e-9
RELTOL = 1e-4

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set noaskquit
set wr_singlescale
set wr_vecnames
"""


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------ inputs

def environment():
    """Run folder, corner header and cell netlist that signoff hands a command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    paths = {name: Path(os.environ[name]).resolve() for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names no file: {paths[name]}")
    paths["SIGNOFF_DIR"].mkdir(parents=True, exist_ok=True)
    (paths["SIGNOFF_DIR"] / ".spiceinit").write_text(SPICEINIT)
    return paths


def corner_value(name):
    """A corner's number from the SIGNOFF_ variable of that name."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is not a number: {text!r}") from None


def level_files():
    """The two levels above the leaves, which the cell netlist leaves out."""
    folder = (Path.cwd() / "spice").resolve()
    files = [folder / name for name in LEVEL_FILES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"level netlist missing: {', '.join(missing)}")
    return files


def defines(netlist, cell):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(Path(netlist).read_text(errors="replace")))


def inverter_include(netlist, folder):
    """Include line for the clock inverter, unless the cell netlist has it already."""
    if defines(netlist, INVERTER):
        return ""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    library = Path(pdk) / INVERTER_LIBRARY
    if not library.is_file():
        raise BenchError(f"no standard-cell netlist at {library}")

    # Copy the one cell, because the whole library costs seconds to parse.
    text = library.read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{INVERTER}\s.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{library} does not define {INVERTER}")
    path = Path(folder) / f"{INVERTER}.spice"
    path.write_text(f"* {INVERTER} from the PDK\n{match.group(0)}\n")
    return f".include {path}\n"


# ------------------------------------------------------------------ macro deck

def pwl(points):
    """PWL source text from (time, value) pairs."""
    return "PWL(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def macro_deck(paths, title, source, trims, params="", saves="v(clk) v(vout) v(src) v(vdd)", range_level="0"):
    """Whole macro with its supplies, clock, source resistor and 2 pF load.

    source is the value of VSRC, trims maps each trim bit 4..0 to the value of
    its source, range_level is that of RANGE (0 for the 1.8 V range), and
    params adds a .param line.
    """
    levels = level_files()
    inverter = inverter_include(paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"])
    hold = PERIOD - TRACK - EDGE
    trim_lines = "\n".join(f"VT{bit} TRIM{bit} 0 {trims[bit]}" for bit in (4, 3, 2, 1, 0))
    param_line = f".param {params}\n" if params else ""
    return f"""\
* {title}
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
{inverter}.include {levels[0]}
.include {levels[1]}
{param_line}.options reltol={RELTOL}

XDUT VDD VSS VIN VOUT CLK IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE pippin_sh

* supplies and reference
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VREF REF 0 1.8
IREF REF IBIAS 1u

* source, clock and load
VSRC SRC 0 {source}
RSRC SRC VIN 10k
VCKB CLKB 0 PULSE(0 {{vdd}} {TRACK} {EDGE} {EDGE} {hold} {PERIOD})
XCKB CLKB VSS VSS VDD VDD CLK {INVERTER}
XCL VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* trim code and range
{trim_lines}
VRNG RANGE 0 {range_level}

.save {saves}
.end
"""
