import pytest

from sherot import record, staircase, sweep

TEMPLATE = """sherot linearity: test
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_analog.spice
.include linearity_codes.inc
.control
tran 2n 30675n
.endc
.end
"""


def test_pieces_cover_every_index_once():
    for count in (1, 3, 4, 8):
        indices = [index for first, last in sweep.pieces(count) for index in range(first, last + 1)]
        assert indices == list(range(512))


def test_piece_deck_stops_after_its_own_last_sample_and_takes_the_corner():
    deck = sweep.piece_deck(TEMPLATE, "/root", 128, 255, "/run/header.spice", "/run/cells.spice")
    stop = staircase.schedule(128, 255)[-1][1] + sweep.TAIL
    assert f"tran 2n {stop * 1e9:.3f}n" in deck and "30675n" not in deck
    assert ".param vdd=" not in deck
    assert ".include /root/spice/sherot_analog.spice" in deck
    assert deck.index('.include "/run/header.spice"') < deck.index("\n.end\n")


def test_piece_deck_refuses_a_deck_without_its_run_or_codes():
    with pytest.raises(ValueError, match="tran STEP STOP"):
        sweep.piece_deck(TEMPLATE.replace("tran 2n 30675n", "op"), "/root", 0, 511, "h", "n")
    with pytest.raises(ValueError, match="linearity_codes.inc"):
        sweep.piece_deck(TEMPLATE.replace(".include linearity_codes.inc\n", ""), "/root", 0, 511, "h", "n")


def test_piece_rows_fail_on_a_truncated_wave(tmp_path):
    rows = staircase.schedule(0, 3)
    times = [0.0] + [when for _, when in rows]
    (tmp_path / "wave.txt").write_text("".join(f" {time:.6e} {0.1 * number:.6e}\n" for number, time in enumerate(times)))
    assert [code for code, _ in sweep.piece_rows(tmp_path, 0, 3)] == [0, 1, 3, 2]
    (tmp_path / "wave.txt").write_text("".join(f" {time:.6e} 0.1\n" for time in times[:-1]))
    with pytest.raises(record.RecordError, match="no time point"):
        sweep.piece_rows(tmp_path, 0, 3)
    (tmp_path / "wave.txt").write_text(" 0 0.1\n 1e-9 nan\n")
    with pytest.raises(record.RecordError, match="finite"):
        sweep.piece_rows(tmp_path, 0, 3)


def test_failure_reads_ngspice_errors():
    assert sweep.failure("Doing analysis\nError: no such vector v(x)\n")
    assert sweep.failure("doAnalyses: TRAN:  Timestep too small")
    assert not sweep.failure("Note: Dynamic gmin stepping completed\nTotal analysis time (seconds) = 3.2")


class Finished:
    def __init__(self, returncode=0):
        self.returncode = returncode

    def wait(self):
        return self.returncode


def stopped_run(place, first, last, codes_done, log):
    rows = staircase.schedule(first, last)
    times = [0.0] + [when for _, when in rows[:codes_done]] + [rows[codes_done - 1][1] + 3e-9]
    (place / "wave.txt").write_text("".join(f" {time:.6e} 0.1\n" for time in times))
    (place / "run.log").write_text(log)


def test_a_stalled_piece_resumes_from_the_code_it_was_holding(tmp_path):
    stopped_run(tmp_path, 448, 511, 60, "doAnalyses: TRAN:  Timestep too small; time = 3.57e-06\n"
                "Total analysis time (seconds) = 10.5\n")
    rows, seconds, resume_from, error = sweep.finish(tmp_path, 448, 511, Finished(), 0)
    assert len(rows) == 60 and resume_from == 508 and error is None and seconds == 10.5


def test_a_piece_that_stalls_too_often_or_fails_otherwise_is_an_error(tmp_path):
    stopped_run(tmp_path, 448, 511, 60, "doAnalyses: TRAN:  Timestep too small\n")
    assert sweep.finish(tmp_path, 448, 511, Finished(), sweep.RESUMES)[3]
    stopped_run(tmp_path, 448, 511, 60, "Error: unknown subckt: sherot_core\n")
    assert sweep.finish(tmp_path, 448, 511, Finished(1), 0)[3]
