import pytest

from spicetiles.geometry import GRID, GeometryError, Rect, bounding, on_grid, snap, snap_up, um


@pytest.mark.parametrize("value, nm", [
    (0.005, 5),
    (0.5, 500),
    (4, 4000),
    ("4.005", 4005),
    (-0.005, -5),
])
def test_um_on_the_grid(value, nm):
    assert um(value, "W") == nm


@pytest.mark.parametrize("value, fault", [
    (0.004, "off the 5 nm grid"),
    (4.002, "off the 5 nm grid"),
    (0.0005, "not a whole number of nanometres"),
    (0.1 + 0.2, "not a whole number of nanometres"),
    ("four", "not a number of micrometres"),
    (None, "not a number of micrometres"),
])
def test_um_off_the_grid(value, fault):
    with pytest.raises(GeometryError, match=fault) as error:
        um(value, "W")

    assert str(error.value).startswith("W: ")


def test_um_refuses_infinity():
    with pytest.raises(GeometryError):
        um(float("inf"), "W")


def test_on_grid():
    assert on_grid(GRID * 3, "x0") == 15
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        on_grid(12, "x0")
    with pytest.raises(GeometryError, match="not an integer"):
        on_grid(15.0, "x0")
    with pytest.raises(GeometryError, match="not an integer"):
        on_grid(True, "x0")


def test_rect_on_the_grid():
    r = Rect("met1", -10, 5, 20, 45)

    assert r.box == (-10, 5, 20, 45)
    assert (r.width, r.height) == (30, 40)
    assert r.moved(5, -5).box == (-5, 0, 25, 40)
    assert r.grown(5).box == (-15, 0, 25, 50)


@pytest.mark.parametrize("box", [
    (0, 0, 12, 10),
    (0, 3, 10, 10),
    (1, 0, 10, 10),
    (0, 0, 10, 11),
])
def test_rect_refuses_off_grid_corners(box):
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        Rect("met1", *box)


@pytest.mark.parametrize("box", [
    (0, 0, 0, 10),
    (0, 0, 10, 0),
    (10, 0, 0, 10),
    (0, 10, 10, 0),
])
def test_rect_refuses_empty_boxes(box):
    with pytest.raises(GeometryError, match="empty rectangle"):
        Rect("met1", *box)


def test_rect_refuses_float_corners():
    with pytest.raises(GeometryError, match="not an integer"):
        Rect("met1", 0.0, 0, 10, 10)


def test_bounding_takes_each_extreme_in_either_order():
    low_left = Rect("met1", -20, 0, 10, 10)
    high_right = Rect("met2", 0, -30, 40, 50)

    for rects in ([low_left, high_right], [high_right, low_left]):
        assert bounding(rects).box == (-20, -30, 40, 50)


def test_bounding_of_nothing_is_refused():
    with pytest.raises(GeometryError, match="no shapes"):
        bounding([])


@pytest.mark.parametrize("value, down, up", [(0, 0, 0), (5, 5, 5), (7, 5, 10), (-7, -10, -5), (-5, -5, -5)])
def test_snap_to_the_grid(value, down, up):
    assert snap(value) == down
    assert snap_up(value) == up


def test_snap_up_to_a_coarser_step():
    assert snap_up(275, 10) == 280
    assert snap_up(280, 10) == 280
