import io
import pytest

from hokwakeosc import search, stimulus, trim
from hokwakeosc.runner import SimulationError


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


@pytest.mark.parametrize("freq_at_16", [27e3, 32.768e3, 41e3])
def test_find_code_in_the_32khz_range(freq_at_16):
    def frequency_at(code):
        return trim.predicted_frequency(code, freq_at_16) * (1 + 0.002 * (code % 3))
    best = min(range(32), key=lambda code: (abs(frequency_at(code) / 32768 - 1), code))
    code, measured = search.find_code(frequency_at, 32768.0)
    assert code == best
    assert 16 in measured and len(measured) <= 6


# searches shared within a run

class FakeSession:
    def __init__(self):
        self.steps = []

    def step(self, *commands):
        self.steps += commands


class FakeBench:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist


HEADER = "* tt\n.param vdd=1.6\n.temp -40\n.lib x tt\n"


def bench_at(tmp_path, point, header=HEADER, netlist="* cells\n"):
    folder = tmp_path / "run" / "spec" / "clock" / point
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return FakeBench(folder, folder / "header.spice", folder / "cells.spice")


def counting_search(code, calls):
    def run(session, bench, log, span):
        calls.append(bench.folder.name)
        return code
    return run


def test_shared_search_runs_once_for_one_corner(tmp_path):
    calls = []
    first = bench_at(tmp_path, "tt_temp_-40_vdd_1.6")
    second = bench_at(tmp_path, "tt_temp_105_vdd_1.95",
                      HEADER.replace("* tt", "* tt temp=105 vdd=1.95").replace("1.6", "1.95").replace("-40", "105"))
    log = io.StringIO()
    assert search.search_shared(FakeSession(), first, log, run_search=counting_search(21, calls)) == 21
    session = FakeSession()
    assert search.search_shared(session, second, log, run_search=counting_search(5, calls)) == 21
    assert calls == ["tt_temp_-40_vdd_1.6"]
    assert session.steps == ["set numdgt=12"]


def test_shared_search_runs_again_for_another_corner_range_or_netlist(tmp_path):
    calls = []
    log = io.StringIO()
    tt = bench_at(tmp_path, "a")
    ff = bench_at(tmp_path, "b", HEADER.replace("tt", "ff"))
    other = bench_at(tmp_path, "c", netlist="* other cells\n")
    assert search.search_shared(FakeSession(), tt, log, run_search=counting_search(16, calls)) == 16
    assert search.search_shared(FakeSession(), ff, log, run_search=counting_search(3, calls)) == 3
    assert search.search_shared(FakeSession(), other, log, run_search=counting_search(17, calls)) == 17
    assert search.search_shared(FakeSession(), tt, log, stimulus.SLOW, run_search=counting_search(12, calls)) == 12
    assert calls == ["a", "b", "c", "a"]


def test_shared_search_outside_a_spec_folder_stays_in_its_own(tmp_path):
    folder = tmp_path / "alone"
    folder.mkdir()
    assert search.share_folder(folder) == folder
    assert search.share_folder(tmp_path / "x" / "spec" / "wake" / "tt") == tmp_path / "x" / "spec"


def test_garbled_shared_code_fails(tmp_path):
    bench = bench_at(tmp_path, "a")
    key = search.search_key(bench.header.read_text(), bench.netlist.read_text())
    (tmp_path / "run" / "spec" / f"search_{key}.code").write_text("sixteen\n")
    with pytest.raises(SimulationError, match="not a trim code"):
        search.search_shared(FakeSession(), bench, io.StringIO(), run_search=counting_search(16, []))
    (tmp_path / "run" / "spec" / f"search_{key}.code").write_text("40\n")
    with pytest.raises(SimulationError, match="not a trim code"):
        search.search_shared(FakeSession(), bench, io.StringIO(), run_search=counting_search(16, []))
