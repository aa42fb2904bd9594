from pathlib import Path

import pytest

from sherot import stimulus

BENCH = Path(__file__).resolve().parents[1] / "bench"


def test_convert_acc_sine_spans_the_codes():
    codes = stimulus.bench_codes("convert_acc")
    assert len(codes) == 64
    assert codes[0] == 256
    assert min(codes) == 0 and max(codes) == 511


@pytest.mark.parametrize(
    "bench,arguments",
    [("convert", []), ("convert_acc", ["convert_acc"]), ("convert_iq", ["convert_iq"]), ("crosstalk", ["crosstalk"])],
)
def test_committed_codes_match_the_generator(bench, arguments, capsys):
    assert stimulus.main(arguments) == 0
    assert capsys.readouterr().out == (BENCH / f"{bench}_codes.inc").read_text()


def test_pair_tone_is_a_cosine_and_a_sine():
    codes = stimulus.iq_codes()
    assert len(codes["i"]) == len(codes["q"]) == 64
    assert codes["i"][0] == 511 and codes["q"][0] == 256
    assert codes["q"] == stimulus.bench_codes("convert_acc")


def test_pair_sources_drive_each_channel_pins():
    names = [line.split()[0] for line in stimulus.iq_sources() if line.startswith(("v", "r"))]
    pins = [f"code_{channel}{bit}" for channel in "iq" for bit in range(9)]
    assert names == [name for pin in pins for name in (f"v{pin}", f"r{pin}")]


def test_unknown_bench_is_a_usage_error(capsys):
    assert stimulus.main(["nobench"]) == 2
    assert "usage" in capsys.readouterr().err


WEIGHTS = [64] * 7 + [8] * 7 + [1, 2, 4]


@pytest.mark.parametrize("code", [0, 1, 7, 8, 63, 64, 255, 256, 300, 511])
def test_selection_carries_the_code(code):
    levels = stimulus.selection(code)
    assert list(levels) == stimulus.SELECT_LINES
    assert sum(weight * level for weight, level in zip(WEIGHTS, levels.values())) == code


def test_mid_scale_codes_differ_in_every_line():
    low, high = stimulus.selection(255), stimulus.selection(256)
    assert all(low[line] != high[line] for line in stimulus.SELECT_LINES)


def test_stepping_codes_rest_step_and_rest():
    codes = stimulus.stepping_codes("q")
    start, steps = stimulus.CROSSTALK_START, stimulus.CROSSTALK_STEPS
    assert len(codes) == stimulus.CROSSTALK_PERIODS
    assert codes[:start] == [255] * start
    assert codes[start:start + steps] == [0, 511] * (steps // 2)
    assert set(codes[start + steps:]) == {255}
    assert stimulus.stepping_codes("i", quiet=True) == [256] * stimulus.CROSSTALK_PERIODS


def levels_in_period(lines, q_steps, vddd=1.2):
    """{select line: level latched at each period's rising edge} read back from generated sources, for one run."""
    levels, name, points = {}, None, []
    for line in lines:
        if line.startswith("v"):
            name, points = line.split()[0][1:], []
        elif line.startswith("+ )"):
            values = []
            for period in range(stimulus.CROSSTALK_PERIODS):
                time = period * stimulus.PERIOD * 1e9
                value = [level for start, level in points if start <= time][-1]
                values.append(round(eval(value.strip("{}"), {"vddd": vddd, "q_steps": q_steps}) / vddd))
            levels[name] = values
        elif line.startswith("+ "):
            words = line[2:].split()
            points += [(float(words[k].rstrip("n")), words[k + 1]) for k in range(0, len(words), 2)]
    return levels


@pytest.mark.parametrize("q_steps,stepping,held", [(0, "i", "q"), (1, "q", "i")])
def test_crosstalk_runs_step_one_channel_and_hold_the_other(q_steps, stepping, held):
    levels = levels_in_period(stimulus.crosstalk_sources(), q_steps)
    codes = stimulus.stepping_codes(stepping)
    for line in stimulus.SELECT_LINES:
        assert levels[f"{line}_{stepping}"] == [stimulus.selection(code)[line] for code in codes]
        assert set(levels[f"{line}_{held}"]) == {stimulus.selection(stimulus.CROSSTALK_HELD[held])[line]}


def test_quiet_run_holds_the_stepping_channel():
    levels = levels_in_period(stimulus.crosstalk_sources(quiet=True), 0)
    assert all(set(levels[f"{line}_i"]) == {stimulus.selection(256)[line]} for line in stimulus.SELECT_LINES)
