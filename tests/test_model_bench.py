import math
from pathlib import Path

import numpy as np
import pytest

from sherot import agreement, model_bench, record, spectrum, units

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "Vsherot_model_bench"
CASES = Path(__file__).parent / "cases"


def step_wave(start, delay, time_constant, before=-0.25, after=0.25):
    times = np.arange(0.0, start + model_bench.HOLD, 0.02e-9)
    moved = np.clip(times - start - delay, 0.0, None)
    difference = after + (before - after) * np.exp(-moved / time_constant)
    return times, {"outp": difference / 2, "outn": -difference / 2}


def die(currents, load_p=4000.0, load_n=4000.0, conductance=1 / 20e6):
    """The readings that the model's own equations give for every hold, and a step wave."""
    rows = model_bench.holds()
    values = []
    for name, chosen in rows:
        current_p = sum(currents[unit] for unit in chosen)
        current_n = sum(currents[unit] for unit in units.UNITS if unit not in chosen)
        weight_p = sum(model_bench.NOMINAL_WEIGHT[unit] for unit in chosen) / model_bench.FULL_CODE
        outp = load_p * current_p / (1 + load_p * conductance * weight_p)
        outn = load_n * current_n / (1 + load_n * conductance * (1 - weight_p))
        values.append({"outp": outp, "outn": outn, "outp_load": outp, "outn_load": outn,
                       "current_p": outp / load_p, "current_n": outn / load_n})
    times, waves = step_wave((len(rows) - 1) * model_bench.HOLD, 0.5e-9, 4e-9)
    return rows, values, times, waves


def uneven():
    generator = np.random.default_rng(5)
    return {name: value * (1 + 0.01 * generator.standard_normal()) for name, value in units.NOMINAL.items()}


def test_settling_reads_a_known_pole_and_delay():
    times, waves = step_wave(100e-9, 0.6e-9, 4.2e-9)
    time_constant, delay = model_bench.settling(times, waves, 100e-9)
    assert time_constant == pytest.approx(4.2e-9, rel=2e-3)
    assert delay == pytest.approx(0.6e-9, abs=0.02e-9)


def test_a_step_that_never_arrives_fails():
    times, waves = step_wave(100e-9, 0.6e-9, 4.2e-9, after=-0.25 + 1e-9)
    waves["outp"][times > 100e-9] = waves["outp"][0]
    waves["outn"][times > 100e-9] = waves["outn"][0]
    with pytest.raises(ValueError):
        model_bench.settling(times, waves, 100e-9)


def test_parameters_recover_a_known_die():
    currents = uneven()
    rows, values, times, waves = die(currents, load_p=3990.0, load_n=4010.0, conductance=1 / 30e6)
    model, by_name = model_bench.parameters(rows, values, times, waves)
    for name in units.UNITS:
        assert model["currents"][name] == pytest.approx(currents[name], rel=1e-6)
    assert model["output_resistance"] == pytest.approx(30e6, rel=1e-6)
    assert model["load_p"] == pytest.approx(3990.0)
    assert model["load_n"] == pytest.approx(4010.0)
    assert model["time_constant_ns"] == pytest.approx(4.0, rel=2e-3)
    assert by_name["full"]["outp"] > 0.25


def test_a_die_without_output_conductance_is_refused():
    rows, values, times, waves = die(dict(units.NOMINAL), conductance=0.0)
    with pytest.raises(ValueError, match="conductance"):
        model_bench.parameters(rows, values, times, waves)


def test_the_holds_read_every_unit_and_32_codes_once_climbing():
    rows = model_bench.holds()
    names = [name for name, _ in rows]
    assert len(set(names)) == len(names) == 1 + 17 + 32 + 3
    codes = units.tone_codes()
    climbing = [codes[int(name.split()[1])] for name in names if name.startswith("sample")]
    assert climbing == sorted(climbing)
    assert rows[-1] == ("step", set(units.UNITS)) and rows[-2] == ("zero again", set())


