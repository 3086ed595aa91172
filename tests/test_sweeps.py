import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import crossings
import margins
from sweep_tools import arguments

from hokwakeosc.runner import SimulationError

COMPARATOR = (ROOT / "benches" / "blocks" / "comp_tb.spice").read_text()


def corner_results(**overrides):
    values = {name: 200.0 for name in margins.MARGINS}
    values.update({name: 1.0 for name in margins.CURRENTS})
    values.update(overrides)
    return (16, values)


# range argument

def test_range_argument_known_answer():
    options = arguments(["-j", "2", "--range", "lf"], ranges=True)
    assert (options.jobs, options.range) == (2, "lf")


def test_range_argument_defaults_to_hf():
    assert arguments([], ranges=True).range == "hf"


def test_range_argument_rejects_unknown_range():
    with pytest.raises(SystemExit):
        arguments(["--range", "mhz"], ranges=True)


def test_range_argument_only_where_asked():
    with pytest.raises(SystemExit):
        arguments(["--range", "lf"])


# margins targets

def test_judged_at_and_under_target():
    assert margins.judged(80.0, target=80) == ("80.0 (target 80, met)", False)
    assert margins.judged(79.9, target=80) == ("79.9 (target 80, missed)", True)
    assert margins.judged(12.0) == ("12.0", False)
    assert margins.judged(50.5, ceiling=50)[1] is True
    assert margins.judged(0.64, ceiling=50) == ("0.640 (target at most 50, met)", False)


def test_pair_target_at_ff_hot_follows_range():
    results = {corner: corner_results() for corner in margins.CORNERS}
    results["ff_hot"] = corner_results(margin_pair_mv=90.0)
    lines_hf, missed_hf = margins.table("hf", results, None, "commit abc")
    lines_lf, missed_lf = margins.table("lf", results, None, "commit abc")
    assert missed_hf == ["ff_hot margin_pair_mv 90.0 (target 100, missed)"]
    assert missed_lf == []
    assert "1 MHz range" in lines_hf[0] and "32.768 kHz range" in lines_lf[0]
    assert lines_lf[4].startswith("| code_lf chosen")


def test_every_margin_judged_at_ss_cold_in_both_ranges():
    for range_name in margins.RANGES:
        results = {corner: corner_results() for corner in margins.CORNERS}
        results["ss_cold"] = corner_results(margin_src_mv=79.0, margin_tail_mv=79.0)
        _, missed = margins.table(range_name, results, None, "commit abc")
        assert [line.split()[1] for line in missed] == ["margin_src_mv", "margin_tail_mv"]


# comparator bench

def test_comparator_deck_in_each_range():
    for lf in (0, 1):
        deck = crossings.comparator_deck(COMPARATOR, "ff", 1.95, 0.4512, 105, lf)
        assert f"\n.param lf={lf}\n" in deck
        assert "\n.param supply=1.95 vd=0.4512\n" in deck
        assert "\n.temp 105\n" in deck
        assert re.search(r"^\.lib \S+ ff$", deck, re.MULTILINE)


def test_comparator_deck_needs_one_range_line():
    with pytest.raises(SimulationError):
        crossings.comparator_deck(COMPARATOR.replace(".param lf=0\n", ""), "ss", 1.6, 0.7, -40, 1)
    with pytest.raises(SimulationError):
        crossings.comparator_deck(COMPARATOR.replace(".param lf=0\n", ".param lf=0\n.param lf=0\n"),
                                  "ss", 1.6, 0.7, -40, 1)


# crossings duty

def test_duty_held_in_the_32k_range_only():
    assert [crossings.duty_status("lf", duty) for duty in (39.9, 40.0, 60.0, 60.1)] == \
        ["missed", "met", "met", "missed"]
    assert crossings.duty_status("hf", 30.0) is None


def test_missed_rows_in_the_32k_range():
    results = [
        {"label": "a", "status": {}, "osc": {"started": 1.0, "duty_pct": 61.0}},
        {"label": "b", "status": {}, "osc": {"started": 0.0, "duty_pct": 50.0}},
        {"label": "c", "status": {}},
    ]
    assert crossings.missed_rows("lf", results) == ["a: duty 61.00% outside (40, 60)", "b: not started"]
    assert crossings.missed_rows("lf", results[::-1]) == ["b: not started", "a: duty 61.00% outside (40, 60)"]


def test_missed_rows_in_the_1mhz_range_read_signoff():
    result = {"label": "a", "status": {"osc_duty": "met on the schematic", "osc_range": "met on the schematic",
                                       "ref_start": "missed on the schematic"},
              "osc": {"started": 1.0, "duty_pct": 70.0}}
    assert crossings.missed_rows("hf", [result]) == ["a: ref_start missed on the schematic",
                                                     "a: ref_loop no status printed"]
