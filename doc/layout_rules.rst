Layout rules
============

The layout-rule script holds every cell to the matching rules of its
primitives. It reads two files, the cell's GDS and its schematic netlist, and
never the generators' records or parameters. It extracts the nets of the GDS
with KLayout and takes their names from the labels of the top cell and of
sub-cells that stand for one instance, so a fault in a generator shows up as
it would on silicon. The script does not replace DRC or LVS, which signoff
runs with the kit's decks.

Running it
----------

You check one cell by giving the script its GDS and its netlist, or every
built cell through make:

.. code-block:: sh

   python -m manhattan.checks.layout_rules build/gds/ota_pair.gds build/netlist/ota_pair.spice
   make check-layout    # every GDS in build/gds against its netlist in build/netlist

``make check-layout`` builds the layouts first and fails if any cell fails or
cannot be checked. ``make test`` runs it after pytest and before signoff.
You must set ``PDK_ROOT`` to the folder that holds the kit, because the
script reads the kit's layer numbers from there.

A netlist may instantiate other cells without holding their subcircuits, as
the CTIA's netlist does. The script then reads each missing subcircuit from
the netlist of that cell in the same folder (``ota_folded_cascode.spice`` for
the CTIA's OTA) and flattens the whole hierarchy. A subcircuit that the
netlist itself holds is never read from beside it.

.. list-table:: Exit codes
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - every rule holds or has nothing to judge
   * - 1
     - at least one rule fails, or cannot be decided
   * - 2
     - an input is missing, unreadable or garbled, or the script crashed

Code 2 covers a missing or unreadable GDS, a GDS without exactly one top
cell or with a top-cell label that holds the control character 0x01 (the
script marks sub-cell labels with it), a missing kit, and a netlist that has no ``.subckt`` named after the top
cell, that holds a line the script cannot parse, or that instantiates a cell
whose subcircuit is neither in the file nor in a netlist beside it. A fault in
a netlist beside it counts as well. It also covers any
unexpected exception inside the script. In that case the script prints the
traceback on stderr and ends with ``LAYOUT RULES ERROR`` and the exception.

The script prints one line for each rule and item, with ``pass``, ``FAIL``
or ``n/a`` and the measured value, and then a last line. The last line is
``LAYOUT RULES PASS``, ``LAYOUT RULES FAIL`` with the failing rules, or
``LAYOUT RULES ERROR`` with the reason. When a cell fails, you find the item
and its measured value on the ``FAIL`` lines above the last line.

A rule prints ``n/a`` only when the schematic gives it nothing to judge.
guard_ring and row_end_dummies fail when the schematic has MOS devices and
the layout has no gate. cap_array_edge, capacitors and centroids fail when
the schematic has cap_cmim devices and the layout has no MIM. An empty top
cell therefore fails against its real netlist. compensation_dummies and the
diff-pair part of centroids start from the schematic's devices and fail when
one of them is not found in the layout.

How the layout is read
----------------------

Diffusion is Activ with GatPoly cut out. It connects through Cont to Metal1
and on up through every via to TopMetal2. A MIM top plate connects to
TopMetal1 through the Vmim or TopVia1 cuts over it, and the Metal5 under it
is the bottom plate. Net names come from labels on the label datatype of a
metal, which is where the GDS writer puts the ports. A net that carries two
labels of the top cell is named by both, joined by a comma (``b1,t1``), and
matches no net of the schematic.

A sub-cell's own labels name nets as well when the sub-cell is placed exactly
once (an array counts once for each element) and the schematic instantiates
a subcircuit of the same name exactly once. A label that is a port of the
subcircuit names the net that the instance connects the port to, and any
other label names the instance's inner net (``x1`` in the CTIA's
``ota_folded_cascode`` names ``XOTA/x1``). The labels of any other sub-cell
name nothing. Templates are named after their sizes (``row_nmos_w500_l130_...``,
``via_via2``) and rings after their block (``ota_pair_ring``), so only a
placed cell of the library can match a subcircuit. When a sub-cell's label
gives a net another name than a label of the top cell or of another sub-cell,
every rule that reads one of those names fails as undecided and prints where
each name comes from.

A gate is GatPoly over Activ. Its type is nmos outside NWell and pSD, and
pmos inside both. Its W is the length of its two sides that touch diffusion
and its L the distance between them. A dummy finger is a gate whose two
diffusion sides are on one net. A row is an Activ island with gates.
Fingers belong to one device when they have the same type, gate net and
pair of diffusion nets.

A schematic device is found in the layout by its type, its gate net and its
drain and source nets. Those nets must be labelled in the layout, and a
rule that needs an unlabelled net fails with the reason.

The rules
---------

