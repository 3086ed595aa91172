import subprocess
import sys
from pathlib import Path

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
    assert changed == [
        "X1 vd vss sky130_fd_pr__diode_pw2nd_05v5 perim=12 area=9 rs_int=0",
        "+ perim=12 area=9 rs_int=0",
    ]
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
