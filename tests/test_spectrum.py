from pathlib import Path

import numpy as np
import pytest

from sherot import record, spectrum

CASES = Path(__file__).parent / "cases"
SAMPLES = 4096
TONE = 193


def tone_with_harmonic(harmonic_dbc, order=3, offset=0.0):
    k = np.arange(SAMPLES)
    tone = np.sin(2 * np.pi * TONE * k / SAMPLES + 0.3)
    harmonic = 10 ** (harmonic_dbc / 20) * np.cos(2 * np.pi * order * TONE * k / SAMPLES + 1.1)
    return offset + tone + harmonic


def test_planted_harmonic_at_minus_60_dbc_reads_60():
    values = tone_with_harmonic(-60)
    assert spectrum.sfdr(values, TONE) == pytest.approx(60, abs=0.5)
    assert spectrum.sfdr(values) == pytest.approx(60, abs=0.5)


def test_planted_harmonic_at_minus_66_dbc_reads_66():
    assert spectrum.sfdr(tone_with_harmonic(-66, order=2)) == pytest.approx(66, abs=0.5)


def test_dc_is_not_a_spur():
    assert spectrum.sfdr(tone_with_harmonic(-60, offset=10.0), TONE) == pytest.approx(60, abs=0.5)


def test_a_spur_above_the_named_tone_reads_negative():
    assert spectrum.sfdr(tone_with_harmonic(-60), 3 * TONE) == pytest.approx(-60, abs=0.5)


