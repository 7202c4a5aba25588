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

The pictures are made by ``make pictures`` with ``doc/render_layouts.py``.
