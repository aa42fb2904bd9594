import math

import numpy as np
import pytest

from sherot import iq_bench, model_bench, record, units


def test_a_gain_error_sets_the_image():
    in_phase, quadrature = (np.array(codes, float) - 255.5 for codes in iq_bench.tone())
    for error in (0.002, 0.0055, 0.02):
        expected = 20 * math.log10((2 + error) / error)
        assert iq_bench.image_rejection((1 + error) * in_phase, quadrature) == pytest.approx(expected, abs=0.05)


def test_an_inverted_channel_turns_the_tone_round():
    in_phase, quadrature = (np.array(codes, float) - 255.5 for codes in iq_bench.tone())
    upright = iq_bench.image_rejection(1.005 * in_phase, quadrature)
    assert upright > 50
    assert iq_bench.image_rejection(1.005 * in_phase, -quadrature) == pytest.approx(-upright, abs=1e-9)


def test_the_tone_is_a_cosine_and_a_sine_rounded_alike():
    cosine, sine = iq_bench.tone()
    assert sine == units.tone_codes()
    assert cosine[0] == math.floor(255.5 + units.AMPLITUDE + 0.5)
    assert len(cosine) == units.SAMPLES and min(cosine) >= 0 and max(cosine) <= 511


def test_a_record_without_a_tone_or_with_a_bad_sample_is_refused():
    flat = np.zeros(units.SAMPLES)
    with pytest.raises(ValueError, match="no tone"):
        iq_bench.image_rejection(flat, flat)
    in_phase, quadrature = (np.array(codes, float) for codes in iq_bench.tone())
    in_phase[7] = math.nan
    with pytest.raises(ValueError, match="non-finite"):
        iq_bench.image_rejection(in_phase, quadrature)
    with pytest.raises(ValueError, match="same"):
        iq_bench.image_rejection(quadrature[:100], quadrature)


def uneven():
    generator = np.random.default_rng(7)
    return {name: value * (1 + 0.01 * generator.standard_normal()) for name, value in units.NOMINAL.items()}


def reading(currents, chosen, load=4000.0, conductance=1 / 20e6):
    """A hold's readings by the model's own equations."""
    current_p = sum(currents[unit] for unit in chosen)
    current_n = sum(currents[unit] for unit in units.UNITS if unit not in chosen)
    weight_p = sum(model_bench.NOMINAL_WEIGHT[unit] for unit in chosen) / model_bench.FULL_CODE
    outp = load * current_p / (1 + load * conductance * weight_p)
    outn = load * current_n / (1 + load * conductance * (1 - weight_p))
    return {"outp": outp, "outn": outn, "outp_load": outp, "outn_load": outn,
            "current_p": outp / load, "current_n": outn / load}


def channel_waves(currents, crossed=False):
    """Holds, times and waves of one channel: each hold's readings, and a 4 ns pole after 8 ns in the last."""
    rows = iq_bench.holds()
    times = np.arange(0.0, len(rows) * iq_bench.HOLD, 0.05e-9)
    index = np.minimum((times / iq_bench.HOLD).astype(int), len(rows) - 1)
    values = [reading(currents, chosen) for _, chosen in rows]
    waves = {name: np.array([values[hold][name] for hold in index]) for name in model_bench.COLUMNS}
    start = (len(rows) - 1) * iq_bench.HOLD
    moved = np.clip(times - start - 8e-9, 0.0, None)
    share = np.where(times >= start, 1 - np.exp(-moved / 4e-9), 0.0)
    for name in model_bench.COLUMNS:
        step = values[-2][name] + (values[-1][name] - values[-2][name]) * share
        waves[name] = np.where(times >= start, step, waves[name])
    if crossed:
        waves = {iq_bench.CROSSED[name]: wave for name, wave in waves.items()}
    return rows, times, waves


