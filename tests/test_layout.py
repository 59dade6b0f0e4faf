# ==============================================================================
# test_layout.py   substrate-tie reach of the shared drawing step
# ==============================================================================
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import steps  # noqa: E402  needs the kit's PCells under $PDK_ROOT, and fails without them

TIE = (0.0, 0.0, 1.0, 1.0)


def drawing(nplus, ties=(TIE,), nwell=()):
    """A cell with N+ Activ boxes, substrate ties (Activ under pSD) and NWell boxes, all in um."""
    cell = steps.Drawing("probe")
    for box in nplus:
        cell.box("Activ", *box)
    for box in ties:
        cell.box("Activ", *box)
        cell.box("pSD", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
    for box in nwell:
        cell.box("NWell", *box)
    return cell


def corners(boxes):
    return [(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)) for b in boxes]


# ------------------------------------------------------------------------------
# Known distances
# ------------------------------------------------------------------------------
def test_near_part_passes_and_far_part_is_flagged():
    # 15 um and 25 um from the tie's right edge: a reach of 10 or 40 um would
    # judge one of them the other way.
    near = (16.0, 0.0, 17.0, 1.0)
    far = (26.0, 0.0, 27.0, 1.0)
    assert corners(drawing([near]).far_from_ties()) == []
    assert corners(drawing([far]).far_from_ties()) == [far]


def test_only_the_part_beyond_the_reach_of_a_long_bar():
    bar = (5.0, 0.0, 35.0, 1.0)
    assert corners(drawing([bar]).far_from_ties()) == [(21.0, 0.0, 35.0, 1.0)]


def test_reach_measured_as_a_circle_at_the_corners():
    # A 0.1 um square diagonal from the tie's corner, 19.8 um and 21.2 um
    # away: ties grown as squares would pass both.
    inside = 1.0 + 14.0
    beyond = 1.0 + 15.0
    assert math.hypot(14.0, 14.0) < 20.0 < math.hypot(15.0, 15.0)
    assert drawing([(inside, inside, inside + 0.1, inside + 0.1)]).far_from_ties() == []
    assert len(drawing([(beyond, beyond, beyond + 0.1, beyond + 0.1)]).far_from_ties()) == 1


def test_reach_is_the_argument():
    part = (16.0, 0.0, 17.0, 1.0)
    assert drawing([part]).far_from_ties(10.0) != []
    assert drawing([part]).far_from_ties(20.0) == []


def test_nwell_decides_what_is_judged_and_what_ties():
    part = (26.0, 0.0, 27.0, 1.0)
    well = (24.0, -2.0, 29.0, 3.0)
    # N+ Activ inside NWell is a well tap, not judged
    assert drawing([part], nwell=[well]).far_from_ties() == []
    # p+ Activ inside NWell is no substrate tie
    near = (16.0, 0.0, 17.0, 1.0)
    assert corners(drawing([near], nwell=[(-2.0, -2.0, 3.0, 3.0)]).far_from_ties()) == [near]


def test_far_parts_sorted_whatever_the_drawing_order():
    low = (30.0, 0.0, 31.0, 1.0)
    high = (30.0, 40.0, 31.0, 41.0)
    assert corners(drawing([low, high]).far_from_ties()) == [low, high]
    assert corners(drawing([high, low]).far_from_ties()) == [low, high]


def test_farthest_part_is_the_distance_of_its_far_edge():
    # the box from 16 to 17 um ends 16 um from the tie's right edge
    assert drawing([(16.0, 0.0, 17.0, 1.0)]).farthest_from_ties() == pytest.approx(16.0, abs=0.02)


def test_farthest_of_two_parts_in_either_order():
    near, far = (6.0, 0.0, 7.0, 1.0), (0.0, 13.0, 1.0, 14.0)
    assert drawing([near, far]).farthest_from_ties() == pytest.approx(13.0, abs=0.02)
    assert drawing([far, near]).farthest_from_ties() == pytest.approx(13.0, abs=0.02)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_no_tie_at_all_flags_every_part():
    part = (16.0, 0.0, 17.0, 1.0)
    assert corners(drawing([part], ties=()).far_from_ties()) == [part]


def test_farthest_without_a_tie_is_infinite_and_without_n_activ_zero():
    assert math.isinf(drawing([(16.0, 0.0, 17.0, 1.0)], ties=()).farthest_from_ties())
    assert drawing([]).farthest_from_ties() == 0.0


@pytest.mark.parametrize("reach", [0.0, -20.0, float("nan")])
def test_reach_that_is_no_distance_fails(reach):
    with pytest.raises(ValueError):
        drawing([(16.0, 0.0, 17.0, 1.0)]).far_from_ties(reach)


def test_far_part_is_a_problem_that_names_the_rule():
    found = drawing([(26.0, 0.0, 27.0, 1.0)]).problems()
    assert len(found) == 1 and "more than 20.0 um from a substrate tie" in found[0]


# ------------------------------------------------------------------------------
# Planted fault: the rf_balun without its middle tap row
# ------------------------------------------------------------------------------
def draw(folder, out):
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run([sys.executable, os.path.join(folder, "layout", "rf_balun.py"), out],
                          capture_output=True, text=True, env=env, timeout=600)


def test_rf_balun_without_its_middle_tap_row_is_refused(tmp_path):
    good, bad = tmp_path / "good", tmp_path / "bad"
    for folder in (good, bad):
        shutil.copytree(os.path.join(ROOT, "layout"), folder / "layout",
                        ignore=shutil.ignore_patterns("__pycache__"))
    patch = os.path.join(ROOT, "tests", "faults", "rf_balun_middle_tap_missing.patch")
    subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=bad, check=True)

    drawn = draw(good, str(tmp_path / "good.gds"))
    assert drawn.returncode == 0, drawn.stderr
    assert (tmp_path / "good.gds").stat().st_size > 0

    refused = draw(bad, str(tmp_path / "bad.gds"))
    assert refused.returncode != 0
    assert refused.stderr.count("from a substrate tie") == 2
    assert not (tmp_path / "bad.gds").exists()
