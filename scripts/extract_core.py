"""Write the project's extracted netlist of hko_core from signoff's extraction.

Magic writes each pw2nd diode with its area and perimeter only, so the combined models
give it an internal node behind rs_int, which stalls every run from power-down. Each
diode line gets rs_int=0, and the number of diode lines must equal the drawn units.

Usage: python3 scripts/extract_core.py EXTRACTION OUTPUT [--diodes N]
"""

import argparse
import re
import sys
from pathlib import Path

PW2ND_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"
RS_INT = re.compile(r"\brs_int\s*=\s*\S+", re.IGNORECASE)


class ExtractionError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def set_rs_int(text, diodes):
    if ".subckt hko_core" not in text.lower() or not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise ExtractionError("no complete .subckt hko_core in the extraction")

    found = 0
    out = []
    for group in logical_lines(text):
        words = " ".join(group).split()
        if words and words[0][0] in "xX" and PW2ND_MODEL in words:
            found += 1
            last = group[-1]
            if RS_INT.search(" ".join(group)):
                group = [RS_INT.sub("rs_int=0", line) for line in group]
            else:
                group[-1] = last.rstrip() + " rs_int=0"
        out.extend(group)

    if found != diodes:
        raise ExtractionError(f"{found} pw2nd diode lines in the extraction, {diodes} drawn")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="add rs_int=0 to the extracted pw2nd diodes")
    parser.add_argument("extraction", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--diodes", type=int, default=2, help="diode units drawn")
    args = parser.parse_args(argv)

    try:
        text = args.extraction.read_text()
        result = set_rs_int(text, args.diodes)
    except (OSError, UnicodeDecodeError, ExtractionError) as error:
        print(f"extract_core: {args.extraction}: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    partial = args.output.with_suffix(".partial")
    partial.write_text(result)
    partial.replace(args.output)
    print(f"extract_core: {args.diodes} pw2nd diodes set to rs_int=0 in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
