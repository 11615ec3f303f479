# The Metal1 router on small grids of its own: clearance, notch fill and the order in which terminals join.

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "klayout" / "python"))

from laneslice_pcells import geometry, router  # noqa: E402
from laneslice_pcells.geometry import LayoutError, snap  # noqa: E402
from laneslice_pcells.router import Net, Router, Terminal  # noqa: E402


@pytest.fixture(scope="module")
def spacing():
    """(M1.b, the layout grid) from the checked rules."""
    rules, _ = geometry.tech()
    return rules["M1.b"], rules["grid"]


def half():
    """Half the Metal1 wire width of the template."""
    _, template = geometry.tech()
    return template["wire.width"] / 2


# clearance

@pytest.mark.parametrize("side", ["above", "beyond the end"])
def test_clearance_at_m1b_and_one_grid_step_below(spacing, side):
    space, step = spacing
    wire = router.segment((0.0, 0.0), (1.0, 0.0), half())
    for distance, clear in ((space, True), (snap(space - step), False)):
        if side == "above":
            other = (0.2, snap(wire[3] + distance), 0.8, snap(wire[3] + distance + 0.2))
        else:
            other = (snap(wire[2] + distance), -0.5, snap(wire[2] + distance + 0.2), 0.5)
        trial = Router([0.0, 1.0], [0.0], space, half())
        trial.metal.append((other, "B"))
        assert trial.clear(wire, "A") is clear, distance
        assert trial.clear(wire, "B")
        assert (trial.path("A", {(0.0, 0.0)}, {(1.0, 0.0): []}) is not None) is clear, distance


@pytest.mark.parametrize("corner, clear", [(0.13, True), (0.125, False)])
def test_clearance_at_a_corner(spacing, corner, clear):
    # 0.13 um along x and y is 0.184 um apart and 0.125 um is 0.177 um, around M1.b (0.18 um)
    space, _ = spacing
    wire = (0.0, 0.0, 0.16, 0.16)
    other = (snap(0.16 + corner), snap(0.16 + corner), 1.0, 1.0)
    trial = Router([0.0], [0.0], space, half())
    trial.metal.append((other, "B"))
    assert (router.gap(wire, other) >= space - 1e-9) is clear
    assert trial.clear(wire, "A") is clear
    assert trial.clear(wire, "B")


def test_clearance_agrees_with_gap_in_every_direction(spacing):
    # boxes of net B around a wire, each side and corner, from overlapping to well clear, in both orders of the list
    space, step = spacing
    wire = (0.0, 0.0, 0.16, 0.5)
    offsets = [snap(k * step) for k in range(-10, 50)]
    boxes = []
    for dx in offsets:
        for dy in offsets:
            boxes.append((snap(wire[2] + dx), snap(wire[3] + dy), snap(wire[2] + dx + 0.2), snap(wire[3] + dy + 0.2)))
            boxes.append((snap(wire[0] - dx - 0.2), snap(wire[1] - dy - 0.2), snap(wire[0] - dx), snap(wire[1] - dy)))
    for other in boxes:
        expected = router.gap(wire, other) >= space - 1e-9
        for metal in ([(other, "B"), ((5.0, 5.0, 5.2, 5.2), "C")], [((5.0, 5.0, 5.2, 5.2), "C"), (other, "B")]):
            trial = Router([0.0], [0.0], space, half())
            trial.metal += metal
            assert trial.clear(wire, "A") is expected, other
            assert trial.clear(wire, "B") is (router.gap(wire, (5.0, 5.0, 5.2, 5.2)) >= space - 1e-9)


def test_clearance_follows_every_change_to_the_metal(spacing):
    # clear() keeps its own lookup of the metal, which must follow appends, changes in place and a new list
    space, _ = spacing
    wire = (0.0, 0.0, 0.16, 0.5)
    near, far = (0.3, 0.0, 0.5, 0.5), (3.0, 0.0, 3.2, 0.5)
    trial = Router([0.0], [0.0], space, half())
    assert trial.clear(wire, "A")
    trial.metal.append((far, "B"))
    assert trial.clear(wire, "A")
    trial.metal.append((near, "B"))
    assert not trial.clear(wire, "A")
    trial.metal[1] = (near, "A")
    assert trial.clear(wire, "A")
    trial.metal += [(near, "C")]
    assert not trial.clear(wire, "A")
    del trial.metal[-1]
    assert trial.clear(wire, "A")
    trial.metal = [(far, "B"), (near, "B")]
    assert not trial.clear(wire, "A")
    trial.metal.remove((near, "B"))
    assert trial.clear(wire, "A")


