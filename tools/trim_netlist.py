#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tools/trim_netlist.py  types out spice/pippin_trim.spice
# ------------------------------------------------------------------------------
"""Write the trim DAC netlist, whose 31 unit sinks are too regular to type."""

import sys
from pathlib import Path

BITS = 5
REFERENCE_DEVICES = 32

# One device for the reference diode and every unit, so that the ratio is a
# count of devices and no width or length effect enters it.
UNIT_W = 2
UNIT_L = 8


def diffusion(width):
    """Drain and source area and perimeter for a single-finger device."""
    return "ad=%.3g as=%.3g pd=%.3g ps=%.3g" % (
        width * 0.29, width * 0.29, 2 * (width + 0.29), 2 * (width + 0.29))


def nfet(name, drain, gate, width, length):
    return "%s %s %s VSS VSS sky130_fd_pr__nfet_01v8 W=%g L=%g %s" % (
        name, drain, gate, width, length, diffusion(width))


def netlist():
    lines = [
        "*" + "-" * 78,
        "* pippin_trim.spice  5-bit steered offset-trim current DAC",
        "*" + "-" * 78,
        "* Typed out by tools/trim_netlist.py; edit the script, not this file.",
        "* Bit k steers 2^k unit sinks to TRA while TRIMk is high, else to TRB,",
        "* so the total never changes. TRA sits on the PDP folding node, where",
        "* extra current raises VOUT.",
        "",
        ".subckt pippin_trim VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRA TRB TRIM_N",
        "",
        "*" + "-" * 64 + " reference diode",
        "* TRIM_N brings a quarter of a bias unit, so %d copies of the unit device"
        % REFERENCE_DEVICES,
        "* set about 1.95 nA a unit. The step then follows the tail current and the",
        "* Zener-held gm, not the NMOS corner. The units sit at the folding nodes'",
        "* 0.29 V, below the diodes' gate voltage, and lose up to 2 % to their output",
        "* conductance, so 34 copies left the step under the 1.84 nA that the trim",
        "* range needs.",
    ]
    for device in range(REFERENCE_DEVICES):
        lines.append(nfet("XMD%d" % device, "TRIM_N", "TRIM_N", UNIT_W, UNIT_L))
    for bit in range(BITS):
        lines += [
            "",
            "*" + "-" * 64 + " bit %d" % bit,
            "* local inverter, minimum size, static",
            "XMIN%d TRIMB%d TRIM%d VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 %s"
            % (bit, bit, bit, diffusion(0.42)),
            "XMIP%d TRIMB%d TRIM%d VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 %s"
            % (bit, bit, bit, diffusion(0.84)),
            "* steering pair, L 0.5 keeps off-leakage far below a unit",
            "XMSA%d TRA TRIM%d D%d VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 %s"
            % (bit, bit, bit, diffusion(0.42)),
            "XMSB%d TRB TRIMB%d D%d VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 %s"
            % (bit, bit, bit, diffusion(0.42)),
            "* units of 16 um2 for a monotonic MSB carry, repeated to draw their own mismatch",
        ]
        for unit in range(2 ** bit):
            lines.append(nfet("XMU%d_%d" % (bit, unit), "D%d" % bit, "TRIM_N", UNIT_W, UNIT_L))
    lines += ["", ".ends pippin_trim"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "spice/pippin_trim.spice")
    target.write_text(netlist())
