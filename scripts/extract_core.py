"""Write the project's extracted netlist of a drawn cell (hko_core or the macro) from signoff's extraction.

Magic writes each pw2nd diode with its area and perimeter only, so the combined models
give it an internal node behind rs_int, which stalls every run from power-down. Each
diode line gets rs_int=0, and the number of diode lines must equal the drawn units.

Magic also counts the metal4 over metal3 overlap inside every cap_mim_m3_1 unit as wiring
capacitance between its plates. Its tech file orders the capm plane after metal5, so the
capm plate between the two metals, which is on the metal4 net, shields nothing there,
while the device model already holds that field. The area term of that overlap is taken
off the capacitor between the two plate nets, one unit at a time.

Usage: python3 scripts/extract_core.py EXTRACTION OUTPUT [--cell NAME] [--diodes N]
"""

import argparse
import re
import sys
from pathlib import Path

PW2ND_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RS_INT = re.compile(r"\brs_int\s*=\s*\S+", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# metal4 over metal3 in aF/um2 (sky130A.tech, defaultoverlap allm4 metal4 allm3 metal3)
METAL4_METAL3 = 84.03e-18
# the generator's mimcc plate is the capm plate less its 0.2 um cap_surround on each side
CONTACT_INSET = 0.4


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


def set_rs_int(text, diodes, cell="hko_core"):
    header = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.MULTILINE | re.IGNORECASE)
    if not header.search(text) or not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise ExtractionError(f"no complete .subckt {cell} in the extraction")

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


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def plate_overlap(width, length):
    """Metal4 over metal3 capacitance in farads that Magic adds inside one MIM unit."""
    if width <= CONTACT_INSET or length <= CONTACT_INSET:
        raise ExtractionError(f"MIM unit {width} x {length} um is smaller than its contact inset")
    return METAL4_METAL3 * (width - CONTACT_INSET) * (length - CONTACT_INSET)


def remove_plate_overlap(text):
    """Return (text, removed) with each MIM unit's plate overlap taken off its plate pair.

    removed maps each sorted pair of plate nets to the farads taken off.
    """
    removed = {}
    for group in logical_lines(text):
        words = " ".join(group).split()
        if len(words) < 4 or words[0][0] not in "xX" or MIM_MODEL not in words:
            continue
        values = {}
        for word in words[words.index(MIM_MODEL) + 1:]:
            match = PARAMETER.match(word)
            if match:
                values[match.group(1).lower()] = number(match.group(2))
        if "w" not in values or "l" not in values:
            raise ExtractionError(f"MIM unit {words[0]} has no w or l")
        pair = tuple(sorted(words[1:3]))
        removed[pair] = removed.get(pair, 0.0) + plate_overlap(values["w"], values["l"])

    left = dict(removed)
    out = []
    for group in logical_lines(text):
        words = " ".join(group).split()
        pair = tuple(sorted(words[1:3])) if len(words) == 4 and words[0][0] in "cC" else None
        if pair in left:
            value = number(words[3]) - left.pop(pair)
            if value < 0:
                raise ExtractionError(f"{words[0]} between {pair[0]} and {pair[1]} is smaller than its plate overlap")
            group = [f"{words[0]} {words[1]} {words[2]} {value:.6g}"]
        out.extend(group)
    if left:
        missing = ", ".join(" and ".join(pair) for pair in left)
        raise ExtractionError(f"no wiring capacitor between the MIM plates of {missing}")
    return "\n".join(out) + "\n", removed


def main(argv=None):
    parser = argparse.ArgumentParser(description="add rs_int=0 to the extracted pw2nd diodes")
    parser.add_argument("extraction", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="hko_core", help="subcircuit that the extraction must hold")
    parser.add_argument("--diodes", type=int, default=2, help="diode units drawn")
    args = parser.parse_args(argv)

    try:
        text = args.extraction.read_text()
        result = set_rs_int(text, args.diodes, args.cell)
        result, removed = remove_plate_overlap(result)
    except (OSError, UnicodeDecodeError, ExtractionError) as error:
        print(f"extract_core: {args.extraction}: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    partial = args.output.with_suffix(".partial")
    partial.write_text(result)
    partial.replace(args.output)
    print(f"extract_core: {args.diodes} pw2nd diodes set to rs_int=0 in {args.output}")
    for pair, farads in sorted(removed.items()):
        print(f"extract_core: {farads * 1e15:.2f} fF of MIM plate overlap taken off {pair[0]} to {pair[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
