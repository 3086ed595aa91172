import shutil
import subprocess
from pathlib import Path

import pytest

from hokwakeosc import runner

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def range_change(tmp_path_factory):
    """The cosim wrapper through a wake in 32.768 kHz and a range change each way."""
    folder = tmp_path_factory.mktemp("cosim")
    image = folder / "build" / "rtl" / "hko_wake.vvp"
    image.parent.mkdir(parents=True)
    compiler = shutil.which("iverilog")
    assert compiler is not None, "iverilog not found on PATH"
    built = subprocess.run([compiler, "-g2012", "-o", str(image), str(ROOT / "rtl" / "hko_wake.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return runner.run(CASES / "cosim_lf.spice", folder=folder).values


def test_core_lf_follows_lf_while_stopped(range_change):
    stopped, woken, edges = runner.require(range_change, ["stopped_lf", "woken_lf", "wake_edges"])
    assert stopped > 1.7
    assert woken > 1.7
    assert edges == pytest.approx(12, abs=0.01)


# clk_raw runs at 1 MHz throughout, so microseconds count periods and edges
@pytest.mark.parametrize("direction, edges", [("into_fast", 10), ("into_slow", 9)])
def test_range_change_each_way(range_change, direction, edges):
    handoff, drop, ready = runner.require(range_change, [f"{direction}_{name}_us" for name in ("handoff", "drop", "ok")])
    assert handoff <= 1.0
    assert drop == pytest.approx(0.1, abs=0.01)
    assert ready == pytest.approx(edges - 0.5, abs=0.01)
