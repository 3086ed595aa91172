import numpy as np
import pytest

from hokwakeosc import search, trim
from hokwakeosc.runner import SimulationError

VDD = 1.8


def square(freq, stop, duty=0.5, start=0.0, step=1e-9):
    t = np.arange(0, stop, step)
    phase = ((t - start) * freq) % 1
    v = np.where((t >= start) & (phase < duty), VDD, 0.0)
    return t, v


def levels(t, edges, first=0.0):
    """Rail-to-rail signal that toggles at each edge time, starting at first."""
    v = np.full(len(t), first)
    for edge in edges:
        v = np.where(t >= edge, VDD - v, v)
    return v


# clock frequency

def test_clock_frequency_of_known_square():
    t, v = square(1.25e6, 14e-6)
    assert search.clock_frequency(t, v, VDD) == pytest.approx(1.25e6, rel=1e-3)
    t, v = square(0.625e6, 14e-6)
    assert search.clock_frequency(t, v, VDD) == pytest.approx(0.625e6, rel=1e-3)


def test_clock_frequency_ignores_start_up():
    t, v = square(1e6, 14e-6)
    slow = t < 2.5e-6
    v[slow] = np.where((t[slow] * 0.5e6) % 1 < 0.5, VDD, 0.0)
    assert search.clock_frequency(t, v, VDD) == pytest.approx(1e6, rel=2e-3)


def test_clock_frequency_fails_when_not_running():
    t = np.arange(0, 14e-6, 1e-9)
    with pytest.raises(SimulationError, match="does not run"):
        search.clock_frequency(t, np.zeros_like(t), VDD)
    t, v = square(1e6, 14e-6)
    with pytest.raises(SimulationError, match="rail to rail"):
        search.clock_frequency(t, 0.3 * VDD + 0.4 * v, VDD)
    v[t > 9e-6] = 0.0
    with pytest.raises(SimulationError, match="stops"):
        search.clock_frequency(t, v, VDD)


def test_clock_frequency_rejects_garbled_input():
    t, v = square(1e6, 14e-6)
    with pytest.raises(SimulationError, match="samples"):
        search.clock_frequency(t[:-1], v, VDD)
    v[100] = np.nan
    with pytest.raises(SimulationError):
        search.clock_frequency(t, v, VDD)


# trim bits

def test_trim_bits_order():
    assert search.trim_bits(16) == {"t0": 0, "t1": 0, "t2": 0, "t3": 0, "t4": 1}
    assert search.trim_bits(1) == {"t0": 1, "t1": 0, "t2": 0, "t3": 0, "t4": 0}
    assert search.trim_bits(31) == {f"t{bit}": 1 for bit in range(5)}
    assert search.trim_commands(2, 1.6) == [
        "alter vt0 dc=0", "alter vt1 dc=1.6", "alter vt2 dc=0", "alter vt3 dc=0", "alter vt4 dc=0"
    ]


@pytest.mark.parametrize("code", [-1, 32, 1.5, True])
def test_trim_bits_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        search.trim_bits(code)


# code search

def fake_oscillator(freq_at_16, calls=None):
    def frequency_at(code):
        if calls is not None:
            calls.append(code)
        return trim.predicted_frequency(code, freq_at_16) * (1 + 0.002 * (code % 3))
    return frequency_at


@pytest.mark.parametrize("freq_at_16", [0.8e6, 0.93e6, 1.0e6, 1.07e6, 1.25e6])
def test_find_code_picks_the_nearest_code(freq_at_16):
    frequency_at = fake_oscillator(freq_at_16)
    best = min(range(32), key=lambda code: (abs(frequency_at(code) / 1e6 - 1), code))
    code, measured = search.find_code(frequency_at)
    assert code == best
    assert 16 in measured and len(measured) <= 6


def test_find_code_moves_towards_target():
    calls = []
    code, _ = search.find_code(fake_oscillator(0.9e6, calls))
    assert code > 16 and calls[0] == 16
    calls.clear()
    code, _ = search.find_code(fake_oscillator(1.1e6, calls))
    assert code < 16


