from pathlib import Path

import pytest

from sherot import stimulus

BENCH = Path(__file__).resolve().parents[1] / "bench"


def test_convert_acc_sine_spans_the_codes():
    codes = stimulus.bench_codes("convert_acc")
    assert len(codes) == 64
    assert codes[0] == 256
    assert min(codes) == 0 and max(codes) == 511


@pytest.mark.parametrize("bench,arguments", [("convert", []), ("convert_acc", ["convert_acc"])])
def test_committed_codes_match_the_generator(bench, arguments, capsys):
    assert stimulus.main(arguments) == 0
    assert capsys.readouterr().out == (BENCH / f"{bench}_codes.inc").read_text()


def test_unknown_bench_is_a_usage_error(capsys):
    assert stimulus.main(["nobench"]) == 2
    assert "usage" in capsys.readouterr().err
