"""Reading and interpolating gm/ID tables"""

import bisect
from pathlib import Path

import numpy as np

from .tables import COLUMNS, FLICKER_COLUMNS, QUANTITIES, TableError

# Interpolate currents on a log scale, because they span decades
LOG = ("id_w",)


def read_header(path):
    """The key and value pairs of a table's second comment line, with its corner and temperature."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#") or not lines[1].startswith("#"):
        raise TableError(f"{path} has no table header")
    words = lines[1].lstrip("# ").split()
    if len(words) % 2:
        raise TableError(f"{path} has a garbled header line")
    meta = dict(zip(words[::2], words[1::2]))
    if "corner" not in meta or "temp" not in meta:
        raise TableError(f"{path} names no corner or no temperature in its header")
    try:
        meta["temp"] = float(meta["temp"])
    except ValueError:
        raise TableError(f"{path} has a temperature that is not a number") from None
    return meta, lines[2].split(), lines[3:]


def read_numbers(path, columns):
    """The header values and the rows of numbers of a table with the given columns."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"the table {path} is missing; run make tables")
    meta, names, body = read_header(path)
    if tuple(names) != tuple(columns):
        raise TableError(f"{path} has columns {' '.join(names)}, not {' '.join(columns)}")
    try:
        data = np.array([line.split() for line in body if line.strip()], dtype=float)
    except ValueError:
        raise TableError(f"{path} has a line that is not {len(columns)} numbers") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise TableError(f"{path} has a line that is not {len(columns)} finite numbers")
    return meta, data


class MosTable:
    """One device type at one corner, on a grid of L, VSB, VDS and VGS."""

    def __init__(self, path):
        self.path = path = Path(path)
        self.meta, data = read_numbers(path, COLUMNS)

        # Rebuild the grid and demand every point of it
        self.l, self.vsb, self.vds, self.vgs = (np.unique(data[:, k]) for k in range(4))
        shape = (len(self.l), len(self.vsb), len(self.vds), len(self.vgs))
        if len(data) != np.prod(shape):
            raise TableError(f"{path} holds {len(data)} rows, not the {np.prod(shape)} of a full grid")
        order = np.lexsort((data[:, 3], data[:, 2], data[:, 1], data[:, 0]))
        data = data[order]
        for k, axis in enumerate((self.l, self.vsb, self.vds, self.vgs)):
            expected = np.broadcast_to(axis.reshape([-1 if i == k else 1 for i in range(4)]), shape)
            if not np.array_equal(data[:, k].reshape(shape), expected):
                raise TableError(f"{path} does not hold a full grid")
        self.data = {q: data[:, 4 + i].reshape(shape) for i, q in enumerate(QUANTITIES)}
        if np.any(self.data["id_w"] <= 0):
            raise TableError(f"{path} has a current that is not positive")
        if np.any(np.diff(self.data["id_w"], axis=3) <= 0):
            raise TableError(f"{path} has a current that does not rise with VGS")
        self.grid = {q: np.log(v) if q in LOG else v for q, v in self.data.items()}
        self.axes = [axis.tolist() for axis in (self.l, self.vsb, self.vds, self.vgs)]
        self.temp, self.corner = self.meta["temp"], self.meta["corner"]

    def length_index(self, l_um):
        for k, value in enumerate(self.axes[0]):
            if abs(value - l_um) < 1e-6:
                return k
        raise TableError(f"L = {l_um} um is not on the grid of {self.path}")

    def curve(self, quantity, l_um, vds, vsb=0.0):
        """A quantity over the whole VGS grid at one length, interpolated in VSB and VDS."""
        values = self.grid[quantity][self.length_index(l_um)]
        result = 0.0
        for (i, wi) in self.weights(self.axes[1], vsb, "VSB"):
            for (j, wj) in self.weights(self.axes[2], vds, "VDS"):
                result = result + wi * wj * values[i, j]
        return result

    def weights(self, axis, x, name):
        """Two grid indices and their linear weights around x."""
        if not axis[0] - 1e-9 <= x <= axis[-1] + 1e-9:
            raise TableError(f"{name} = {x:.4f} V is outside {axis[0]} to {axis[-1]} V in {self.path}")
        i = min(max(bisect.bisect_left(axis, x) - 1, 0), len(axis) - 2)
        t = (x - axis[i]) / (axis[i + 1] - axis[i])
        return ((i, 1 - t), (i + 1, t))

    def __call__(self, quantity, l_um, vgs, vds, vsb=0.0):
        """A quantity at one length, interpolated in VSB, VDS and VGS."""
        curve = self.curve(quantity, l_um, vds, vsb)
        result = sum(w * curve[k] for k, w in self.weights(self.axes[3], vgs, "VGS"))
        return float(np.exp(result)) if quantity in LOG else float(result)

    def vgs_for(self, quantity, target, l_um, vds, vsb=0.0):
        """The VGS at which a monotonic quantity reaches a target."""
        curve = self.curve(quantity, l_um, vds, vsb)
        if quantity in LOG:
            target = np.log(target)

        # Invert on the monotonic part that holds the target
        if quantity == "gm_id":
            start = int(np.argmax(curve))
            part, axis = curve[start:][::-1], self.vgs[start:][::-1]
        else:
            part, axis = curve, self.vgs
        if not part[0] <= target <= part[-1]:
            shown = float(np.exp(target)) if quantity in LOG else target
            raise TableError(f"{quantity} = {shown:.4g} is not reached on the VGS grid "
                             f"at L = {l_um} um in {self.path}")
        return float(np.interp(target, part, axis))


