import pytest

from hokwakeosc import stimulus


# trim bits

def test_trim_bits_order():
    assert stimulus.trim_bits(16) == {"t0": 0, "t1": 0, "t2": 0, "t3": 0, "t4": 1}
    assert stimulus.trim_bits(1) == {"t0": 1, "t1": 0, "t2": 0, "t3": 0, "t4": 0}
    assert stimulus.trim_bits(31) == {f"t{bit}": 1 for bit in range(5)}
    assert stimulus.trim_commands(2, 1.6) == [
        "alter vt0 dc=0", "alter vt1 dc=1.6", "alter vt2 dc=0", "alter vt3 dc=0", "alter vt4 dc=0"
    ]


@pytest.mark.parametrize("code", [-1, 32, 1.5, True])
def test_trim_bits_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        stimulus.trim_bits(code)


# ranges

def test_trim_commands_set_the_range_bus():
    assert stimulus.trim_commands(17, 1.8, stimulus.SLOW) == [
        "alter vtl0 dc=1.8", "alter vtl1 dc=0", "alter vtl2 dc=0", "alter vtl3 dc=0", "alter vtl4 dc=1.8"
    ]
    assert stimulus.trim_commands(17, 1.8, stimulus.FAST)[0] == "alter vt0 dc=1.8"


def test_range_named():
    assert stimulus.range_named("hf") is stimulus.FAST
    assert stimulus.range_named("lf") is stimulus.SLOW
    assert stimulus.SLOW.target == pytest.approx(32768.0)
    assert stimulus.FAST.target == pytest.approx(1e6)
    assert (stimulus.FAST.core_lf, stimulus.SLOW.core_lf) == (0, 1)
    # a transient of one code spans at least the skipped and the timed periods of its range
    for span in (stimulus.FAST, stimulus.SLOW):
        assert span.span * span.target > span.skip + span.periods + 1


@pytest.mark.parametrize("name", ["", "LF", "nokit", None])
def test_range_named_rejects_unknown_names(name):
    with pytest.raises(ValueError):
        stimulus.range_named(name)


def test_oscillator_deck_drives_core_lf_of_the_range(tmp_path):
    fast = stimulus.oscillator_deck(tmp_path / "h", tmp_path / "n", 1.6, stimulus.FAST)
    slow = stimulus.oscillator_deck(tmp_path / "h", tmp_path / "n", 1.6, stimulus.SLOW)
    assert "vlf core_lf 0 0\n" in fast
    assert "vlf core_lf 0 1.6\n" in slow