@pytest.mark.parametrize("top, clear", [(-0.18, True), (-0.175, False)])
def test_clearance_from_a_long_box(spacing, top, clear):
    # a rail from far left to far right of the wire, M1.b below it and one grid step nearer
    space, _ = spacing
    trial = Router([0.0], [0.0], space, half())
    trial.metal.append(((-20.0, -1.0, 20.0, top), "VSS"))
    assert trial.clear((5.0, 0.0, 5.16, 0.5), "A") is clear
    assert trial.clear((-7.3, 0.0, -7.14, 0.5), "A") is clear


# notches

def test_notch_filled_below_m1b_and_left_at_m1b(spacing):
    space, step = spacing
    for distance, filled in ((space, False), (snap(space - step), True)):
        left, right = (0.0, 0.0, 0.16, 1.0), (snap(0.16 + distance), 0.0, snap(0.32 + distance), 1.0)
        trial = Router([0.0], [0.0], space, half())
        trial.metal += [(left, "A"), (right, "A")]
        trial.fill("A")
        assert [box for box, _ in trial.metal[2:]] == ([(0.16, 0.0, right[0], 1.0)] if filled else []), distance


def test_notch_that_cannot_be_filled(spacing):
    space, step = spacing
    trial = Router([0.0], [0.0], space, half())
    trial.metal += [((0.0, 0.0, 0.16, 1.0), "A"), ((0.3, 0.0, 0.46, 1.0), "A"), ((0.0, 1.1, 0.46, 1.3), "B")]
    with pytest.raises(LayoutError, match=r"net A: a notch at \(0\.160, 0\.000\) cannot be filled"):
        trial.fill("A")


def comb(teeth, space, step):
    """A net of upright bars, one grid step under M1.b apart, so that each gap is a notch."""
    trial = Router([0.0], [0.0], space, half())
    pitch = snap(0.16 + space - step)
    trial.metal += [((snap(k * pitch), 0.0, snap(k * pitch + 0.16), 1.0), "A") for k in range(teeth + 1)]
    return trial


def test_notch_count_at_its_limit_and_one_past(spacing):
    space, step = spacing
    trial = comb(router.MOST_NOTCHES, space, step)
    trial.fill("A")
    assert len(trial.metal) == 2 * router.MOST_NOTCHES + 1
    with pytest.raises(LayoutError, match=f"net A: its notches do not close after {router.MOST_NOTCHES} fills"):
        comb(router.MOST_NOTCHES + 1, space, step).fill("A")


# the order in which terminals join the tree

def joined_first(terminals):
    """The label of the terminal that joins the rail first."""
    trial = Router([0.0, 0.4, 0.6, 0.8, 1.0, 5.0], [0.0, 2.0], 0.18, half())
    rail = Terminal("rail", {(1.0, 2.0): []}, whole=True)
    trial.route(Net("A", [rail] + terminals))
    return [box for net, layer, box in trial.added if layer == "label"][0]


def test_nearest_terminal_joins_first_in_either_order():
    # Five grid lines lie between the rail and the near terminal and one between the rail and the far one, so
    # the near one is nearer in wire but not in grid nodes.
    near = Terminal("near", {(0.4, 0.0): [("label", (0.4, 0.0, 0.4, 0.0))]})
    far = Terminal("far", {(5.0, 0.0): [("label", (5.0, 0.0, 5.0, 0.0))]})
    assert joined_first([near, far]) == (0.4, 0.0, 0.4, 0.0)
    assert joined_first([far, near]) == (0.4, 0.0, 0.4, 0.0)


def test_terminal_with_no_free_way_names_itself():
    trial = Router([0.0, 1.0], [0.0], 0.18, half())
    trial.metal.append(((0.4, -0.5, 0.6, 0.5), "B"))
    start = Terminal("the start", {(0.0, 0.0): []}, whole=True)
    with pytest.raises(LayoutError, match="net A: no free way to the end"):
        trial.route(Net("A", [start, Terminal("the end", {(1.0, 0.0): []})]))


# the shapes of the terminal that a net starts from

