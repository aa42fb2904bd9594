import pytest

from sherot import staircase


def test_every_code_once_with_one_bit_moving_at_each_step():
    rows = staircase.schedule(0, 511)
    codes = [code for code, _ in rows]
    assert sorted(codes) == list(range(512))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_a_larger_step_is_held_longer():
    rows = staircase.schedule(0, 511)
    holds = {}
    for index in range(1, 512):
        holds.setdefault(staircase.moved_bit(index), set()).add(round((rows[index][1] - rows[index - 1][1]) * 1e12))
    assert holds[0] == {55000} and holds[8] == {95000}


def test_sources_hold_each_code_up_to_its_sample():
    rows = staircase.schedule(5, 9)
    lines = staircase.sources(5, 9, level="1.2")
    for bit in range(9):
        start = lines.index(f"vbit{bit} bit{bit} 0 pwl(")
        points = lines[start + 1:lines.index("+ )", start)]
        assert points[0] == f"+ 0 {'1.2' if rows[0][0] >> bit & 1 else 0}"
        assert points[-1] == f"+ {rows[-1][1] * 1e9:.3f}n {'1.2' if rows[-1][0] >> bit & 1 else 0}"
        changes = [float(point.split()[1].rstrip("n")) * 1e-9 for point in points[1:-1]]
        expected = [rows[step][1] for step in range(len(rows) - 1) if (rows[step][0] ^ rows[step + 1][0]) >> bit & 1]
        assert changes == pytest.approx(expected)


def test_complements_move_with_their_bits():
    plain = staircase.sources(5, 9, level="1.2")
    complement = staircase.sources(5, 9, level="1.2", inverted=True)
    assert complement[0] == "vbitb0 bitb0 0 pwl("
    flip = {"1.2": "0", "0": "1.2"}
    for line, other in zip(plain, complement):
        if line.startswith("+ ") and line != "+ )":
            words, others = line.split()[1:], other.split()[1:]
            assert others[::2] == words[::2]
            assert others[1::2] == [flip[word] for word in words[1::2]]


def test_samples_need_a_time_point_at_each_sample():
    rows = [(0, 1e-9), (1, 2e-9)]
    assert staircase.samples([0, 1e-9, 1.5e-9, 2e-9], [0, 1, 5, 2], rows) == [(0, 1), (1, 2)]
    with pytest.raises(ValueError, match="no time point"):
        staircase.samples([0, 1e-9, 1.5e-9], [0, 1, 5], rows)


def test_ranges_outside_the_codes_are_refused():
    with pytest.raises(ValueError):
        staircase.schedule(0, 512)
    with pytest.raises(ValueError):
        staircase.schedule(9, 5)
