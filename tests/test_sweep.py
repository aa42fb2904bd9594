import pytest

from sherot import sweep

TEMPLATE = """sherot linearity: test
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_analog.spice
.control
dc vindex 0 511 1
.endc
.end
"""


def test_pieces_cover_every_index_once():
    for count in (1, 3, 4, 7):
        indices = [index for first, last in sweep.pieces(count) for index in range(first, last + 1)]
        assert indices == list(range(512))


def test_piece_deck_narrows_the_sweep_and_takes_the_corner():
    deck = sweep.piece_deck(TEMPLATE, "/root", 128, 255, "/run/header.spice", "/run/cells.spice")
    assert "dc vindex 128 255 1" in deck and "0 511" not in deck
    assert ".param vdd=" not in deck
    assert ".include /root/spice/sherot_analog.spice" in deck
    assert deck.index('.include "/run/header.spice"') < deck.index("\n.end\n")


def test_piece_deck_refuses_a_deck_without_the_sweep():
    with pytest.raises(ValueError, match="dc vindex"):
        sweep.piece_deck(TEMPLATE.replace("dc vindex 0 511 1", "op"), "/root", 0, 511, "h", "n")


def test_failure_reads_ngspice_errors():
    assert sweep.failure("Doing analysis\nError: no such vector v(x)\n")
    assert sweep.failure("doAnalyses: TRAN:  Timestep too small")
    assert not sweep.failure("Note: Dynamic gmin stepping completed\nTotal analysis time (seconds) = 3.2")
