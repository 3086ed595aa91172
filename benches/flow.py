import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokwakeosc import logic_report, runner
from hokwakeosc.logic_report import ReportError

CORNERS = ("slow", "fast")
CLOCK = "clk_raw"
PERIOD_NS = 1000.0
DERATE = 0.05
STAGES = Path("sky130hd") / "hko_wake" / "base"


def fail(message):
    runner.report_failure("flow", message)
    sys.exit(1)


def read(path):
    try:
        return path.read_text()
    except OSError:
        raise ReportError(f"{path} is missing") from None


def last_line(path):
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1][:160] if lines else "no output"


def check_constraints(results):
    """The constraints of the final timing keep the clock as synthesised and the derates."""
    final = read(results / "6_1_fill.sdc")
    period, line = logic_report.clock(final, CLOCK)
    if period != PERIOD_NS:
        raise ReportError(f"{CLOCK} is timed at {period} ns, not {PERIOD_NS} ns")
    if line != logic_report.clock(read(results / "1_synth.sdc"), CLOCK)[1]:
        raise ReportError(f"{CLOCK} in the final constraints differs from the synthesised one: {line}")
    for (side, kind), factor in logic_report.derates(final).items():
        if (side == "early" and factor > 1 - DERATE + 1e-9) or (side == "late" and factor < 1 + DERATE - 1e-9):
            raise ReportError(f"{side} {kind} derate of {factor} is under 5%")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / "flow_script.log"
    with open(log, "w") as out:
        ran = subprocess.run(["sh", str(ROOT / "scripts" / "flow.sh"), str(folder)],
                             stdout=out, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        fail(f"the flow script failed ({last_line(log)}), see {log}")

    reports = folder / "reports" / STAGES
    logs = folder / "logs" / STAGES
    results = folder / "results" / STAGES
    try:
        check_constraints(results)

        # slack at each corner
        slack = logic_report.corner_slack(read(reports / "6_corners.rpt"))
        setup, hold = logic_report.worst_slack(slack, CORNERS)
        stated = logic_report.finish_setup(read(reports / "6_finish.rpt"))
        if abs(stated - setup) > 0.006:
            raise ReportError(f"worst setup slack {setup} ns over the corners, {stated} ns in the final report")

        violations = logic_report.route_violations(read(logs / "5_2_route.log"),
                                                   read(reports / "5_route_drc.rpt"))
        cells, die = logic_report.design_size(read(logs / "6_report.json"))
    except ReportError as error:
        fail(str(error))

    for corner in CORNERS:
        print(f"setup_{corner}_ns = {slack[corner]['max']:.4f}")
        print(f"hold_{corner}_ns = {slack[corner]['min']:.4f}")
    print(f"cells = {cells}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
