"""Kit layer map"""

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class KitError(Exception):
    """The kit is unknown, missing or unreadable."""


# Front-end layers that the kit's stream map leaves out
FRONT_END = ("Activ", "GatPoly", "NWell", "pSD", "nSD", "Cont", "MIM", "Vmim",
             "ThickGateOx", "Substrate", "PWell")

# Purposes named the way laygo2 layer pairs name them
MAP_PURPOSES = {"NET": "drawing", "VIA": "drawing", "PIN": "pin"}


def read_stream_map(path):
    """Return {(layer, purpose): (gds layer, datatype)} from the kit's .map file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer map {path} is missing")

    layers = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise KitError(f"{path}:{number}: unparsed line {text!r}")
        name, kinds, gds_layer, datatype = fields
        pair = (int(gds_layer), int(datatype))

        # Label layers are written as NAME Metal1/PIN
        if name == "NAME" and kinds.endswith("/PIN"):
            layers[(kinds[:-4], "label")] = pair
            continue

        # Take the first kind that the library uses
        first = kinds.split(",")[0]
        if first == "PIN" and "NET" not in kinds:
            layers.setdefault((name, "pin"), pair)
        elif first in MAP_PURPOSES:
            layers.setdefault((name, MAP_PURPOSES[first]), pair)

    if ("Metal1", "drawing") not in layers:
        raise KitError(f"{path}: no Metal1 layer, not a stream map of this kit")
    return layers


def read_layer_properties(path, names=FRONT_END):
    """Return {(layer, purpose): pair} for the named layers of the kit's .lyp file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer properties {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: {error}") from error

    layers = {}
    for properties in root.iter("properties"):
        name = properties.findtext("name") or ""
        source = properties.findtext("source") or ""
        match = re.fullmatch(r"(\w+)\.(\w+)", name)
        pair = re.match(r"(\d+)/(\d+)", source)
        if not (match and pair) or match.group(1) not in names:
            continue
        layers[(match.group(1), match.group(2))] = (int(pair.group(1)), int(pair.group(2)))

    missing = [name for name in names if (name, "drawing") not in layers]
    if missing:
        raise KitError(f"{path}: no drawing layer for {', '.join(missing)}")
    return layers
