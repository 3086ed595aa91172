import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from hokwakeosc import datasheet, trim
from hokwakeosc.runner import SimulationError

CASES = Path(__file__).parent / "cases"
CLOCK = CASES / "datasheet_clock"


# clock points

def test_clock_point_reads_back():
    point = datasheet.read_clock_point(CLOCK / "tt_temp_-40_vdd_1.6")
    assert point == datasheet.ClockPoint("tt", 1.6, -40.0, 16, 1.017248)


def test_clock_point_of_a_slow_hot_corner():
    point = datasheet.read_clock_point(CLOCK / "ff_hot_temp_105_vdd_1.6")
    assert (point.corner, point.vdd, point.temp, point.code) == ("ff_hot", 1.6, 105.0, 2)
    assert point.freq_mhz == pytest.approx(0.965635)


def test_garbled_frequency_fails():
    with pytest.raises(SimulationError, match="not a number"):
        datasheet.read_clock_point(CLOCK / "ss_cold_temp_27_vdd_1.95")


def test_folder_name_not_a_point_fails():
    with pytest.raises(SimulationError, match="not a clock point folder"):
        datasheet.read_clock_point(CLOCK / "tt_temp_27_vdd_1.8_old")


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "tt_temp_27_vdd_1.6"
    folder.mkdir()
    with pytest.raises(SimulationError, match="no .*command.log"):
        datasheet.read_clock_point(folder)


@pytest.mark.parametrize(
    "text, message",
    [
        ("code = 16\nerror_pct = 1.7248\n", "missing freq_mhz"),
        ("code = 16\nfreq_mhz = 1.017248\nerror_pct = 1.7248\nclock failed: timestep too small\n", "not a figure"),
        ("code = 16\nfreq_mhz = 1.017248\nerror_pct = 7.1248\n", "does not match"),
        ("code = 16.5\nfreq_mhz = 1.017248\nerror_pct = 1.7248\n", "integer"),
        ("code = 16\nfreq_mhz = 1.017248\nfreq_mhz = 1.027248\nerror_pct = 1.7248\n", "twice"),
    ],
)
def test_bad_clock_log_fails(tmp_path, text, message):
    folder = tmp_path / "tt_temp_-40_vdd_1.6"
    folder.mkdir()
    (folder / "command.log").write_text(text)
    with pytest.raises(SimulationError, match=message):
        datasheet.read_clock_point(folder)


def write_grid(run, code_of=lambda corner, vdd, temp: {"tt": 16, "ss_cold": 28, "ff_hot": 2}[corner]):
    for corner in datasheet.CORNERS:
        for vdd in datasheet.CLOCK_SUPPLIES:
            for temp in datasheet.CLOCK_TEMPS:
                folder = run / "spec" / "clock" / f"{corner}_temp_{temp}_vdd_{vdd:g}"
                folder.mkdir(parents=True)
                freq = 1 + temp / 10000 + (vdd - 1.8) / 100
                (folder / "command.log").write_text(
                    f"code = {code_of(corner, vdd, temp)}\nfreq_mhz = {freq:.6f}\n"
                    f"error_pct = {abs(freq - 1) * 100:.4f}\n")


def test_clock_grid_reads_every_point(tmp_path):
    write_grid(tmp_path)
    points = datasheet.read_clock_points(tmp_path)
    assert len(points) == 18
    assert [point.corner for point in points[::6]] == ["tt", "ss_cold", "ff_hot"]
    hot = [point for point in points if point.corner == "ss_cold" and point.vdd == 1.95 and point.temp == 105]
    assert hot[0].freq_mhz == pytest.approx(1.012)
    assert hot[0].code == 28


def test_clock_grid_with_a_point_missing_fails(tmp_path):
    write_grid(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "clock" / "ff_hot_temp_105_vdd_1.6")
    with pytest.raises(SimulationError, match="missing points"):
        datasheet.read_clock_points(tmp_path)


def test_clock_grid_with_two_codes_at_a_corner_fails(tmp_path):
    write_grid(tmp_path, lambda corner, vdd, temp: 17 if (corner, temp) == ("tt", 105) else 16)
    with pytest.raises(SimulationError, match="tt points use codes"):
        datasheet.read_clock_points(tmp_path)


