import math

import pytest

from dualrail import rules, taps

LONGEST = 400


@pytest.fixture(scope="module")
def table():
    return {
        "site": rules.get("site"),
        "contact": rules.get("contact"),
        "reach": rules.number("drt::tap_reach"),
        "distance": int(rules.number("drt::tap_distance_sites")),
    }


# rows as OpenROAD's tapcell filled them with -distance 13.8 (30 sites)
@pytest.mark.parametrize(
    "sites, flipped, edge, cells",
    [
        (91, False, True, [0, 30, 60, 90]),
        (91, False, False, [0, 30, 90]),
        (91, True, False, [0, 60, 90]),
        (100, False, False, [0, 30, 90, 99]),
        (100, True, False, [0, 60, 99]),
        (125, True, True, [0, 30, 60, 90, 120, 124]),
        (125, False, False, [0, 30, 90, 124]),
        (125, True, False, [0, 60, 120, 124]),
    ],
)
def test_placement_as_tapcell(sites, flipped, edge, cells):
    assert taps.placements(sites, 30, flipped, edge) == cells


def test_flipped_row_needs_symmetry_x(table):
    assert taps.placements(125, 30, flipped=True, mirror_x=False) == []
    assert taps.row_distance(125, 30, table["site"], table["contact"], flipped=True, mirror_x=False) == math.inf


def test_derived_distance_fits(table):
    worst = taps.worst_distance(LONGEST, table["distance"], table["site"], table["contact"])
    assert worst <= table["reach"] + 1e-9, (
        f"{table['distance']} sites leave a point {worst:.3f} um from its tap contact, "
        f"above the reach of {table['reach']:.3f} um"
    )


def test_one_site_more_fails(table):
    distance = table["distance"] + 1
    worst = taps.worst_distance(LONGEST, distance, table["site"], table["contact"])
    assert worst > table["reach"], (
        f"{distance} sites still keep every point within {worst:.3f} um of a tap contact, "
        f"under the reach of {table['reach']:.3f} um, so the derived distance is not the largest"
    )


def test_limit_edge(table):
    site, contact, distance = table["site"], table["contact"], table["distance"]
    worst = taps.worst_distance(LONGEST, distance, site, contact)
    assert taps.fits(LONGEST, distance, site, contact, worst)
    assert not taps.fits(LONGEST, distance, site, contact, worst - 0.001)


@pytest.mark.parametrize("cells", [[0, 10, 15], [0, 5, 15]])
def test_larger_gap_wins(table, cells):
    site, contact = table["site"], table["contact"]
    assert taps.farthest(cells, 16, site, contact) == pytest.approx(5 * site - contact / 2)
