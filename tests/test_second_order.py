import numpy as np
import pytest

from model import pair

# The four terminals of one device, as design/second_order.py steps them
DEVICE = 4


def test_hessian_of_a_known_quadratic():
    # I = 3 vd^2 - 2 vg vs + 0.5 vb^2 + 7 vd: H has 6 and 1 on the diagonal, -2 at (g, s), nothing else
    def current(v):
        return 3 * v[0] ** 2 - 2 * v[1] * v[2] + 0.5 * v[3] ** 2 + 7 * v[0]

    h = pair.derivatives([current(point) for point in pair.points(pair.STEP, DEVICE)], pair.STEP, DEVICE)[1]
    expected = np.zeros((4, 4))
    expected[0, 0], expected[3, 3] = 6, 1
    expected[1, 2] = expected[2, 1] = -2
    assert h == pytest.approx(expected, abs=1e-6)


def test_points_cover_each_terminal_and_pair_once():
    points = pair.points(pair.STEP, DEVICE)
    assert len(points) == 1 + 8 + 24
    assert not np.any(points[0])
    assert sum(1 for point in points if np.count_nonzero(point) == 2) == 24
