"""Reference with npn_05v5 devices standing in for the diode junction.

The pw2nd diode in its isolated p-well is also a vertical NPN. Each 9 um2 diode unit is
replaced by nine 1 x 1 um npn_05v5 devices, emitter on vss and base on the anode, with the
collector (the deep n-well) on the anode and then on vdd. The kit's combined library sets
the process corner, and resistors and capacitors stay typical.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokwakeosc.runner import SimulationError, check_log, read_log

FOLDER = ROOT / "build" / "npn"
CELLS = ["hko_ref", "hko_rtim", "hko_ramp", "hko_comp"]
DIODE = re.compile(r"^(xd\w*)\s+vd\s+vss\s+sky130_fd_pr__diode_pw2nd_05v5\s+area=9\s", re.IGNORECASE)
UNITS_PER_DIODE = 9
CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.6, -40)}
COLLECTORS = {"diode": None, "anode": "vd", "vdd": "vdd"}


def reference_with(collector):
    """hko_ref text with its diode units swapped for npn devices, collector on collector."""
    lines = []
    swapped = 0
    for line in (ROOT / "cells" / "hko_ref.spice").read_text().splitlines():
        match = DIODE.match(line)
        if match and collector is not None:
            name = match.group(1)
            for unit in range(UNITS_PER_DIODE):
                lines.append(f"{name}_npn{unit} {collector} vd vss vss sky130_fd_pr__npn_05v5_W1p00L1p00")
            swapped += 1
        else:
            lines.append(line)
    if collector is not None and swapped == 0:
        raise SimulationError("no 9 um2 pw2nd diode found in hko_ref")
    return "\n".join(lines) + "\n"


def deck(process, vdd, temp, collector):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"kit library not found: {library}")
    cells = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS[1:])
    return f"""hokwakeosc reference, diode junction as npn
.lib {library} {process}
.option seed=1 method=gear
.temp {temp}
.param vdd={vdd}
{reference_with(collector)}
{cells}

vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_drive en 1k
xref vdd 0 en enb vbp vbp vcas vd rtop hko_ref
xrtim vdd 0 rtop 0 0 0 0 vdd hko_rtim
xramp vdd 0 enb vbp vcas vdd vdd ramp_a ramp_b hko_ramp
xcomp_a vdd 0 enb vbp ramp_a vd set_a hko_comp
xcomp_b vdd 0 enb vbp ramp_b vd set_b hko_comp

.save v(vdd) v(vd) v(rtop) i(vsupply)
.tran 5n 8u

.control
run
meas tran idd avg i(vsupply) from=7u to=8u
meas tran vd_end avg v(vd) from=7u to=8u
let idd_ua = -1e6 * idd
let v_d = vd_end
print idd_ua v_d
.endc
.end
"""


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set num_threads=1\n")
    rows = []
    for corner, (process, vdd, temp) in CORNERS.items():
        for variant, collector in COLLECTORS.items():
            path = FOLDER / f"{corner}_{variant}.spice"
            path.write_text(deck(process, vdd, temp, collector))
            result = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True)
            text = result.stdout + result.stderr
            (FOLDER / f"{corner}_{variant}.log").write_text(text)
            if result.returncode != 0:
                raise SimulationError(f"{path.name}: ngspice exited with code {result.returncode}")
            check_log(text)
            values = read_log(text)
            rows.append((corner, variant, values["idd_ua"], values["v_d"]))

    table = ["| corner | junction | supply current (µA) | V_D (V) |", "|---|---|---|---|"]
    table += [f"| {corner} | {variant} | {idd:.2f} | {v_d:.4f} |" for corner, variant, idd, v_d in rows]
    text = "\n".join(table) + "\n"
    (FOLDER / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"npn stand-in failed: {error}", file=sys.stderr)
        sys.exit(1)
