"""Stimulus of the whole oscillator: the trim sources and the deck around the top cell."""

from pathlib import Path
from typing import NamedTuple

from hokwakeosc import trim

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "hokwakeosc.spice"
OSCILLATOR = ROOT / "benches" / "oscillator.spice"

BITS = 5


class Range(NamedTuple):
    """A frequency range: its target, the trim bus that it reads and its source names."""
    name: str
    target: float
    bus: str
    sources: str
    core_lf: int
    # transient of one code: maximum step and span, and the rises skipped and timed
    step: str
    span: float
    skip: int
    periods: int


FAST = Range("1 MHz", 1e6, "t", "vt", 0, "2n", 14e-6, 3, 4)
# the 32.768 khz reference settles within the first half period, so one rise is skipped
SLOW = Range("32.768 kHz", 32768.0, "t_lf", "vtl", 1, "20n", 220e-6, 1, 3)
RANGES = {"hf": FAST, "lf": SLOW}


def range_named(name):
    """The range of a bench argument, hf or lf."""
    try:
        return RANGES[name]
    except KeyError:
        raise ValueError(f"unknown range {name!r}, expected one of {', '.join(RANGES)}") from None


def trim_bits(code, bus="t"):
    """Levels of the bus bits for code, 0 or 1, with bit 4 the most significant."""
    code = trim.checked_code(code)
    return {f"{bus}{bit}": (code >> bit) & 1 for bit in range(BITS)}


def trim_commands(code, vdd, span=FAST):
    """alter commands that set the range's trim sources to code."""
    levels = trim_bits(code, span.bus)
    return [f"alter {span.sources}{bit} dc={levels[f'{span.bus}{bit}'] * vdd:g}" for bit in range(BITS)]


def oscillator_deck(header, netlist, vdd, span=FAST):
    """Oscillator at code 16 of both buses in the range, en low until 1 us and then stepped through 1 kohm."""
    return f"""hokwakeosc oscillator
.include {header}
.include {netlist}
.include {TOP}
.param code=16 code_lf=16
.include {OSCILLATOR}

ven en_drive 0 pwl(0 0 1u 0 1.002u {vdd:g})
ren en_drive core_en 1k
vlf core_lf 0 {span.core_lf * vdd:g}

.save v(clk_raw)
.end
"""
