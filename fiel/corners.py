"""The worst corner of a row: which corner's figure lies closest to, or furthest past, the row's limit."""
import math


def corner_margin(figure, row):
    """Margin of a figure to a row's limits, in the row's unit: positive inside, negative past a limit.

    row: a mapping with 'max' and/or 'min' (as the rows of the limits file). With both, the smaller margin.
    """
    margins = []
    if row.get("max") is not None:
        margins.append(row["max"] - figure)
    if row.get("min") is not None:
        margins.append(figure - row["min"])
    if not margins:
        raise ValueError("a row needs a 'max' or a 'min' to have a worst corner")
    return min(margins)


def worst_corner(figures_by_corner, row):
    """Return (corner, figure) of the corner with the smallest margin to the row's limits.

    figures_by_corner: mapping corner name -> figure. For a max row that is the largest figure, for a min row
    the smallest, for a two-sided row the one nearest (or furthest past) either limit. Ties go to the corner
    whose name sorts first, so the pick never depends on the order the corners are given in. A missing or
    non-finite figure raises ValueError naming the corner: a corner that could not be measured fails.
    """
    if not figures_by_corner:
        raise ValueError("no corners given")
    for corner, figure in figures_by_corner.items():
        if figure is None or not math.isfinite(figure):
            raise ValueError(f"corner {corner}: no finite figure ({figure})")
    corner = min(sorted(figures_by_corner), key=lambda name: corner_margin(figures_by_corner[name], row))
    return corner, figures_by_corner[corner]
