#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tools/zener_loop.py  phase margin of the Zener regulation loop
# ------------------------------------------------------------------------------
"""Break the Zener loop in a copy of the input stage and run its loop bench.

The copy in build/zener_loop/ has the shunt gate on ZGB, joined to ZG by a
1 GH choke and fed by a 1 F capacitor from an AC source. The product netlist
is never touched. The bench runs at the locked corners on the schematic.
"""

import shutil
import subprocess
import sys
from pathlib import Path

SHUNT = "XMSH SN  ZG  SP  SP"
BREAK = """\
* loop break for the Zener loop bench, in this copy only
LBRK ZG   ZGB  1e9
CINJ ZGB  ACIN 1
VAC  ACIN VSS  dc 0 ac 1
"""

CONFIG = """\
include = "signoff/pippin.limits.toml"

[library]
cells     = ["pippin_bias", "pippin_inp"]
schematic = "{folder}/{{cell}}.spice"

[[bench]]
name = "zener_loop"
deck = "benches/zener_loop.sp"
"""


def broken_copy(source, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in ("pippin_bias", "pippin_inp"):
        shutil.copy(source / f"{cell}.spice", folder / f"{cell}.spice")
    netlist = folder / "pippin_inp.spice"
    text = netlist.read_text()
    if text.count(SHUNT) != 1 or text.count(".ends pippin_inp") != 1:
        raise SystemExit("zener_loop: the shunt device or the end of pippin_inp was not found once")
    text = text.replace(SHUNT, SHUNT.replace(" ZG ", " ZGB"))
    text = text.replace(".ends pippin_inp", BREAK + ".ends pippin_inp")
    netlist.write_text(text)


def main():
    folder = Path("build/zener_loop")
    broken_copy(Path("spice"), folder / "spice")
    config = folder / "zener_loop.toml"
    config.write_text(CONFIG.format(folder=folder / "spice"))
    run = subprocess.run(["signoff", "sim", str(config), "zener_loop", "--schematic", "-j", "5"])
    return run.returncode


if __name__ == "__main__":
    sys.exit(main())