def test_a_tone_bin_outside_the_spectrum_is_refused():
    with pytest.raises(ValueError, match="outside"):
        spectrum.sfdr(tone_with_harmonic(-60), SAMPLES // 2 + 1)


def test_a_record_without_a_tone_or_with_nan_is_refused():
    with pytest.raises(ValueError, match="no tone"):
        spectrum.sfdr(np.full(64, 0.3))
    values = tone_with_harmonic(-60)
    values[17] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        spectrum.sfdr(values, TONE)


def test_unequal_seeds_in_both_orders_give_the_same_worst():
    by_seed = {1: 67.9, 2: 64.2, 3: 71.0, 4: 58.3, 5: 66.6}
    forward = list(by_seed.items())
    assert spectrum.worst(forward) == (4, 58.3)
    assert spectrum.worst(forward[::-1]) == (4, 58.3)
    assert spectrum.worst(by_seed) == (4, 58.3)


def test_a_tie_goes_to_the_lowest_seed_in_either_order():
    pairs = [(7, 60.0), (3, 60.0), (5, 61.0)]
    assert spectrum.worst(pairs) == spectrum.worst(pairs[::-1]) == (3, 60.0)


def test_worst_refuses_nan_a_repeated_seed_and_no_seeds():
    with pytest.raises(ValueError, match="not a number"):
        spectrum.worst([(1, 60.0), (2, float("nan"))])
    with pytest.raises(ValueError, match="twice"):
        spectrum.worst([(1, 60.0), (1, 58.0)])
    with pytest.raises(ValueError, match="no seeds"):
        spectrum.worst([])


def write_record(path, values):
    path.write_text("".join(f" {number} {value:.12e}\n" for number, value in enumerate(values)))
    return path


def test_record_reads_its_sfdr(tmp_path, capsys):
    path = write_record(tmp_path / "tone.txt", tone_with_harmonic(-60))
    assert spectrum.main([str(path), str(SAMPLES), str(TONE)]) == 0
    assert capsys.readouterr().out.strip() == "sfdr_dbc = 60.00"


def test_truncated_record_fails(tmp_path, capsys):
    path = write_record(tmp_path / "tone.txt", tone_with_harmonic(-60)[:4000])
    with pytest.raises(record.RecordError, match="4000 rows, expected 4096"):
        spectrum.read_record(path, SAMPLES)
    assert spectrum.main([str(path), str(SAMPLES), str(TONE)]) == 1
    assert "error:" in capsys.readouterr().err


def test_garbled_record_fails(capsys):
    path = CASES / "tone_garbled.txt"
    with pytest.raises(record.RecordError, match=":7: not a number"):
        spectrum.read_record(path, 16)
    assert spectrum.main([str(path), "16", "3"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_misnumbered_record_fails(tmp_path):
    path = write_record(tmp_path / "tone.txt", tone_with_harmonic(-60)[:16])
    lines = path.read_text().splitlines()
    lines[4], lines[5] = lines[5], lines[4]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(record.RecordError, match="row 5 is numbered 5, expected 4"):
        spectrum.read_record(path, 16)


FULL_SCALE = 0.2555
IDLE_SETTLE = 7
IDLE_HOLD = 7


def idle_record(codes, planted=None, hold=IDLE_HOLD):
    """Each code's level in volts, a kick in every settling span, and tones (code: (dBFS, m)) in the held spans."""
    planted = planted or {}
    values = []
    for code in codes:
        span = np.full(IDLE_SETTLE + hold, code * 1e-3)
        span[0] += 0.1
        if code in planted:
            dbfs, multiple = planted[code]
            sample = len(values) + np.arange(IDLE_SETTLE + hold)
            span += FULL_SCALE * 10 ** (dbfs / 20) * np.cos(2 * np.pi * multiple * sample / 7 + 0.4)
        values += list(span)
    return np.array(values)


def test_a_planted_tone_at_fs_over_7_reads_its_dbfs_and_code():
    codes = list(range(512))
    values = idle_record(codes, {219: (-52.0, 1)})
    dbfs, code, multiple = spectrum.idle_tone(values, codes, IDLE_SETTLE, IDLE_HOLD, FULL_SCALE)
    assert dbfs == pytest.approx(-52.0, abs=0.01)
    assert (code, multiple) == (219, 1)


def test_tones_at_2_and_3_fs_over_7_read_over_one_or_two_turns():
    codes = list(range(64))
    for hold in (7, 14):
        values = idle_record(codes, {5: (-47.5, 3), 40: (-58.0, 2)}, hold=hold)
        assert spectrum.idle_tone(values, codes, IDLE_SETTLE, hold, FULL_SCALE) == (
            pytest.approx(-47.5, abs=0.01), 5, 3)
        tones = spectrum.held_tones(values, IDLE_SETTLE, hold)
        assert tones.shape == (64, 3)
        assert 20 * np.log10(tones[40, 1] / FULL_SCALE) == pytest.approx(-58.0, abs=0.01)


def test_steady_codes_with_kicks_in_their_settling_spans_have_no_idle_tone():
    codes = list(range(512))
    dbfs, _, _ = spectrum.idle_tone(idle_record(codes), codes, IDLE_SETTLE, IDLE_HOLD, FULL_SCALE)
    assert dbfs < -200


def test_the_largest_of_unequal_tones_wins_in_either_order():
    planted = {10: (-55.0, 1), 300: (-53.0, 2), 511: (-60.0, 3)}
    for codes in (list(range(512)), list(range(511, -1, -1))):
        values = idle_record(codes, planted)
        assert spectrum.idle_tone(values, codes, IDLE_SETTLE, IDLE_HOLD, FULL_SCALE) == (
            pytest.approx(-53.0, abs=0.01), 300, 2)


def test_a_tie_goes_to_the_lowest_code_in_either_order():
    tone = np.concatenate([np.zeros(IDLE_SETTLE), 0.01 * np.cos(2 * np.pi * np.arange(IDLE_HOLD) / 7)])
    quiet = np.zeros(IDLE_SETTLE + IDLE_HOLD)
    values = np.concatenate([quiet, tone, tone])
    assert spectrum.idle_tone(values, [3, 9, 17], IDLE_SETTLE, IDLE_HOLD, FULL_SCALE)[1:] == (9, 1)
    assert spectrum.idle_tone(values, [3, 17, 9], IDLE_SETTLE, IDLE_HOLD, FULL_SCALE)[1:] == (9, 1)


def test_an_idle_record_not_in_whole_spans_or_badly_named_is_refused():
    codes = list(range(8))
    values = idle_record(codes, {2: (-50.0, 1)})
    with pytest.raises(ValueError, match="whole spans"):
        spectrum.idle_tone(values[:-1], codes, IDLE_SETTLE, IDLE_HOLD, FULL_SCALE)
    with pytest.raises(ValueError, match="multiple of 7"):
        spectrum.held_tones(values, 8, 6)
    with pytest.raises(ValueError, match="multiple of 7"):
        spectrum.held_tones(values, 14, 0)
    with pytest.raises(ValueError, match="8 codes named for 7 spans"):
        spectrum.idle_tone(values[:-14], codes, IDLE_SETTLE, IDLE_HOLD, FULL_SCALE)
    with pytest.raises(ValueError, match="twice"):
        spectrum.idle_tone(values, [0, 1, 2, 3, 4, 5, 6, 6], IDLE_SETTLE, IDLE_HOLD, FULL_SCALE)
    with pytest.raises(ValueError, match="not positive"):
        spectrum.idle_tone(values, codes, IDLE_SETTLE, IDLE_HOLD, 0.0)
    values[30] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        spectrum.idle_tone(values, codes, IDLE_SETTLE, IDLE_HOLD, FULL_SCALE)
