"""Routing on vertical tracks"""

import numpy as np

from ..tech.grid import EXTENSION, X_PITCH, Y_PITCH, box


def rail(instance, pin):
    """(x0, x1, y) of a placed template's horizontal Metal2 pin."""
    (x0, y0), (x1, y1) = np.sort(np.asarray(instance.pins[pin].xy), axis=0)
    return int(x0), int(x1), int(y0 + y1) // 2


def join(design, tech, x, rails):
    """Join Metal2 rails with a Metal3 line on the track at x, and return its ends in nm.

    Each rail is (x0, x1, y). A rail that stops short of the track is
    lengthened in Metal2 so that the Via2 keeps its end cap enclosure, so
    keep other Metal2 off the rail's row between the rail and the track.
    """
    if x % X_PITCH:
        raise ValueError(f"x = {x} is not on a vertical track")
    grid = tech.routing["m3m2"]
    column = x // X_PITCH
    rows = []
    for x0, x1, y in rails:
        if y % Y_PITCH:
            raise ValueError(f"a rail at y = {y} is not on a horizontal track")
        if x - EXTENSION < x0 or x + EXTENSION > x1:
            design.append(box("Metal2", min(x0, x - EXTENSION), y - 100, max(x1, x + EXTENSION), y + 100))
        design.append(grid.via(mn=[column, y // Y_PITCH]))
        rows.append(y // Y_PITCH)

    # Draw the Metal3 line over all rows
    low, high = min(rows), max(rows)
    if low == high:
        high = low + 1
    design.append(grid.route(mn=[[column, low], [column, high]]))
    return column, low, high