.. list-table::
   :header-rows: 1

   * - Rule
     - What it holds
     - Limit
   * - guard_ring
     - Every gate lies inside a closed Activ ring. The ring carries pSD and
       no NWell around nmos, NWell and no pSD around pmos. No stretch of the
       ring is without contacts for longer than the limit, and Metal1 covers
       the ring all the way round.
     - 1.00 um without contacts
   * - row_end_dummies
     - Both end fingers of every matched row are dummies.
     - none
   * - cap_array_edge
     - Every MIM unit on the edge of an array is a dummy on vdd or vss, the
       dummies form a full ring around the active units, and no unit inside
       the ring is a dummy.
     - none
   * - capacitors
     - Every capacitor of the schematic is drawn as active MIM units with
       its number of units and its area, and every active unit belongs to a
       capacitor of the schematic.
     - exact, in units and nm²
   * - compensation_dummies
     - Each charge-compensation dummy has half the W of its switch,
       measured in the layout.
     - 2 % of half the switch's W
   * - centroids
     - The gate centroids of the two devices of a diff pair coincide, and so
       do the centroids of the capacitors of an array.
     - 5 nm

guard_ring
^^^^^^^^^^

Each gate is assigned to the innermost hole of an Activ polygon that holds
it. The script then judges a band one contacted strip wide (0.30 um) around
that hole. The band must be Activ all round and carry the implant of the
ring's type. The contacts are projected onto the band's centre line, and the
longest stretch between them is measured along it. Metal1 must cover the
centre line everywhere. A ring that is open prints ``guard ring open`` and
the layer where it is open (Activ, its implant, Cont or Metal1). A gate with
no ring at all prints ``guard ring open or missing``.

row_end_dummies
^^^^^^^^^^^^^^^

A device is matched when another device of the cell has its type and L and
shares its gate net or a diffusion net. W does not count, because a ratioed
mirror needs its end dummies as much as an equal one. The two sides of a
pair, the two devices of a mirror and a mirror's two cascodes are matched in
this sense, whether they share one row or each has a row of its own. A row
that holds a finger of a matched device is a matched row, and both its end
fingers must be dummies. A row of unmatched devices, or of dummies only, is
printed as not matched and passes.

A device of a transmission gate is a switch and is never matched. The script
takes a device for one when a device of the other type has fingers on the
same two diffusion nets, as the nmos and pmos of a cmos_switch have. A finger
of the other type that shares only one of the two nets is no partner. A switch
is not a partner for other devices either, so switches that share a control
net (sw1 and sw4 of the CTIA share pos_int) need no end dummies. You can then
draw a switch's main fingers and its half-W compensation dummy in one
diffusion (columns b a b b), and the row passes with the note ``in a
transmission gate``.

cap_array_edge
^^^^^^^^^^^^^^

MIM units belong to one array when they lie at most 5 um apart or stand on
one Metal5 polygon. The dummies of a ring stand on their Metal5 ring, which
holds the array together where its end rows lie further out (the vss shield
of cap_array_ctia sets them 5.22 um from the active units). The unit centres must
form rows and columns, and every place of that grid must hold a unit. A unit
is a dummy when its top and bottom plates are on one net. Every unit on the
edge must be a dummy, and its net must carry the label of a supply port of
the schematic (vdd or vss). A dummy removed from the edge shows as a missing
place. A dummy inside the ring fails as well, because an active unit with
its plates shorted together looks like a dummy.

capacitors
^^^^^^^^^^

The capacitors of the schematic are its cap_cmim devices whose plus and
minus nets differ. Devices on the same two nets add up. Each device counts
``m`` units and ``w`` times ``l`` times ``m`` of area. In the layout, the
active units of the whole cell are grouped by the labels of their top and
bottom plates. Each capacitor must appear as a group with its plus net on
the top plate and its minus net on the bottom plate, with the same number of
units and exactly the same total MIM area. When the script finds the units
only with their plates the other way round, the message says so. A group
that is not a capacitor of the schematic fails, and so does a unit with no
Metal5 under it.

compensation_dummies
^^^^^^^^^^^^^^^^^^^^

A compensation dummy is a schematic MOS with source and drain on one net and
its gate on a signal. A dummy whose gate sits on a supply, its body or its
own net is an end dummy and is not judged here. Its switch is the other
device of the same model and L with a terminal on the dummy's net. When
several qualify, the script takes the one whose transmission-gate partner
shares the dummy's gate, because that partner's gate carries the complement
of the switch's control. The dummy's W and the switch's W are the sums of
their finger widths in the layout.

A switch of one type alone has no partner, and nothing else in the netlist
ties the dummy's gate to the complement of one switch's control. A dummy
whose net touches two or more such switches of its model and L therefore
fails as undecided. The script does not take the owner from the subcircuit
that holds the dummy, because a flat netlist has none, nor from the layout,
because that would only confirm what was drawn.

centroids
^^^^^^^^^

A diff pair is two schematic devices with source and drain apart, of equal
model, W, L and finger count, that share their source net and have different
gates. A device with a transmission-gate partner (a device of the other type
whose drain and source are the same two nets) is a switch and is never a side
of a pair. Two equal commutator switches on a common net, such as sw3 and sw4
of the CTIA on out, are therefore not judged. Two equal NMOS-only pass
switches with a common source still are. The centroids of a pair are the
area-weighted centres of its gates. In a capacitor array the active units are
grouped into capacitors by the labels of their plates, and the largest
distance between any two capacitors' centroids is judged.