class FlickerTable:
    """Gate-referred flicker density at 1 Hz times W·L, over length and VGS."""

    def __init__(self, path):
        self.path = path = Path(path)
        self.meta, data = read_numbers(path, FLICKER_COLUMNS)
        self.corner = self.meta["corner"]
        if np.any(data[:, 2] <= 0):
            raise TableError(f"{path} has a density that is not positive")

        # Demand a full grid of lengths and VGS
        self.l, self.vgs = np.unique(data[:, 0]), np.unique(data[:, 1])
        if len(data) != len(self.l) * len(self.vgs):
            raise TableError(f"{path} does not hold a full grid of lengths and VGS")
        data = data[np.lexsort((data[:, 1], data[:, 0]))]
        if not np.array_equal(data[:, 1].reshape(len(self.l), -1), np.tile(self.vgs, (len(self.l), 1))):
            raise TableError(f"{path} does not hold a full grid of lengths and VGS")
        self.log = np.log(data[:, 2].reshape(len(self.l), len(self.vgs)))

    def __call__(self, l_um, vgs):
        """The density at one length, interpolated on a log scale in VGS."""
        found = np.flatnonzero(np.abs(self.l - l_um) < 1e-6)
        if not len(found):
            raise TableError(f"L = {l_um} um is not on the grid of {self.path}")
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise TableError(f"VGS = {vgs:.4f} V is outside {self.vgs[0]} to {self.vgs[-1]} V "
                             f"in {self.path}")
        return float(np.exp(np.interp(vgs, self.vgs, self.log[found[0]])))


def read_cmim(path, corner=None):
    """Area and edge capacitance of cap_cmim, in F/um^2 and F/um."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"the table {path} is missing; run make tables")
    meta, names, body = read_header(path)
    if corner is not None and meta["corner"] != corner:
        raise TableError(f"{path} holds corner {meta['corner']}, not {corner}")
    rows = [line.split() for line in body if line.strip()]
    if names != ["area_per_um2", "edge_per_um"] or len(rows) != 1 or len(rows[0]) != 2:
        raise TableError(f"{path} is not one row of area_per_um2 and edge_per_um")
    try:
        area, edge = (float(x) for x in rows[0])
    except ValueError:
        raise TableError(f"{path} has a value that is not a number") from None
    if not (area > 0 and edge >= 0):
        raise TableError(f"{path} has a capacitance that is not positive")
    return area, edge
