import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run_extract(source, output, *options):
    return subprocess.run(
        [sys.executable, "scripts/extract_core.py", str(source), str(output), *options],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_each_diode_gets_rs_int(tmp_path):
    output = tmp_path / "hko_core.extracted.spice"
    result = run_extract(CASES / "extract_two_diodes.spice", output, "--diodes", "2")
    assert result.returncode == 0, result.stderr

    source = (CASES / "extract_two_diodes.spice").read_text().splitlines()
    lines = output.read_text().splitlines()
    assert len(lines) == len(source)
    changed = [line for old, line in zip(source, lines) if old != line]
    assert changed[:2] == [
        "X1 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9 rs_int=0",
        "+ perim=12 area=9 rs_int=0",
    ]
    assert len(changed) == 3
    assert sum("rs_int" in line for line in lines) == 2


def test_wrong_diode_count_fails(tmp_path):
    output = tmp_path / "hko_core.extracted.spice"
    result = run_extract(CASES / "extract_one_diode.spice", output, "--diodes", "2")
    assert result.returncode != 0
    assert "1 pw2nd diode lines" in result.stderr
    assert not output.exists()


def test_missing_extraction_fails(tmp_path):
    output = tmp_path / "hko_core.extracted.spice"
    result = run_extract(tmp_path / "absent.spice", output)
    assert result.returncode != 0
    assert not output.exists()


def test_garbled_extraction_fails(tmp_path):
    output = tmp_path / "hko_core.extracted.spice"
    result = run_extract(CASES / "extract_garbled.spice", output, "--diodes", "2")
    assert result.returncode != 0
    assert "no complete .subckt" in result.stderr
    assert not output.exists()


def test_cell_name_is_checked(tmp_path):
    source = tmp_path / "hokwakeosc.spice"
    source.write_text((CASES / "extract_two_diodes.spice").read_text().replace("hko_core", "hokwakeosc"))
    output = tmp_path / "hokwakeosc.extracted.spice"

    result = run_extract(source, output, "--cell", "hokwakeosc", "--diodes", "2")
    assert result.returncode == 0, result.stderr
    assert sum("rs_int=0" in line for line in output.read_text().splitlines()) == 2

    output.unlink()
    result = run_extract(source, output, "--diodes", "2")
    assert result.returncode != 0
    assert "no complete .subckt hko_core" in result.stderr
    assert not output.exists()


def capacitors(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            values[words[0]] = float(words[3])
    return values


def test_plate_overlap_of_each_mim_unit_is_taken_off(tmp_path):
    output = tmp_path / "hko_core.extracted.spice"
    result = run_extract(CASES / "extract_mim_units.spice", output)
    assert result.returncode == 0, result.stderr

    # 84.03 aF/um2 on the 21.8 um contact plate of a 22.2 um unit, two units a ramp
    unit = 84.03e-18 * 21.8 * 21.8
    values = capacitors(output)
    assert values["Cw0"] == pytest.approx(100e-15 - 2 * unit, rel=1e-5)
    assert values["Cw1"] == pytest.approx(90e-15 - 2 * unit, rel=1e-5)
    assert values["Cw2"] == pytest.approx(1.5e-15)
    assert "79.87 fF of MIM plate overlap taken off ramp_a to vss" in result.stdout


def test_vd_unit_overlap(tmp_path):
    output = tmp_path / "hko_core.extracted.spice"
    assert run_extract(CASES / "extract_two_diodes.spice", output).returncode == 0
    assert capacitors(output)["C0"] == pytest.approx(20e-15 - 84.03e-18 * 14.6 * 14.6, rel=1e-5)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Cw0 ramp_a vss 1e-13\n", "", "no wiring capacitor between the MIM plates of ramp_a and vss"),
        ("Cw1 vss ramp_b 90f", "Cw1 vss ramp_b 50f", "smaller than its plate overlap"),
        ("X5 ramp_b vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2", "X5 ramp_b vss sky130_fd_pr__cap_mim_m3_1 l=22.2", "has no w or l"),
        ("X5 ramp_b vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2", "X5 ramp_b vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=wide", "not a number"),
    ],
)
def test_bad_mim_plates_fail(tmp_path, old, new, message):
    source = tmp_path / "extraction.spice"
    text = (CASES / "extract_mim_units.spice").read_text()
    assert old in text
    source.write_text(text.replace(old, new))
    output = tmp_path / "hko_core.extracted.spice"
    result = run_extract(source, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
