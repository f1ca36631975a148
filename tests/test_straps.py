"""Mirror-image straps on cells drawn in the test and on cells built from a planted copy of the generators."""

import gdstk
import pytest

from putra.checks.straps import mirror_straps, strapped
from unreadable import garbled

PITCH = 1.0
HALF = 5.0
LEFT = ("DA", "S", "GA")
RIGHT = ("DB", "S", "GB")
HEADER = "* case: nmos differential cascode mirror, written by putra.primitives.differential_mirror\n"


def write_straps(folder, left=LEFT, right=RIGHT, moves=None, spans=None, header=HEADER, order=1):
    """Metal3 straps at x = -+(HALF + PITCH * (index + 1)) inside a symmetric Metal1 frame, each labelled.

    moves maps (side, index) to a shift in x, spans maps it to a strap height other than 4 um; order -1
    draws the straps from the right.
    """
    moves, spans = moves or {}, spans or {}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    cell.add(gdstk.rectangle((-10, -1), (10, -0.5), layer=8))
    straps = []
    for side, sign, nets in (("left", -1, left), ("right", 1, right)):
        for index, net in enumerate(nets):
            x = sign * (HALF + PITCH * (index + 1)) + moves.get((side, index), 0)
            straps.append((x, spans.get((side, index), 4.0), net))
    for x, height, net in straps[::order]:
        cell.add(gdstk.rectangle((x - 0.2, 0), (x + 0.2, height), layer=30))
        cell.add(gdstk.Label(net, (x, 1.0), layer=30, texttype=25))
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    path = folder / "gds" / "case.gds"
    library.write_gds(str(path))
    if header is not None:
        (folder / "cells" / "case.spice").write_text(header + ".subckt case DA DB GA GB S\n.ends case\n")
    return path


def judge(path):
    result = mirror_straps(path)
    print(result)
    return result


def test_straps_at_mirror_images_pass(tmp_path):
    result = judge(write_straps(tmp_path))
    assert result.passed
    assert result.message == "6 Metal3 straps mirror about x 0.000 um: DA-DB, GA-GB and 1 net on both sides"


@pytest.mark.parametrize("move", [0.1, -0.1])
def test_a_strap_moved_a_tenth_of_a_pitch_on_one_side_fails(tmp_path, move):
    result = judge(write_straps(tmp_path, moves={("left", 0): move}))
    assert not result.passed

    # The frame sets the axis at x 0; DA's strap moved to x -6 + move meets DB's image only in part
    x = -6 + move
    assert result.message == (f"Metal3 at x {x:.3f} y 2.000 (0.400 by 4.000 um) has no equal Metal3 at its "
                              f"mirror image x {-x:.3f} y 2.000 about x 0.000 um (2 straps without an equal image)")


@pytest.mark.parametrize("height", [3.9, 4.1])
def test_a_strap_of_another_span_fails(tmp_path, height):
    result = judge(write_straps(tmp_path, spans={("right", 2): height}))
    assert not result.passed
    assert "has no equal Metal3 at its mirror image" in result.message


@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_lone_strap_is_named_first(tmp_path, order):
    spans = {("left", 1): 3.0, ("right", 0): 2.0}
    result = judge(write_straps(tmp_path, spans=spans, order=order))
    assert not result.passed

    # By hand: DA's strap reaches 2 um above the image of DB's short one, and S's right strap 1 um above
    # the image of its short left one; DA's lies further left
    assert result.message == ("Metal3 at x -6.000 y 2.000 (0.400 by 4.000 um) has no equal Metal3 at its mirror "
                              "image x 6.000 y 2.000 about x 0.000 um (2 straps without an equal image)")


def test_a_net_that_mirrors_onto_two_nets_fails(tmp_path):
    result = judge(write_straps(tmp_path, left=("DA", "S", "DA")))
    assert not result.passed
    assert result.message == "the straps of DA mirror onto straps of 2 nets (DB, GB) about x 0.000 um"


@pytest.mark.parametrize("make, reason", [
    (lambda folder: write_straps(folder, header=None), "no subcircuit"),
    (lambda folder: write_straps(folder, header="* case: pair, written by putra.primitives.diff_pair\n"),
     "no cell of case.gds was drawn by"),
    (lambda folder: garbled(write_straps(folder)), "cannot read"),
    (lambda folder: folder / "gds" / "missing.gds", "no subcircuit"),
])
def test_unjudgeable_input_fails(tmp_path, make, reason):
    result = judge(make(tmp_path))
    assert not result.passed
    assert reason in result.message


def test_only_cells_of_mirrored_generators_are_strapped(tmp_path):
    path = write_straps(tmp_path)
    assert strapped(path) == ["case"]
    (tmp_path / "cells" / "case.spice").write_text("* case: pair, written by putra.primitives.diff_pair\n")
    assert strapped(path) == []
    (tmp_path / "cells" / "case.spice").unlink()
    assert strapped(path) is None
