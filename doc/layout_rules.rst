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

.. code-block:: sh

   python -m manhattan.checks.layout_rules build/gds/ota_pair.gds build/netlist/ota_pair.spice
   make check-layout    # every GDS in build/gds against its netlist in build/netlist

``make check-layout`` builds the layouts first and fails if any cell fails.
``make test`` runs it after pytest and before signoff. The script reads the
kit's layer numbers from ``PDK_ROOT``.

.. list-table:: Exit codes
   :header-rows: 1

   * - Code
     - Meaning
   * - 0
     - every rule holds or has nothing to judge
   * - 1
     - at least one rule fails, or cannot be decided
   * - 2
     - an input is missing, unreadable or garbled

Code 2 covers a missing or unreadable GDS, a GDS without exactly one top
cell, a missing kit, and a netlist that has no ``.subckt`` named after the top
cell or that holds a line the script cannot parse.

The script prints one line for each rule and item, with ``pass``, ``FAIL``
or ``n/a`` and the measured value, and then a last line. The last line is
``LAYOUT RULES PASS``, ``LAYOUT RULES FAIL`` with the failing rules, or
``LAYOUT RULES ERROR`` with the reason.

How the layout is read
----------------------

Diffusion is Activ with GatPoly cut out. It connects through Cont to Metal1
and on up through every via to TopMetal2. A MIM top plate connects to
TopMetal1 through the Vmim or TopVia1 cuts over it, and the Metal5 under it
is the bottom plate. Net names come only from labels in the top cell on the
label datatype of a metal, which is where the GDS writer puts the ports.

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
     - Every MIM unit on the edge of an array is a dummy on vdd or vss, and
       the dummies form a full ring around the active units.
     - none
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
no ring at all prints ``guard ring open or missing``. A cell with no gate
prints that the rule has nothing to judge.

row_end_dummies
^^^^^^^^^^^^^^^

A device is matched when another device of the cell has its type, finger W
and L and shares its gate net or a diffusion net. The two sides of a pair, the
two devices of a mirror and a mirror's two cascodes are matched in this
sense, whether they share one row or each has a row of its own. A row that
holds a finger of a matched device is a matched row, and both its end
fingers must be dummies. A row of unmatched devices, or of dummies only, is
printed as not matched and passes.

cap_array_edge
^^^^^^^^^^^^^^

MIM units less than 5 um apart belong to one array. The unit centres must
form rows and columns, and every place of that grid must hold a unit. A unit
is a dummy when its top and bottom plates are on one net, and that net must
carry the label of a supply port of the schematic (vdd or vss). A dummy
removed from the edge shows as a missing place.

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

- Gates must be rectangles with diffusion on two opposite sides. Any other
  gate fails as undecided.
- A ring is recognised only as a hole in an Activ polygon. A tap butted
  against the device's own Activ is not a ring.
- Two equal switches that share a terminal are matched in the sense of the
  row rule, so their rows need end dummies.
- The diff-pair rule reads the schematic only. Two equal switches that share
  a source net and have different gates are judged as a pair.
- A compensation dummy with two or more candidate switches and no partner to
  choose between them fails as undecided.
- Capacitor arrays must be full grids. A hole inside an array fails as well.

Tests
-----

``tests/test_layout_rules.py`` runs the script on every built cell and on
copies of them edited with klayout.db. Each rule has a case just past its
limit and one just inside it, and each input fault has a case that exits 2.
The planted fault ``guard_ring_segment_deleted`` makes the guard-ring
generator skip one strip of every ring, and signoff requires
``make check-layout`` to fail with ``guard ring open`` under it.
