import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokwakeosc import runner
from hokwakeosc.logic_report import ReportError, bench_figures

SOURCES = [ROOT / "rtl" / "hko_wake.sv", ROOT / "rtl" / "tb_hko_wake.sv"]


def fail(message):
    runner.report_failure("logic", message)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")

    # build
    image = folder / "tb_hko_wake.vvp"
    image.unlink(missing_ok=True)
    build_log = folder / "iverilog.log"
    with open(build_log, "w") as out:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                               stdout=out, stderr=subprocess.STDOUT)
    if built.returncode != 0 or not image.is_file():
        lines = build_log.read_text(errors="replace").strip().splitlines() or ["no output"]
        fail(f"iverilog failed ({lines[0][:160]}), see {build_log}")

    # run
    log = folder / "tb_hko_wake.log"
    with open(log, "w") as out:
        ran = subprocess.run(["vvp", "-n", str(image)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    try:
        figures = bench_figures(text)
    except ReportError as error:
        fail(f"{error} in {log}")

    # The testbench stops with a fatal error after any failure, so a non-zero exit is only
    # trusted where the log also counts a failure or an unknown output.
    if ran.returncode != 0 and figures["failures"] == 0 and figures["unknown"] == 0:
        fail(f"vvp exited with code {ran.returncode} and no failure counted, see {log}")

    messages = [line for line in text.splitlines() if line.startswith(("FAIL at", "UNKNOWN at"))]
    for line in messages[:20]:
        print(line.replace("=", " "))
    print(f"checks = {figures['checks']}")
    print(f"failures = {figures['failures']}")
    print(f"unknown = {figures['unknown']}")


if __name__ == "__main__":
    main()