Limits of the script
--------------------

Keep the following in mind when you draw a cell or read a result:

- Your gates must be rectangles with diffusion on two opposite sides. Any
  other gate fails as undecided.
- The script recognises a ring only as a hole in an Activ polygon. If you
  butt a tap against the device's own Activ, it is not a ring.
- A pass switch of one type, with no transmission-gate partner, counts as an
  ordinary device. Two such switches of one type and L that share a terminal
  are matched in the sense of the row rule and their rows need end dummies.
  Two equal ones that share a source net and have different gates are judged
  as a diff pair.
- A compensation dummy with two or more candidate switches and no partner to
  choose between them fails as undecided.
- A diff pair inside an instance (the OTA's input pair in the CTIA) is found
  by its inner nets, such as ``XOTA/tail``. These are named only by labels
  inside a sub-cell that stands for that one instance, or by labels of those
  names in the parent's top cell. Otherwise the pair fails as undecided in
  the parent, and the cell's own GDS judges it as usual.
- Your capacitor arrays must be full grids. A hole inside an array fails as
  well.
- Two arrays whose Metal5 touches are judged as one array and fail.
- The centroid rule judges each array on its own. An array that holds only
  one capacitor has nothing to judge there. If a capacitor is missing from
  it, the capacitors rule reports that.
- The labels must spell the schematic's net names exactly, including case,
  wherever a rule compares a layout net with a schematic net.

Tests
-----

``tests/test_layout_rules.py`` runs the script on every built cell and on
copies of them edited with klayout.db. Each rule with a limit has a case just
past it and one just inside it. Each input fault, and a crash planted in the
script, has a case that exits 2. The switch cases start from a copy of the
CTIA's netlist joined with the netlists of the four cells that it instantiates,
which a test holds equal to a fresh build, and from rows of the CTIA's
switches drawn with klayout.db. The sub-cell cases place a drawn pair, a
drawn array or a built switch once, twice or as an array in a new top cell,
with labels that agree or clash in either order. The GDS writer labels every
cell with its own pins, so the built CTIA decides its OTA's pair on the labels
of its placed OTA. A test removes the sub-cells' labels from a copy of it and
holds the pair to an undecided failure and every other line to the built
CTIA's. The grouping cases set an end row of dummies 5 um and 5.001 um from
the units beside it, each dummy on its own Metal5 or all on one Metal5 ring
that a 1 nm slit cuts or not. A slit beside each end row of a built array
splits cap_array_ctia and leaves cap_array_small whole. The planted fault ``guard_ring_segment_deleted`` makes the guard-ring
generator skip one strip of every ring, and signoff requires
``make check-layout`` to fail with ``guard ring open`` under it.

Antenna check
-------------

signoff does not check antennas, so ``make check-layout`` also runs the
antenna rule deck of the IHP SG13G2 PDK in KLayout's batch mode on each cell
in ``ANTENNA_CELLS``, which lists the CTIA. You can run it on any GDS with one
top cell:

.. code-block:: none

   python -m manhattan.checks.antenna build/gds/ctia.gds --out build/antenna

For every gate the deck compares the area of Cont, of each metal from Metal1
to TopMetal2 and of each via on the gate's net with the gate area. A net
counts as protected when more than 0.16 um² of diffusion is connected to it.
The deck takes its limits from the PDK's rule values, for example a
metal-to-gate area ratio of 200 for a net without a diode. The script runs the
deck on the flattened top cell, lists each violation with the rule name (such
as Ant.b_Metal2) and the gate's box in um, and ends with ``ANTENNA PASS``,
``ANTENNA FAIL`` (exit 1) or ``ANTENNA ERROR`` (exit 2). A gate over a limit
at one metal is listed again at each metal above it. A missing tool, GDS,
deck or report section, a report that does not parse and a crash or time-out
all give exit 2, never a pass. The report is written to
``build/antenna/CELL.lyrdb``, and you can view it with
``klayout build/gds/ctia.gds -m build/antenna/ctia.lyrdb``. Note that the
PDK's deck does not follow a net through a MIM top plate.

The CTIA passes with 0 violations on 101 gates. On an earlier drawing of its
switch strip, before the Metal4 lines were ordered, a run of the deck with
both metal limits set to 0 in a copy of its values file gave a highest
metal-to-gate ratio of 17.4. ``tests/test_antenna.py`` draws an sg13_lv_nmos gate
of 1 um by 0.13 um with a Metal2 run joined to it through Via1: a run of
132.0 um (ratio 204) fails with 6 violations, one of 126.8 um (ratio 196)
passes, and the long run passes with an n+ diode of 0.164 um² and fails with
one of 0.156 um². Missing and garbled GDS and reports give exit 2.
