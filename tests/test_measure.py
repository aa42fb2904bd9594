import numpy as np
import pytest

from sherot import measure, record, staircase, stimulus

from test_linearity import LSB_VOLTS, planted_one_lsb


def write(path, rows):
    path.write_text("".join(f" {x:.12e} {y:.12e}\n" for x, y in rows))
    return path


def sine_record(tmp_path, values):
    return write(tmp_path / "samples.txt", [(240e-9 + 250e-9 * k, value) for k, value in enumerate(values)])


def test_fit_reads_planted_error(tmp_path):
    _, values = planted_one_lsb(at=7)
    assert measure.fitted_error(sine_record(tmp_path, values)) == pytest.approx(1.0, abs=0.005)


def test_fit_prints_its_figure(tmp_path, capsys):
    _, values = planted_one_lsb(at=7)
    assert measure.main(["fit", str(sine_record(tmp_path, values))]) == 0
    assert capsys.readouterr().out.strip() == "max_error_lsb = 1.0000"


def test_truncated_record_fails(tmp_path, capsys):
    values = LSB_VOLTS * np.array(stimulus.coded_sine(), float)
    path = sine_record(tmp_path, values[:100])
    with pytest.raises(record.RecordError, match="100 rows, expected 128"):
        measure.fitted_error(path)
    assert measure.main(["fit", str(path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    values = LSB_VOLTS * np.array(stimulus.coded_sine(), float)
    path = sine_record(tmp_path, values)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(record.RecordError, match=":6: not a number"):
        measure.fitted_error(path)


def test_missing_value_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 1\n1\n")
    with pytest.raises(record.RecordError, match="expected 2 numbers"):
        record.read_columns(path, 2)


def test_nan_sample_fails(tmp_path):
    path = write(tmp_path / "samples.txt", [(0, 0.1), (1, float("nan"))])
    with pytest.raises(record.RecordError, match="not finite"):
        record.read_columns(path, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no such record"):
        measure.fitted_error(tmp_path / "absent.txt")


def test_inl_reads_bow(tmp_path):
    codes = np.arange(512)
    values = LSB_VOLTS * (codes + 0.3 * 4 * codes / 511 * (1 - codes / 511))
    path = write(tmp_path / "transfer.txt", zip(codes, values))
    assert measure.inl(path) == pytest.approx(0.3, abs=0.02)


def test_inl_reads_gray_order(tmp_path):
    codes = np.arange(512)
    values = LSB_VOLTS * (codes + 0.3 * 4 * codes / 511 * (1 - codes / 511))
    order = codes ^ (codes >> 1)
    path = write(tmp_path / "transfer.txt", [(code, values[code]) for code in order])
    assert measure.inl(path) == pytest.approx(0.3, abs=0.02)


def test_inl_refuses_a_repeated_code(tmp_path):
    codes = [*range(100), 100, *range(101, 511)]
    codes[100] = 99
    path = write(tmp_path / "transfer.txt", [(code, LSB_VOLTS * code) for code in codes[:511]] + [(511, LSB_VOLTS * 511)])
    with pytest.raises(record.RecordError, match="each once"):
        measure.inl(path)


def test_inl_refuses_a_fractional_code(tmp_path):
    rows = [(code + 0.4 * (code == 7), LSB_VOLTS * code) for code in range(512)]
    with pytest.raises(record.RecordError, match="each once"):
        measure.inl(write(tmp_path / "transfer.txt", rows))


def test_unknown_figure_is_a_usage_error(tmp_path):
    assert measure.main(["sfdr", str(tmp_path / "x")]) == 2


def held_wave(tmp_path, values, drop=None):
    """A linearity waveform with a point at every sample and one between, the code's value held throughout."""
    rows = staircase.schedule(0, 511)
    points, start = [], 0.0
    for index, (code, end) in enumerate(rows):
        if index != drop:
            points += [((start + end) / 2, values[code]), (end, values[code])]
        start = end
    return write(tmp_path / "wave.txt", points)


def test_held_wave_reads_bow(tmp_path):
    codes = np.arange(512)
    values = LSB_VOLTS * (codes + 0.3 * 4 * codes / 511 * (1 - codes / 511))
    assert measure.held_inl(held_wave(tmp_path, values)) == pytest.approx(0.3, abs=0.02)


def test_held_wave_without_a_sample_fails(tmp_path):
    values = LSB_VOLTS * np.arange(512)
    with pytest.raises(record.RecordError, match="no time point"):
        measure.held_inl(held_wave(tmp_path, values, drop=300))


def test_truncated_held_wave_fails(tmp_path, capsys):
    values = LSB_VOLTS * np.arange(512)
    path = held_wave(tmp_path, values)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:700]))
    assert measure.main(["held", str(path)]) == 1
    assert "no time point" in capsys.readouterr().err


def test_held_wave_with_falling_time_fails(tmp_path):
    path = write(tmp_path / "wave.txt", [(0, 0.1), (2e-9, 0.2), (1e-9, 0.3)])
    with pytest.raises(record.RecordError, match="rising time point"):
        record.read_wave(path)


def test_fit_acc_reads_the_64_sample_record(tmp_path, capsys):
    codes = np.array(stimulus.bench_codes("convert_acc"), float)
    values = 0.02 + LSB_VOLTS * codes
    values[9] += 0.5 * LSB_VOLTS
    assert measure.main(["fit_acc", str(sine_record(tmp_path, values))]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(0.5, abs=0.02)


def test_fit_acc_refuses_the_128_sample_record(tmp_path):
    values = LSB_VOLTS * np.array(stimulus.coded_sine(), float)
    with pytest.raises(record.RecordError, match="128 rows, expected 64"):
        measure.fitted_error_acc(sine_record(tmp_path, values))


def pair_record(tmp_path, values_i, values_q, shift=0.0):
    rows = [
        f" {240e-9 + 250e-9 * k:.12e} {value_i:.12e} {240e-9 + 250e-9 * k + shift:.12e} {value_q:.12e}\n"
        for k, (value_i, value_q) in enumerate(zip(values_i, values_q))
    ]
    path = tmp_path / "samples.txt"
    path.write_text("".join(rows))
    return path


def pair_values():
    codes = stimulus.iq_codes()
    return {channel: 0.01 + LSB_VOLTS * np.array(codes[channel], float) for channel in "iq"}


def test_fit_iq_reads_each_channel_apart(tmp_path, capsys):
    values = pair_values()
    values["i"][5] += 0.3 * LSB_VOLTS
    values["q"][11] -= 0.7 * LSB_VOLTS
    assert measure.main(["fit_iq", str(pair_record(tmp_path, values["i"], values["q"]))]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["max_error_lsb_i"]) == pytest.approx(0.3, abs=0.05)
    assert float(figures["max_error_lsb_q"]) == pytest.approx(0.7, abs=0.05)


def test_fit_iq_takes_no_channel_for_the_other(tmp_path):
    values = pair_values()
    errors = measure.fitted_errors_iq(pair_record(tmp_path, values["q"], values["i"]))
    assert errors["i"] > 100 and errors["q"] > 100


def test_fit_iq_refuses_misaligned_times(tmp_path):
    values = pair_values()
    with pytest.raises(record.RecordError, match="sample times differ"):
        measure.fitted_errors_iq(pair_record(tmp_path, values["i"], values["q"], shift=1e-9))


def test_fit_iq_refuses_a_single_channel_record(tmp_path):
    values = pair_values()
    with pytest.raises(record.RecordError, match="expected 4 numbers"):
        measure.fitted_errors_iq(sine_record(tmp_path, values["i"]))
