import math


def placements(sites, distance, flipped=False, edge=False, mirror_x=True):
    """Left edges, in sites, of the one-site endcaps and taps that tapcell puts in a row.

    Rows at the top and bottom of the core (edge) get a tap every distance.
    Inner rows get one every two distances, starting at one distance in R0
    rows and at two in flipped (MX) rows. A tap that lands on an endcap is
    dropped. A master without SYMMETRY X is left out of flipped rows
    altogether, endcaps included.
    """
    if distance < 1:
        raise ValueError(f"tap distance {distance} is not a whole number of sites")
    if sites < 1 or (flipped and not mirror_x):
        return []

    cells = {0, sites - 1}
    pitch = distance if edge else 2 * distance
    offset = 2 * distance if flipped and not edge else distance
    cells.update(range(offset, sites, pitch))
    return sorted(cells)


def farthest(cells, sites, site, contact):
    """Largest distance in um from any point of the row to the nearest tap contact."""
    if not cells:
        return math.inf
    centres = [(cell + 0.5) * site for cell in cells]
    spans = [centres[0], sites * site - centres[-1]]
    spans += [(right - left) / 2 for left, right in zip(centres, centres[1:])]
    return max(0.0, max(spans) - contact / 2)


def row_distance(sites, distance, site, contact, flipped=False, edge=False, mirror_x=True):
    cells = placements(sites, distance, flipped, edge, mirror_x)
    return farthest(cells, sites, site, contact)


def worst_distance(longest, distance, site, contact, shortest=2, mirror_x=True):
    """Worst row_distance over every row length and every kind of row."""
    return max(
        row_distance(sites, distance, site, contact, flipped, edge, mirror_x)
        for sites in range(shortest, longest + 1)
        for flipped in (False, True)
        for edge in (False, True)
    )


def fits(longest, distance, site, contact, reach):
    return worst_distance(longest, distance, site, contact) <= reach + 1e-9