def test_the_gate_that_turns_a_switch_on_moves_first():
    rows = [("zero", set()), ("on", {"top2"}), ("off", set()), ("step", set(units.UNITS))]
    lines = model_bench.gate_sources(rows)
    points = {}
    for line in lines:
        if line.startswith(("vgp_top2 ", "vgn_top2 ")):
            text = line[line.index("pwl(") + 4:-1].split()
            points[line[1:3]] = [(float(time[:-1]), level) for time, level in zip(text[::2], text[1::2])]
    hold = model_bench.HOLD * 1e9
    assert points["gp"][1:3] == [(hold, "{vdd}"), (hold + 10.0, "0")]
    assert points["gn"][1:3] == [(hold + 10.0, "0"), (hold + 20.0, "{vdd}")]
    assert points["gn"][3:5] == [(2 * hold, "{vdd}"), (2 * hold + 10.0, "0")]
    assert points["gp"][3:5] == [(2 * hold + 10.0, "0"), (2 * hold + 20.0, "{vdd}")]


def write_blocks(path, times, rows):
    path.write_text(" time v(outp) v(outn) v(outp_load) v(outn_load) vsense_p#branch vsense_n#branch\n"
                    + "".join(" ".join(f"{value:.6e}" for value in (time, *row)) + "\n" for time, row in zip(times, rows)))
    return path


def test_a_blocks_record_that_stops_early_or_is_garbled_fails(tmp_path):
    row = [0.1, 0.2, 0.1, 0.2, 25e-6, 50e-6]
    good = write_blocks(tmp_path / "good.txt", [0.0, 1e-6], [row, row])
    times, waves = model_bench.read_blocks(good, 1e-6)
    assert list(times) == [0.0, 1e-6] and waves["current_n"][1] == pytest.approx(50e-6)
    with pytest.raises(record.RecordError, match="before"):
        model_bench.read_blocks(good, 2e-6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("2.500000e-05", "2.5OOOOOe-05", 1))
    with pytest.raises(record.RecordError):
        model_bench.read_blocks(garbled, 1e-6)
    with pytest.raises(record.RecordError, match="no such record"):
        model_bench.read_blocks(tmp_path / "missing.txt", 1e-6)


def records_from(currents, by_name, planted=None, idle_tone=None):
    """Model records that equal the array's readings, with an optional error (sample, volts) and an optional
    tone (code, m, dBFS) in the idle record. The accumulated mode's records take LW-DEM's selection."""
    codes = units.tone_codes()
    settled = np.zeros(units.SAMPLES)
    for sample in model_bench.STATIC_SAMPLES:
        reading = by_name[f"sample {sample}"]
        settled[sample] = reading["outp"] - reading["outn"]
    if planted:
        settled[planted[0]] += planted[1]
    records = {}
    for name, mode, cycles, level in model_bench.TONES:
        tone = units.tone_codes(cycles=cycles, amplitude=units.level_amplitude(level))
        records[name] = (units.output(currents, tone, rotation=mode != "held"), settled)
    idle_codes = model_bench.idle_codes()
    total = sum(currents.values())
    idle = 4000 * (2 * units.output(currents, idle_codes) - total)
    if idle_tone:
        code, multiple, dbfs = idle_tone
        full_scale = 255.5 * model_bench.differential_lsb(by_name)
        for index in range(len(idle)):
            if idle_codes[index] == code:
                idle[index] += full_scale * 10 ** (dbfs / 20) * math.cos(2 * math.pi * multiple * index / 7 + 1.3)
    records["idle"] = (idle, np.zeros(len(idle)))
    return records


