import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from hokwakeosc import runner
from hokwakeosc.runner import SimulationError

CASES = Path(__file__).parent / "cases"


def test_normal_log_passes():
    runner.check_log((CASES / "log_rc_rise.txt").read_text())


def test_transient_op_fallback_fails():
    text = (CASES / "log_op_fallback.txt").read_text()
    with pytest.raises(SimulationError, match="transient operating-point fallback"):
        runner.check_log(text)
    for line in ("Note: Transient op started", "Note: Transient op finished successfully"):
        with pytest.raises(SimulationError, match="transient operating-point fallback"):
            runner.check_log("Circuit: x\n" + line + "\n")


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x1 a b missing",
        "ERROR: (internal) no such node",
        "error: something broke",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node out",
        "run simulation(s) aborted",
        "foo: no such command available in ngspice",
        "Unable to open file \"model.lib\": No such file or directory.",
        "Too few parameters for subcircuit type \"inv\" (instance: xinv1)",
        "Too many parameters for subcircuit type \"inv\" (instance: xinv1)",
    ],
)
def test_failure_lines_fail(line):
    with pytest.raises(SimulationError):
        runner.check_log("Circuit: x\n" + line + "\nt_rise = 1e-06\n")


def test_read_log_values():
    text = "\n".join(
        [
            "freq_mhz = 1.002345e+00",
            "period              =  9.98e-07 targ=  1.2e-06 trig=  2.2e-07",
            "duty = 5.0e+01",
            "duty = 4.9e+01",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "v(out)[0] = 1.5",
        ]
    )
    values = runner.read_log(text)
    assert values["freq_mhz"] == 1.002345
    assert values["period"] == 9.98e-07
    assert values["duty"] == 49.0
    assert values["v(out)[0]"] == 1.5
    assert "TEMP" not in values and "Doing" not in values


def test_failed_measures_are_absent():
    text = "\n".join(
        [
            "t_ok = 1.0e-06",
            "Error: measure  t_when  when(WHEN) : out of interval",
            " .meas tran t_when when v(out)=2 rise=1 failed!",
            " meas tran t_late when v(out)=2 rise=3 failed!",
            "Error: measure  t_trig  trig(TARG) : out of interval",
            "t_fail = failed",
            "t_nan = nan",
        ]
    )
    values = runner.read_log(text)
    assert values == {"t_ok": 1.0e-06}
    assert runner.require(values, ["t_ok"]) == [1.0e-06]
    for name in ("t_when", "t_late", "t_trig", "t_fail", "t_nan"):
        with pytest.raises(SimulationError, match=name):
            runner.require(values, ["t_ok", name])


def test_a_failure_anywhere_wins_over_a_value():
    text = "t_when = 1.0e-06\n meas tran t_when when v(out)=2 rise=1 failed!\n"
    assert "t_when" not in runner.read_log(text)


def test_require_raises_on_empty_log():
    with pytest.raises(SimulationError):
        runner.require(runner.read_log(""), "freq_mhz")


def test_run_rc_deck(tmp_path):
    log = runner.run(CASES / "rc_rise.cir", folder=tmp_path)
    assert log.path == tmp_path / "rc_rise.log"
    (t_rise,) = runner.require(log.values, ["t_rise"])
    assert t_rise == pytest.approx(math.log(9) * 1e-6, rel=0.01)

    t, columns = runner.read_wrdata(tmp_path / "rc_rise.dat", ["in", "out"])
    after_one_tau = np.interp(2e-6, t, columns["out"])
    assert after_one_tau == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert np.interp(2e-6, t, columns["in"]) == pytest.approx(1.0)


def test_run_unreached_measure(tmp_path):
    log = runner.run(CASES / "meas_unreached.cir", folder=tmp_path)
    assert runner.require(log.values, "t_half")[0] == pytest.approx(1e-6 + math.log(2) * 1e-6, rel=0.01)
    assert "t_high" not in log.values
    with pytest.raises(SimulationError, match="t_high"):
        runner.require(log.values, ["t_half", "t_high"])


def test_run_fails_on_transient_op_fallback(tmp_path):
    with pytest.raises(SimulationError, match="transient operating-point fallback"):
        runner.run(CASES / "op_fallback.cir", folder=tmp_path)
    assert "Transient op started" in (tmp_path / "op_fallback.log").read_text()


def test_run_fails_on_missing_deck(tmp_path):
    with pytest.raises(SimulationError):
        runner.run(tmp_path / "absent.cir")


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice not found"):
        runner.run(CASES / "rc_rise.cir", folder=tmp_path)


def test_run_fails_on_exit_code(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 't_rise = 1e-06'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(fake.parent) + os.pathsep + os.environ["PATH"])
    with pytest.raises(SimulationError, match="exited with code 1"):
        runner.run(CASES / "rc_rise.cir", folder=tmp_path)


def test_read_wrdata_pairs_columns_in_order():
    t, columns = runner.read_wrdata(CASES / "wrdata_two.dat", ["clk", "vd"])
    assert list(t) == [0.0, 1e-7, 2e-7]
    assert list(columns["clk"]) == [0.0, 1.8, 0.0]
    assert list(columns["vd"]) == [1.8, 1.2, 0.6]


@pytest.mark.parametrize(
    "name, vectors",
    [
        ("wrdata_two.dat", ["clk"]),
        ("wrdata_two.dat", ["clk", "vd", "extra"]),
        ("wrdata_three_columns.dat", ["clk", "vd"]),
        ("wrdata_not_number.dat", ["clk", "vd"]),
        ("wrdata_empty.dat", ["clk"]),
        ("absent.dat", ["clk"]),
    ],
)
def test_read_wrdata_rejects_bad_files(name, vectors):
    with pytest.raises(SimulationError):
        runner.read_wrdata(CASES / name, vectors)


def test_read_wrdata_rejects_mismatched_scales(tmp_path):
    path = tmp_path / "skewed.dat"
    path.write_text(" 0.0 0.0 0.0 1.0\n 1.0 1.0 2.0 1.0\n")
    with pytest.raises(SimulationError, match="scale"):
        runner.read_wrdata(path, ["a", "b"])


# header and environment

HEADER = """* header
.lib /kit/models.lib tt
.option seed=1 method=gear
.temp -40
.param vdd=1.6
"""


def test_header_at_sets_supply_and_temperature():
    text = runner.header_at(HEADER, 1.8, 27)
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
        runner.header_at(text, 1.8, 27)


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
    bench = runner.bench_from(environment)
    assert (bench.vdd, bench.temp) == (1.95, -40.0)

    for name, value in [("SIGNOFF_VDD", ""), ("SIGNOFF_VDD", "high"), ("SIGNOFF_TEMP", "nan"),
                        ("SIGNOFF_HEADER", str(tmp_path / "missing.spice")), ("SIGNOFF_VDD", "-1")]:
        broken = dict(environment, **{name: value})
        with pytest.raises(SimulationError):
            runner.bench_from(broken)


def test_run_command_exits_non_zero_on_failure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    called = []
    with pytest.raises(SystemExit) as stop:
        runner.run_command("clock", called.append)
    assert stop.value.code == 1 and called == []
    error = capsys.readouterr().err
    assert "clock failed" in error and "=" not in error
