import pytest

from bodlyn import trim


def current(code, unit=2e-6):
    return unit * trim.units(code)


def test_target_from_below_raises_the_code():
    measured = current(13) * 0.92
    code = trim.pick(measured, current(13))
    assert code == 17
    assert trim.pick(measured * 1.004, current(13)) == 17


def test_target_from_above_lowers_the_code():
    target = current(13) / 1.11
    code = trim.pick(current(13), target)
    assert code < 13
    scaled = {candidate: current(13) * trim.units(candidate) / trim.units(13) for candidate in trim.CODES}
    assert code == min(scaled, key=lambda candidate: abs(scaled[candidate] - target))


def test_nominal_part_keeps_code_13():
    assert trim.pick(92e-6, 92e-6) == 13
    assert trim.pick(92e-6 * 1.005, 92e-6) == 13


def test_each_side_of_a_half_step():
    step = 1 / trim.units(13)
    assert trim.pick(92e-6, 92e-6 * (1 + 0.6 * step)) == 14
    assert trim.pick(92e-6, 92e-6 * (1 - 0.6 * step)) == 12


def test_target_out_of_range_is_refused():
    with pytest.raises(trim.TrimRangeError, match="codes 0 to 31 reach only"):
        trim.pick(92e-6, 92e-6 * 1.6)
    with pytest.raises(trim.TrimRangeError):
        trim.pick(92e-6, 92e-6 * 0.6)


def test_dead_part_is_refused():
    with pytest.raises(trim.TrimRangeError):
        trim.pick(0.0, 92e-6)


def test_bits_of_nominal_code():
    assert trim.bits(13) == {"t4": 0, "t3": 1, "t2": 1, "t1": 0, "t0": 1}
    assert trim.bits(16) == {"t4": 1, "t3": 0, "t2": 0, "t1": 0, "t0": 0}
    with pytest.raises(trim.TrimRangeError):
        trim.bits(32)


def test_fuse_map(tmp_path):
    path = tmp_path / "fuse_map.txt"
    trim.write_fuse_map(path, 14, 90e-6, 92e-6)
    text = path.read_text()
    assert "code 14" in text and "t4 0" in text and "t0 0" in text and "t1 1" in text


def test_check_accepts_within_one_step_either_side():
    assert trim.accepted(92e-6 * 1.02, 92e-6)
    assert trim.accepted(92e-6 * 0.98, 92e-6)


def test_check_rejects_beyond_one_step_either_side():
    assert not trim.accepted(92e-6 * 1.03, 92e-6)
    assert not trim.accepted(92e-6 * 0.97, 92e-6)
    assert not trim.accepted(92e-6 * 2, 92e-6)
    assert not trim.accepted(0.0, 92e-6)