def test_static_error_reads_a_planted_error_in_the_die_own_lsb():
    currents = uneven()
    rows, values, times, waves = die(currents)
    model, by_name = model_bench.parameters(rows, values, times, waves)
    lsb = model_bench.differential_lsb(by_name)
    assert lsb == pytest.approx(2 * 4000 * 0.125e-6, rel=0.03)
    clean = model_bench.figures(model, by_name, records_from(currents, by_name))
    assert clean["static_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    planted = model_bench.figures(model, by_name, records_from(currents, by_name, (model_bench.STATIC_SAMPLES[7], -0.3 * lsb)))
    assert planted["static_error_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert planted["lsb_mv"] == pytest.approx(lsb * 1e3)


def test_dem_gain_hit_counts_6_db_or_more():
    currents = uneven()
    rows, values, times, waves = die(currents)
    model, by_name = model_bench.parameters(rows, values, times, waves)
    values = model_bench.figures(model, by_name, records_from(currents, by_name))
    assert values["dem_gain_db"] == pytest.approx(values["sfdr_dbc"] - values["sfdr_held_dbc"])
    assert values["dem_gain_hit"] == (1 if values["dem_gain_db"] >= 6 else 0)
    assert values["static_sfdr_dbc"] == pytest.approx(values["sfdr_dbc"])
    assert values["acc_gain_db"] == pytest.approx(values["sfdr_acc_dbc"] - values["sfdr_held_dbc"])
    assert values["acc_gain_hit"] == (1 if values["acc_gain_db"] >= 6 else 0)


def test_a_gain_just_over_or_under_6_db_sets_the_hit():
    currents = uneven()
    rows, values, times, waves = die(currents)
    model, by_name = model_bench.parameters(rows, values, times, waves)
    records = records_from(currents, by_name)
    settled = records["held"][1]
    k = np.arange(units.SAMPLES)
    clean = 255 * np.sin(2 * np.pi * units.CYCLES * k / units.SAMPLES)
    records["held"] = (clean + 255e-3 * np.cos(2 * np.pi * 3 * units.CYCLES * k / units.SAMPLES), settled)
    for spur_dbc, hit in ((-66.1, 1), (-65.9, 0)):
        spur = 255 * 10 ** (spur_dbc / 20) * np.cos(2 * np.pi * 5 * units.CYCLES * k / units.SAMPLES)
        records["acc"] = (clean + spur, settled)
        figures = model_bench.figures(model, by_name, records)
        assert figures["acc_gain_db"] == pytest.approx(-spur_dbc - 60, abs=0.01)
        assert figures["acc_gain_hit"] == hit


def test_the_idle_figure_reads_a_planted_tone_in_dbfs_and_none_without_it():
    currents = uneven()
    rows, values, times, waves = die(currents)
    model, by_name = model_bench.parameters(rows, values, times, waves)
    quiet = model_bench.figures(model, by_name, records_from(currents, by_name))
    assert quiet["idle_tone_dbfs"] < -150
    planted = model_bench.figures(model, by_name, records_from(currents, by_name, idle_tone=(219, 1, -52.0)))
    assert planted["idle_tone_dbfs"] == pytest.approx(-52.0, abs=0.01)
    assert (planted["idle_tone_code"], planted["idle_tone_multiple"]) == (219, 1)
    planted = model_bench.figures(model, by_name, records_from(currents, by_name, idle_tone=(37, 3, -49.0)))
    assert planted["idle_tone_dbfs"] == pytest.approx(-49.0, abs=0.01)
    assert (planted["idle_tone_code"], planted["idle_tone_multiple"]) == (37, 3)


def test_a_short_idle_record_fails_the_figures():
    currents = uneven()
    rows, values, times, waves = die(currents)
    model, by_name = model_bench.parameters(rows, values, times, waves)
    records = records_from(currents, by_name)
    records["idle"] = (records["idle"][0][:-1], records["idle"][1][:-1])
    with pytest.raises(ValueError, match="whole spans"):
        model_bench.figures(model, by_name, records)


def test_every_record_runs_in_its_mode_and_level(tmp_path, monkeypatch):
    runs = {}

    def record_run(program, folder, name, codes, dem_en, dem_acc=0):
        runs[name] = (list(codes), dem_en, dem_acc)
        return np.zeros(len(codes)), np.zeros(len(codes))

    monkeypatch.setattr(model_bench, "run_model", record_run)
    model_bench.tone_records("program", tmp_path)
    modes = {name: run[1:] for name, run in runs.items()}
    assert modes == {"active": (1, 0), "held": (0, 0), "active_1361": (1, 0), "acc": (1, 1), "acc_1361": (1, 1),
                     "held_m6": (0, 0), "active_m6": (1, 0), "acc_m6": (1, 1),
                     "held_m20": (0, 0), "active_m20": (1, 0), "acc_m20": (1, 1), "idle": (1, 1)}
    assert runs["active"][0] == runs["acc"][0] == runs["held"][0] == units.tone_codes()
    assert runs["acc_1361"][0] == units.tone_codes(cycles=1361)
    for name, dbfs in (("acc_m6", -6), ("held_m20", -20)):
        codes = np.array(runs[name][0], float)
        tone = 2 * abs(np.fft.rfft(codes)[units.CYCLES]) / units.SAMPLES
        assert 20 * np.log10(tone / 255.5) == pytest.approx(dbfs, abs=0.05)
    idle = runs["idle"][0]
    span = model_bench.IDLE_SETTLE + model_bench.IDLE_HOLD
    assert span % 7 == 0 and model_bench.IDLE_HOLD % 7 == 0
    assert idle == [code for code in range(512) for _ in range(span)]


def equal_parameters(folder, time_constant=4.0, delay=0.5):
    model = {"currents": dict(units.NOMINAL), "output_resistance": 1e15, "load_p": 4000.0, "load_n": 4000.0,
             "time_constant_ns": time_constant, "delay_ns": delay}
    (folder / "parameters.txt").write_text("\n".join(model_bench.parameter_lines(model)) + "\n")


def test_the_model_with_equal_units_gives_each_code_and_the_hold_filter(tmp_path):
    equal_parameters(tmp_path)
    codes = [0, 511, 256, 255, 1, 300]
    average, settled = model_bench.run_model(MODEL, tmp_path, "steps", codes, 1)
    lsb = 4000 * 0.125e-6
    assert list(np.round(settled / lsb)) == [2 * code - 511 for code in codes]
    previous = np.roll(settled, 1)
    weight = (0.5 + 4.0 * (1 - math.exp(-(250 - 0.5) / 4.0))) / 250
    assert average == pytest.approx(settled + (previous - settled) * weight, abs=0.02 * lsb)


def accumulated_top_unit(code, unit, turn=7):
    """Whether a top unit is selected in each sample of one turn of a held code, rotation summed modulo 7."""
    top, middle = code >> 6, code >> 3 & 7
    return np.array([units.rotate(units.spread(top), sample * middle % 7)[unit] for sample in range(turn)])


def test_the_idle_record_of_equal_units_is_quiet(tmp_path):
    equal_parameters(tmp_path)
    average, settled = model_bench.run_model(MODEL, tmp_path, "idle", model_bench.idle_codes(), 1, 1)
    full_scale = 255.5 * 2 * 4000 * 0.125e-6
    for values in (average, settled):
        dbfs, _, _ = spectrum.idle_tone(values, model_bench.IDLE_CODES, model_bench.IDLE_SETTLE,
                                        model_bench.IDLE_HOLD, full_scale)
        assert dbfs < -150


def test_the_idle_record_reads_the_tone_of_one_uneven_top_unit(tmp_path):
    excess = 0.004 * 8e-6
    equal_parameters(tmp_path)
    text = (tmp_path / "parameters.txt").read_text().replace(f"current_top 3 {8e-6!r}", f"current_top 3 {8e-6 + excess!r}")
    (tmp_path / "parameters.txt").write_text(text)
    average, settled = model_bench.run_model(MODEL, tmp_path, "idle", model_bench.idle_codes(), 1, 1)
    full_scale = 255.5 * 2 * 4000 * (units.FULL_SCALE + excess) / 511

    # expected tones, each sample's settled value and the period average's hold filter
    weight = (0.5 + 4.0 * (1 - math.exp(-(250 - 0.5) / 4.0))) / 250
    expected = {}
    for code in model_bench.IDLE_CODES:
        spectrum_of_unit = np.fft.rfft(2 * 4000 * excess * accumulated_top_unit(code, 3))[1:4] * 2 / 7
        filtered = spectrum_of_unit * (1 - weight + weight * np.exp(-2j * np.pi * np.arange(1, 4) / 7))
        expected[code] = (np.abs(spectrum_of_unit), np.abs(filtered))
    worst = max(max(filtered) for _, filtered in expected.values())
    assert 20 * math.log10(worst / full_scale) < -45

    tones = spectrum.held_tones(settled, model_bench.IDLE_SETTLE, model_bench.IDLE_HOLD)
    assert tones == pytest.approx(np.array([expected[code][0] for code in model_bench.IDLE_CODES]), abs=1e-9)
    dbfs, code, multiple = spectrum.idle_tone(average, model_bench.IDLE_CODES, model_bench.IDLE_SETTLE,
                                              model_bench.IDLE_HOLD, full_scale)
    assert dbfs == pytest.approx(20 * math.log10(worst / full_scale), abs=0.02)
    assert expected[code][1][multiple - 1] == pytest.approx(worst, rel=0.003)

    # the settling turn already repeats
    spans = average.reshape(-1, model_bench.IDLE_SETTLE + model_bench.IDLE_HOLD)
    assert spans[:, 1:7] == pytest.approx(spans[:, 8:14], abs=1e-12)


def test_a_garbled_parameter_file_stops_the_model(tmp_path):
    equal_parameters(tmp_path)
    text = (tmp_path / "parameters.txt").read_text()
    (tmp_path / "parameters.txt").write_text(text.replace("load_n 0", "load_m 0"))
    with pytest.raises(RuntimeError, match="stopped"):
        model_bench.run_model(MODEL, tmp_path, "steps", [0, 1], 1)
    (tmp_path / "parameters.txt").write_text("\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(RuntimeError, match="stopped"):
        model_bench.run_model(MODEL, tmp_path, "steps", [0, 1], 1)


def test_agreement_errors_are_signed_and_in_lsb():
    error = agreement.errors([0.0, 1e-3, -1e-3], [0.5e-3, 1e-3, -1.25e-3], 1e-3)
    assert list(error) == pytest.approx([0.5, 0.0, -0.25])
    with pytest.raises(ValueError):
        agreement.errors([0.0, 1.0], [0.0], 1e-3)
    with pytest.raises(ValueError):
        agreement.errors([0.0], [0.0], 0.0)


def test_the_agreement_deck_is_the_convert_deck_on_the_corner_netlist():
    deck = agreement.convert_deck("HEADER", "NETLIST").splitlines()
    assert deck[1:3] == [".include HEADER", ".include NETLIST"]
    assert not [line for line in deck if line.lower().startswith(".include") and line not in deck[1:3]]
    assert not [line for line in deck if line.startswith(".param vdd")]
    assert "$ROOT" not in "\n".join(deck)
    assert "tran 5n 32.75u 0 50n" in deck and "wrdata samples.txt value" in deck


def test_a_command_without_its_settings_or_model_stops(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.setting([str(MODEL)], "usage")
    assert stop.value.code == 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        model_bench.setting([str(tmp_path / "missing")], "usage")
    assert stop.value.code == 1
    assert model_bench.setting([str(MODEL)], "usage") == (MODEL, str(tmp_path), str(tmp_path), tmp_path)


def test_a_deck_with_an_error_fails_its_run(tmp_path):
    (tmp_path / "broken.sp").write_text("broken deck\nv1 a 0 1\nr1 a 0 nothing\n.op\n.end\n")
    with pytest.raises(RuntimeError, match="the broken run failed"):
        model_bench.simulate(tmp_path, "broken")
    assert (tmp_path / "broken.log").is_file()


def test_a_garbled_or_missing_idle_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match=":9: not a number"):
        model_bench.read_model_record(CASES / "model_idle_garbled.txt", 14)
    with pytest.raises(record.RecordError, match="no such record"):
        model_bench.read_model_record(tmp_path / "model_idle.txt", 14)