def test_first_terminal_starts_where_its_shapes_are_clear(spacing):
    # The nearer node's pad reaches one grid step short of M1.b from net B, so the path starts at the farther one.
    space, step = spacing
    pad = (-0.08, -0.5, 0.08, 0.08)
    other = (-0.1, snap(pad[1] - space + step - 0.2), 0.1, snap(pad[1] - space + step))
    trial = Router([0.0, 1.0], [0.0, 1.0], space, half())
    trial.metal.append((other, "B"))
    start = Terminal("the start", {(0.0, 0.0): [("Metal1", pad)], (0.0, 1.0): [("Metal1", (-0.08, 0.92, 0.08, 1.08))]})
    trial.route(Net("A", [start, Terminal("the end", {(1.0, 0.0): []})]))
    assert pad not in [box for box, net in trial.metal if net == "A"]
    assert all(gap >= space - 1e-9 for gap in (router.gap(box, other) for box, net in trial.metal if net == "A"))

    # at M1.b the nearer node is taken
    clear = Router([0.0, 1.0], [0.0, 1.0], space, half())
    clear.metal.append(((-0.1, snap(pad[1] - space - 0.2), 0.1, snap(pad[1] - space)), "B"))
    clear.route(Net("A", [start, Terminal("the end", {(1.0, 0.0): []})]))
    assert pad in [box for box, net in clear.metal if net == "A"]


def test_first_terminal_with_no_clear_node_names_itself(spacing):
    space, _ = spacing
    trial = Router([0.0, 1.0], [0.0], space, half())
    trial.metal.append(((-0.1, -0.7, 0.1, -0.5), "B"))
    start = Terminal("the start", {(0.0, 0.0): [("Metal1", (-0.08, -0.4, 0.08, 0.08))]})
    for terminals in ([start, Terminal("the end", {(1.0, 0.0): []})], [start]):
        with pytest.raises(LayoutError, match="net A: the start has no node whose shapes keep clear of the other nets"):
            trial.route(Net("A", terminals))


# poly spacing of a terminal's pad

def _pad(x):
    return [("GatPoly", (x, 0.0, snap(x + 0.3), 0.3))]


@pytest.mark.parametrize("left, net, fits", [
    (0.48, "B", True),     # Gat.b from another net's poly
    (0.475, "B", False),   # just under it
    (0.3, "A", True),      # touching poly of its own net
    (0.475, "A", False),   # under Gat.b from its own net without touching, a notch
])
def test_pad_keeps_gat_b(left, net, fits):
    rules, _ = geometry.tech()
    found = Router([0.0, 1.0], [0.0, 1.0], rules["M1.b"], half(), poly=[((0.0, 0.0, 0.3, 0.3), "A")], poly_space=rules["Gat.b"])
    assert rules["Gat.b"] == pytest.approx(0.18)
    assert found.fits(net, _pad(left)) is fits


def test_a_taken_pad_joins_the_poly():
    rules, _ = geometry.tech()
    found = Router([0.0, 1.0], [0.0, 1.0], rules["M1.b"], half(), poly_space=rules["Gat.b"])
    terminal = Terminal("gate", {(0.0, 0.0): _pad(0.0)})
    found.route(Net("A", [terminal]))
    assert found.poly == [((0.0, 0.0, 0.3, 0.3), "A")]
    assert not found.fits("B", _pad(0.45)) and found.fits("B", _pad(0.48))


# contact spacing of a terminal's cut

@pytest.mark.parametrize("left, fits", [(0.34, True), (0.335, False)])
def test_cut_keeps_cnt_b_from_a_taken_cut_of_its_own_net(left, fits):
    rules, _ = geometry.tech()
    assert rules["Cnt.b"] == pytest.approx(0.18)
    found = Router([0.0, 1.0], [0.0, 1.0], rules["M1.b"], half(), cut_space=rules["Cnt.b"])
    found.route(Net("A", [Terminal("gate", {(0.0, 0.0): [("Cont", (0.0, 0.0, 0.16, 0.16))]})]))
    assert found.cuts == [(0.0, 0.0, 0.16, 0.16)]
    assert found.fits("A", [("Cont", (left, 0.0, snap(left + 0.16), 0.16))]) is fits
    assert found.fits("B", [("Cont", (left, 0.0, snap(left + 0.16), 0.16))]) is fits


def test_second_terminal_clear_of_the_first_ones_cut():
    """The nearer node of the second terminal would put its cut within Cnt.b of the first terminal's, so the way
    ends at the farther one."""
    rules, _ = geometry.tech()
    found = Router([0.0, 0.28, 1.0], [0.0], rules["M1.b"], half(), cut_space=rules["Cnt.b"])
    first = Terminal("first", {(0.0, 0.0): [("Cont", (-0.08, -0.08, 0.08, 0.08))]})
    second = Terminal("second", {(0.28, 0.0): [("Cont", (0.2, -0.08, 0.36, 0.08))], (1.0, 0.0): [("Cont", (0.92, -0.08, 1.08, 0.08))]})
    found.route(Net("A", [first, second]))
    assert found.cuts == [(-0.08, -0.08, 0.08, 0.08), (0.92, -0.08, 1.08, 0.08)]
