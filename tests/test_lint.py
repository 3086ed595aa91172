import subprocess
import sys
from pathlib import Path

import pytest

from hokwakeosc import lint

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run_lint(*paths):
    return subprocess.run(
        [sys.executable, "-m", "hokwakeosc.lint", *map(str, paths)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def reasons(text):
    return lint.check_text(text)


def test_correct_diodes_pass():
    result = run_lint(CASES / "lint_diode_ok.spice")
    assert result.returncode == 0
    assert result.stdout == ""


def test_diode_without_geometry_fails():
    path = CASES / "lint_diode_no_geometry.spice"
    result = run_lint(path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert f"{path}:3: kit diode xd1 has no area=" in lines
    assert f"{path}:3: kit diode xd1 has no perim=" in lines
    assert f"{path}:4: kit diode xd2 has no perim=" in lines
    assert len(lines) == 3


def test_diode_in_metres_fails():
    path = CASES / "lint_diode_units.spice"
    result = run_lint(path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    for number, value in ((3, "area=9u"), (3, "perim=12u"), (4, "area=9e-12"), (4, "perim=1.2e-5"), (5, "area={3u*3u}")):
        assert any(line.startswith(f"{path}:{number}: ") and value in line for line in lines), value
    assert len(lines) == 5


def test_continuation_lines_are_joined():
    path = CASES / "lint_diode_continuation.spice"
    result = run_lint(path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"{path}:3: kit diode xd1: area=9p has a unit suffix, give square microns or microns as bare numbers"
    ]


@pytest.mark.parametrize(
    "line, count",
    [
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12", 0),
        ("XD1 a b SKY130_FD_PR__DIODE_PW2ND_05V5 AREA=9 PERIM=12", 0),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area = 9 perim = 12", 0),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area={w*l} perim={2*(w+l)}", 0),
        ("d1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 pj=12", 0),
        ("d1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12", 0),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 pj=12", 1),
        ("d1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9", 1),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=0.0001 perim=12", 1),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=-9 perim=12", 1),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9meg perim=12", 1),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area={9e-12} perim=12", 1),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area={3*3 perim=12", 1),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12 ; was area=9u", 0),
        ("xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12 $ was area=9u", 0),
        ("* xd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9u", 0),
        ("xr1 a b sky130_fd_pr__res_high_po_0p35 l=3.5", 0),
        ("d1 a b dmodel", 0),
        ("x=3", 1),
    ],
)
def test_diode_lines(line, count):
    assert len(reasons(f"diode bench\n{line}\n.end\n")) == count


def test_title_is_not_an_instance():
    assert reasons("D1 a b sky130_fd_pr__diode_pw2nd_05v5 leakage\n.end\n") == []


def test_control_block_is_not_checked():
    text = "bench\n.control\ndestroy a b sky130_fd_pr__diode_pw2nd_05v5\n.endc\n.end\n"
    assert reasons(text) == []


def test_subckt_first_line_is_a_statement():
    text = ".subckt sleep_clamp a\n+ b\nxd1 a b sky130_fd_pr__diode_pw2nd_05v5 area=9u perim=12\n.ends\n"
    assert [number for number, _ in reasons(text)] == [3]


def test_off_state_bench_without_gmin_fails():
    path = CASES / "lint_sleep_no_gmin.cir"
    result = run_lint(path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{path}:1: off-state bench does not set .option gmin=1e-15"]


def test_off_state_bench_with_gmin_passes():
    result = run_lint(CASES / "lint_sleep_gmin.cir")
    assert result.returncode == 0
    assert result.stdout == ""


@pytest.mark.parametrize(
    "title, option, count",
    [
        ("off-state leakage", "", 1),
        ("Sleep-mode supply current", "", 1),
        ("OFF-STATE leakage", ".option gmin=1e-15", 0),
        ("sleep current", ".option reltol=1e-4\n+ gmin=1e-15", 0),
        ("sleep current", ".options gmin=1f", 0),
        ("sleep current", ".option gmin=1e-12", 1),
        ("sleep current", "* .option gmin=1e-15", 1),
        ("sleep current", ".option method=gear ; gmin=1e-15", 1),
        ("wake-up timing", "", 0),
        ("sleeping is not the word", "", 0),
        ("wake-up timing\n* sleep", "", 0),
    ],
)
def test_off_state_marker(title, option, count):
    assert len(reasons(f"{title}\n{option}\nv1 a 0 1\n.end\n")) == count


def test_garbled_and_missing_files_fail():
    for path in (CASES / "lint_garbled.spice", CASES / "absent.spice", CASES / "wrdata_empty.dat"):
        result = run_lint(path)
        assert result.returncode == 1, path
        assert result.stdout.startswith(f"{path}:"), path


def test_stray_continuation_fails():
    assert reasons("bench\n+ area=9\n.end\n") == [(2, "continuation line with nothing to continue")]


def test_no_files_is_an_error():
    assert run_lint().returncode == 2


def test_every_file_is_reported():
    bad = CASES / "lint_diode_no_geometry.spice"
    result = run_lint(CASES / "lint_diode_ok.spice", bad, CASES / "lint_sleep_no_gmin.cir")
    assert result.returncode == 1
    reported = {line.split(":")[0] for line in result.stdout.splitlines()}
    assert reported == {str(bad), str(CASES / "lint_sleep_no_gmin.cir")}


def test_diode_too_large_for_microns_fails():
    path = CASES / "lint_diode_large.spice"
    result = run_lint(path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    for number, value in ((3, "area=1e12"), (3, "perim=4e6"), (4, "perim=4e6"), (5, "area={1e12*1}")):
        assert any(line.startswith(f"{path}:{number}: ") and value in line for line in lines), value
    assert len(lines) == 4


def test_extraction_needs_rs_int_on_pw2nd():
    path = CASES / "lint_extracted_rs_int.spice"
    result = run_lint("--extracted", path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        f"{path}:4: kit diode X1 in an extraction has no rs_int=0",
        f"{path}:5: kit diode X2 in an extraction has no rs_int=0",
    ]


def test_rs_int_is_asked_only_of_extractions():
    assert run_lint(CASES / "lint_extracted_rs_int.spice").returncode == 0
    assert run_lint(CASES / "lint_diode_ok.spice", "--extracted", CASES / "lint_extracted_rs_int.spice").returncode == 1


def test_extracted_flag_without_file_is_an_error():
    assert run_lint(CASES / "lint_diode_ok.spice", "--extracted").returncode == 2
    assert run_lint("--extracted").returncode == 2


def test_missing_extraction_fails():
    path = CASES / "absent_extraction.spice"
    result = run_lint("--extracted", path)
    assert result.returncode == 1
    assert result.stdout.startswith(f"{path}:0: cannot read")
