Layout rules
============

The layout-rule script holds every cell to the matching rules of its
primitives. It reads two files, the cell's GDS and its schematic netlist, and
never the generators' records or parameters. It extracts the nets of the GDS
with KLayout and takes their names from the labels of the top cell, so a
fault in a generator shows up as it would on silicon. The script does not
replace DRC or LVS, which signoff runs with the kit's decks.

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
cell, a missing kit, and a netlist that has no ``.subckt`` named after the top
cell or that holds a line the script cannot parse. It also covers any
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
is the bottom plate. Net names come only from labels in the top cell on the
label datatype of a metal, which is where the GDS writer puts the ports. A
net that carries two labels is named by both, joined by a comma (``b1,t1``),
and matches no net of the schematic.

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

cap_array_edge
^^^^^^^^^^^^^^

MIM units at most 5 um apart belong to one array. The unit centres must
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
shares the dummy's gate. The dummy's W and the switch's W are the sums of
their finger widths in the layout.

centroids
^^^^^^^^^

A diff pair is two schematic devices with source and drain apart, of equal
model, W, L and finger count, that share their source net and have different
gates. Their centroids are the area-weighted centres of their gates. In a
capacitor array the active units are grouped into capacitors by the labels
of their plates, and the largest distance between any two capacitors'
centroids is judged.

Limits of the script
--------------------

Keep the following in mind when you draw a cell or read a result:

- Your gates must be rectangles with diffusion on two opposite sides. Any
  other gate fails as undecided.
- The script recognises a ring only as a hole in an Activ polygon. If you
  butt a tap against the device's own Activ, it is not a ring.
- Two switches of one type and L that share a terminal are matched in the
  sense of the row rule, and their rows need end dummies.
- The diff-pair rule reads the schematic only. If your schematic has two
  equal switches that share a source net and have different gates, they are
  judged as a pair.
- A compensation dummy with two or more candidate switches and no partner to
  choose between them fails as undecided.
- Your capacitor arrays must be full grids. A hole inside an array fails as
  well.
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
script, has a case that exits 2. The planted fault
``guard_ring_segment_deleted`` makes the guard-ring generator skip one strip
of every ring, and signoff requires ``make check-layout`` to fail with
``guard ring open`` under it.
