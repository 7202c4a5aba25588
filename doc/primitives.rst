Primitives
==========

Every primitive is drawn from laygo2 templates on the library's technology
grid and written to GDS with klayout.db. Its schematic netlist comes from a
separate circuit description with the same sizes, so LVS compares two
independent views.

Technology grid
---------------

Vertical tracks (Metal1 and Metal3) lie 0.48 um apart and horizontal tracks
(Metal2 and Metal4) 0.42 um apart. Template outlines are multiples of these
pitches, so a template placed on the grid has its pins on tracks. The rule
values come from the SG13G2 Layout Rules and are kept in
``manhattan/tech/rules.py`` under their rule names.

.. list-table:: MOS template parameters
   :header-rows: 1

   * - Parameter
     - Meaning
   * - type
     - ``nmos`` (sg13_lv_nmos) or ``pmos`` (sg13_lv_pmos)
   * - w
     - finger width in nm, at least 300 nm so that a contact fits
   * - l
     - gate length in nm, at least 130 nm, on the 10 nm grid
   * - nf
     - number of fingers
   * - dummies
     - dummy fingers at each row end, shorted to the column beside them
   * - sd_short
     - every diffusion column on the S rail, for a compensation dummy

The source and drain columns are one finger pitch apart. The pitch is
l + 2 Cnt.f + Cnt.a rounded up to 20 nm, and at least 0.96 um, so that a
diode's gate via and drain via on one rail keep V1.b. A 3 um finger thus
takes 3.38 um and a 6 um finger 6.40 um. The outer columns lie one vertical
track (0.48 um) in from the outline, whatever the pitch, and the outline is
rounded up to the placement grid. Activ starts on the lowest horizontal
track. ``S``, ``D`` and ``G`` are Metal2 rails on horizontal tracks. Each
gate has a contacted poly pad above the active area.

Up to a length of 0.58 um the pitch is 0.96 um as before, so the
switches and the ringed test devices keep their widths. Longer devices
shrink. Until this change the pitch was rounded up to 0.96 um steps and the
outer columns lay half a pitch in, which put every column on a track but
left up to 3.4 um of empty diffusion margin at each end of a 6 um row.

``python -m manhattan.tech.pcell_area`` draws one sg13_lv_pmos of the
folding source's size (7 fingers of 1.8 um by 3 um) with the MOS template
and with the kit's SG13_dev PCell, both with klayout.db, and compares the
bounding boxes of their drawn shapes, NWell included. The template's box
was 1.32 times the PCell's with the old pitch (27.80 x 2.82 um against
24.58 x 2.42 um) and is 1.06 times with the new one (24.58 x 2.56 um).
The placement outlines, which set how closely rows stack, went from
30.72 x 3.36 um to 24.96 x 2.94 um. Both ratios were printed by the
command at commits 0ac592e and 428453b.

guard_ring
----------

``guard_ring(tech, inner, around, net)`` draws a closed, contacted tap ring
half a track outside the box ``inner``. Around NMOS devices it is a substrate
(p+) ring, and around PMOS devices an n-well (n+) ring whose n-well covers
the whole inside. The ring is strapped in Metal1 and carries the body net.
Its centre lines lie 0.24 um to the sides of the box and 0.21 um above and
below it, so a row's Activ stays at least 0.42 um from the ring's Activ and
its gate ends at least 0.30 um. The ring lay one track outside until the
OTA's layout, and the half track saved the OTA 1.26 um of height.

.. figure:: pictures/nmos_ringed.png
   :width: 50%

   nmos_ringed: an sg13_lv_nmos with two fingers and a shorted dummy at each
   end, in its substrate ring.

cmos_switch
-----------

``cmos_switch(tech, params, name)`` draws a transmission gate from ``a`` to
``b`` with its compensation dummies on ``b``. Each dummy has half the W of its
switch device, the same L, source and drain on ``b`` and the complementary
gate. When the switch opens, the dummies take up the channel charge that the
switch injects into ``b``. The PMOS length is a parameter, because the
capacitor selection switches need a PMOS about 1 um long to hold the leakage
of a floating plate above VDD low.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Description
   * - a
     - driven side
   * - b
     - side that floats when the switch is open
   * - en
     - NMOS gate, high to close
   * - en_b
     - PMOS gate, low to close
   * - vdd, vss
     - n-well ring and substrate ring

The NMOS pair sits in a substrate ring and the PMOS pair above it in an
n-well ring. The four signal nets run on their own Metal3 tracks. The CTIA
draws its six switches differently, in one strip with shared rings, each
switch device and its dummy in one diffusion (see the CTIA chapter).

