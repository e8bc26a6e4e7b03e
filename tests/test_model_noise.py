import math

import pytest

from bodlyn import model

# sqrt(4 k 290 K 50 ohm), the 50 ohm source's own noise in nV per root Hz
SOURCE_NV = 0.894861


def test_switching_factor_is_pi_over_two():
    assert model.mixer_noise_nv(4.0) == pytest.approx(2 * math.pi, rel=1e-12)


@pytest.mark.parametrize("held", [0.0, -4.0, float("nan"), float("inf"), "4.6.1", None])
def test_held_noise_that_is_not_a_positive_number_fails(held):
    with pytest.raises((ValueError, TypeError)):
        model.mixer_noise_nv(held)


def test_silent_mixer_leaves_the_lna_figure():
    assert model.cascade_nf_db(1.5, 0.0, 14.0, 8.0) == pytest.approx(1.5, abs=1e-12)


def test_mixer_equal_to_the_source_noise_after_the_gain():
    # F = 2 for the LNA, and the mixer referred through 20 dB adds exactly one source's noise: F = 3
    lna_nf_db = 10 * math.log10(2)
    nf_db = model.cascade_nf_db(lna_nf_db, 10 * SOURCE_NV, 14.0, 6.0)
    assert nf_db == pytest.approx(10 * math.log10(3), abs=1e-4)


def test_gain_refers_the_mixer_by_voltage_and_in_the_right_direction():
    lna_nf_db = 10 * math.log10(2)
    double_db = 20 * math.log10(2)
    # twice the voltage gain of 20 dB: the mixer adds a quarter of a source, F = 2.25
    assert model.cascade_nf_db(lna_nf_db, 10 * SOURCE_NV, 14.0 + double_db, 6.0) == pytest.approx(10 * math.log10(2.25), abs=1e-4)
    # half the voltage gain of 20 dB: the mixer adds four sources, F = 6
    assert model.cascade_nf_db(lna_nf_db, 10 * SOURCE_NV, 14.0 - double_db, 6.0) == pytest.approx(10 * math.log10(6), abs=1e-4)


def test_either_gain_counts_the_same():
    assert model.cascade_nf_db(1.5, 7.0, 14.5, 8.2) == pytest.approx(model.cascade_nf_db(1.5, 7.0, 8.2, 14.5), abs=1e-12)


@pytest.mark.parametrize("inputs", [("1.5 dB", 7.0, 14.5, 8.2), (1.5, float("nan"), 14.5, 8.2), (1.5, 7.0, None, 8.2),
                                    (1.5, 7.0, 14.5, float("inf")), (-0.2, 7.0, 14.5, 8.2), (1.5, -7.0, 14.5, 8.2)])
def test_garbled_cascade_input_fails(inputs):
    with pytest.raises((ValueError, TypeError)):
        model.cascade_nf_db(*inputs)
