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
