"""Schematic netlists"""

from dataclasses import dataclass, field
from pathlib import Path

TERMINALS = ("d", "g", "s", "b")
PLATES = ("plus", "minus")


@dataclass
class Device:
    """One kit MOSFET with its total width, length and finger count, in nm."""

    name: str
    model: str
    nets: dict
    w: int
    l: int
    ng: int = 1

    def line(self):
        for terminal in TERMINALS:
            if terminal not in self.nets:
                raise ValueError(f"device {self.name} has no {terminal} net")
        nets = " ".join(self.nets[t] for t in TERMINALS)
        return (f"X{self.name} {nets} {self.model} w={um(self.w)} l={um(self.l)} "
                f"ng={self.ng} m=1")


@dataclass
class Capacitor:
    """One kit MIM capacitor from its top plate (plus) to its bottom plate (minus), sizes in nm."""

    name: str
    model: str
    nets: dict
    w: int
    l: int

    def line(self):
        for plate in PLATES:
            if plate not in self.nets:
                raise ValueError(f"capacitor {self.name} has no {plate} net")
        nets = " ".join(self.nets[p] for p in PLATES)
        return f"X{self.name} {nets} {self.model} w={um(self.w)} l={um(self.l)} m=1"


@dataclass
class Instance:
    """One instance of another cell's subcircuit, its ports in that cell's order."""

    name: str
    cell: str
    ports: list
    nets: dict

    def line(self):
        missing = [port for port in self.ports if port not in self.nets]
        extra = [port for port in self.nets if port not in self.ports]
        if missing or extra:
            raise ValueError(f"instance {self.name} of {self.cell}: no net for {missing or 'none'}, "
                             f"no port for {extra or 'none'}")
        return f"X{self.name} {' '.join(self.nets[port] for port in self.ports)} {self.cell}"


@dataclass
class Circuit:
    """A subcircuit: ports in order and devices."""

    name: str
    ports: list
    devices: list = field(default_factory=list)

    def spice(self):
        """The subcircuit as SPICE text with literal sizes."""
        used = {net for device in self.devices for net in device.nets.values()}
        unused = [port for port in self.ports if port not in used]
        if unused:
            raise ValueError(f"{self.name}: ports {', '.join(unused)} reach no device")
        lines = [f"* {self.name}: schematic written by manhattan.netlist",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.spice())
        return path


def um(nm):
    """A length in nm as SPICE text in um."""
    if int(nm) != nm or nm <= 0:
        raise ValueError(f"a device size must be a positive whole number of nm, not {nm!r}")
    return f"{nm / 1000:g}u"