.. figure:: pictures/cmos_switch_sel.png
   :width: 60%

   cmos_switch_sel: NMOS 2 x 0.5 um / 0.13 um and PMOS 2 x 0.5 um / 1 um,
   each with its half-size dummy above it.

Matched rows
------------

Matched devices share one row of fingers, drawn by the ``row`` template.
You give it the finger pattern as a string of device letters (``ABBA``), the
drain, gate and source net of each letter, the body net, and the number of
dummy fingers at each row end. The template walks the pattern and puts each
diffusion column on the net that the fingers beside it share, so two devices
can only stand side by side where they have a net in common. A pattern that
needs a diffusion break fails with an error.

Every net of the row has its own Metal2 rail. The diffusion nets take the
lowest tracks, over the active area, and the gate nets the tracks above them,
up to the gate pads' track and past it where the row has more nets than
tracks. Gates run down in Metal1 to a rail under their pad. A gate on a
diffusion net (a diode) is taken down to that net's rail. The dummy fingers have both diffusion sides on the
end column's net and their gates on the body net. They are off, so they
load the end column's net with only their overlap and junction capacitance.
When you place two rows side by side, you can pass the same ``low`` and
``high`` rail lists to both, so that each net lies on the same track in both
rows and their rails can be joined.

.. list-table:: Row template parameters
   :header-rows: 1

   * - Parameter
     - Meaning
   * - type, w, l
     - device type, finger width and gate length in nm
   * - pattern
     - one letter a finger, for example ``ABBA``
   * - devices
     - the ``d``, ``g`` and ``s`` net of each letter
   * - body
     - body net, which the dummy gates tie to
   * - dummies
     - dummy fingers at each row end (default 1)
   * - low, high
     - optional rail order of the diffusion nets and of the gate nets
   * - shorted
     - letters of devices with drain and source on one net, such as a
       switch's compensation dummy (default none)

A device with drain and source on one net is refused unless ``shorted``
names it, so that no row shorts a device by a wrong net name.

diff_pair
---------

``diff_pair(tech, params, name)`` draws an NMOS or PMOS pair with the
fingers in ABBA order (ABBAABBA for four fingers a side), one dummy finger at
each row end and its own guard ring. The ABBA order puts the centroids of A
and B at the same point, and the A and B fingers share the common source
column between them. With ``rows = 2`` the pair takes two rows of ``nf``
fingers each, ABBA... over BAAB..., so each row holds half of each side and
the centroids coincide in both directions. Metal3 lines join the two rows'
rails. The parameters are ``type``, ``w`` (per finger), ``l``, ``nf``
(fingers a side, even) and ``rows`` (1 or 2, default 1).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Description
   * - d1, d2
     - drains of A and B
   * - g1, g2
     - gates of A and B
   * - s
     - common source
   * - vss or vdd
     - substrate ring (NMOS) or n-well ring (PMOS), and the dummy gates

``ota_pair`` is the input pair of the OTA at the committed sizes (8 x 1.87 um
/ 2 um a side), drawn in two rows as in the OTA. Each row holds 8 fingers
with a dummy at each end, and the cell is 25.80 x 6.66 um with its ring.
``diff_pair_pmos`` (4 x 1 um / 0.5 um a side) stays in one row.

.. figure:: pictures/ota_pair.png
   :width: 60%

   ota_pair: the OTA's input pair in ABBAABBA over BAABBAAB rows, joined on
   Metal3, in its substrate ring.

cascode_mirror
--------------

``cascode_mirror(tech, params, name)`` draws an NMOS or PMOS cascode current
mirror from ``in`` to ``out``. The two mirror devices are interdigitated in
one row (AB for one finger each, ABBA for two) with their sources on the body
net. The two cascode devices share no diffusion net, so each has its own
row segment above the mirror, and the segments carry the same rail tracks.
Metal3 lines
join the mirror drains to the cascode sources. Every row segment has a dummy
finger at each end, and the whole mirror sits in one guard ring.

With ``wide_swing`` the mirror gates are on ``in`` and the cascode gates on
the port ``vc``, so the output can swing to two saturation voltages from the
rail. Without it the input-side mirror and cascode devices are diodes and
the mirror needs no bias.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Description
   * - in
     - input current, drain of the input-side cascode
   * - out
     - output, drain of the output-side cascode
   * - vc
     - cascode gate bias, with ``wide_swing`` only
   * - vss or vdd
     - guard ring, mirror sources and dummy gates

