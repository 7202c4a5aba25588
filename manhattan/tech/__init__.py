"""SG13G2 technology for laygo2"""

import os
from pathlib import Path

from . import grid, mos, row, tap
from .layers import KitError, read_layer_properties, read_stream_map
from .rules import RULES, rule

# Kits that this library defines, with their layer files under PDK_ROOT
KITS = {
    "ihp-sg13g2": {
        "map": "libs.tech/klayout/tech/sg13g2.map",
        "properties": "libs.tech/klayout/tech/sg13g2.lyp",
    },
}


class Tech:
    """Layers, rules, grids and templates of one kit."""

    def __init__(self, name, root, layers):
        self.name = name
        self.root = root
        self.layers = layers
        self.rules = RULES
        self.placement = grid.placement_grid()
        self.routing = grid.routing_grids()
        self.templates = {"mos": mos.template(), "row": row.template(), "tap": tap.template()}

    def layer(self, name, purpose="drawing"):
        """GDS layer and datatype of a layer and purpose."""
        try:
            return self.layers[(name, purpose)]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name}.{purpose}") from None


def load(kit="ihp-sg13g2", pdk_root=None):
    """Read a kit's layer map from PDK_ROOT and return its Tech."""
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not defined here; the library defines {', '.join(KITS)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit's layer map cannot be read")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} is not installed under {pdk_root}")

    # Metals and vias come from the stream map, the front-end layers from the layer properties
    layers = read_layer_properties(root / KITS[kit]["properties"])
    layers.update(read_stream_map(root / KITS[kit]["map"]))
    return Tech(kit, root, layers)
