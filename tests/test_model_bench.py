import math
from pathlib import Path

import numpy as np
import pytest

from sherot import agreement, model_bench, record, units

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


def records_from(currents, by_name, planted=None):
    """Model records that equal the array's readings, with an optional error (sample, volts)."""
    codes = units.tone_codes()
    settled = np.zeros(units.SAMPLES)
    for sample in model_bench.STATIC_SAMPLES:
        reading = by_name[f"sample {sample}"]
        settled[sample] = reading["outp"] - reading["outn"]
    if planted:
        settled[planted[0]] += planted[1]
    tone = units.output(currents, codes)
    held = units.output(currents, codes, rotation=False)
    tone_1361 = units.output(currents, units.tone_codes(cycles=1361))
    return {"active": (tone, settled), "held": (held, settled), "active_1361": (tone_1361, settled)}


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
