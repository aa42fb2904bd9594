import math

import numpy as np

from sherot import idle_study

ONE_UNIT = np.array([[1.0, 0, 0, 0, 0, 0, 0]])
NONE = np.zeros((1, 7))


def test_equal_units_make_no_tone():
    for rule in idle_study.RULES:
        assert idle_study.worst_idle(NONE, NONE, rule)[0] == 0


def test_one_top_unit_off_by_one_lsb():
    # three or four of seven units on: a pulse of 3 in 7 samples, 2/7 sin(3 pi/7)/sin(pi/7) at fs/7
    expected = 2 / 7 * math.sin(3 * math.pi / 7) / math.sin(math.pi / 7)
    assert math.isclose(idle_study.worst_idle(ONE_UNIT, NONE, "accumulated")[0], expected, rel_tol=1e-12)


def test_middle_ring_at_lw_dem_makes_no_middle_tone():
    assert idle_study.worst_idle(NONE, ONE_UNIT, "middle at LW-DEM")[0] == 0
    assert idle_study.worst_idle(NONE, ONE_UNIT, "accumulated")[0] > 0
