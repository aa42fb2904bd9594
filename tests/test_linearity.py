import numpy as np
import pytest

from sherot import linearity, stimulus

LSB_VOLTS = 0.5e-3


def test_bow_of_0p3_lsb_reads_within_0p02():
    codes = np.arange(512)
    bow = 0.3 * 4 * codes / 511 * (1 - codes / 511)
    values = 0.01 + LSB_VOLTS * (codes + bow)
    assert linearity.worst(linearity.endpoint_inl(values)) == pytest.approx(0.3, abs=0.02)


def test_inverted_bow_keeps_its_sign():
    codes = np.arange(512)
    bow = -0.3 * 4 * codes / 511 * (1 - codes / 511)
    assert linearity.worst(linearity.endpoint_inl(LSB_VOLTS * (codes + bow))) == pytest.approx(-0.3, abs=0.02)


def planted_one_lsb(at):
    """A coded sine on a line, with an error of exactly +1 LSB at one sample that leaves the fitted line unchanged."""
    codes = np.array(stimulus.coded_sine(), float)
    basis = np.column_stack([np.ones_like(codes), codes])
    spike = np.zeros_like(codes)
    spike[at] = 1
    residual = spike - basis @ np.linalg.lstsq(basis, spike, rcond=None)[0]
    return codes, 0.02 + LSB_VOLTS * (codes + residual / residual[at])


def test_one_lsb_error_at_one_sample_reads_1p00():
    codes, values = planted_one_lsb(at=40)
    errors = linearity.line_errors(codes, values)
    assert linearity.worst(errors) == pytest.approx(1.0, abs=0.005)
    assert int(np.argmax(np.abs(errors))) == 40


def test_swapped_sign_is_caught():
    codes, values = planted_one_lsb(at=40)
    mirrored = 2 * (0.02 + LSB_VOLTS * codes) - values
    assert linearity.worst(linearity.line_errors(codes, mirrored)) == pytest.approx(-1.0, abs=0.005)


def test_falling_output_is_refused():
    codes = np.arange(10)
    with pytest.raises(ValueError, match="not positive"):
        linearity.line_errors(codes, -LSB_VOLTS * codes)
    with pytest.raises(ValueError, match="not positive"):
        linearity.endpoint_inl(-LSB_VOLTS * codes)


def test_unequal_records_are_refused():
    with pytest.raises(ValueError):
        linearity.line_errors([0, 1, 2], [0.0, 1.0])


def test_coded_sine_codes():
    codes = stimulus.coded_sine()
    assert len(codes) == 128
    assert codes[0] == 256
    assert min(codes) == 0 and max(codes) == 511
    assert stimulus.bits(264) == [0, 0, 0, 1, 0, 0, 0, 0, 1]