def test_find_code_passes_failures_on():
    def broken(code):
        raise SimulationError("no oscillation")
    with pytest.raises(SimulationError):
        search.find_code(broken)


# wake-up times

def wake_record(ready_after, rewake_after, on=1e-6, pulse=16e-6, width=50e-9, drop=0.3e-6):
    t = np.arange(0, 30e-6, 1e-9)
    en = levels(t, [on, pulse, pulse + width])
    clock_ok = levels(t, [on + ready_after, pulse + drop, pulse + width + rewake_after])
    return t, en, clock_ok


def test_wake_times_known_answer():
    t, en, clock_ok = wake_record(9.4e-6, 8.7e-6)
    ready, rewake = search.wake_times(t, en, clock_ok, VDD)
    assert ready == pytest.approx(9.4e-6, abs=3e-9)
    assert rewake == pytest.approx(8.7e-6, abs=3e-9)
    t, en, clock_ok = wake_record(4.7e-6, 10.2e-6)
    ready, rewake = search.wake_times(t, en, clock_ok, VDD)
    assert ready == pytest.approx(4.7e-6, abs=3e-9)
    assert rewake == pytest.approx(10.2e-6, abs=3e-9)


def test_wake_times_fail_without_clock_ok():
    t, en, clock_ok = wake_record(9.4e-6, 8.7e-6)
    with pytest.raises(SimulationError, match="does not rise"):
        search.wake_times(t, en, np.zeros_like(t), VDD)
    clock_ok[t > 16.5e-6] = 0.0
    with pytest.raises(SimulationError, match="again"):
        search.wake_times(t, en, clock_ok, VDD)


def test_wake_times_fail_when_clock_ok_is_high_early():
    t, en, clock_ok = wake_record(9.4e-6, 8.7e-6)
    with pytest.raises(SimulationError, match="high when en rises"):
        search.wake_times(t, en, VDD - clock_ok, VDD)


def test_wake_times_fail_on_a_swapped_enable():
    t, en, clock_ok = wake_record(9.4e-6, 8.7e-6)
    with pytest.raises(SimulationError, match="en has"):
        search.wake_times(t, VDD - en, clock_ok, VDD)
    with pytest.raises(SimulationError, match="en has"):
        search.wake_times(t, np.zeros_like(t), clock_ok, VDD)


# header and environment

HEADER = """* header
.lib /kit/models.lib tt
.option seed=1 method=gear
.temp -40
.param vdd=1.6
"""


def test_header_at_sets_supply_and_temperature():
    text = search.header_at(HEADER, 1.8, 27)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert "-40" not in text and "1.6" not in text
    assert ".lib /kit/models.lib tt" in text


@pytest.mark.parametrize(
    "text",
    [
        HEADER.replace(".temp -40\n", ""),
        HEADER + ".temp 27\n",
        HEADER.replace(".param vdd=1.6", ".param vdd=1.6 vddio=3.3"),
        HEADER + ".option temp=27\n",
    ],
)
def test_header_at_rejects_other_forms(text):
    with pytest.raises(SimulationError):
        search.header_at(text, 1.8, 27)


def test_bench_from_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text("* cells\n")
    environment = {
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": "1.95",
        "SIGNOFF_TEMP": "-40",
    }
    bench = search.bench_from(environment)
    assert (bench.vdd, bench.temp) == (1.95, -40.0)

    for name, value in [("SIGNOFF_VDD", ""), ("SIGNOFF_VDD", "high"), ("SIGNOFF_TEMP", "nan"),
                        ("SIGNOFF_HEADER", str(tmp_path / "missing.spice")), ("SIGNOFF_VDD", "-1")]:
        broken = dict(environment, **{name: value})
        with pytest.raises(SimulationError):
            search.bench_from(broken)


def test_run_command_exits_non_zero_on_failure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    called = []
    with pytest.raises(SystemExit) as stop:
        search.run_command("clock", called.append)
    assert stop.value.code == 1 and called == []
    error = capsys.readouterr().err
    assert "clock failed" in error and "=" not in error
