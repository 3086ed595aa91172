"""Deck checks for kit diode geometry and off-state leakage settings.

A deck is an off-state bench when its title, the first line of the file, contains the
word "sleep" or "off-state" in any case.

A first line that starts with a dot is read as a statement rather than a title, as in a
cell file that opens with .subckt.

A file named after --extracted is a layout extraction that benches simulate. Magic writes
each pw2nd diode there with area and perimeter only, so every such line must also carry
rs_int=0 (the schematic cells set it by hand).

Usage: python3 -m hokwakeosc.lint FILE... [--extracted FILE...]
"""

import re
import sys

DIODE_MODEL = "sky130_fd_pr__diode_"
PW2ND_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"

# a square millimetre and its perimeter, far above any junction of this die
LARGEST = {"area": 1e6, "perim": 4e3}
OFF_STATE_TITLE = re.compile(r"\b(sleep|off-state)\b", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
BARE_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NUMBER_IN_EXPRESSION = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?([A-Za-z_]\w*)?")
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?\w*", re.IGNORECASE)
OPTION_LINE = re.compile(r"^\.options?\b", re.IGNORECASE)
SUFFIXES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12,
}


def strip_comment(line):
    line = line.split(";", 1)[0]
    return line.split("$ ", 1)[0].rstrip()


def has_title(lines):
    return not lines[0].lstrip().startswith(".")


def logical_lines(text):
    """Yield (line number, text) of each statement after any title, with continuations joined."""
    lines = text.splitlines()
    first = 2 if has_title(lines) else 1
    statement, start = None, 0
    for number, raw in enumerate(lines[first - 1:], first):
        line = strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statement is None:
                yield number, "+"
            else:
                statement += " " + line[1:]
            continue
        if statement is not None:
            yield start, statement
        statement, start = line, number
    if statement is not None:
        yield start, statement


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def geometry_problem(name, value, largest):
    """Reason why a diode area or perimeter value is not in square microns or microns, or None."""
    too_large = f"{name}={value} is too large to be in microns, like a symbol's default"
    if value.startswith("{"):
        for number in NUMBER_IN_EXPRESSION.finditer(value):
            literal = float(number.group(1) + (number.group(2) or ""))
            if number.group(3):
                return f"{name}={value} has a unit suffix, give square microns or microns as bare numbers"
            if 0 < literal < 1e-3:
                return f"{name}={value} looks like metres, give square microns or microns"
            if literal > largest:
                return too_large
        return None
    if spice_number(value) is not None and not BARE_NUMBER.fullmatch(value):
        return f"{name}={value} has a unit suffix, give square microns or microns as bare numbers"
    if not BARE_NUMBER.fullmatch(value):
        return f"{name}={value} is not a number"
    if float(value) < 1e-3:
        return f"{name}={value} looks like metres or is not positive, give square microns or microns"
    if float(value) > largest:
        return too_large
    return None


def check_diode(statement, extracted=False):
    parameters = {key.lower(): value for key, value in PARAMETER.findall(statement)}
    if statement.count("{") != statement.count("}"):
        return ["unbalanced braces"]
    words = PARAMETER.sub(" ", statement).split()
    if not words:
        return ["instance line without a name"]
    kind = words[0][0].lower()
    model = words[3] if kind == "d" and len(words) > 3 else words[-1]
    if not model.lower().startswith(DIODE_MODEL):
        return []

    perimeter_keys = ("perim", "pj") if kind == "d" else ("perim",)
    problems = []
    for name, keys in (("area", ("area",)), ("perim", perimeter_keys)):
        given = [key for key in keys if key in parameters]
        if not given:
            problems.append(f"kit diode {words[0]} has no {' or '.join(k + '=' for k in keys)}")
            continue
        problem = geometry_problem(given[0], parameters[given[0]], LARGEST[name])
        if problem:
            problems.append(f"kit diode {words[0]}: {problem}")

    # the model's default rs_int leaves a 1e10 S node that stalls every run from power-down
    if extracted and model.lower() == PW2ND_MODEL:
        resistance = parameters.get("rs_int")
        if resistance is None or spice_number(resistance) != 0:
            problems.append(f"kit diode {words[0]} in an extraction has no rs_int=0")
    return problems


def check_gmin(statements):
    for _, statement in statements:
        if not OPTION_LINE.match(statement):
            continue
        for key, value in PARAMETER.findall(statement):
            if key.lower() == "gmin":
                number = spice_number(value)
                if number is not None and abs(number / 1e-15 - 1) < 1e-6:
                    return None
                return f"off-state bench sets gmin={value}, needs .option gmin=1e-15"
    return "off-state bench does not set .option gmin=1e-15"


def check_text(text, extracted=False):
    """Return (line number, reason) of each problem in a deck's text."""
    lines = text.splitlines()
    if not lines or not text.strip():
        return [(1, "empty file")]
    if "\x00" in text:
        return [(1, "not a text file")]

    problems = []
    statements = list(logical_lines(text))
    in_control = False
    for number, statement in statements:
        lowered = statement.lower()
        if statement == "+":
            problems.append((number, "continuation line with nothing to continue"))
        elif lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif not in_control and lowered[0] in "xd":
            problems.extend((number, reason) for reason in check_diode(statement, extracted))

    if has_title(lines) and OFF_STATE_TITLE.search(lines[0]):
        reason = check_gmin(statements)
        if reason:
            problems.append((1, reason))
    return sorted(problems)


def check_file(path, extracted=False):
    try:
        with open(path, encoding="utf-8") as deck:
            text = deck.read()
    except (OSError, UnicodeDecodeError) as error:
        return [(0, f"cannot read: {error}")]
    return check_text(text, extracted)


def main(arguments):
    files, extractions = list(arguments), []
    if "--extracted" in files:
        split = files.index("--extracted")
        files, extractions = files[:split], files[split + 1:]
    if not extractions and (not files or "--extracted" in arguments):
        print("usage: python3 -m hokwakeosc.lint FILE... [--extracted FILE...]", file=sys.stderr)
        return 2
    failed = False
    for path, extracted in [(path, False) for path in files] + [(path, True) for path in extractions]:
        for number, reason in check_file(path, extracted):
            print(f"{path}:{number}: {reason}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
