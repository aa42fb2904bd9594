import numpy as np
import pytest

from sherot import spectrum, units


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


def test_a_level_in_dbfs_sets_the_tone_amplitude():
    assert units.level_amplitude(0) == 255.5
    assert units.level_amplitude(-20) == pytest.approx(25.55)
    assert units.level_amplitude(-1) == units.AMPLITUDE
    codes = units.tone_codes(amplitude=units.level_amplitude(-6))
    assert min(codes) == 127 and max(codes) == 384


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


def test_a_missing_unit_or_dead_middle_units_are_refused():
    currents = dict(units.NOMINAL)
    del currents["top6"]
    with pytest.raises(ValueError, match="no reading of top6"):
        units.figures(currents)
    currents = {name: 0.0 for name in units.UNITS}
    with pytest.raises(ValueError, match="no current"):
        units.figures(currents)
