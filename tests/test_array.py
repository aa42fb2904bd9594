import re
from pathlib import Path

import numpy as np
import pytest

from sherot import record, spectrum, units

CASES = Path(__file__).parent / "cases"


def rtl_rotate(ring, amount):
    """The three shift stages of sherot_logic's rotate(), with ring[u] as bit u of the vector."""
    by_one = [ring[6]] + ring[:6] if amount & 1 else ring
    by_two = by_one[5:] + by_one[:5] if amount & 2 else by_one
    return by_two[3:] + by_two[:3] if amount & 4 else by_two


def rtl_selection(code, rotation):
    top, middle, low = code >> 6, code >> 3 & 7, code & 7
    spread = lambda value: [value & 1, value >> 1 & 1, value >> 1 & 1] + [value >> 2 & 1] * 4
    top_ring = rtl_rotate(spread(top), middle if rotation else 0)
    middle_ring = rtl_rotate(spread(middle), low if rotation else 0)
    return ({f"lsb{bit}" for bit in range(3) if low >> bit & 1}
            | {f"mid{unit}" for unit in range(7) if middle_ring[unit]}
            | {f"top{unit}" for unit in range(7) if top_ring[unit]})


def test_selection_follows_the_logic_at_every_code():
    for code in range(512):
        for rotation in (True, False):
            assert set(units.selection(code, rotation)) == rtl_selection(code, rotation), (code, rotation)


def test_code_264_selects_top_units_4_5_6_and_0_and_middle_unit_0():
    assert sorted(units.selection(264)) == ["mid0", "top0", "top4", "top5", "top6"]
    assert sorted(units.selection(264, rotation=False)) == ["mid0", "top3", "top4", "top5", "top6"]


def test_a_rotation_of_7_is_a_full_turn():
    assert units.selection(0b000_011_111) == ["lsb0", "lsb1", "lsb2", "mid0", "mid1", "mid2"]


def test_every_code_selects_its_weight():
    for code in (0, 1, 7, 8, 63, 64, 255, 256, 300, 511):
        assert units.output(units.NOMINAL, [code])[0] == pytest.approx(code * 0.125e-6, abs=1e-15)


def test_tone_codes():
    codes = units.tone_codes()
    assert len(codes) == 4096 and codes[0] == 256
    assert min(codes) == 28 and max(codes) == 483


def test_equal_units_read_the_quantizer_alone():
    values = units.figures(dict(units.NOMINAL))
    ideal = spectrum.sfdr(units.tone_codes(), units.CYCLES)
    assert values["finger_var"] == 0
    assert values["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert values["sfdr_active_dbc"] == pytest.approx(ideal, abs=1e-6)
    assert values["sfdr_held_dbc"] == pytest.approx(ideal, abs=1e-6)
    assert ideal > 70


def test_a_planted_middle_unit_error_reads_its_variance_and_gain():
    currents = dict(units.NOMINAL)
    currents["mid3"] *= 1.02
    values = units.figures(currents)
    assert values["finger_var"] == pytest.approx(0.02 ** 2 / 7 / (1 + 0.02 / 7) ** 2, rel=1e-9)
    assert values["gain_error_pct"] == pytest.approx(100 * 0.02e-6 / 63.875e-6, rel=1e-9)


def test_a_planted_top_unit_error_lowers_sfdr_and_rotation_recovers_part():
    ideal = units.figures(dict(units.NOMINAL))["sfdr_held_dbc"]
    currents = dict(units.NOMINAL)
    currents["top2"] *= 0.99
    values = units.figures(currents)
    assert values["gain_error_pct"] == pytest.approx(-100 * 0.08e-6 / 63.875e-6, rel=1e-9)
    assert values["finger_var"] == 0
    assert values["sfdr_held_dbc"] < ideal - 10
    assert values["sfdr_held_dbc"] < values["sfdr_active_dbc"] < ideal
    assert values["dem_gain_db"] == pytest.approx(values["sfdr_active_dbc"] - values["sfdr_held_dbc"])


def write_wave(path, readings, between=True):
    rows = [(0.0, readings[0])]
    for index, reading in enumerate(readings):
        end = units.HOLD * (index + 1)
        if between:
            rows.append((end - units.HOLD / 2, reading * 0.97))
        rows.append((end, reading))
    path.write_text("".join(f" {time:.10e}  {value:.10e} \n" for time, value in rows))
    return path


def test_units_are_read_as_steps_over_hold_0(tmp_path):
    leakage = 40e-12
    readings = [leakage] + [leakage + 1.001 * units.NOMINAL[name] for name in units.UNITS]
    currents = units.read_units(write_wave(tmp_path / "wave.txt", readings))
    assert list(currents) == units.UNITS
    for name in units.UNITS:
        assert currents[name] == pytest.approx(1.001 * units.NOMINAL[name], rel=1e-9)


def test_the_bench_prints_its_figures(tmp_path, capsys):
    readings = [0.0] + [units.NOMINAL[name] for name in units.UNITS]
    assert units.main([str(write_wave(tmp_path / "wave.txt", readings))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "finger_var = 0.0000e+00" in lines
    assert "gain_error_pct = 0.0000" in lines
    assert [line.split(" = ")[0] for line in lines if " = " in line] == list(units.FORMATS)


def test_a_record_without_the_last_unit_fails(capsys):
    path = CASES / "array_wave_short.txt"
    with pytest.raises(record.RecordError, match="no time point at 2.7000e-06"):
        units.read_units(path)
    assert units.main([str(path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_a_garbled_record_fails(capsys):
    path = CASES / "array_wave_garbled.txt"
    with pytest.raises(record.RecordError, match=":10: expected two numbers"):
        units.read_units(path)
    assert units.main([str(path)]) == 1


def test_a_missing_record_fails(tmp_path):
    assert units.main([str(tmp_path / "wave.txt")]) == 1


def test_a_missing_unit_or_dead_middle_units_are_refused():
    currents = dict(units.NOMINAL)
    del currents["top6"]
    with pytest.raises(ValueError, match="no reading of top6"):
        units.figures(currents)
    currents = {name: 0.0 for name in units.UNITS}
    with pytest.raises(ValueError, match="no current"):
        units.figures(currents)


def test_the_deck_holds_each_unit_where_the_post_script_reads_it():
    deck = (Path(__file__).parents[1] / "bench" / "array.sp").read_text()
    hold = re.search(r"(?m)^\.param .*\bhold=(\d+)n\b", deck)
    stop = re.search(r"(?m)^tran \S+ (\d+)n$", deck)
    assert hold and float(hold[1]) * 1e-9 == pytest.approx(units.HOLD)
    assert stop and float(stop[1]) * 1e-9 == pytest.approx(units.HOLD * (len(units.UNITS) + 1))
    order = re.findall(r"(?m)^xsteer_(\w+) gp_(\w+) gn_(\w+) steer hold_number=(\d+)$", deck)
    assert [(name, int(number)) for name, gp, gn, number in order if gp == gn == name] == [
        (name, number) for number, name in enumerate(units.UNITS, 1)]
