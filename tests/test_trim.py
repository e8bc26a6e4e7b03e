import pytest

from bodlyn import trim

TARGET = 3.0e-3


def current(code, unit=TARGET / 46):
    return unit * trim.units(code)


def bowed(scale, bow=0.006):
    """A code curve that reads high below code 13 and low above it, about 2 % at the ends."""
    def read(code):
        offset = trim.NOMINAL_CODE - code
        return scale * TARGET / 46 * (trim.units(code) + bow * offset * abs(offset))
    return read


def nearest(read):
    return min(trim.CODES, key=lambda code: abs(read(code) - TARGET))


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
    assert trim.pick(TARGET, TARGET) == 13
    assert trim.pick(TARGET * 1.005, TARGET) == 13


def test_each_side_of_a_half_step():
    step = 1 / trim.units(13)
    assert trim.pick(TARGET, TARGET * (1 + 0.6 * step)) == 14
    assert trim.pick(TARGET, TARGET * (1 - 0.6 * step)) == 12


def test_target_out_of_range_is_refused():
    with pytest.raises(trim.TrimRangeError, match="codes 0 to 31 reach only"):
        trim.pick(TARGET, TARGET * 1.6)
    with pytest.raises(trim.TrimRangeError):
        trim.pick(TARGET, TARGET * 0.6)


def test_dead_part_is_refused():
    with pytest.raises(trim.TrimRangeError):
        trim.pick(0.0, TARGET)


def test_step_keeps_a_code_within_half_a_step():
    unit = TARGET / trim.units(20)
    assert trim.step(20, TARGET + 0.45 * unit, TARGET) == 20
    assert trim.step(20, TARGET - 0.45 * unit, TARGET) == 20


def test_step_moves_one_code_toward_the_target():
    unit = TARGET / trim.units(20)
    assert trim.step(20, TARGET + 0.7 * unit, TARGET) == 19
    assert trim.step(20, TARGET - 0.7 * unit, TARGET) == 21
    assert trim.step(20, TARGET * 1.2, TARGET) == 19
    assert trim.step(20, TARGET * 0.8, TARGET) == 21


def test_step_stays_inside_the_range():
    assert trim.step(0, TARGET * 1.05, TARGET) == 0
    assert trim.step(31, TARGET * 0.95, TARGET) == 31
    assert trim.step(0, TARGET * 0.95, TARGET) == 1
    assert trim.step(31, TARGET * 1.05, TARGET) == 30


def test_step_refuses_a_dead_read_or_a_code_outside_the_range():
    with pytest.raises(trim.TrimRangeError):
        trim.step(20, 0.0, TARGET)
    with pytest.raises(trim.TrimRangeError):
        trim.step(32, TARGET, TARGET)


def test_procedure_steps_down_on_a_part_that_reads_high():
    # A part 31 % high wants code 2, where the bowed curve reads 0.7 of a unit high.
    read = bowed(46 / 35)
    assert trim.pick(read(13), TARGET) == 2
    assert read(2) - TARGET > 0.5 * TARGET / trim.units(2)
    code, fused, nominal = trim.procedure(read, TARGET)
    assert (code, fused, nominal) == (1, read(1), read(13))
    assert code == nearest(read)


def test_procedure_steps_up_on_a_part_that_reads_low():
    # A part 27 % low wants code 30, where the bowed curve reads 1.7 units low.
    read = bowed(46 / 63)
    picked = trim.pick(read(13), TARGET)
    assert picked == 30
    assert TARGET - read(picked) > 0.5 * TARGET / trim.units(picked)
    code, fused, _ = trim.procedure(read, TARGET)
    assert (code, fused) == (31, read(31))
    assert code == nearest(read)


def test_procedure_keeps_a_good_pick_on_either_side():
    for scale in (1.08, 0.95):
        read = bowed(scale)
        code, _, _ = trim.procedure(read, TARGET)
        assert code == trim.pick(read(13), TARGET) == nearest(read)


def test_procedure_rejects_a_part_whose_current_ignores_the_code():
    def read(code):
        return TARGET * 1.05
    with pytest.raises(trim.TrimRangeError, match="more than one step"):
        trim.procedure(read, TARGET)


def test_bits_of_nominal_code():
    assert trim.bits(13) == {"t4": 0, "t3": 1, "t2": 1, "t1": 0, "t0": 1}
    assert trim.bits(16) == {"t4": 1, "t3": 0, "t2": 0, "t1": 0, "t0": 0}
    with pytest.raises(trim.TrimRangeError):
        trim.bits(32)


def test_fuse_map(tmp_path):
    path = tmp_path / "fuse_map.txt"
    trim.write_fuse_map(path, 14, 2.9e-3, 2.98e-3, TARGET)
    text = path.read_text()
    assert "code 14" in text and "t4 0" in text and "t0 0" in text and "t1 1" in text
    assert "i_lna_at_code_13_a 0.0029\n" in text and "i_lna_at_code_14_a 0.00298\n" in text


def test_check_accepts_within_one_step_either_side():
    assert trim.accepted(TARGET * 1.02, TARGET)
    assert trim.accepted(TARGET * 0.98, TARGET)


def test_check_rejects_beyond_one_step_either_side():
    assert not trim.accepted(TARGET * 1.03, TARGET)
    assert not trim.accepted(TARGET * 0.97, TARGET)
    assert not trim.accepted(TARGET * 2, TARGET)
    assert not trim.accepted(0.0, TARGET)
