"""Placement and routing grids"""

import math

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid
from laygo2.object.grid import PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .rules import rule

# Pitches in nm: vertical tracks (Metal1, Metal3) and horizontal tracks (Metal2, Metal4)
X_PITCH = 480
Y_PITCH = 420

# Sizes are drawn on a 10 nm grid
SIZE_GRID = 10

# Routing wire widths
WIDTH = {"Metal1": 210, "Metal2": 200, "Metal3": 200, "Metal4": 200}

# Half a via plus its end cap enclosure
EXTENSION = rule("V1.a") // 2 + rule("V1.c1")

# Cut layer between a metal and the one above it
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}


def snap(value, pitch=SIZE_GRID):
    """Round a length in nm to the nearest multiple of pitch."""
    return int(round(value / pitch)) * pitch


def snap_up(value, pitch):
    """Round a length in nm up to a multiple of pitch."""
    return int(math.ceil(value / pitch - 1e-9)) * pitch


def box(layer, x0, y0, x1, y1, purpose="drawing", netname=None):
    """A laygo2 rectangle from two corners, in nm."""
    return Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                layer=[layer, purpose], netname=netname)


def via_template(cut):
    """A via of one cut, centred on its origin."""
    half = rule("V1.a") // 2

    def bbox(params):
        return np.array([[-half, -half], [half, half]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        elements = {"cut": box(cut, -half, -half, half, half)}
        return VirtualInstance(name=name, libname="manhattan", cellname=f"via_{cut.lower()}",
                               xy=np.array([0, 0]), native_elements=elements,
                               shape=shape, pitch=pitch, unit_size=np.array([0, 0]),
                               pins={}, transform=transform, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                               name=f"via_{cut.lower()}")


def placement_grid():
    """The grid that every template's origin and size lie on."""
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="x", scope=[0, X_PITCH], elements=[0]),
                         hgrid=OneDimGrid(name="y", scope=[0, Y_PITCH], elements=[0]))


def routing_grid(vertical, horizontal):
    """A laygo2 grid of vertical and horizontal tracks with the via between them."""
    lower, upper = sorted((vertical, horizontal), key=lambda name: name[-1])
    via = via_template(CUTS[(lower, upper)])
    return RoutingGrid(
        name=f"route_{vertical}_{horizontal}".lower(),
        vgrid=OneDimGrid(name="x", scope=[0, X_PITCH], elements=[0]),
        hgrid=OneDimGrid(name="y", scope=[0, Y_PITCH], elements=[0]),
        vwidth=CircularMapping([WIDTH[vertical]]),
        hwidth=CircularMapping([WIDTH[horizontal]]),
        vextension=CircularMapping([EXTENSION]),
        hextension=CircularMapping([EXTENSION]),
        vextension0=CircularMapping([EXTENSION]),
        hextension0=CircularMapping([EXTENSION]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]]), dtype=object),
        primary_grid="vertical",
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
    )


def routing_grids():
    """Metal1 and Metal3 run vertically, Metal2 and Metal4 horizontally."""
    return {
        "m1m2": routing_grid("Metal1", "Metal2"),
        "m3m2": routing_grid("Metal3", "Metal2"),
        "m3m4": routing_grid("Metal3", "Metal4"),
    }
