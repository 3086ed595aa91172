"""The ref bench with npn_05v5 devices standing in for the diode junction.

The pw2nd diode in its isolated p-well is also a vertical NPN. Each 9 um2 diode unit is
replaced by nine 1 x 1 um npn_05v5 devices, emitter on vss and base on the anode, with the
collector (the deep n-well) on the anode and then on vdd. Each variant is a copy of the
project in build/npn, where the ref bench runs under signoff at tt and ss_cold.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokwakeosc.runner import SimulationError, read_log

FOLDER = ROOT / "build" / "npn"
DIODE = re.compile(r"^(xd\w*)\s+vd\s+vss\s+sky130_fd_pr__diode_pw2nd_05v5\s+area=9\s", re.IGNORECASE)
UNITS_PER_DIODE = 9
CORNERS = ["tt", "ss_cold"]
COLLECTORS = {"diode": None, "anode": "vd", "vdd": "vdd"}


def reference_with(text, collector):
    """hko_ref text with its diode units swapped for npn devices, collector on collector."""
    lines = []
    swapped = 0
    for line in text.splitlines():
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


def ref_figures(copy, corner):
    """Run the ref bench in copy at corner and return its supply current and V_D."""
    # the stand-in changes the schematic only, so the drawn core's extraction is left out
    command = ["signoff", "sim", "signoff/hokwakeosc.toml", "ref", "--corner", corner, "--samples", "0", "--schematic"]
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    log = copy / "build" / "signoff" / "hokwakeosc.sim.ref" / "spec" / "ref" / corner / "run.log"
    if result.returncode != 0 or not log.is_file():
        raise SimulationError(f"{copy.name} at {corner}: signoff sim failed\n{result.stdout}{result.stderr}")
    values = read_log(log.read_text())
    missing = [name for name in ("supply_ua", "v_d") if name not in values]
    if missing:
        raise SimulationError(f"{copy.name} at {corner}: no {', '.join(missing)} in {log}")
    return values["supply_ua"], values["v_d"]


def main():
    if shutil.which("signoff") is None:
        raise SimulationError("signoff not found on PATH")
    rows = []
    for variant, collector in COLLECTORS.items():
        copy = FOLDER / variant
        shutil.rmtree(copy, ignore_errors=True)
        shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
        reference = copy / "cells" / "hko_ref.spice"
        reference.write_text(reference_with(reference.read_text(), collector))
        for corner in CORNERS:
            rows.append((corner, variant, *ref_figures(copy, corner)))

    table = ["| corner | junction | supply current (µA) | V_D (V) |", "|---|---|---|---|"]
    table += [f"| {corner} | {variant} | {idd:.2f} | {v_d:.4f} |" for corner, variant, idd, v_d in sorted(rows)]
    text = "\n".join(table) + "\n"
    (FOLDER / "results.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"npn stand-in failed: {error}", file=sys.stderr)
        sys.exit(1)