def test_run_without_clock_bench_fails(tmp_path):
    with pytest.raises(SimulationError, match="no clock bench"):
        datasheet.read_clock_points(tmp_path)


# trim figures

def trim_freqs(step=1.0195):
    return [0.99 * step ** (code - 16) for code in range(32)]


def trim_log(tmp_path, freqs):
    figures = trim.range_figures(freqs)
    lines = [f"freq_mhz_{code:02d} = {freq:.10g}" for code, freq in enumerate(freqs)]
    lines += [f"freq16_mhz = {figures['freq16']:.10g}", f"up_pct = {figures['up_pct']:.10g}",
              f"down_pct = {figures['down_pct']:.10g}", f"step_pct = {figures['step_pct']:.10g}"]
    log = tmp_path / "command.log"
    log.write_text("\n".join(lines) + "\n")
    return log


def test_trim_log_reads_back(tmp_path):
    freqs = datasheet.read_trim_log(trim_log(tmp_path, trim_freqs()))
    assert len(freqs) == 32
    assert freqs[0] == pytest.approx(0.99 * 1.0195 ** -16, rel=1e-9)
    assert freqs[16] == pytest.approx(0.99, rel=1e-9)
    assert freqs[31] == pytest.approx(0.99 * 1.0195 ** 15, rel=1e-9)


def test_garbled_trim_figure_fails(tmp_path):
    log = trim_log(tmp_path, trim_freqs())
    log.write_text(log.read_text().replace("freq_mhz_07 = ", "freq_mhz_07 = x"))
    with pytest.raises(SimulationError, match="not a"):
        datasheet.read_trim_log(log)


def test_missing_trim_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="no "):
        datasheet.read_trim_log(tmp_path / "command.log")


def test_trim_log_without_a_code_fails(tmp_path):
    log = trim_log(tmp_path, trim_freqs())
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("freq_mhz_28")))
    with pytest.raises(SimulationError, match="missing freq_mhz_28"):
        datasheet.read_trim_log(log)


def test_swapped_trim_codes_fail(tmp_path):
    freqs = trim_freqs()
    log = trim_log(tmp_path, freqs)
    text = log.read_text()
    text = text.replace(f"freq_mhz_03 = {freqs[3]:.10g}", "SWAP").replace(
        f"freq_mhz_04 = {freqs[4]:.10g}", f"freq_mhz_04 = {freqs[3]:.10g}").replace(
        "SWAP", f"freq_mhz_03 = {freqs[4]:.10g}")
    log.write_text(text)
    with pytest.raises(SimulationError, match="does not rise"):
        datasheet.read_trim_log(log)


def test_trim_log_that_disagrees_with_its_step_fails(tmp_path):
    log = trim_log(tmp_path, trim_freqs())
    text = log.read_text()
    step = next(line for line in text.splitlines() if line.startswith("step_pct"))
    log.write_text(text.replace(step, "step_pct = 0.95"))
    with pytest.raises(SimulationError, match="step_pct"):
        datasheet.read_trim_log(log)


# wake waveform

def square(t, edges, vdd):
    """Level vdd between each pair of edges (rise, fall), 0 elsewhere."""
    high = np.zeros_like(t, dtype=bool)
    for rise, fall in edges:
        high |= (t >= rise) & (t < fall)
    return np.where(high, vdd, 0.0)


def write_wake(folder, order=datasheet.WAKE_COLUMNS, ready_us=7.5, rewake_us=10.4):
    t = np.arange(0, 30e-6, 10e-9)
    columns = {
        "en": square(t, [(1e-6, 16e-6), (16.05e-6, 1)], 1.8),
        "clk_raw": square(t, [(start, start + 0.5e-6) for start in np.arange(1.2e-6, 30e-6, 1e-6)], 1.8),
        "clk_out": np.zeros_like(t),
        "clock_ok": square(t, [(8.5e-6, 16.5e-6), (26.45e-6, 1)], 1.8),
    }
    rows = np.column_stack([value for name in order for value in (t, columns[name])])
    np.savetxt(folder / "wake.dat", rows, fmt="%.9e")
    (folder / "command.log").write_text(f"code = 16\nready_us = {ready_us}\nrewake_us = {rewake_us}\n")