``ota_mirror`` is the OTA's wide-swing NMOS mirror at the committed sizes
(mirror 0.84 um / 6 um, cascodes 2 x 0.66 um / 2 um), 27.72 x 5.82 um with
its ring. The mirror row with its 6 um gates (26.88 um) sets the width, and
the two cascode segments above it are 10.56 um each. ``cascode_mirror_pmos``
is a PMOS mirror without the wide-swing option (mirror 2 x 1 um / 1 um,
cascodes 1 um / 0.5 um), 10.86 x 5.82 um.

Every primitive cell passed drc, lvs and pex in
``signoff run signoff/ctia.toml`` (signoff 1.6c) at commit 7e3e531, after
``make layouts``.

.. list-table:: Measured OTA cells
   :header-rows: 1

   * - Cell
     - LVS
     - area_um2
     - wiring_fF
   * - ota_pair
     - 4 devices and 6 ports match
     - 302.62
     - 55.31
   * - ota_mirror
     - 10 devices and 4 ports match
     - 232.57
     - 19.88

.. figure:: pictures/ota_mirror.png
   :width: 90%

   ota_mirror: the interdigitated mirror row below, the two cascode segments
   above, and the Metal3 joins between them.

cap_array
---------

``cap_array(tech, params, name)`` draws two matched cap_cmim capacitors, C1
from ``t1`` to ``b1`` and C2 from ``t2`` to ``b2``, in common centroid
inside a full ring of dummy units. The active units stand in columns
assigned A B B A, repeated for 8 or more columns, so the centroids of C1 (A)
and C2 (B) coincide exactly. Every unit on the edge of the array is a dummy
with both plates on ``vss``.

The top plates are the MIM layer, reached through Vmim cuts from TopMetal1.
An end column has a 1.64 um TopMetal1 strap down its middle, and two
neighbouring columns of one capacitor share one strap across their gap. The
C1 straps join in a bridge above the active units and the C2 straps in a
bridge below them. Both bridges span every strap, so that each top plate has
as much TopMetal1 over the bottom plates. No TopMetal1 crosses the MIM of
another net.

Each capacitor has its own Metal5 bottom plate, because the CTIA drives C1's
bottom plate from node A and C2's from node B. A run of neighbouring columns
of one capacitor stands on one Metal5 sheet. Columns of one capacitor keep
the MIM space of 0.6 um (MIM.b). Where the capacitor changes, the MIM are
1.8 um apart, because each sheet encloses its MIM by 0.6 um (MIM.c) and
needs 0.6 um of space to the next sheet (M5.f). The ``b1`` sheets reach up
past the active units and join in a Metal5 bar there, and the ``b2`` sheets
join in a bar below the active units. Each bar spans the active block and
starts 0.6 um clear of the other capacitor's sheets, 1.2 um beyond the end
units. Each bridge starts at the inner edge of its own bar and lies wholly
over it, so no bridge passes over the other capacitor's sheets.

Connect the selection switches to ``t1`` and ``t2`` and the driven nodes to
``b1`` and ``b2``, because the top plate is the one that floats. Each bridge
comes down through two TopVia1 cuts to a Metal5 island in a hole at the
middle of its own bar. The bar surrounds the island 0.5 um away, so the
island faces its own bottom plate and no ``vss``. Both islands lie on the
vertical centre line of the array, one above it and one below, or with
``island = "end"`` over the last column, as near the bridge's end as its two
TopVia1 cuts allow. You reach ``t1`` and ``t2`` there with Via4 from below. You reach ``b1`` and
``b2`` with Via4 anywhere on their sheets and bars outside the MIM, and
``vss`` anywhere on the dummies' Metal5 ring.

The dummies have their own Metal5 ring, 0.6 um from the bottom plates, so the
active and dummy MIM are also 1.8 um apart at the sides. At the ends they
are 4.42 um apart, because the bars and the bridges run between them. Each
dummy has one cut, and its TopMetal1 runs outward to a TopVia1 on the ring's
Metal5. The end dummies over the end columns have their cut and strap at
their outer end, where the strap faces little of a bridge. Dummies can be
narrower than the active units.

With ``shield = true`` a vss line in Metal5 runs between the two bottom
plates, 0.6 um from each: down each gap between an A sheet and the B sheet,
over the B sheet's end below the ``b1`` bar, and under the A sheets' ends
above the ``b2`` bar out to the dummies' ring. Each gap where the capacitor
changes and the space from each bar to the other capacitor's sheets grow by
0.8 um. In a circuit that puts the two bottom plates on the two sides of an
amplifier, as the CTIA does, their coupling would otherwise act as a
feedback capacitor that is never exchanged. The shield is drawn for four
columns. With ``turned = true`` the whole array is mirrored about its
diagonal, so that the columns run across and the ``t1`` and ``t2`` bridges
stand at the right and the left.

