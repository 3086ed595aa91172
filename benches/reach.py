import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hokwakeosc import measure, runner, search, trim


def main(bench):
    with open(bench.folder / "reach.txt", "w") as notes, \
            runner.Session(bench.folder, bench.folder / "reach.log") as session:
        code, measured = search.search_measured(session, bench, notes)

    ideal = trim.ideal_code(measured)
    spare = trim.spare_codes(ideal)
    freq = measured[code]
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "code": code,
        "ideal_code": ideal,
        "spare_codes": spare,
        "measured": {str(each): value for each, value in sorted(measured.items())},
    }
    (bench.folder / "reach.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"code = {code}")
    print(f"ideal_code = {ideal:.4f}")
    print(f"spare_codes = {spare:.4f}")
    print(f"freq_mhz = {freq / 1e6:.6f}")
    print(f"error_pct = {measure.error_pct(freq):.4f}")


if __name__ == "__main__":
    runner.run_command("reach", main)