def test_wake_reads_back(tmp_path):
    write_wake(tmp_path)
    wake = datasheet.read_wake(tmp_path)
    assert (wake.code, wake.ready_us, wake.rewake_us) == (16, 7.5, 10.4)
    assert wake.en_edges == pytest.approx((1e-6, 16e-6, 16.05e-6), abs=10e-9)


def test_wake_columns_in_another_order_fail(tmp_path):
    write_wake(tmp_path, order=("clock_ok", "clk_raw", "clk_out", "en"))
    with pytest.raises(SimulationError):
        datasheet.read_wake(tmp_path)


def test_wake_times_of_another_run_fail(tmp_path):
    write_wake(tmp_path, ready_us=7.75)
    with pytest.raises(SimulationError, match="ready_us"):
        datasheet.read_wake(tmp_path)


def test_wake_without_waveform_fails(tmp_path):
    write_wake(tmp_path)
    (tmp_path / "wake.dat").unlink()
    with pytest.raises(SimulationError, match="not found"):
        datasheet.read_wake(tmp_path)


# netlists

def test_netlist_kind():
    assert datasheet.netlist_kind(CASES / "datasheet_cells_extracted.spice") == "extracted core"
    assert datasheet.netlist_kind(CASES / "datasheet_cells_schematic.spice") == "schematic core"
    assert datasheet.netlist_kind(CASES / "datasheet_cells_all_extracted.spice") == "every block extracted"
    with pytest.raises(SimulationError, match="no hko_core"):
        datasheet.netlist_kind(CASES / "datasheet_cells_unnamed.spice")


def test_model_netlist_kind():
    assert datasheet.model_netlist_kind("Schematic of hko_rtim, hko_latch") == "extracted core"
    assert datasheet.model_netlist_kind("Schematic of hko_core, hko_rtim, hko_latch") == "schematic core"
    assert datasheet.model_netlist_kind("Configured netlists") == "every block extracted"
    assert datasheet.model_netlist_kind("Schematic of hko_latch") == "extracted core"
    with pytest.raises(SimulationError):
        datasheet.model_netlist_kind("Configured netlist of hko_core")
    with pytest.raises(SimulationError):
        datasheet.model_netlist_kind("")


# model records

def records(skip=None):
    corners = []
    for code, corner in zip((16, 28, 2), datasheet.CORNERS):
        points = [{"vdd": vdd, "temp": temp, "freq_mhz": 1 + temp / 10000}
                  for vdd in datasheet.MODEL_SUPPLIES for temp in datasheet.MODEL_TEMPS
                  if (corner, vdd, temp) != skip]
        corners.append({"corner": corner, "code": code, "points": points})
    return {"made_at": "commit 0000000", "netlist": "Schematic of hko_rtim, hko_latch", "corners": corners}


def test_model_records_read_back(tmp_path):
    path = tmp_path / "records.json"
    path.write_text(json.dumps(records()))
    provenance, frequencies, codes = datasheet.read_model_records(path)
    assert codes == {"tt": 16, "ss_cold": 28, "ff_hot": 2}
    assert frequencies["ff_hot"][(1.95, 105)] == pytest.approx(1.0105)
    assert provenance["made_at"] == "commit 0000000"


def test_model_records_with_a_point_missing_fail(tmp_path):
    path = tmp_path / "records.json"
    path.write_text(json.dumps(records(skip=("ss_cold", 1.6, 65))))
    with pytest.raises(SimulationError, match="ss_cold lacks"):
        datasheet.read_model_records(path)


def test_model_records_cut_short_fail(tmp_path):
    path = tmp_path / "records.json"
    path.write_text(json.dumps(records())[:-40])
    with pytest.raises(SimulationError):
        datasheet.read_model_records(path)


def test_missing_model_records_fail(tmp_path):
    with pytest.raises(SimulationError, match="no "):
        datasheet.read_model_records(tmp_path / "records.json")


def test_records_commit():
    assert datasheet.records_commit("commit 4d597b5") == "4d597b5"
    assert datasheet.records_commit("commit 4d597b5, with changes in signoff/hokwakeosc.toml") == "4d597b5"
    with pytest.raises(SimulationError, match="uncommitted changes in cells/hko_ref.spice"):
        datasheet.records_commit("commit 4d597b5, with changes in signoff/hokwakeosc.toml, cells/hko_ref.spice")
    with pytest.raises(SimulationError, match="not understood"):
        datasheet.records_commit("made today")