.. list-table:: Parameters (sizes in nm, on the 10 nm grid)
   :header-rows: 1

   * - Parameter
     - Meaning
     - Least value
   * - w
     - active unit width
     - 2680, so that the dummy straps of neighbouring columns keep the
       TopMetal1 space
   * - l
     - active unit length
     - 2240 in one row, 2680 in more rows
   * - columns
     - active columns
     - a multiple of 4
   * - rows
     - active rows
     - 1
   * - dummy
     - width of the dummy ring's units across the ring
     - 1260
   * - turned
     - mirror the array about its diagonal (default false)
     -
   * - island
     - ``"middle"`` or ``"end"``, where each bridge lands (default middle)
     -
   * - shield
     - a vss shield between the bottom plates, four columns only (default false)
     -

The generator refuses an array whose widest Metal5 sheet, under a run of two
columns and up to its bar, is wider than 30 um in both directions, because
Metal5 would then need slits (Slt.c).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - t1
     - TopMetal1
     - top plate of C1 (the upper bridge)
   * - t2
     - TopMetal1
     - top plate of C2 (the lower bridge)
   * - b1
     - Metal5
     - bottom plate of C1 (the A columns and the upper bar)
   * - b2
     - Metal5
     - bottom plate of C2 (the B columns and the lower bar)
   * - vss
     - Metal5
     - both plates of every dummy

Two cells are listed. ``cap_array_ctia`` takes its unit and counts from the
``[capacitor]`` table of ``sizing/ctia.toml`` and is drawn turned, with its
islands at the end and the shield, as the CTIA places it. ``cap_array_small``
is one row of the least unit. The figures below come from
``signoff run signoff/ctia.toml -v`` (signoff 1.6c), in which both cells
passed drc, lvs and pex. The plate capacitances are read from the netlist of
``signoff extract signoff/ctia.toml cap_array_ctia`` on the same GDS.

.. list-table:: Measured arrays
   :header-rows: 1

   * - Cell
     - Active units
     - Unit (um)
     - Outline (um)
     - area_um2
     - wiring_fF
   * - cap_array_ctia
     - 4 x 2, 4 for each capacitor
     - 4.30 x 7.66
     - 31.76 x 32.00
     - 1016.3
     - 45.87
   * - cap_array_small
     - 4 x 1, 2 for each capacitor
     - 2.68 x 2.24
     - 23.92 x 16.48
     - 394.20
     - 20.87

Each capacitor of ``cap_array_ctia`` is 201.46 fF at tt from its area and
edge, as the sizing expects. Note that the wiring also couples each floating
plate to other nets, which the CTIA's held charge feels.

.. list-table:: Wiring capacitance of cap_array_ctia from the extraction (fF)
   :header-rows: 1

   * - Plate
     - to its own bottom plate
     - to the other plate
     - to the other bottom plate
     - to vss
     - to the substrate
     - to other nets in all
   * - t1
     - 3.67
     - 0.91
     - 0.17
     - 1.33
     - 2.45
     - 4.86
   * - t2
     - 3.65
     - 0.91
     - 0.10
     - 0.79
     - 1.58
     - 3.38

The extraction shows no capacitance left between ``b1`` and ``b2``. Without
the shield the two bottom plates coupled by 4.88 fF in an extraction of the
unturned array of four rows. The totals of the two top plates differ by
1.48 fF, because the end columns carry ``t1``. Their straps face the
TopMetal1 straps of the side dummies, and Magic counts each long edge of a
strap as facing the substrate, although the plate's own MIM and bottom plate
lie under it. The two t1 straps have four such edges and the shared t2 strap
two. The CTIA balances the difference with a plate of its own on ``t2``.

Two long rows of units instead of four short ones spend less on the MIM
spaces, so the columns are 4.30 um wide instead of 4.63 um for the same
capacitance. This gives back the 1.6 um that the shield adds across the
columns, and the turned array is 32.00 um high.

.. figure:: pictures/cap_array_ctia.png
   :width: 60%

   cap_array_ctia, turned: four columns of two units in A B B A order, from
   the bottom, inside the ring of narrower dummy units. The b1 sheets under
   the A columns join in the bar under the t1 bridge at the right, and the b2
   sheet under the B columns in the bar under the t2 bridge at the left. The
   vss shield runs between the sheets. Each bridge lands on its island in a
   hole near the top of its bar.

The pictures are made by ``make pictures`` with ``doc/render_layouts.py``.
