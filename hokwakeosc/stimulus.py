"""Stimulus of the whole oscillator: the trim sources and the deck around the top cell."""

from pathlib import Path

from hokwakeosc import trim

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "hokwakeosc.spice"
OSCILLATOR = ROOT / "benches" / "oscillator.spice"

BITS = 5


def trim_bits(code):
    """Levels of t0 to t4 for code, 0 or 1, with t4 the most significant bit."""
    code = trim.checked_code(code)
    return {f"t{bit}": (code >> bit) & 1 for bit in range(BITS)}


def trim_commands(code, vdd):
    """alter commands that set the trim sources vt0 to vt4 to code."""
    return [f"alter v{name} dc={level * vdd:g}" for name, level in trim_bits(code).items()]


def oscillator_deck(header, netlist, vdd):
    """Oscillator at code 16, en low until 1 us and then stepped through 1 kohm."""
    return f"""hokwakeosc oscillator
.include {header}
.include {netlist}
.include {TOP}
.param code=16
.include {OSCILLATOR}

ven en_drive 0 pwl(0 0 1u 0 1.002u {vdd:g})
ren en_drive core_en 1k

.save v(clk_raw)
.end
"""
