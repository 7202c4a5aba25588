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
l + 2 Cnt.f + Cnt.a rounded up to a multiple of 0.96 um, so both the
columns and the gates sit on vertical tracks. ``S``, ``D`` and ``G`` are
Metal2 rails on horizontal tracks. Each gate has a contacted poly pad above
the active area.

guard_ring
----------

``guard_ring(tech, inner, around, net)`` draws a closed, contacted tap ring
one track outside the box ``inner``. Around NMOS devices it is a substrate
(p+) ring, and around PMOS devices an n-well (n+) ring whose n-well covers
the whole inside. The ring is strapped in Metal1 and carries the body net.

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
n-well ring. The four signal nets run on their own Metal3 tracks.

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

Every diffusion net has its own Metal2 rail below the gate pads and every
gate net its own rail above them. A gate on a diffusion net (a diode) is taken
down to that net's rail. The dummy fingers have both diffusion sides on the
end column's net and their gates on the body net. They are off, so they
load the end column's net with only their overlap and junction capacitance. When you place two rows side by side, you
can pass the same ``low`` and ``high`` rail lists to both, so that each net
lies on the same track in both rows and their rails can be joined.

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
     - optional rail order below and above the gate pads

diff_pair
---------

``diff_pair(tech, params, name)`` draws an NMOS or PMOS pair in one row with
the fingers in ABBA order (ABBAABBA for four fingers a side), one dummy
finger at each row end and its own guard ring. The common source is shared
between the A and B fingers, so the centroids of A and B coincide. The
parameters are ``type``, ``w`` (per finger), ``l`` and ``nf`` (fingers a side,
even).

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

``ota_pair`` is the input pair of the OTA at the committed sizes (2 x 0.75 um
/ 2 um a side), 21.48 x 4.14 um with its ring. ``diff_pair_pmos`` (4 x 1 um
/ 0.5 um a side) is 12.3 x 4.98 um.

cascode_mirror
--------------

``cascode_mirror(tech, params, name)`` draws an NMOS or PMOS cascode current
mirror from ``in`` to ``out``. The two mirror devices are interdigitated in
one row (AB for one finger each, ABBA for two) with their sources on the body
net. The two cascode devices share no net, so each has its own row segment
above the mirror, and the segments carry the same rail tracks. Metal3 lines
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
(mirror 0.57 um / 4 um, cascodes 2 x 0.66 um / 2 um), 30.12 x 6.24 um with
its ring. The 4 um gates set the width. ``cascode_mirror_pmos`` is a PMOS
mirror without the wide-swing option (mirror 2 x 1 um / 1 um, cascodes
1 um / 0.5 um), 15.18 x 6.66 um.

.. figure:: pictures/ota_mirror.png
   :width: 90%

   ota_mirror: the interdigitated mirror row below, the two cascode segments
   above, and the Metal3 joins between them.

The pictures are made by ``make pictures`` with ``doc/render_layouts.py``.
