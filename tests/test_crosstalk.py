import numpy as np
import pytest

from sherot import crosstalk, record, stimulus

LSB = 1e-3
PERIOD = stimulus.PERIOD


def wave(channel, stepping, times, planted=None):
    """A held channel at its code with a clock ripple, or a stepping channel settling to its codes."""
    if channel != stepping:
        ripple = 0.02 * LSB * np.sin(np.pi * times / PERIOD) ** 8
        values = LSB * (stimulus.CROSSTALK_HELD[channel] - 255.5) + ripple
        if planted:
            period, size = planted
            inside = (times >= period * PERIOD) & (times < (period + 1) * PERIOD)
            values = values + size * LSB * inside
        return values
    codes = stimulus.stepping_codes(channel)
    period = np.minimum((times // PERIOD).astype(int), len(codes) - 1)
    return LSB * (np.array(codes)[period] - 255.5)


def write_run(path, stepping, planted=None, end=None):
    end = stimulus.CROSSTALK_PERIODS * PERIOD if end is None else end
    times = np.linspace(0, end, round(end / PERIOD) * 1000 + 1)
    columns = {channel: wave(channel, stepping, times, planted if channel != stepping else None) for channel in "iq"}
    path.write_text("".join(f" {t:.12e} {i:.12e} {t:.12e} {q:.12e}\n" for t, i, q in zip(times, columns["i"], columns["q"])))
    return path


def write_records(directory, planted_q=None, planted_i=None, end=None):
    write_run(directory / "i_steps.txt", "i", planted_q, end)
    write_run(directory / "q_steps.txt", "q", planted_i, end)
    return directory


def test_quiet_records_read_no_crosstalk(tmp_path):
    values = crosstalk.figures(write_records(tmp_path))
    assert values["crosstalk_lsb"] == pytest.approx(0, abs=1e-4)
    assert values["peak_lsb"] == pytest.approx(0, abs=1e-3)
    assert values["lsb_i_mv"] == pytest.approx(1.0, rel=1e-6)


def test_planted_period_offset_is_read(tmp_path):
    values = crosstalk.figures(write_records(tmp_path, planted_q=(stimulus.CROSSTALK_START + 5, 0.03)))
    assert values["crosstalk_q_lsb"] == pytest.approx(0.03, rel=0.01)
    assert values["crosstalk_i_lsb"] == pytest.approx(0, abs=1e-4)
    assert values["crosstalk_lsb"] == pytest.approx(0.03, rel=0.01)
    assert values["peak_q_lsb"] == pytest.approx(0.03, rel=0.01)


def test_offset_in_the_reference_is_not_judged_as_crosstalk_alone(tmp_path):
    values = crosstalk.figures(write_records(tmp_path, planted_i=(1, 0.02)))
    assert values["crosstalk_i_lsb"] == pytest.approx(0.01, rel=0.01)


def test_prints_every_figure(tmp_path, capsys):
    assert crosstalk.main([str(write_records(tmp_path))]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names[:2] == ["crosstalk_lsb", "peak_lsb"]


def test_short_record_fails(tmp_path, capsys):
    write_records(tmp_path, end=(stimulus.CROSSTALK_PERIODS - 1) * PERIOD)
    with pytest.raises(record.RecordError, match="does not span"):
        crosstalk.figures(tmp_path)
    assert crosstalk.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_record_fails(tmp_path):
    write_run(tmp_path / "i_steps.txt", "i")
    with pytest.raises(record.RecordError, match="no such record"):
        crosstalk.figures(tmp_path)


def test_disagreeing_times_fail(tmp_path):
    path = write_run(tmp_path / "i_steps.txt", "i")
    lines = path.read_text().splitlines()
    words = lines[10].split()
    words[2] = "1.0e-3"
    lines[10] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(record.RecordError, match=":11: the times disagree"):
        record.read_waves(path, 2)


def test_usage(capsys):
    assert crosstalk.main([]) == 2
    assert "usage" in capsys.readouterr().err
