"""Size sweep of the matched primitives"""

# Run as: make sweep, which writes build/sweep and runs signoff drc and lvs on it, outside CI

import itertools
import sys

from manhattan import tech
from manhattan.export import write_gds
from manhattan.netlist import circuits
from manhattan.primitives.cascode_mirror import cascode_mirror
from manhattan.primitives.diff_pair import diff_pair

out = sys.argv[1] if len(sys.argv) > 1 else "build/sweep"
kit = tech.load()
names = []
print(f"writing the sweep's layouts and schematics into {out}", file=sys.stderr)

# Pairs over type, finger width, length and finger count
for kind, w, l, nf in itertools.product(("nmos", "pmos"), (300, 1000, 2000), (130, 500, 4000), (2, 4)):
    name = f"pair_{kind}_w{w}_l{l}_nf{nf}"
    params = {"type": kind, "w": w, "l": l, "nf": nf}
    design, library = diff_pair(kit, params, name)
    write_gds(design, f"{out}/gds/{name}.gds", kit, library)
    circuits.diff_pair(name, params).write(f"{out}/netlist/{name}.spice")
    names.append(name)

# Mirrors over type, option, and mirror and cascode sizes
for kind, wide, (mw, ml, mnf), (cw, cl, cnf) in itertools.product(
        ("nmos", "pmos"), (True, False), ((300, 130, 1), (570, 4000, 1), (1000, 1000, 3)),
        ((300, 130, 1), (660, 2000, 2))):
    name = f"mirror_{kind}_{'wide' if wide else 'diode'}_m{mw}_{ml}_{mnf}_c{cw}_{cl}_{cnf}"
    params = {"type": kind, "wide_swing": wide, "mirror": {"w": mw, "l": ml, "nf": mnf},
              "cascode": {"w": cw, "l": cl, "nf": cnf}}
    design, library = cascode_mirror(kit, params, name)
    write_gds(design, f"{out}/gds/{name}.gds", kit, library)
    circuits.cascode_mirror(name, params).write(f"{out}/netlist/{name}.spice")
    names.append(name)

with open(f"{out}/sweep.toml", "w") as file:
    file.write('include = "signoff/ctia.limits.toml"\n[library]\n')
    file.write("cells = [" + ", ".join(f'"{n}"' for n in names) + "]\n")
    file.write(f'layout = "{out}/gds/{{cell}}.gds"\nschematic = "{out}/netlist/{{cell}}.spice"\n')
print(len(names), "variants", file=sys.stderr)