def test_a_crossed_channel_is_modelled_with_a_negative_lsb():
    currents = uneven()
    rows, times, waves = channel_waves(currents)
    upright, lsb = iq_bench.channel_model(rows, times, waves)
    crossed, crossed_lsb = iq_bench.channel_model(rows, *channel_waves(currents, crossed=True)[1:])
    assert lsb > 0 and crossed_lsb == pytest.approx(-lsb)
    assert upright["time_constant_ns"] == pytest.approx(4.0, rel=2e-3)
    assert crossed["delay_ns"] == pytest.approx(upright["delay_ns"])
    for name in units.UNITS:
        assert crossed["currents"][name] == pytest.approx(upright["currents"][name], rel=1e-9)
        assert upright["currents"][name] == pytest.approx(currents[name], rel=1e-6)


def test_a_crossed_channel_gives_figures_that_fail_the_rows():
    in_phase, quadrature = (np.array(codes, float) - 255.5 for codes in iq_bench.tone())
    model = {"currents": dict(units.NOMINAL), "time_constant_ns": 4.0, "delay_ns": 8.0, "output_resistance": 1e9}
    channels = {"i": (model, 1.0e-3), "q": (model, -1.0e-3)}
    values = iq_bench.figures(channels, {"i": 1e-3 * in_phase, "q": -1e-3 * quadrature})
    assert values["gain_match_pct"] == pytest.approx(-200)
    assert values["image_rejection_dbc"] < -45
    assert values["sfdr_q_dbc"] > 55


def test_a_channel_that_does_not_move_is_refused():
    currents = {name: 0.0 for name in units.UNITS}
    rows, times, waves = channel_waves(currents)
    with pytest.raises(ValueError):
        iq_bench.channel_model(rows, times, waves)


def test_the_select_lines_move_with_the_holds():
    rows = [("zero", set()), ("on", {"top2"}), ("off", set()), ("step", set(units.UNITS))]
    lines = iq_bench.select_sources(rows)
    source = next(line for line in lines if line.startswith("vsel_top2 "))
    hold = iq_bench.HOLD * 1e9
    assert source.endswith(f"pwl(0.000n 0 {hold:.3f}n 0 {hold + 10:.3f}n {{vddd}} {2 * hold:.3f}n {{vddd}} "
                           f"{2 * hold + 10:.3f}n 0 {3 * hold:.3f}n 0 {3 * hold + 0.2:.3f}n {{vddd}})")
    assert "rsel_top2_i sel_source_top2 sel_top2_i 2k" in lines
    assert "rsel_top2_q sel_source_top2 sel_top2_q 2k" in lines
    assert "vclk clk 0 {vdd}" in lines


def test_a_pair_record_that_is_short_or_garbled_fails(tmp_path):
    row = [0.1, 0.2, 0.1, 0.2, 25e-6, 50e-6]
    path = tmp_path / "blocks.txt"
    path.write_text(" time " + " ".join(iq_bench.COLUMNS) + "\n"
                    + "".join(" ".join(f"{value:.6e}" for value in (time, *row, *row)) + "\n" for time in (0.0, 1e-6)))
    times, waves = model_bench.read_blocks(path, 1e-6, iq_bench.COLUMNS)
    assert waves["current_n_q"][1] == pytest.approx(50e-6)
    with pytest.raises(record.RecordError, match="before"):
        model_bench.read_blocks(path, 2e-6, iq_bench.COLUMNS)
    single = tmp_path / "single.txt"
    single.write_text(" time " + " ".join(model_bench.COLUMNS) + "\n"
                      + "".join(" ".join(f"{value:.6e}" for value in (time, *row)) + "\n" for time in (0.0, 1e-6)))
    with pytest.raises(record.RecordError, match="13 finite numbers"):
        model_bench.read_blocks(single, 1e-6, iq_bench.COLUMNS)
    path.write_text(path.read_text().replace("5.000000e-05", "5.OOOOOOe-05", 1))
    with pytest.raises(record.RecordError):
        model_bench.read_blocks(path, 1e-6, iq_bench.COLUMNS)


def test_a_missing_model_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no such record"):
        model_bench.read_model_record(tmp_path / "model_tone.txt", units.SAMPLES)
